"""The phase-to-digital converter: 16-phase quantiser, counter, corrector.

At a reference edge the ring's phase is phi cycles (stage 0's rising
crossing at every integer). What the logic reads:

    sa[j] = 1  when frac(phi - m*j/16) < 1/2         tap j against tap j+8
    p     = floor(16 * frac(phi))                     sa = johnson(p) when m = 1
    C     = floor(phi) mod 32                         crossings counted
    tau   = frac(phi) * P                             since the last crossing

The count's bits change T_D after a crossing and are settled T_D + T_G
after it; a sample inside [T_D, T_D + T_G) reads each bit old or new (the
corrector's glitch window). Samples are taken at s_k = D_A + (k - 1) D_B
after the edge, k = 1, 2, 3. The corrector (Choi et al., "A Time-to-Digital
Converter Based on a Multiphase Reference Clock and a Binary Counter With a
Novel Sampling Error Corrector", Sec. III):

    p >= 8                 -> C1
    else C3 == C1 + 1      -> C3
    else C2 == C3          -> C2
    else                   -> C1,        Phi = 16 C + p (mod 512)
"""

import math


def johnson(p):
    """sa[7:0] for p = 0..15: p < 8 sets sa[0..p], p >= 8 clears sa[0..p-8]."""
    return sum((1 if (j <= p if p < 8 else j > p - 8) else 0) << j for j in range(8))


def taps(phi, mode=1):
    """sa[7:0] of a ring in mode m (1 fundamental, 3 third harmonic)."""
    return sum((1 if (phi - mode * j / 16.0) % 1.0 < 0.5 else 0) << j for j in range(8))


def count_at(phi, s, period, timing, rng, mix=None):
    """Five-bit count read s seconds after the edge."""
    cyc = math.floor(phi)
    tau = (phi - cyc) * period                 # last crossing, before the edge
    value = cyc - 1                            # that crossing not yet visible
    m = 0
    while True:
        t_cross = -tau + m * period
        if s >= t_cross + timing.t_d + timing.t_g:
            value = cyc + m
        elif s >= t_cross + timing.t_d:
            old, new = (cyc - 1 + m) & 31, (cyc + m) & 31
            return mix(old, new) & 31 if mix else glitch(old, new, rng)
        else:
            return value & 31
        m += 1


def glitch(old, new, rng):
    """A count read while its bits move: each bit old or new."""
    mask = rng.getrandbits(5) if rng is not None else 0b10101
    return (old & ~mask | new & mask) & 31


def encode(phi, period, timing, rng=None, mode=1, mix=None):
    """(sa, c1, c2, c3) at phase phi cycles, period seconds, CounterTiming
    in seconds; rng a random.Random for the glitch bits (None: a fixed mix);
    mix(old, new), if given, is the value read inside the window."""
    instants = (timing.d_a, timing.d_a + timing.d_b, timing.d_a + 2 * timing.d_b)
    c1, c2, c3 = (count_at(phi, s, period, timing, rng, mix) for s in instants)
    return taps(phi, mode), c1, c2, c3


def phase_of(sa):
    """p from sa as the logic decodes it: majority over neighbours on the
    circle {~sa, sa}, then the end of the run of ones."""
    t = [(sa >> j) & 1 for j in range(8)] + [1 - ((sa >> j) & 1) for j in range(8)]
    tc = [(t[m - 1] & t[m]) | (t[m] & t[(m + 1) % 16]) | (t[m - 1] & t[(m + 1) % 16])
          for m in range(16)]
    f = [tc[m] & (1 - tc[(m + 1) % 16]) for m in range(16)]
    low = sum(1 << b for b in range(3) if any(f[m] for m in range(16) if (m >> b) & 1))
    return low | (1 - tc[0]) << 3


def is_johnson(sa):
    return sum(((sa >> j) ^ (sa >> (j + 1))) & 1 for j in range(7)) <= 1


def decode(sa, c1, c2, c3):
    """Phi = 16 C + p (mod 512) by the corrector's rule."""
    p = phase_of(sa)
    if p >= 8:
        c = c1
    elif c3 == (c1 + 1) & 31:
        c = c3
    elif c2 == c3:
        c = c2
    else:
        c = c1
    return (16 * c + p) & 511
