import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "settle"))
import settle  # noqa: E402


def waves(f=1e9, delay=40e-12, swing=0.28, vcm=0.55, amp=0.15, stop=12e-9, step=1e-12):
    t = np.arange(0, stop, step)
    s = np.sin(2 * math.pi * f * t)
    ph0, ph8 = vcm + amp * s, vcm - amp * s
    # divider: toggles `delay` after each rising crossing, 20 ps linear edges
    ups = np.arange(1, int(stop * f)) / f
    level = np.zeros_like(t)
    for k, u in enumerate(ups):
        level += np.where(t >= u + delay, 1.0, 0.0) * (1 if k % 2 == 0 else -1)
    div = swing * (2 * level - 1)
    return t, ph0, ph8, ph0 - ph8, 1.2 + div / 2, 1.2 - div / 2


def test_taps_known_answer():
    got = settle.taps_from_waves(*waves())
    assert abs(got["vcm"] - 0.55) < 0.005
    assert abs(got["amp"] - 0.15) < 0.01
    assert abs(got["div_delay"] - 40e-12) < 3e-12
    assert abs(got["div_swing"] - 0.28) < 0.01


@pytest.mark.parametrize("delay", [20e-12, 80e-12])
def test_divider_delay_both_ways(delay):
    assert abs(settle.taps_from_waves(*waves(delay=delay))["div_delay"] - delay) < 3e-12


def test_stopped_divider_fails():
    t, ph0, ph8, ck, b0p, b0n = waves()
    with pytest.raises(settle.SettleError):
        settle.taps_from_waves(t, ph0, ph8, ck, np.full_like(t, 1.3), np.full_like(t, 1.2))


def test_stopped_ring_fails():
    t, ph0, ph8, ck, b0p, b0n = waves()
    with pytest.raises(settle.SettleError):
        settle.taps_from_waves(t, np.full_like(t, 0.55), np.full_like(t, 0.55), np.zeros_like(t), b0p, b0n)


def test_sine_taps_edge():
    # a sine's steepest slope is that of a linear ramp of 1/(pi f)
    got = settle.taps_from_waves(*waves())
    assert abs(got["tap_edge"] - 1 / (math.pi * 1e9)) < 10e-12


def table_pairs(text):
    values = [float(x) for x in text.split(",")]
    return values[0::2], values[1::2]


def test_oscillator_table_bands_and_pads():
    tuning = [[(0, (0.7 + 0.05 * b) * 1e9), (4095, (0.9 + 0.05 * b) * 1e9)] for b in range(8)]
    cntl, freq = table_pairs(settle.oscillator_table(tuning))
    assert len(cntl) == len(freq) == 32 and all(b > a for a, b in zip(cntl[:-1], cntl[1:]))
    # band 7 at code 0 is 0.7 + 0.35 GHz
    assert abs(freq[cntl.index(8192 * 7)] - 1.05e9) < 1e3
    # the pad below code 0 continues the slope
    slope = 0.2e9 / 4095
    assert abs(freq[0] - (0.7e9 - 256 * slope)) < 1e3


def test_tanh_gain_known_answers():
    assert abs(settle.tanh_gain(math.tanh(2.0) / 2.0) - 2.0) < 1e-6
    assert abs(settle.tanh_gain(math.tanh(8.5) / 8.5) - 8.5) < 1e-5
    # a steeper edge asks a larger gain
    assert settle.tanh_gain(0.2) > settle.tanh_gain(0.4)


@pytest.mark.parametrize("ratio", [0.0, 1.0, 1.5, -0.3])
def test_tanh_gain_refuses_edges_beyond_a_sine(ratio):
    with pytest.raises(settle.SettleError):
        settle.tanh_gain(ratio)


def fitted(tap_edge=157e-12, div_edge=60e-12):
    return {"vcm": 0.55, "amp": 0.16, "tap_edge": tap_edge, "div_delay": 40e-12, "div_swing": 0.28,
            "div_edge": div_edge, "tuning": [(2372, 0.96e9), (2628, 0.98e9), (2884, 1.0e9)]}


def test_blocks_filled_with_the_fit():
    dco = {"tuning": [fitted()["tuning"]] * 8, "p_per_i": 1.01, "tau_i": 1.8e-9, "tau_p": 0.6e-9}
    text = settle.behavioural_blocks(dco, fitted(), 1e9)
    assert "@" not in text and "dco_fc=1e+09" in text
    gains = dict(item.split("=") for item in text.split("\n")[0].split()[1:])
    # tanh(g)/g = tap_edge pi f for the taps, div_edge pi f / 1.6 for the dividers
    g = float(gains["dco_g"])
    assert abs(math.tanh(g) / g - 157e-12 * math.pi * 1e9) < 1e-6
    d = float(gains["div_g"])
    assert abs(math.tanh(d) / d - 60e-12 * math.pi * 1e9 / 1.6) < 1e-6
    # twice the edge, a smaller gain
    slow = settle.behavioural_blocks(dco, fitted(div_edge=120e-12), 1e9)
    assert float(dict(item.split("=") for item in slow.split("\n")[0].split()[1:])["div_g"]) < d / 1.5


