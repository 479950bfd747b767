"""The supply and pushing decks: their plans and sources, and what they
give the model (P gain, DAC latencies, ck_upd's delay, supply pushing, the
retiming's delay per mV, and K_VDD at 1 MHz)."""

import math
import os
import re

import numpy as np

from decks import EDGE, START, VDD
from model import fit
from model.params import CODES

DV = 0.05                     # supply steps about the corner's own value
REF_PERIOD = 10e-9                # the reference's period (100 MHz)
REF_RUN_S = 2 * REF_PERIOD        # the supply deck reads the running ring over two periods
RUN = "run"
SEG = {"nom": 0, "run": 1, "p_lo": 2, "p_hi": 3, "i_lo": 4, "i_hi": 5}
PUSH = ("push_hi", "push_lo", "push_bn")   # vcc 50 mV up, down; a current into vbn
BN_AMPS = 20e-6               # into the bias line: a few mV on vbn, the tails' gain
PUSH_RUN = 14e-9              # after start-up: the reference pulse, then the windows


def supply_plan(band, code):
    """Segments of the supply deck: (band, i, p, seconds, supply offset,
    reference pulse at this offset into the segment, RUN for the reference
    running through it, or None), in the order of SEG."""
    up = min(code + 256, CODES - 1)
    return [(band, code, 0, 20e-9, 0.0, 9e-9), (band, code, 0, REF_RUN_S + 5e-9, 0.0, RUN),
            (band, code, -64, 5e-9, 0.0, None),
            (band, code, 63, 5e-9, 0.0, None), (band, code, 0, 4e-9, 0.0, None),
            (band, up, 0, 10e-9, 0.0, None)]


def pushing_plan(band, code, offset):
    """One segment, as supply_plan's: 256 codes above the lock code, vcc
    offset about the corner's own from the operating point on (static
    pushing, as the osc bench reads it; the ripple row is on the 1.5 V
    rail alone, and vddr moves the SA flops' load on the taps), a reference
    pulse after the start."""
    up = min(code + 256, CODES - 1)
    return [(band, up, 0, START + PUSH_RUN, offset, START + 3e-9)]


def supply_pwl(plan, starts, base):
    pts = []
    for (seg, t0) in zip(plan, starts):
        level = f"{base + seg[4]:.4f}"
        if pts:
            pts.append(f"{t0:.4e} {pts[-1].split(' ', 1)[1]}")
            t0 += EDGE
        pts.append(f"{t0:.4e} {level}")
    return " ".join(pts)


def reference_pwl(plan, starts, width=2e-9, edge=40e-12):
    """One pulse of width at a segment's offset; for RUN, the reference at
    half duty from the segment's start to its end."""
    pts = ["0 0"]
    for seg, t0 in zip(plan, starts):
        if seg[5] == RUN:
            rises = [t0 + k * REF_PERIOD for k in range(math.ceil(seg[3] / REF_PERIOD - 1e-6))]
            high = REF_PERIOD / 2
        elif seg[5] is not None:
            rises, high = [t0 + seg[5]], width
        else:
            continue
        for t in rises:
            pts += [f"{t:.4e} 0", f"{t + edge:.4e} {VDD:.4f}", f"{t + high:.4e} {VDD:.4f}",
                    f"{t + high + edge:.4e} 0"]
    return " ".join(pts)

def supply_waves(bench, name, plan, starts):
    """Crossings of the supply and pushing decks' waves, each segment's
    end, and the waves of vbn and of vctl - vref."""
    w = fit.read_table(os.path.join(bench.workdir, f"{name}.txt"),
                       ("ck", "lat", "fs", "rin", "cksa", "upd", "vbn", "vd", "ffq"))
    t = w["time"]
    half = 0.5 * VDD

    def both(v, level=0.0):
        return np.sort(np.concatenate([fit.crossings(t, v, level), fit.crossings(t, v, level, rising=False)]))
    x = {"ck": fit.crossings(t, w["ck"]), "lat": both(w["lat"]), "fs": both(w["fs"]),
         "rin": fit.crossings(t, w["rin"], half), "cksa": fit.crossings(t, w["cksa"], half),
         "upd": fit.crossings(t, w["upd"], half), "ffq": both(w["ffq"], half), "wave": w}
    return x, [s + seg[3] for s, seg in zip(starts, plan)]


def fit_supply(bench, plan, starts):
    """The P gain, the DAC latencies, ck_upd's delay and the ring with the
    reference running. Frequencies come from windows that close each
    segment, after its reference pulse."""
    x, ends = supply_waves(bench, "supply", plan, starts)
    ck = x["ck"]

    def late(k, span):
        return ends[k] - span, ends[k]

    f_nom = fit.window_freq(ck, *late(SEG["nom"], 4e-9))
    # the SA flops load the taps more while latched: the ring with the
    # reference running, over whole reference periods, against it held low
    f_run = fit.window_freq(ck, *late(SEG["run"], REF_RUN_S))
    t_upd = fit.edge_delays(x["rin"], x["upd"], starts[SEG["nom"]], ends[SEG["nom"]])

    f_m, f_p, f_i0, f_i1 = (fit.window_freq(ck, *late(SEG[k], 3e-9)) for k in ("p_lo", "p_hi", "i_lo", "i_hi"))
    k_here = (f_i1 - f_i0) / (plan[SEG["i_hi"]][1] - plan[SEG["i_lo"]][1])
    g = (f_p - f_m) / 127.0 / k_here
    t_p = fit.step_latency(ck, starts[SEG["p_hi"]], f_m, f_p)
    t_i = fit.step_latency(ck, starts[SEG["i_hi"]], f_i0, f_i1)
    # the registers' clock to output
    t_clkq = first_after(x["upd"], x["ffq"], starts[SEG["nom"]], ends[SEG["run"]])
    return {"t_upd": t_upd, "g": g, "t_dac_p": t_p, "t_dac_i": t_i, "k_supply": k_here, "f_nom": f_nom,
            "f_up": f_i1, "ref_running": f_run / f_nom, "t_clkq": t_clkq}


