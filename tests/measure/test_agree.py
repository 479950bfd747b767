import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "model"))
import agree  # noqa: E402
from model.params import Params  # noqa: E402

N, FREF = 10, 100e6
STEP = 10


def rows_of(e, i_code=None, p=None, ok=None, first_edge=1):
    """ctrl.log rows: ck_upd 4 ns after each reference edge."""
    count = len(e)
    i_code = [2000] * count if i_code is None else i_code
    p = [0] * count if p is None else p
    ok = [1] * count if ok is None else ok
    return np.array([[agree.T_FIRST_EDGE + (first_edge + k) / FREF + 4e-9, e[k], p[k], i_code[k], 4, ok[k]]
                     for k in range(count)], float)


def ring(f, stop=None, points=20):
    stop = 70 / FREF if stop is None else stop
    t = np.arange(0, stop, 1 / (f * points))
    return t, np.sin(2 * math.pi * f * t)


def settled(count=40):
    return [1 if k % 2 else -1 for k in range(count)]


# step_error_pct

def test_equal_responses_agree():
    e = [21, 17, 13, 9, 5, 3, 1, -1]
    assert agree.step_error_pct(e, e, STEP) == 0


def test_known_difference():
    model = [21, 17, 13, 9, 5, 3, 1, -1]
    tr = [21, 17, 15, 9, 5, 3, 1, -1]                   # 2 half-LSBs of a 20 half-LSB step
    assert agree.step_error_pct(tr, model, STEP) == pytest.approx(10.0)


def test_worst_edge_in_both_orders():
    model = [20, 16, 12, 8, 4, 2]
    early = [26, 16, 12, 8, 4, 3]
    late = [21, 16, 12, 8, 4, 8]
    assert agree.step_error_pct(early, model, STEP) == pytest.approx(30.0)
    assert agree.step_error_pct(late, model, STEP) == pytest.approx(30.0)
    assert agree.step_error_pct(model, early, STEP) == pytest.approx(30.0)


def test_factor_of_two_in_the_response():
    model = np.array([20, 16, 12, 8, 4, 2])
    assert agree.step_error_pct(2 * model, model, STEP) == pytest.approx(100.0)
    assert agree.step_error_pct(model, model, 2 * STEP) == 0
    assert agree.step_error_pct(model + 2, model, 2 * STEP) == pytest.approx(5.0)


def test_swapped_sign():
    model = np.array([20, 16, 12, 8, 4, 2])
    assert agree.step_error_pct(-model, model, STEP) == pytest.approx(200.0)


@pytest.mark.parametrize("a, b, step", [([], [], STEP), ([1, 2], [1], STEP), ([1, math.nan], [1, 2], STEP),
                                        ([1, 2], [1, 2], 0), ([[1, 2]], [[1, 2]], STEP)])
def test_garbled_responses_fail(a, b, step):
    with pytest.raises(agree.AgreeError):
        agree.step_error_pct(a, b, step)


# the lock judge

def test_locked_run():
    t, v = ring(N * FREF)
    got = agree.judge_lock(N, FREF, rows_of(settled()), t, v)
    assert got["locked"] == 1 and abs(got["f_ppm"]) < 5 and got["i_move"] == 0


@pytest.mark.parametrize("ppm, locked", [(400, 1), (-400, 1), (1000, 0), (-1000, 0)])
def test_frequency_window(ppm, locked):
    t, v = ring(N * FREF * (1 + ppm * 1e-6))
    got = agree.judge_lock(N, FREF, rows_of(settled()), t, v)
    assert got["locked"] == locked and got["f_ppm"] == pytest.approx(ppm, abs=20)


def test_one_large_error_anywhere_in_the_window():
    t, v = ring(N * FREF)
    for at in (-1, -32):
        e = settled()
        e[at] = 5
        got = agree.judge_lock(N, FREF, rows_of(e), t, v)
        assert got["locked"] == 0 and got["e_abs_max"] == 5
    e = settled()
    e[-33] = 9                                         # before the window
    assert agree.judge_lock(N, FREF, rows_of(e), t, v)["locked"] == 1