def test_top_level_stages_and_left_out():
    text = settle.top_level()
    words = [line.split() for line in text.split("\n") if line.split()]
    div1 = [w for w in words if w[0] == "xdiv1"]
    div0 = [w for w in words if w[0] == "xdiv0"]
    assert div1 and div1[0][-1] == "stage=1" and div0[0][-1] == "cml_div2"
    assert not any(w[0] in settle.LEFT_OUT for w in words)
    assert any(w[0] == "xsa7" for w in words) and any(w[0] == "xcnt" for w in words)


def test_top_level_fails_without_the_instances(tmp_path, monkeypatch):
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog" / "pll_top.sp").write_text(".subckt pll_top a b\nxdiv0 a b cml_div2\n.ends pll_top\n")
    monkeypatch.setattr(settle, "ROOT", tmp_path)
    with pytest.raises(settle.SettleError):
        settle.top_level()


def test_table_refuses_bad_fits():
    good = [[(0, 1e9), (4095, 1.3e9)]] * 8
    with pytest.raises(settle.SettleError):
        settle.oscillator_table(good[:7])
    with pytest.raises(settle.SettleError):
        settle.oscillator_table([[(4095, 1.3e9), (0, 1e9)]] + good[1:])


def test_cells_removed_and_kept():
    text = "\n".join([".subckt ring_core a b", ".subckt inner x", "R1 x 0 1", ".ends inner", "M1 a b", ".ends ring_core",
                      ".subckt sa_flop a b", "M2 a b", ".ends sa_flop", ".subckt cml_div2 c d", ".ends cml_div2"])
    kept = settle.without_cells(text)
    assert "sa_flop" in kept and "ring_core" not in kept and "cml_div2" not in kept and "inner" not in kept


def test_unbalanced_cells_fail():
    with pytest.raises(settle.SettleError):
        settle.without_cells(".subckt ring_core a\nR1 a 0 1\n")


def pwl_levels(line):
    words = line.split("pwl(")[1].rstrip(")").split()
    return words[1::2]


def test_code_sources_p_in_twos_complement():
    lines = settle.code_sources(4, [(0, 0), (5, 63), (5, -64)], 10e-9).split("\n")
    p6 = next(ln for ln in lines if ln.startswith("Vp6 "))
    p0 = next(ln for ln in lines if ln.startswith("Vp0 "))
    i0 = next(ln for ln in lines if ln.startswith("Vi0 "))
    # levels: start, then (before, after) at each change
    assert pwl_levels(p6)[0] == "0" and pwl_levels(p6)[-1] == "{vdd}"
    assert pwl_levels(p0)[0] == "0" and pwl_levels(p0)[2] == "{vdd}" and pwl_levels(p0)[-1] == "0"
    assert pwl_levels(i0)[0] == "0" and pwl_levels(i0)[-1] == "{vdd}"
    # band 4 is pins 3 = 0b011
    assert "Vb0 band0 0 {vdd}" in lines and "Vb2 band2 0 {0}" in lines


def fit_waves(path, holds, amp=(0.05, 0.10, 0.16), step=2e-12):
    """taps.txt of a 1 GHz ring whose tap amplitude differs from hold to
    hold, and a divider 40 ps after each rising crossing."""
    hold = settle.TAP_FIT_HOLD
    t = np.arange(0, holds * hold, step)
    seg = np.minimum((t // hold).astype(int), holds - 1)
    phase = 1e9 * t
    s = np.array(amp)[seg] * np.sin(2 * math.pi * phase)
    div = 0.28 * np.tanh(8 * np.sin(math.pi * (phase - 0.04)))
    cols = [0.55 + s, 0.55 - s, 0.55 + s, 0.55 - s, 1.36 + div / 2, 1.36 - div / 2]
    np.savetxt(path / "taps.txt", np.column_stack([x for col in cols for x in (t, col)]))


def test_fit_points_start_at_zero_then_the_lock_code_twice():
    assert settle.fit_points(2827) == [0, 2827, 2827]


def test_read_fit_reads_the_last_hold(tmp_path):
    fit_waves(tmp_path, 3)
    got = settle.read_fit(tmp_path, 3)
    assert abs(got["amp"] - 0.16) < 0.01
    assert abs(got["vcm"] - 0.55) < 0.01
    assert abs(got["div_delay"] - 40e-12) < 3e-12


def test_read_fit_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        settle.read_fit(tmp_path, 3)


def test_divider_on_falling_crossings_fails():
    # 600 ps after a rising crossing of a 1 GHz clock is 100 ps after its falling one
    with pytest.raises(settle.SettleError):
        settle.taps_from_waves(*waves(delay=600e-12))


def test_start_on_the_side_the_step_winds_back():
    assert settle.start_code(2832, 25e-12) == 2832 + settle.I_OFFSET
    assert settle.start_code(2832, -25e-12) == 2832 - settle.I_OFFSET
    assert settle.I_OFFSET >= 40