def first_after(t_from, t_to, start, stop, within=1e-9):
    """Mean delay from each t_from crossing in the window to the first t_to
    crossing within `within` after it."""
    out = []
    for t in t_from[(t_from >= start) & (t_from <= stop)]:
        later = t_to[(t_to > t) & (t_to <= t + within)]
        if len(later):
            out.append(later[0] - t)
    if not out:
        raise ValueError(f"no delay found in {start:.3e}..{stop:.3e} s")
    return float(np.mean(out))


def fit_pushing(bench, runs):
    """Static supply pushing from fresh operating points at vcc 50 mV up and
    down (the figure the osc bench reads), the retiming's delay per mV, and
    the tails' gain df/dvbn from a
    current into vbn, with each deck's mean vbn and vctl - vref over its
    window, so that the 1 MHz figure can follow each path (kvdd_1mhz)."""
    got = {}
    for name in PUSH:
        plan, starts = runs[name][1]
        x, ends = supply_waves(bench, name, plan, starts)
        lo, hi = ends[0] - 4e-9, ends[0]
        w = x["wave"]
        sel = (w["time"] >= lo) & (w["time"] <= hi)
        got[name] = {"f": fit.window_freq(x["ck"], lo, hi), "latch": fit.edge_delays(x["lat"], x["fs"], lo, hi),
                     "vbn": float(np.mean(w["vbn"][sel])), "vd": float(np.mean(w["vd"][sel]))}
    hi, lo, bn = (got[name] for name in PUSH)
    f_nom = 0.5 * (hi["f"] + lo["f"])
    return {"f_nom": f_nom, "df_dvcc": (hi["f"] - lo["f"]) / (2 * DV),
            "kvdd": (hi["f"] - lo["f"]) / f_nom / (2 * DV),
            "latch_ps_per_mv": (hi["latch"] - lo["latch"]) / (2 * DV * 1e3) * 1e12,
            "latch_delay": 0.5 * (hi["latch"] + lo["latch"]),
            "dvbn_dvcc": (hi["vbn"] - lo["vbn"]) / (2 * DV), "dvd_dvcc": (hi["vd"] - lo["vd"]) / (2 * DV),
            "bn": bn, "vbn_nom": 0.5 * (hi["vbn"] + lo["vbn"]), "vd_nom": 0.5 * (hi["vd"] + lo["vd"])}


def tails_gain(push, kv):
    """df/dvbn with vctl - vref held: the vbn deck's frequency step less
    what its vctl - vref step (through the reference's mirror) explains."""
    bn = push["bn"]
    dvbn = bn["vbn"] - push["vbn_nom"]
    if not abs(dvbn) > 1e-4:
        raise RuntimeError(f"the current into vbn moved it by {dvbn * 1e3:.3g} mV")
    return (bn["f"] - push["f_nom"] - kv * (bn["vd"] - push["vd_nom"])) / dvbn


def read_supply_ac(bench):
    """vcc to vbn and to vctl - vref at 1 Hz and at 1 MHz, complex, from the
    supply-AC deck's analyses at the balanced point."""
    out = {}
    for key, name in (("dc", "supply_ac_dc.txt"), ("1mhz", "supply_ac_1mhz.txt")):
        path = os.path.join(bench.workdir, name)
        if not os.path.exists(path):
            raise RuntimeError(f"supply-AC deck: no {name}")
        vals = re.findall(r"=\s*(\S+)", open(path).read())
        if len(vals) != 4:
            raise RuntimeError(f"supply-AC deck: {name} holds {len(vals)} numbers, not 4")
        v = [float(x) for x in vals]
        out[key] = {"vbn": complex(v[0], v[1]), "vd": complex(v[2], v[3])}
    return out


def kvdd_1mhz(push, kv, f_bn, ac):
    """K_VDD at 1 MHz: the ring's own pushing (the static figure less its
    paths through vbn and vctl - vref, as the static decks read them) plus
    those paths at 1 MHz, vcc to vbn and to vctl - vref from the AC
    analysis at the balanced point, where the bias cell no longer holds
    vbn. Complex, per volt, relative to f; and the ring's own part."""
    direct = push["df_dvcc"] - kv * push["dvd_dvcc"] - f_bn * push["dvbn_dvcc"]
    total = direct + kv * ac["1mhz"]["vd"] + f_bn * ac["1mhz"]["vbn"]
    return total / push["f_nom"], direct / push["f_nom"]
