import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
from model import noise  # noqa: E402

FS = 100e6


def test_white_integral_known_answer():
    # white noise of 2 ps rms at 100 MHz: 10 kHz..50 MHz holds all but 0.02 %
    x = noise.white(1 << 17, 2e-12, seed=3)
    rms = noise.integrated_rms(x, FS, 1e4, 5e7, 1 << 14)
    assert rms == pytest.approx(2e-12, rel=0.03)


def test_band_share_of_white():
    # the lower half of the band holds half the power: rms / sqrt(2)
    x = noise.white(1 << 17, 1.0, seed=4)
    rms = noise.integrated_rms(x, FS, 1e4, 2.5e7, 1 << 14)
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.03)


def test_sine_integral():
    t = np.arange(1 << 16) / FS
    x = 3e-12 * np.sin(2 * np.pi * 1e6 * t)
    assert noise.integrated_rms(x, FS, 1e4, 5e7, 1 << 14) == pytest.approx(3e-12 / math.sqrt(2), rel=0.02)
    # outside the band: nothing
    assert noise.integrated_rms(x, FS, 2e6, 5e7, 1 << 14) < 0.05e-12


def test_shaped_density():
    # flat density of 1e-3 unit^2/Hz up to 50 MHz: variance 5e4
    x = noise.shaped(1 << 16, FS, lambda f: np.full_like(f, 1e-3), seed=5)
    assert np.var(x) == pytest.approx(5e4, rel=0.03)


def test_fm_white_variance():
    # white FM of S Hz^2/Hz: phase step per period has variance S T / 2 cycles^2
    s = 2e6
    u = noise.fm_cycles(1 << 16, FS, s, 0.0, seed=6)
    assert np.var(u) == pytest.approx(s / FS / 2, rel=0.03)


def test_fm_seeded_repeats():
    a = noise.fm_cycles(4096, FS, 1e6, 1e9, seed=7)
    b = noise.fm_cycles(4096, FS, 1e6, 1e9, seed=7)
    assert np.array_equal(a, b)


def test_peak_to_peak_sine():
    t = np.arange(4000) / FS
    x = 7e-12 * np.sin(2 * np.pi * 1e6 * t + 0.4)
    assert noise.peak_to_peak(x) == pytest.approx(14e-12, rel=1e-3)
    assert noise.peak_to_peak(-x) == pytest.approx(14e-12, rel=1e-3)


def test_peak_to_peak_skips_start():
    x = np.concatenate([[1.0], np.zeros(10), [0.25]])
    assert noise.peak_to_peak(x, skip=1) == 0.25


def test_garbled_records_fail():
    with pytest.raises(ValueError):
        noise.integrated_rms(np.array([1.0, float("nan")] * 5000), FS, 1e4, 5e7, 1 << 12)
    with pytest.raises(ValueError):
        noise.integrated_rms(np.zeros(100), FS, 1e4, 5e7, 1 << 14)
    with pytest.raises(ValueError):
        noise.peak_to_peak([])
    with pytest.raises(ValueError):
        noise.integrated_rms(np.zeros(1 << 12), FS, 1e4, 5e7, 1 << 12)
