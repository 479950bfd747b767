"""Edge-level model of the ring, its counter and the phase samplers.

Units: phase in LSB = 1/16 of a DCO period; time in ps. At each reference
edge the model gives what pll_ctrl reads:

    p   = floor(phi mod 16)                  phase since stage 0's rising crossing
    C   = floor(phi / 16) mod 32             rising crossings counted so far
    sa  = johnson(p)                         sa[j] = 1 when ph[j] > ph[j+8]
    tau = (phi mod 16) / 16 * P              time since that crossing
    Ck  = count visible at s_k = D_A + (k-1) * D_B after the reference edge

The counter bits change T_D after a crossing and are settled T_D + T_G after
it; a sample inside [T_D, T_D + T_G) reads each bit old or new (the glitch
window of the corrector paper). Between reference edges the phase advances

    phi += 16*N + drift + k_lsb * (code - i_lock)      per reference period,

code = i + p (one P-DAC unit moves f as one I-DAC unit does), with the old
code for the first UPD_FRAC of the period (until ck_upd) and the new one
after it.
"""

import math
import random

UPD_FRAC = 0.4      # ck_upd ~4 ns after the reference edge, T_ref = 10 ns
T_REF_PS = 10000.0


def johnson(p):
    """sa[7:0] for phase p = 0..15 (architecture's convention)."""
    s = 0
    for j in range(8):
        bit = (1 if j <= p else 0) if p < 8 else (0 if j <= p - 8 else 1)
        s |= bit << j
    return s


JOHNSON = {johnson(p): p for p in range(16)}


def circ_dist(a, b, m=16):
    d = (a - b) % m
    return min(d, m - d)


class CounterTiming:
    """Corrector timing (ps). Defaults satisfy the paper's conditions with
    room for every case of its Fig. 4: D_B > T_G, D_B > T_DC,
    2*D_B < T_DC + P/2, T_DC + T_G < P/2 (T_DC = T_D - D_A)."""

    def __init__(self, t_d=200.0, t_g=100.0, d_a=150.0, d_b=120.0):
        self.t_d, self.t_g, self.d_a, self.d_b = t_d, t_g, d_a, d_b

    def instants(self):
        return (self.d_a, self.d_a + self.d_b, self.d_a + 2 * self.d_b)

    def conditions_met(self, period):
        t_dc = self.t_d - self.d_a
        return (t_dc > 0 and self.d_b > self.t_g and self.d_b > t_dc
                and 2 * self.d_b < t_dc + period / 2
                and t_dc + self.t_g < period / 2)


def glitch_value(old, new, rng):
    """A count read while its bits move: each bit old or new."""
    mask = rng.getrandbits(5)
    return ((old & ~mask) | (new & mask)) & 31


def sample_count(c_true, tau, s, period, timing, rng, glitch=None):
    """Count visible at time s after the reference edge; the last crossing
    was tau before the edge (count c_true from it on)."""
    value = c_true - 1                      # before the crossing at -tau
    for m in range(4):                      # that crossing and the next ones
        t_cross = -tau + m * period
        if s >= t_cross + timing.t_d + timing.t_g:
            value = c_true + m
        elif s >= t_cross + timing.t_d:
            old, new = (c_true - 1 + m) & 31, (c_true + m) & 31
            return (glitch(old, new) if glitch else glitch_value(old, new, rng)) & 31
        else:
            break
    return value & 31


def encode(phi, period, timing, rng, glitch=None):
    """(sa, c1, c2, c3, p_true, c_true) for total phase phi (LSB)."""
    cyc = math.floor(phi / 16.0)
    frac = phi - 16.0 * cyc
    p = int(math.floor(frac))
    c_true = cyc & 31
    tau = frac / 16.0 * period
    cs = [sample_count(c_true, tau, s, period, timing, rng, glitch)
          for s in timing.instants()]
    return johnson(p), cs[0], cs[1], cs[2], p, c_true


class Ring:
    """The DCO as seen edge to edge by the logic."""

    def __init__(self, n, k_lsb, i_lock, phi0=0.0, drift=0.0, timing=None, seed=1):
        self.n = n
        self.k_lsb = k_lsb          # LSB per reference period per DAC code
        self.i_lock = i_lock        # code i + p at which f = N * f_ref
        self.phi = phi0
        self.drift = drift          # LSB per period of free-running offset
        self.timing = timing or CounterTiming()
        self.rng = random.Random(seed)

    def period_ps(self):
        return T_REF_PS / self.n

    def rate(self, code):
        return 16.0 * self.n + self.drift + self.k_lsb * (code - self.i_lock)

    def advance(self, code_old, code_new, periods=1):
        """From one reference edge to the next present one, `periods`
        reference periods later; the logic updated at ck_upd of the first."""
        self.phi += (self.rate(code_old) * UPD_FRAC
                     + self.rate(code_new) * (periods - UPD_FRAC))

    def sample(self):
        return encode(self.phi, self.period_ps(), self.timing, self.rng)
