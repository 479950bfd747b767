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


def test_oscillator_table_bands_and_pads():
    tuning = [[(0, (0.7 + 0.05 * b) * 1e9), (4095, (0.9 + 0.05 * b) * 1e9)] for b in range(8)]
    cntl, freq = settle.oscillator_table(tuning)
    cntl = [float(c) for c in cntl.split()]
    freq = [float(f) for f in freq.split()]
    assert len(cntl) == len(freq) == 32 and all(b > a for a, b in zip(cntl[:-1], cntl[1:]))
    # band 7 at code 0 is 0.7 + 0.35 GHz, sixteen times over
    assert abs(freq[cntl.index(8192 * 7)] - 16 * 1.05e9) < 1e3
    # the pad below code 0 continues the slope
    slope = 0.2e9 / 4095
    assert abs(freq[0] - 16 * (0.7e9 - 256 * slope)) < 1e3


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


def test_lock_point_known_answer():
    points = [(2372, 0.98e9), (2628, 1.0e9), (2884, 1.03e9)]
    code, k = settle.lock_point(points, 1.015e9)
    assert abs(code - 2756) < 0.5 and abs(k - 0.03e9 / 256) < 1


@pytest.mark.parametrize("f", [0.97e9, 1.04e9])
def test_lock_point_outside_fails(f):
    with pytest.raises(settle.SettleError):
        settle.lock_point([(2372, 0.98e9), (2628, 1.0e9), (2884, 1.03e9)], f)


def test_lock_point_falling_table_fails():
    with pytest.raises(settle.SettleError):
        settle.lock_point([(2372, 1.02e9), (2628, 1.0e9), (2884, 1.03e9)], 1.01e9)
