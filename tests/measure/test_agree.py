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
import loop_post  # noqa: E402
from model import loop  # noqa: E402
from model.dco import freq_hz  # noqa: E402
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


# the lock judge

def test_locked_run():
    t, v = ring(N * FREF)
    got = agree.judge_lock(N, FREF, rows_of(settled()), t, v)
    assert got["settled"] == 1 and abs(got["f_ppm"]) < 5 and got["i_move"] == 0


@pytest.mark.parametrize("ppm, locked", [(400, 1), (-400, 1), (1000, 0), (-1000, 0)])
def test_frequency_window(ppm, locked):
    t, v = ring(N * FREF * (1 + ppm * 1e-6))
    got = agree.judge_lock(N, FREF, rows_of(settled()), t, v)
    assert got["settled"] == locked and got["f_ppm"] == pytest.approx(ppm, abs=20)


def test_one_large_error_anywhere_in_the_window():
    t, v = ring(N * FREF)
    for at in (-1, -32):
        e = settled()
        e[at] = 5
        got = agree.judge_lock(N, FREF, rows_of(e), t, v)
        assert got["settled"] == 0 and got["e_abs_max"] == 5
    e = settled()
    e[-33] = 9                                         # before the window
    assert agree.judge_lock(N, FREF, rows_of(e), t, v)["settled"] == 1


