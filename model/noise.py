"""Seeded noise sequences at the reference rate, and the spectra of a run.

A frequency noise of one-sided density S(f) = white + flicker_1hz / f
(Hz^2/Hz) moves the ring's phase by u_k cycles over reference period k;
u has the density T^2 S(f) as a sequence at f_ref (T = 1/f_ref, f well
under f_ref). It is drawn by shaping seeded white Gaussian noise in
frequency, so every run with the same seed draws the same sequence.
"""

import math

import numpy as np


def shaped(n, f_s, density, seed):
    """n samples at rate f_s of a real Gaussian sequence whose one-sided
    density is density(f) (unit^2/Hz), f > 0; the DC bin is left empty."""
    rng = np.random.default_rng(seed)
    f = np.fft.rfftfreq(n, 1.0 / f_s)
    amp = np.zeros_like(f)
    amp[1:] = np.sqrt(np.maximum(density(f[1:]), 0.0) * f_s * n / 4.0)
    spec = amp * (rng.standard_normal(len(f)) + 1j * rng.standard_normal(len(f)))
    if n % 2 == 0:
        spec[-1] = spec[-1].real * np.sqrt(2.0)
    return np.fft.irfft(spec, n)


def fm_cycles(n, f_ref, white, flicker_1hz, seed):
    """Phase advance in cycles over each reference period from a frequency
    noise of density white + flicker_1hz / f (Hz^2/Hz)."""
    t = 1.0 / f_ref
    return shaped(n, f_ref, lambda f: t * t * (white + flicker_1hz / f), seed)


def white(n, rms, seed):
    return np.random.default_rng(seed).standard_normal(n) * rms


def white_density(rms, f_s):
    """One-sided density of a white sequence of rms at rate f_s, over 0..f_s/2."""
    return 2.0 * rms * rms / f_s


def band_rms(freq, density, f_lo, f_hi):
    """rms of a one-sided density on a uniform grid, summed over f_lo..f_hi."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2 or not np.all(np.isfinite(density)):
        raise ValueError("density and grid do not match or hold a non-number")
    df = freq[1] - freq[0]
    if not df > 0 or not np.allclose(np.diff(freq), df, rtol=1e-9, atol=0.0):
        raise ValueError("grid is not uniform and rising")
    inside = (freq >= f_lo) & (freq <= f_hi * (1 + 1e-12))
    return float(np.sqrt(np.sum(density[inside]) * df))


def edge_rms_input(v_rms, slope):
    """Time error of an edge from a voltage noise of v_rms on a node that
    passes its threshold at slope (V/s)."""
    if not (v_rms >= 0 and slope > 0):
        raise ValueError(f"input noise {v_rms} V, slope {slope} V/s")
    return v_rms / slope


def edge_rms_stage(s_i, c, slope, swing):
    """Time error of a switching stage's edge from its own white current
    noise s_i (A^2/Hz, one-sided) into its output node of capacitance c:
    the node integrates the noise while it slews through half the swing
    before the crossing, so sigma_q^2 = s_i t / 2 with t = swing / (2 slope),
    and the crossing moves by sigma_q / (c slope)."""
    if not (s_i >= 0 and c > 0 and slope > 0 and swing > 0):
        raise ValueError(f"stage noise {s_i} A^2/Hz, {c} F, {slope} V/s, swing {swing} V")
    t = 0.5 * swing / slope
    return math.sqrt(0.5 * s_i * t) / (c * slope)


def psd(x, f_s, segment):
    """One-sided density of x (Welch, Hann, half overlap): (f, S)."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < segment or segment < 8:
        raise ValueError("record shorter than one segment")
    if not np.all(np.isfinite(x)):
        raise ValueError("record holds a non-number")
    w = np.hanning(segment)
    scale = 2.0 / (f_s * np.sum(w * w))
    acc, count = np.zeros(segment // 2 + 1), 0
    for start in range(0, len(x) - segment + 1, segment // 2):
        seg = x[start:start + segment]
        seg = seg - np.mean(seg)
        acc += np.abs(np.fft.rfft(seg * w)) ** 2
        count += 1
    s = acc * scale / count
    s[0] /= 2.0
    if segment % 2 == 0:
        s[-1] /= 2.0
    return np.fft.rfftfreq(segment, 1.0 / f_s), s


def integrated_rms(x, f_s, f_lo, f_hi, segment):
    """rms of x from its density integrated over f_lo..f_hi."""
    if not 0 < f_lo < f_hi:
        raise ValueError("band must satisfy 0 < f_lo < f_hi")
    f, s = psd(x, f_s, segment)
    if f_lo < f[1] - f[0]:
        raise ValueError(f"record too short for {f_lo} Hz (bins of {f[1] - f[0]:.3g} Hz)")
    return band_rms(f, s, f_lo, f_hi)


def peak_to_peak(x, skip=0):
    x = np.asarray(x, dtype=float)[skip:]
    if x.size < 2 or not np.all(np.isfinite(x)):
        raise ValueError("no finite record to take a peak-to-peak of")
    return float(np.max(x) - np.min(x))
