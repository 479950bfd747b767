"""The closed loop, one reference edge at a time.

At reference edge k (t_k = k T, sampled d_k later by the reference path):

    phi_k  = ring phase in cycles at t_k + d_k          (Dco)
    Phi_k  = 16 C + p4 (mod 512) from sa, c1..c3         (pdc)
    D_k    = D_{k-1} + 16 N - (Phi_k - Phi_{k-1} mod 512), e_k = 2 D_k + 1
    p_k    = sat7(round(kp e_k))     |e_k| <= 15, else +-63        at t_k + t_p
    I_k    = clamp(I_{k-1} + ki clip(e_{k-1}, +-15), 0, 4095 15/16)   at t_k + t_i
    f      = F_band(i + g p) (1 + K_VDD v_cc(t))

kp and ki are the RTL's sixteenths (KP/16, KI/16); t_p and t_i are the
reference edge to ck_upd, the register, and each DAC's latency; g is the
P-DAC's gain in I codes. Between edges the ring's phase also takes the
seeded noise u_k of the ring and of the DACs.
"""

import math
import os
import random
import re

import numpy as np

from model import pdc
from model.dco import Dco, freq_hz
from model.params import CODES

RTL_GAIN_NORM = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "rtl", "gain_norm.sv")
E_CLIP = 15                  # integrand clip, half-LSBs
I_MAX16 = CODES * 16 - 1     # I in sixteenths, 0..4095 15/16


def kp_entry(kp16, e):
    """(p, saturated) for odd e, |e| <= 15: round half away from zero of
    kp e, kp in sixteenths, saturated to +-63 (loop_filter's table)."""
    mag = (kp16 * abs(e) + 8) >> 4
    if mag > 63:
        return (63 if e > 0 else -63), True
    return (mag if e > 0 else -mag), False


def rtl_constants(path=None):
    """KP_NUM, KI_NUM and the count ranges of gain_norm, read from the RTL so
    that the model follows it."""
    path = path or RTL_GAIN_NORM
    text = open(path).read()
    found = {}
    for name in ("KP_NUM", "KI_NUM"):
        m = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)", text)
        if not m:
            raise ValueError(f"{path}: no {name}")
        found[name] = int(m.group(1))
    for name in ("DSI_MIN", "DSI_MAX", "DSP_MIN", "DSP_MAX"):
        m = re.search(rf"{name}\s*=\s*\d+'d(\d+)", text)
        if not m:
            raise ValueError(f"{path}: no {name}")
        found[name] = int(m.group(1))
    return found