def test_integral_still_moving():
    t, v = ring(N * FREF)
    for sign in (1, -1):
        i_code = [2000 + sign * (k // 7) for k in range(40)]
        got = agree.judge_lock(N, FREF, rows_of(settled(), i_code=i_code), t, v)
        assert got["i_move"] == 4 and got["settled"] == 0
        i_code = [2000 + sign * (k // 14) for k in range(40)]
        got = agree.judge_lock(N, FREF, rows_of(settled(), i_code=i_code), t, v)
        assert got["i_move"] == 2 and got["settled"] == 1


def test_one_signed_error_is_not_a_lock():
    t, v = ring(N * FREF)
    for sign in (1, -1):
        got = agree.judge_lock(N, FREF, rows_of([sign] * 40), t, v)
        assert got["e_both_signs"] == 0 and got["settled"] == 0


def test_held_edge_is_not_a_lock():
    t, v = ring(N * FREF)
    ok = [1] * 40
    ok[-5] = 0
    got = agree.judge_lock(N, FREF, rows_of(settled(), ok=ok), t, v)
    assert got["held_edges"] == 1 and got["settled"] == 0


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
    # dsp = 101, dsi = 206: 16 kp = 11148 / 101 = 110.4, 16 ki = 944 / 206 = 4.6, both rounded
    assert (pre["band"], pre["i_code"], pre["kp"], pre["ki"]) == (1, 1813, 110, 5)
    assert pre["k_hz"] == pytest.approx(78.4e3)


def test_presets_follow_k():
    assert (agree.presets(fit(k=2 * 78.4e3))["kp"], agree.presets(fit(k=2 * 78.4e3))["ki"]) == (55, 2)   # 11148 / 202, 944 / 411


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


def test_timeline_known_answer():
    step_edge, shift, t_stop = agree.timeline(N, FREF, "short", step_lsb=10)
    assert (step_edge, shift, t_stop) == (4, pytest.approx(-625e-12), pytest.approx(129.0e-9))
    assert agree.timeline(N, FREF, "whole")[2] == pytest.approx(999.0e-9)
    assert agree.timeline(8, FREF, "short", step_lsb=-4)[1] == pytest.approx(312.5e-12)


def test_deck_without_header_or_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(agree.AgreeError):
        agree.simulate(tmp_path)


def test_unknown_length_fails(tmp_path):
    with pytest.raises(agree.AgreeError):
        agree.run(fit(), tmp_path, length="long")


# the agreement: a ring that follows the edge model with one part changed

def corner_fit():
    """A fit like the typ corner's: band 5 at 78.2 kHz a code through 1 GHz
    at code 1406, P gain 1.003, the DAC and update latencies measured there."""
    k, code = 78.19e3, 1406
    bands = [1e9 * 1.11 ** (b - 5) for b in range(8)]
    tuning = [[(c, s + k * s / 1e9 * (c - code)) for c in (0, 1024, 1792, 2304, 3072, 4095)] for s in bands]
    return Params(tuning=tuning, p_per_i=1.0032, t_upd_s=3.899e-9, t_dac_i_s=3.36e-9, t_dac_p_s=0.383e-9)


def scale_about(params, band, code, factor):
    """The band's gain times factor about code, its frequency there kept."""
    f0 = freq_hz(band, code, 0, params)
    tuning = [list(b) for b in params.tuning]
    tuning[band] = [(c, f0 + factor * (f - f0)) for c, f in params.tuning[band]]
    return Params(**{**params.__dict__, "tuning": tuning})


def ring_run(params, pre, kp, ki, step_edge, step_lsb, last_edge, dt=25e-12):
    """ctrl.log rows and the waveform of a ring that follows the edge model
    (params, kp, ki) from the entry edge (model edge 0, the bench's edge 1)."""
    f_ref = params.f_ref_hz
    lp = loop.Loop(params, pre["n"], kp, ki, pre["band"], pre["i_code"], seed=1)
    segments = []
    advance = lp._advance

    def logged(t, ripple):
        segments.append((lp.time, t, lp.dco.freq()))
        advance(t, ripple)
    lp._advance = logged
    out = lp.run(last_edge, ref_step=(step_edge - 1, step_lsb))
    t0 = agree.T_FIRST_EDGE + 1 / f_ref
    rows = np.array([[t0 + k / f_ref + params.t_upd_s, out["e"][k], out["p"][k], out["i"][k], pre["band"], 1]
                     for k in range(last_edge)], float)
    t = np.arange(0, t0 + last_edge / f_ref, dt)
    a, b, f = (np.array([s[j] for s in segments]) for j in range(3))
    cum = np.concatenate([[0.0], np.cumsum(f * (b - a))])
    f_start = freq_hz(pre["band"], pre["i_code"], 0, params)
    k = np.clip(np.searchsorted(a, t - t0, side="right") - 1, 0, len(a) - 1)
    phase = np.where(t < t0, 0.37 + f_start * (t - t0), 0.37 + cum[k] + f[k] * (t - t0 - a[k]))
    return rows, t, np.sin(2 * math.pi * phase)


def agreement(change):
    params = corner_fit()
    pre = agree.presets(params)
    step = agree.step_for(pre["kp"])
    step_edge, _, _ = agree.timeline(N, FREF, "substitute", step)
    last_edge = step_edge + agree.LENGTHS["substitute"][1] - 1
    ring_params, kp, ki = change(params, pre)
    rows, t, v = ring_run(ring_params, pre, kp, ki, step_edge, step, last_edge)
    return agree.phase_agreement(params, pre, rows, t, v, step_edge, step)


def test_step_keeps_p_off_its_rail():
    pre = agree.presets(corner_fit())
    assert (pre["kp"], pre["ki"]) == (110, 5)
    assert agree.step_for(110) == 4 and agree.step_for(115) == 3 and agree.step_for(56) == 7 and agree.step_for(300) == 1
    for kp in (40, 80, 110, 115, 160, 300):
        step = agree.step_for(kp)
        assert step <= agree.STEP_MAX_LSB and not loop.kp_entry(kp, 2 * step + 1)[1]


def test_the_model_agrees_with_itself():
    got = agreement(lambda params, pre: (params, pre["kp"], pre["ki"]))
    assert got["step_error_pct"] < 1 and got["code_mismatch_edges"] == 0
    assert got["agree_advances"] >= 16


@pytest.mark.parametrize("name, change", [
    ("kp x2", lambda params, pre: (params, 2 * pre["kp"], pre["ki"])),
    ("ki x2", lambda params, pre: (params, pre["kp"], 2 * pre["ki"])),
    ("ki = 0", lambda params, pre: (params, pre["kp"], 0)),
    ("K x2", lambda params, pre: (scale_about(params, pre["band"], pre["i_code"], 2.0), pre["kp"], pre["ki"])),
    ("K x0.5", lambda params, pre: (scale_about(params, pre["band"], pre["i_code"], 0.5), pre["kp"], pre["ki"])),
    ("kp x0.5", lambda params, pre: (params, pre["kp"] // 2, pre["ki"]))])
def test_a_changed_loop_reads_over_20_pct(name, change):
    assert agreement(change)["step_error_pct"] > 20, name


def test_a_small_gain_error_reads_small():
    got = agreement(lambda params, pre: (scale_about(params, pre["band"], pre["i_code"], 1.05), pre["kp"], pre["ki"]))
    assert 1 < got["step_error_pct"] < 10


def test_too_few_advances_fail():
    params = corner_fit()
    pre = agree.presets(params)
    rows, t, v = ring_run(params, pre, pre["kp"], pre["ki"], 3, 3, 12)
    with pytest.raises(agree.AgreeError):
        agree.phase_agreement(params, pre, rows, t, v, 3, 3)


def test_controller_codes_follow_the_edge_model():
    params = corner_fit()
    out = loop.Loop(params, N, 115, 5, 5, 1406).run(40, ref_step=(2, 3))
    p, i = loop.controller_codes(115, 5, 1406, out["e"], np.ones(40, bool))
    assert list(p) == list(out["p"]) and list(i) == list(out["i"])


# locked: settled (settling run) and count_right and correction_sign (transistor run)

def transistor_run(df=5e6, slip_at=None, step=4):
    """A short transistor run: a 1 GHz ring that speeds up by df after the
    step's ck_upd, e from its quantised phase at each reference edge; with
    slip_at, the logic's count loses one ring cycle from that edge on."""
    step_edge, last_edge = 2, 10
    shift = -step / (16 * N * FREF)
    ref = [agree.T_FIRST_EDGE + j / FREF + (shift if j >= step_edge else 0) for j in range(1, last_edge + 1)]
    t_fast = ref[step_edge - 1] + 4e-9 + 0.5e-9

    def cycles(t):
        return N * FREF * t + df * max(0.0, t - t_fast)
    phi = [math.floor(16 * cycles(t)) - (16 if slip_at is not None and k >= slip_at else 0)
           for k, t in enumerate(ref)]
    e = [2 * (16 * N * k + phi[0] - phi[k]) + 1 for k in range(len(ref))]
    rows = np.array([[t + 4e-9, e[k], max(-63, min(63, round(110 * e[k] / 16))), 1813, 4, 1]
                     for k, t in enumerate(ref)], float)
    t = np.arange(0, (last_edge + 1) / FREF, 2.5e-11)
    v = np.sin(2 * math.pi * np.array([cycles(x) for x in t]))
    return agree.transistor_figures(N, FREF, rows, t, v, step_edge, step)


def settling_run(moving=False, first=9):
    t, v = ring(N * FREF)
    e = [first, min(first, 7)] + settled(38)
    i_code = [2000 + (k // 7 if moving else 0) for k in range(40)]
    return loop_post.judge(N, FREF, rows_of(e, i_code=i_code), t, v)


def test_locked_when_all_three_hold():
    got = agree.lock_verdict(settling_run(), transistor_run())
    assert got == {"locked": 1, "settled": 1, "count_right": 1, "correction_sign": 1}


def test_unsettled_run_alone_fails_lock():
    got = agree.lock_verdict(settling_run(moving=True), transistor_run())
    assert got == {"locked": 0, "settled": 0, "count_right": 1, "correction_sign": 1}


def test_start_without_a_phase_error_fails_lock():
    got = agree.lock_verdict(settling_run(first=3), transistor_run())
    assert got["locked"] == 0 and got["settled"] == 0


def test_lost_count_alone_fails_lock():
    got = agree.lock_verdict(settling_run(), transistor_run(slip_at=6))
    assert got == {"locked": 0, "settled": 1, "count_right": 0, "correction_sign": 1}


def test_wrong_sign_correction_alone_fails_lock():
    got = agree.lock_verdict(settling_run(), transistor_run(df=-5e6))
    assert got == {"locked": 0, "settled": 1, "count_right": 1, "correction_sign": 0}
