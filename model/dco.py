"""The DCO as the logic sees it, edge to edge.

    f(band, i, p) = F_band(i + g_p * p)          F_band: the tuning table, linear between points
    phase(t + dt) = phase(t) + m * f * dt         phase in cycles of stage 0's oscillation

g_p = Params.p_per_i (one P unit moves f as g_p I units), m the mode
(1 fundamental, 3 a third-harmonic mode, 0 a ring that does not run).
Codes hold until the next set(): a loop advances to ck_upd with the old
codes, sets the new ones, and advances to the next reference edge.
"""

import bisect
from dataclasses import replace

from model.params import BANDS, CODES, Params

_NOMINAL = None


def _nominal():
    global _NOMINAL
    if _NOMINAL is None:
        _NOMINAL = Params.nominal()
    return _NOMINAL


def _interp(points, code):
    """F(code) from (code, f) points, linear, the end segments extended."""
    codes = [c for c, _ in points]
    k = min(max(bisect.bisect_right(codes, code), 1), len(points) - 1)
    (c0, f0), (c1, f1) = points[k - 1], points[k]
    return f0 + (f1 - f0) * (code - c0) / (c1 - c0)


def freq_hz(band, i, p, params=None):
    """Frequency at band index (0 slowest), I code 0..4095, signed P code."""
    params = params or _nominal()
    return _interp(params.tuning[band], i + params.p_per_i * p)


def k_hz(band, code, params=None):
    """Local gain, Hz per I code, over +-16 codes around code."""
    params = params or _nominal()
    return (freq_hz(band, code + 16, 0, params) - freq_hz(band, code - 16, 0, params)) / 32.0


def scale_gain(params, factor):
    """Params with every band's gain times factor about its mid code."""
    mid = CODES // 2
    tuning = []
    for b in range(BANDS):
        f_mid = freq_hz(b, mid, 0, params)
        tuning.append([(c, f_mid + factor * (f - f_mid)) for c, f in params.tuning[b]])
    return replace(params, tuning=tuning)


def shift_freq(params, factor):
    """Params with every frequency times factor (a slow or fast ring)."""
    tuning = [[(c, factor * f) for c, f in band] for band in params.tuning]
    return replace(params, tuning=tuning)


class Dco:
    """Ring phase in cycles; codes held between set() calls."""

    def __init__(self, params=None, band=0, i=CODES // 2, p=0, phase=0.0, mode=1):
        self.params = params or _nominal()
        self.band, self.i, self.p = band, i, p
        self.phase = phase          # cycles since the counter's zero
        self.mode = mode            # 1 fundamental, 3 third harmonic, 0 stopped

    def set(self, band, i, p):
        self.band, self.i, self.p = band, i, p

    def freq(self):
        return self.mode * freq_hz(self.band, self.i, self.p, self.params)

    def period(self):
        f = self.freq()
        return 1.0 / f if f > 0 else float("inf")

    def advance(self, seconds):
        self.phase += self.freq() * seconds
        return self.phase
