import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
from model import loop  # noqa: E402
from model.params import Params  # noqa: E402
import figures  # noqa: E402

F_REF = 100e6


def first_order_bw(alpha):
    c = (1 + (1 - alpha) ** 2 - 2 * alpha ** 2) / (2 * (1 - alpha))
    return math.acos(c) * F_REF / (2 * math.pi)


@pytest.mark.parametrize("kp16", [40, 80])
def test_first_order_loop_bandwidth(kp16):
    # proportional only, no latency: H = alpha / (z - 1 + alpha)
    k = 50e3
    alpha = 32 * kp16 / 16 * k / F_REF
    bw, peak = loop.bandwidth(lambda f: loop.closed_loop(f, k, kp16, 0, 1.0, 0.0, 0.0, F_REF), F_REF)
    assert bw == pytest.approx(first_order_bw(alpha), rel=1e-4)
    assert peak == pytest.approx(0.0, abs=1e-6)


def test_bandwidth_doubles_with_gain():
    args = (50e3, 40, 0, 1.0, 0.0, 0.0, F_REF)
    bw1, _ = loop.bandwidth(lambda f: loop.closed_loop(f, *args), F_REF)
    bw2, _ = loop.bandwidth(lambda f: loop.closed_loop(f, 25e3, *args[1:]), F_REF)
    assert bw1 / bw2 == pytest.approx(2.0, rel=0.05)


def test_peaking_against_grid():
    args = (70e3, 130, 8, 1.0, 0.45, 0.65, F_REF)
    bw, peak = loop.bandwidth(lambda f: loop.closed_loop(f, *args), F_REF)
    f = np.linspace(1e4, 5e7, 200000)
    mag = np.abs(loop.closed_loop(f, *args))
    assert peak == pytest.approx(20 * math.log10(mag.max()), abs=0.01)
    assert np.interp(bw, f, mag) == pytest.approx(1 / math.sqrt(2), rel=1e-3)


def test_latency_raises_peaking():
    early = loop.bandwidth(lambda f: loop.closed_loop(f, 70e3, 130, 8, 1.0, 0.0, 0.0, F_REF), F_REF)
    late = loop.bandwidth(lambda f: loop.closed_loop(f, 70e3, 130, 8, 1.0, 0.9, 0.9, F_REF), F_REF)
    assert late[1] > early[1]


def test_kp_entry_rounds_half_away():
    assert loop.kp_entry(24, 1) == (2, False)        # 1.5 -> 2
    assert loop.kp_entry(24, -1) == (-2, False)
    assert loop.kp_entry(20, 3) == (4, False)        # 3.75 -> 4
    assert loop.kp_entry(80, 15) == (63, True)       # 75 saturates
    assert loop.kp_entry(80, -15) == (-63, True)


def test_gain_norm_alpha():
    for k in (40e3, 70e3, 120e3):
        kp16, ki16 = loop.gain_norm(k, 1.0, F_REF)
        alpha = 32 * kp16 / 16 * k / F_REF
        assert alpha == pytest.approx(0.1728, rel=0.03)
        assert ki16 == pytest.approx(kp16 / 24, abs=1)
    # quotients rounded as the block's divider rounds them: 944 / 189 = 4.99 -> 5, not 4
    c = loop.rtl_constants()
    k = 189 / (32 * 16 * 512) * F_REF
    assert loop.gain_norm(k, 1.0, F_REF)[1] == (2 * c["KI_NUM"] + 189) // (2 * 189)
    assert loop.gain_norm(k, 1.0, F_REF)[1] == round(c["KI_NUM"] / 189)
    # twice the P gain: half the kp
    assert loop.gain_norm(70e3, 2.0, F_REF)[0] == pytest.approx(loop.gain_norm(70e3, 1.0, F_REF)[0] / 2, abs=1)


def test_step_response_sign_and_settling():
    p = Params.nominal()
    band = loop.search_band(p, 10)
    code = int(round(loop.lock_code(p, band, 10)))
    kp, ki = loop.gain_norm(loop.local_k(p, band, code), 1.0, F_REF)
    up = loop.step_response(p, 10, kp, ki, band, code, 8, 60)
    down = loop.step_response(p, 10, kp, ki, band, code, -8, 60)
    assert up[0] >= 15 and down[0] <= -15
    assert max(abs(e) for e in up[-10:]) <= 3 and max(abs(e) for e in down[-10:]) <= 3
    assert len(up) == 60