def gain_norm(k_hz, g, f_ref):
    """KP and KI in sixteenths as gain_norm sets them from the Phi counts
    dsp (64 periods, 126 P codes) and dsi (32 periods, 512 I codes):
    16 kp = KP_NUM / dsp and 16 ki = KI_NUM / dsi, quotients rounded as the
    block's divider does ((2 NUM + d) div 2d), kp within 1..511, ki at least
    1, the counts clamped to the block's range (alpha = 32 kp g K T = 0.1728)."""
    c = rtl_constants()
    t = 1.0 / f_ref
    dsp = min(max(int(round(64 * 16 * 126 * g * k_hz * t)), c["DSP_MIN"]), c["DSP_MAX"])
    dsi = min(max(int(round(32 * 16 * 512 * k_hz * t)), c["DSI_MIN"]), c["DSI_MAX"])
    kp16 = min(max((2 * c["KP_NUM"] + dsp) // (2 * dsp), 1), 511)
    ki16 = max((2 * c["KI_NUM"] + dsi) // (2 * dsi), 1)
    return kp16, ki16


def lock_code(params, band, n):
    """The I code at which band runs at n f_ref: linear between its table
    points, the end segments extended as the Dco does, within 0..4095."""
    target = n * params.f_ref_hz
    pts = params.tuning[band]
    pairs = list(zip(pts[:-1], pts[1:]))
    inside = [pr for pr in pairs if (pr[0][1] - target) * (pr[1][1] - target) <= 0]
    (c0, f0), (c1, f1) = inside[0] if inside else (pairs[0] if target < pts[0][1] else pairs[-1])
    code = c0 + (target - f0) * (c1 - c0) / (f1 - f0)
    if not 0 <= code <= CODES - 1:
        raise ValueError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    return code


def search_band(params, n):
    """Band search's choice: the band whose mid-code frequency is nearest n f_ref."""
    target = n * params.f_ref_hz
    return min(range(len(params.tuning)), key=lambda b: abs(freq_hz(b, CODES // 2, 0, params) - target))


def local_k(params, band, code, span=256):
    return (freq_hz(band, code + span, 0, params) - freq_hz(band, code - span, 0, params)) / (2 * span)


# linear transfer of the loop
def open_loop(f, k_hz, kp16, ki16, g, d_p, d_i, f_ref):
    """L(z) at frequencies f: phase error to ring phase, both in LSB."""
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / f_ref)
    a = 32.0 * k_hz / f_ref
    prop = g * kp16 / 16.0 * (1 - d_p + d_p / z)
    integ = ki16 / 16.0 * (1 - d_i + d_i / z) / (z - 1)
    return a * (prop + integ) / (z - 1)


def closed_loop(f, *args):
    lo = open_loop(f, *args)
    return lo / (1 + lo)


def bandwidth(transfer, f_ref, f_lo=1e3):
    """(-3 dB frequency, peaking in dB) of a low-pass closed-loop transfer."""
    grid = np.geomspace(f_lo, f_ref / 2, 4000)
    mag = np.abs(transfer(grid))
    if not np.all(np.isfinite(mag)):
        raise ValueError("transfer is not finite")
    peak = 20 * math.log10(max(1.0, float(np.max(mag))))
    below = np.nonzero(mag < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no -3 dB point inside the band")
    lo, hi = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if abs(transfer(np.array([mid]))[0]) < 1 / math.sqrt(2):
            hi = mid
        else:
            lo = mid
    return math.sqrt(lo * hi), peak


# the edge loop
class Loop:
    """pll_ctrl's closed loop against the fitted ring (pdc_decode and
    loop_filter arithmetic), from the entry edge on."""

    def __init__(self, params, n, kp16, ki16, band, i_preset, seed=1):
        self.params, self.n = params, n
        self.kp16, self.ki16 = kp16, ki16
        self.band = band
        self.i16 = int(i_preset) * 16
        self.p = 0
        self.rng = random.Random(seed)
        self.dco = Dco(params, band=band, i=self.i16 >> 4, p=0, phase=0.37)
        t = 1.0 / params.f_ref_hz
        latch = params.t_upd_s + params.t_clkq_s
        self.t_p = latch + params.t_dac_p_s
        self.t_i = latch + params.t_dac_i_s
        if not 0 <= self.t_p < t or not 0 <= self.t_i < t:
            raise ValueError("update latency outside one reference period")
        self.t_ref = t
        self.time = 0.0
        self.phi_prev = None
        self.d = 0
        self.e_prev = None
        self.realign = False

    # ring phase from self.time to t, codes held
    def _advance(self, t, ripple):
        dt = t - self.time
        f = self.dco.freq()
        self.dco.phase += f * dt
        if ripple is not None:
            amp, fr, kvdd = ripple
            w = 2 * math.pi * fr
            self.dco.phase += f * kvdd * amp * (math.cos(w * self.time) - math.cos(w * t)) / w
        self.time = t

    def _apply(self):
        self.dco.set(self.band, self.i16 >> 4, self.p)

    def run(self, edges, ring_cycles=None, ref_delay=None, ref_step=None, ripple=None,
            latch_s_per_v=0.0):
        """Run edges reference periods. ring_cycles[k]: extra ring phase over
        period k (cycles); ref_delay[k]: sampling-instant shift (s);
        ref_step = (edge, lsb): the reference phase steps at that edge;
        ripple = (volts peak, Hz, K_VDD per volt). Returns per-edge arrays:
        e (half-LSBs), p, i, and x, the sample clock's time error (s)."""
        out_e = np.zeros(edges, dtype=int)
        out_p = np.zeros(edges, dtype=int)
        out_i = np.zeros(edges, dtype=int)
        phase = np.zeros(edges)
        t_ref, n = self.t_ref, self.n
        for k in range(edges):
            t_k = k * t_ref
            self._advance(t_k, ripple)
            phase[k] = self.dco.phase
            shift = ref_delay[k] if ref_delay is not None else 0.0
            phi_s = self.dco.phase + self.dco.freq() * shift
            period = self.dco.period()
            sa, c1, c2, c3 = pdc.encode(phi_s, period, self.params.timing, self.rng)
            phi = pdc.decode(sa, c1, c2, c3)
            johnson = pdc.is_johnson(sa)

            # decode: D and e (pdc_decode)
            if self.phi_prev is None:
                self.d, aligned, plausible = 0, True, True
            else:
                dphi = (phi - self.phi_prev) % 512
                plausible = abs(dphi - 16 * n) <= 16
                if ref_step is not None and k == ref_step[0]:
                    self.d += ref_step[1]
                self.d += 16 * n - dphi
                aligned = False
                if plausible and self.realign:
                    self.d, aligned = 0, True
            self.phi_prev = phi
            self.realign = not plausible
            e = max(-127, min(127, 2 * self.d + 1))

            # filter (loop_filter): p this edge; I takes the last edge's e
            # whatever this edge is, from registers only
            i_new = self.i16
            if self.e_prev is not None:
                i_new += self.ki16 * max(-E_CLIP, min(E_CLIP, self.e_prev))
                i_new = max(0, min(I_MAX16, i_new))
            if plausible:
                if -8 <= self.d <= 7:
                    p_new, _ = kp_entry(self.kp16, 2 * self.d + 1)
                else:
                    p_new = 63 if self.d > 0 else -63
                feed = johnson and not aligned
                self.e_prev = e if feed else None
            else:
                p_new = self.p
                self.e_prev = None

            # the codes reach the ring t_p and t_i after the edge
            for t_c, what in sorted(((t_k + self.t_p, "p"), (t_k + self.t_i, "i"))):
                self._advance(t_c, ripple)
                if what == "p":
                    self.p = p_new
                else:
                    self.i16 = i_new
                self._apply()
            if ring_cycles is not None:
                self.dco.phase += ring_cycles[k]
            out_e[k], out_p[k], out_i[k] = e, self.p, self.i16 >> 4
        f_out = n * self.params.f_ref_hz
        err = phase - n * np.arange(edges)
        x = (err - np.mean(err)) / f_out
        return {"e": out_e, "p": out_p, "i": out_i, "x": x}


def step_response(params, n, kp, ki, band, i_code, step_lsb, edges):
    """Per-edge phase error (half-LSBs) of the noiseless model after a
    reference phase step of step_lsb LSB at edge 1, entered at edge 0 with
    I := i_code in band (logic index); kp, ki in sixteenths (the RTL's)."""
    loop = Loop(params, n, kp, ki, band, i_code, seed=1)
    return loop.run(edges + 1, ref_step=(1, step_lsb))["e"][1:].tolist()


def controller_codes(kp16, ki16, i_preset, e, ok, johnson=None):
    """p and I codes that Loop.run's filter gives for a logged sequence of
    e (half-LSBs), plausible flags ok and Johnson flags (all Johnson codes
    when None), from the entry edge on with I := i_preset: p from this
    edge's e where it is plausible (held where not); I at every edge from
    the last edge's e, where that edge was plausible, a Johnson code and
    not re-aligned. The same arithmetic as Loop.run; tests hold it to
    Loop.run and to rtl/loop_filter.sv."""
    e = np.asarray(e, dtype=int)
    johnson = np.ones(len(e), dtype=bool) if johnson is None else np.asarray(johnson, dtype=bool)
    p_out = np.zeros(len(e), dtype=int)
    i_out = np.zeros(len(e), dtype=int)
    i16, p, e_prev, realign = int(i_preset) * 16, 0, None, False
    for k, (e_k, ok_k, j_k) in enumerate(zip(e, ok, johnson)):
        d = (int(e_k) - 1) // 2
        aligned = k == 0 or (bool(ok_k) and realign)
        realign = not ok_k
        # the last edge's e, whatever this edge is
        if e_prev is not None:
            i16 = max(0, min(I_MAX16, i16 + ki16 * max(-E_CLIP, min(E_CLIP, e_prev))))
        if ok_k or k == 0:
            if -8 <= d <= 7:
                p, _ = kp_entry(kp16, 2 * d + 1)
            else:
                p = 63 if d > 0 else -63
            e_prev = int(e_k) if j_k and not aligned else None
        else:
            e_prev = None
        p_out[k], i_out[k] = p, i16 >> 4
    return p_out, i_out