def test_integral_still_moving():
    t, v = ring(N * FREF)
    for sign in (1, -1):
        i_code = [2000 + sign * (k // 7) for k in range(40)]
        got = agree.judge_lock(N, FREF, rows_of(settled(), i_code=i_code), t, v)
        assert got["i_move"] == 4 and got["locked"] == 0
        i_code = [2000 + sign * (k // 14) for k in range(40)]
        got = agree.judge_lock(N, FREF, rows_of(settled(), i_code=i_code), t, v)
        assert got["i_move"] == 2 and got["locked"] == 1


def test_one_signed_error_is_not_a_lock():
    t, v = ring(N * FREF)
    for sign in (1, -1):
        got = agree.judge_lock(N, FREF, rows_of([sign] * 40), t, v)
        assert got["e_both_signs"] == 0 and got["locked"] == 0


def test_held_edge_is_not_a_lock():
    t, v = ring(N * FREF)
    ok = [1] * 40
    ok[-5] = 0
    got = agree.judge_lock(N, FREF, rows_of(settled(), ok=ok), t, v)
    assert got["held_edges"] == 1 and got["locked"] == 0


def test_short_records_and_waveforms_fail():
    t, v = ring(N * FREF)
    with pytest.raises(agree.AgreeError):
        agree.judge_lock(N, FREF, rows_of(settled(20)), t, v)
    t_short, v_short = ring(N * FREF, stop=20 / FREF)
    with pytest.raises(agree.AgreeError):
        agree.judge_lock(N, FREF, rows_of(settled()), t_short, v_short)
    with pytest.raises(agree.AgreeError):
        agree.judge_lock(N, FREF, rows_of(settled()), t, np.zeros_like(t))


# the response, its sign, the count

def test_response_starts_at_the_step():
    e = [1, -1, 1, 21, 17, 13]
    after = agree.response(rows_of(e), FREF, 4, STEP)
    assert list(after[:, 1]) == [21, 17, 13]


def test_response_with_the_wrong_sign_fails():
    with pytest.raises(agree.AgreeError):
        agree.response(rows_of([1, -1, 1, -19, -15, -11]), FREF, 4, STEP)
    with pytest.raises(agree.AgreeError):
        agree.response(rows_of([1, -1, 1, 21, 17, 13]), FREF, 4, -STEP)
    with pytest.raises(agree.AgreeError):
        agree.response(rows_of([1, -1, 1, 3, 1, -1]), FREF, 4, STEP)


def test_missing_edge_fails():
    rows = rows_of([1, -1, 1, 21, 17, 13])
    with pytest.raises(agree.AgreeError):
        agree.response(np.delete(rows, 2, axis=0), FREF, 4, STEP)


def ring_with_step(f0, f1, t_switch, stop):
    t = np.arange(0, stop, 1 / (f0 * 40))
    phase = np.where(t < t_switch, f0 * t, f0 * t_switch + f1 * (t - t_switch))
    return t, np.sin(2 * math.pi * phase)


@pytest.mark.parametrize("df, p, right", [(5e6, 63, 1), (-5e6, 63, 0), (5e6, -63, 0)])
def test_correction_sign(df, p, right):
    rows = rows_of([1, -1, 1, 21, 17], p=[0, 0, 0, p, p])
    t_step = rows[3, 0]
    t, v = ring_with_step(1e9, 1e9 + df, t_step + 0.5e-9, 8 / FREF)
    got = agree.correction(N, FREF, rows[3:], t, v, STEP)
    assert got["correction_sign"] == right
    assert got["df_step_ppm"] == pytest.approx(df / 1e9 * 1e6, rel=0.1)


def test_count_matches_a_steady_ring():
    e = [1, -1, 1, -1, 1, -1]
    t, v = ring(N * FREF, stop=10 / FREF)
    assert agree.count_check(N, FREF, rows_of(e), t, v) < 2.5


def test_count_slip_is_seen():
    e = [1, -1, 1, 33, 31, 33]                       # one ring cycle missed: 16 LSB
    t, v = ring(N * FREF, stop=10 / FREF)
    assert agree.count_check(N, FREF, rows_of(e), t, v) > 14


# presets from the fit

def fit(k=78.4e3, code=1813, bands=(0.9, 1.0, 1.1)):
    return Params(tuning=[[(c, s * (1e9 + k * (c - code))) for c in (0, 1024, 2048, 3072, 4095)] for s in bands])


def test_presets_known_answer():
    pre = agree.presets(fit())
    # dsp = 101, dsi = 206: 16 kp = 11612 / 101 = 115.0, 16 ki = 983 / 206 = 4.8, both rounded
    assert (pre["band"], pre["i_code"], pre["kp"], pre["ki"]) == (1, 1813, 115, 5)
    assert pre["k_hz"] == pytest.approx(78.4e3)


def test_presets_follow_k():
    assert (agree.presets(fit(k=2 * 78.4e3))["kp"], agree.presets(fit(k=2 * 78.4e3))["ki"]) == (57, 2)   # 11612 / 202, 983 / 411


def test_presets_take_the_band_nearest_mid_code_in_both_orders():
    near, far = [(0, 0.95e9), (4095, 1.05e9)], [(0, 0.99e9), (4095, 1.09e9)]
    assert agree.presets(Params(tuning=[far, near]))["band"] == 1
    assert agree.presets(Params(tuning=[near, far]))["band"] == 0


def test_presets_fail_when_no_band_reaches():
    with pytest.raises(agree.AgreeError):
        agree.presets(fit(bands=(0.5, 0.6)))


# a finished run folder, evaluated again from the command line

def test_command_fails_on_a_missing_or_garbled_run(tmp_path):
    script = ROOT / "benches" / "model" / "agree.py"
    missing = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert missing.returncode != 0
    fit().to_json(tmp_path / "params.json")
    pre = agree.presets(fit())
    (tmp_path / "agree.json").write_text(json.dumps({"presets": pre, "step_edge": 4, "length": "short"}))
    (tmp_path / "ctrl.log").write_text("# N 10 FREF_HZ 100e6\n16007 1 7 1813 4 1 00011111 8 8 8\n26004 x\n")
    (tmp_path / "ring.txt").write_text("0 0\n1e-9 1\n")
    garbled = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert garbled.returncode != 0 and "agree:" in garbled.stderr


def test_logged_edges_are_numbered_from_the_reference(tmp_path):
    log = tmp_path / "ctrl.log"
    log.write_text("# N 10 FREF_HZ 100e6\n16007 1 7 1813 4 1 00011111 8 8 8\n26004 1 7 1813 4 1 00011111 18 18 18\n")
    n, f_ref, rows = agree.read_ctrl(log)
    assert list(agree.edge_index(rows, f_ref)) == [1, 2]


def synthetic_run(folder, df=5e6, lead_lsb=STEP):
    """A short run folder: a 1 GHz ring that speeds up by df after the
    step's ck_upd, e from its quantised phase at each reference edge."""
    step_edge, last_edge = 3, 10
    shift = -lead_lsb / (16 * N * FREF)
    ref = [agree.T_FIRST_EDGE + j / FREF + (shift if j >= step_edge else 0) for j in range(1, last_edge + 1)]
    t_fast = ref[step_edge - 1] + 4e-9 + 0.5e-9

    def cycles(t):
        return N * FREF * t + df * max(0.0, t - t_fast)

    phi = [math.floor(16 * cycles(t)) for t in ref]
    e = [2 * (16 * N * k + phi[0] - phi[k]) + 1 for k in range(len(ref))]
    with open(folder / "ctrl.log", "w") as log:
        log.write("# N 10 FREF_HZ 100e6\n")
        for k, t in enumerate(ref):
            p = max(-63, min(63, round(115 * e[k] / 16)))
            log.write(f"{round((t + 4e-9) * 1e12)} {e[k]} {p} 1813 4 1 00011111 0 0 0\n")
    t = np.arange(0, (last_edge + 0.6) / FREF, 2.5e-11)
    v = np.sin(2 * math.pi * np.array([cycles(x) for x in t]))
    np.savetxt(folder / "ring.txt", np.column_stack([t, v]))
    return step_edge, e[step_edge - 1:]


def test_short_run_end_to_end(tmp_path, monkeypatch):
    step_edge, e_after = synthetic_run(tmp_path)
    model = [x + 2 * (k == 3) for k, x in enumerate(e_after)]       # one edge 2 half-LSBs off
    monkeypatch.setattr(agree, "model_response", lambda params, pre, step, edges: model[:edges])
    pre = agree.presets(fit())
    got = agree.evaluate(fit(), tmp_path, pre, step_edge, "short")
    assert got["e_step"] == e_after[0] and got["e_step"] >= 2 * STEP
    assert got["response_edges"] == 8 and got["e_first"] == e_after[0]
    assert got["count_right"] == 1 and got["correction_sign"] == 1
    assert got["step_error_pct"] == pytest.approx(10.0)
    assert "locked" not in got


def test_short_run_with_a_slow_correction(tmp_path, monkeypatch):
    step_edge, e_after = synthetic_run(tmp_path, df=-5e6)
    monkeypatch.setattr(agree, "model_response", lambda params, pre, step, edges: e_after[:edges])
    got = agree.evaluate(fit(), tmp_path, agree.presets(fit()), step_edge, "short")
    assert got["correction_sign"] == 0 and got["step_error_pct"] == 0


def test_timeline_known_answer():
    step_edge, shift, t_stop = agree.timeline(N, FREF, "short")
    assert (step_edge, shift, t_stop) == (2, pytest.approx(-625e-12), pytest.approx(107.5e-9))
    assert agree.timeline(N, FREF, "whole")[2] == pytest.approx(977.5e-9)
    assert agree.timeline(8, FREF, "short", step_lsb=-4)[1] == pytest.approx(312.5e-12)


def test_deck_without_header_or_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(agree.AgreeError):
        agree.simulate(tmp_path)


def test_unknown_length_fails(tmp_path):
    with pytest.raises(agree.AgreeError):
        agree.run(fit(), tmp_path, length="long")