def test_search_band_and_lock_code():
    p = Params.nominal()
    band = loop.search_band(p, 10)
    code = loop.lock_code(p, band, 10)
    from model.dco import freq_hz
    assert freq_hz(band, code, 0, p) == pytest.approx(1e9, rel=1e-9)
    with pytest.raises(ValueError):
        loop.lock_code(p, 0, 14)


def test_extremes_both_orders():
    a = (8, 10, 0, 100, 6, 3.6e6, 1.5)
    b = (12, 90, 7, 120, 7, 4.4e6, 1.9)
    assert figures.extremes([a, b]) == (3.6e6, 4.4e6, 1.9)
    assert figures.extremes([b, a]) == (3.6e6, 4.4e6, 1.9)
    with pytest.raises(ValueError):
        figures.extremes([])
    with pytest.raises(ValueError):
        figures.extremes([(8, 10, 0, 1, 1, float("nan"), 1.0)])


def test_linear_ripple_through_loop():
    # 5 mV at 1 MHz, 1.5 %/V: 2 f kvdd v / (2 pi f_r) open, times |1 - H(1 MHz)|
    p = Params.nominal()
    p.kvdd_per_v = 0.015
    band = loop.search_band(p, 10)
    code = loop.lock_code(p, band, 10)
    kp, ki = loop.gain_norm(loop.local_k(p, band, code), 1.0, F_REF)
    pp, with_latch = figures.linear_ripple(p, kp, ki, band, code)
    open_pp = 2 * 0.015 * 5e-3 / (2 * math.pi * 1e6)
    assert 0.2 * open_pp < pp < 0.6 * open_pp and with_latch == pytest.approx(pp)
    p.kvdd_per_v = 0.030
    assert figures.linear_ripple(p, kp, ki, band, code)[0] == pytest.approx(2 * pp, rel=1e-9)
    # the retiming's 1 MHz delay adds as a phasor: at most its own peak-to-peak
    p.latch_ps_per_mv = 1.0
    both = figures.linear_ripple(p, kp, ki, band, code)[1]
    assert abs(both - 2 * pp) <= 10e-12 + 1e-15 and both != pytest.approx(2 * pp)


def test_edge_ripple_takes_early_edges_for_a_ring_ahead():
    # the pushed ring's time error x is its phase lead; its edges come early
    p = Params.nominal()
    p.kvdd_per_v, p.latch_ps_per_mv = 0.015, 0.0
    rip = figures.ripple_parts(p)
    assert rip["edge"] > 0 and rip["lin"] >= rip["ring"]


def test_jitter_linear_budget_beside_the_edge_model():
    p = Params.nominal()
    p.ring_fm_white, p.ring_fm_flicker_1hz = 2000.0, 8e6
    p.dac_fm_white, p.dac_fm_flicker_1hz = 30.0, 8e7
    p.ref_path_ps_rms = 0.1
    out, _ = figures.jitter_parts(p)
    # white quantisation of a sixteenth of the period through H: about 6 ps
    assert 3e-12 < out["lin_quant"] < 9e-12
    assert out["lin"] == pytest.approx(math.sqrt(sum(out[k] ** 2 for k in
                                                     ("lin_quant", "lin_ring", "lin_dac", "lin_ref"))))
    assert out["jitter"] == max(out["lin"], out["all"])


def test_run_without_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model", "run.py"), "model"],
                          env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model", "run.py"), "other"],
                          env=env, capture_output=True, text=True)
    assert done.returncode != 0


def test_gain_norm_follows_rtl(tmp_path, monkeypatch):
    text = open(loop.RTL_GAIN_NORM).read()
    num = loop.rtl_constants()["KI_NUM"]
    kp, ki = loop.gain_norm(40e3, 1.0, F_REF)
    path = tmp_path / "gain_norm.sv"
    path.write_text(text.replace(f"KI_NUM = {num}", f"KI_NUM = {2 * num}"))
    monkeypatch.setattr(loop, "RTL_GAIN_NORM", str(path))
    kp2, ki2 = loop.gain_norm(40e3, 1.0, F_REF)
    assert kp2 == kp and abs(ki2 - 2 * ki) <= 1
    path.write_text(text.replace("KP_NUM", "KP_NUMBER"))
    with pytest.raises(ValueError):
        loop.gain_norm(40e3, 1.0, F_REF)
