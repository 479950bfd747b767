#!/usr/bin/env python3
"""The model and agree benches: block decks at the corner, the fit, the model.

    python3 benches/model/run.py model|agree

Runs from the project's root under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR set), at most four ngspice processes at once, and prints
"name = number" figures. Exits non-zero when a deck or a fit fails. Each
bench makes the fit it needs and reads no other bench's output: the model
bench its whole fit, the agree bench (and the loop bench, through
own_fit) the tuning and supply decks for its N alone.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from model import fit, loop, noise  # noqa: E402
from model.dco import freq_hz  # noqa: E402
from model.params import BANDS, CODES, Params  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "benches"))
import cores  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
EDGE = 50e-12                 # logic edges on the code pins
START = 8e-9                  # ring start-up and self-heating before the first point
SETTLE_I = 6e-9               # a tuning point after an I-code step: the I-DAC's long tail
SETTLE_BAND = 2e-9            # after a band step at the same I code
MEASURE = 2.5e-9              # then the 16 tap crossings give the frequency
MID_CODES = (1792, 2304)                # every band: its mid-code frequency and K
SIDE_CODES = (154, 666, 3430, 3942)     # bands that N = 8, 10, 12 use: 10 and 90 % of span, +-256
DV = 0.05                     # supply steps about the corner's own value
KICK_Q, KICK_W = 3e-15, 20e-12
KICK_SPACING = 3              # ring periods from one kick to the next
N_SET = (8, 10, 12)
N_JITTER = 10
JITTER_EDGES = 1 << 16
JITTER_SEGMENT = 1 << 14
RIPPLE_V, RIPPLE_HZ = 5e-3, 1e6
PROCESSES = 2
MID_PROCESSES = 4                 # the first stage's four decks at once
SIDE_PROCESSES = 3                # the supply and the two side decks at once
REF_PERIOD = 10e-9                # the reference's period (100 MHz)
REF_RUN_S = 2 * REF_PERIOD        # the supply deck reads the running ring over two periods
RUN = "run"
SEG = {"nom": 0, "run": 1, "p_lo": 2, "p_hi": 3, "i_lo": 4, "i_hi": 5}
PUSH = ("push_hi", "push_lo", "push_bn")   # vcc 50 mV up, down; a current into vbn
BN_AMPS = 20e-6               # into the bias line: a few mV on vbn, the tails' gain
PUSH_RUN = 14e-9              # after start-up: the reference pulse, then the windows
LEAD_CODES = (2304, 1792, 1024)   # operating points to start from: the first, then the deck's own
LEAD_T = 1e-9
BALANCE_V = 1e-3                  # the noise deck's stage 0: its two outputs within this at the op
STEPS = ("10p", "7p")             # maximum time step, and the one a deck falls back to
# the logic's drivers on the code pins: a band pin switches 16 gates of
# 3, 6 or 12 um (about 80, 170 and 330 fF)
PIN_DRIVERS = {"band0": "sg13g2_buf_4", "band1": "sg13g2_buf_8", "band2": "sg13g2_buf_16"}
STDCELL = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                       "sg13g2_stdcell.spice")
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))
VCC = float(os.environ.get("SIGNOFF_VCC", "nan"))


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# stimulus
def code_levels(band, i, p):
    """Pin levels (0/1) of band[2:0], i[11:0], p[6:0] for logic band index band."""
    pins = {}
    nb = 7 - band
    for k in range(3):
        pins[f"band{k}"] = (nb >> k) & 1
    for k in range(12):
        pins[f"i{k}"] = (i >> k) & 1
    pc = p & 0x7f
    for k in range(7):
        pins[f"p{k}"] = (pc >> k) & 1
    return pins


def code_stimulus(segments, lead=None):
    """PWL sources for the code pins over segments of (band, i, p, seconds),
    after a LEAD_T lead at (band, i) when lead is given; returns (lines,
    start times of the segments, end time)."""
    if lead is not None:
        segments = [(lead[0], lead[1], 0, LEAD_T)] + list(segments)
    starts, t = [], 0.0
    for seg in segments:
        starts.append(t)
        t += seg[3]
    levels = [code_levels(*seg[:3]) for seg in segments]
    lines = []
    for pin in levels[0]:
        pts = [(0.0, levels[0][pin])]
        for k in range(1, len(segments)):
            if levels[k][pin] != levels[k - 1][pin]:
                pts += [(starts[k], levels[k - 1][pin]), (starts[k] + EDGE, levels[k][pin])]
        pwl = " ".join(f"{tt:.4e} {v * VDD:.4f}" for tt, v in pts)
        lines.append(f"V{pin} {pin}_l 0 pwl({pwl})")
        lines.append(f"xd{pin} {pin} {pin}_l vdd 0 {PIN_DRIVERS.get(pin, 'sg13g2_buf_1')}")
    return lines, starts[1:] if lead is not None else starts, t


def fill(template, **items):
    text = open(os.path.join(DECKS, template)).read()
    for key, value in items.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in "".join(ln for ln in text.split("\n") if not ln.startswith("echo")):
        raise ValueError(f"{template}: a placeholder was left unfilled")
    return text


class Bench:
    def __init__(self, workdir, header, netlist):
        self.workdir, self.header, self.netlist = workdir, header, netlist
        text = open(netlist).read()
        p, n, stage = fit.ring_nodes(text)
        self.kick = (f"xpll.xring.{p}", f"xpll.xring.{n}")
        self.stage = f"xpll.xring.{stage}."
        self.good = []            # (band, code) whose operating point converged
        self.tmax = {}            # deck: its maximum time step, where the first stopped
        self.step = STEPS[0]      # for the decks still to come

    def deck(self, name, template, stim_lines, **items):
        stim = os.path.join(self.workdir, f"{name}.inc")
        with open(stim, "w") as handle:
            handle.write("\n".join(stim_lines) + "\n")
        path = os.path.join(self.workdir, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(fill(template, HEADER=self.header, NETLIST=self.netlist, ROOT=ROOT,
                              STIM=stim, KICKP=self.kick[0], KICKN=self.kick[1],
                              TMAX=self.tmax.get(name, self.step), **{"STDCELL": STDCELL, **items}))
        return path

    def run(self, jobs, processes=PROCESSES):
        """Run jobs (name, build, (band, code)[, after[, own_only]]),
        `processes` at a time.
        build(lead) writes the deck, started from the operating point at a
        lead (band, code), or at its own codes (lead None), and returns
        (path, plan). Where the operating point fails, the next lead is
        tried; a job with after = NAME waits for that job and tries its lead
        first, and one with own_only tries its own codes alone, so that its
        operating point fails the bench rather than moving to another band
        or code.
        Returns {name: (log text, plan)}."""
        done_leads, events = {}, {job[0]: threading.Event() for job in jobs}
        known = list(self.good)     # fixed for the whole call: leads and steps do not hang
        for job in jobs:            # on which deck ends first
            self.tmax.setdefault(job[0], self.step)

        def one(job):
            name, build, (band, first) = job[:3]
            if len(job) > 3 and job[3] is not None:
                events[job[3]].wait()
            # operating points that converged in earlier calls, nearest first,
            # then codes of the deck's own band, then the deck's own start
            near = sorted(known, key=lambda g: (abs(g[0] - band), abs(g[1] - first), g))
            leads = [*near, *((band, c) for c in LEAD_CODES if c != first), None]
            if len(job) > 3 and done_leads.get(job[3]) is not None:
                leads.insert(0, done_leads[job[3]])
            if len(job) > 4 and job[4]:
                leads = [None]
            leads = list(dict.fromkeys(leads))
            try:
                for lead in leads:
                    path, plan = build(lead)
                    log = os.path.join(self.workdir, f"{name}.log")
                    command = ["ngspice", "-b", path]
                    with open(log, "w") as handle, cores.core():
                        began = time.time()             # the deck's own time, not its wait for a core
                        done = subprocess.run(command, cwd=self.workdir, stdout=handle, stderr=subprocess.STDOUT)
                    text = open(log).read()
                    if op_failed(text):
                        os.replace(log, os.path.join(self.workdir, f"{name}.op_failed_{lead}.log".replace(" ", "")))
                        sys.stderr.write(f"{name}: no operating point from lead {lead} ({time.time() - began:.0f} s)\n")
                        continue
                    bad = [ln for ln in text.split("\n") if ln.lower().startswith(("error", "fatal"))
                           or "timestep too small" in ln.lower() or "simulation(s) aborted" in ln.lower()]
                    if "timestep too small" in text.lower() and self.tmax.get(name, self.step) != STEPS[-1]:
                        # the counter tap pair and the first divider: a shorter step runs,
                        # and every later deck of this run takes it from the start
                        os.replace(log, os.path.join(self.workdir, f"{name}.step_failed.log"))
                        sys.stderr.write(f"{name}: timestep too small, again at {STEPS[-1]}\n")
                        self.tmax[name] = self.step = STEPS[-1]
                        return one(job)
                    if done.returncode != 0 or bad:
                        raise RuntimeError(f"deck {name} failed ({bad[:2] or done.returncode}); see {log}")
                    sys.stderr.write(f"{name}: {time.time() - began:.0f} s, lead {lead}\n")
                    done_leads[name] = lead
                    start = lead if lead is not None else (band, first)
                    return name, (text, plan), start if plan is not None else None
                raise RuntimeError(f"deck {name}: no operating point from any lead")
            finally:
                events[name].set()
        with concurrent.futures.ThreadPoolExecutor(processes) as pool:
            results = list(pool.map(one, jobs))
        for _, _, start in results:             # in the jobs' order
            if start is not None and start not in self.good:
                self.good.append(start)
        return {name: out for name, out, _ in results}


def op_failed(text):
    """An ngspice log whose operating point failed: gmin stepping may fail
    where source stepping or the transient operating point then converges,
    and that is an operating point; only ngspice's own verdict of failure
    counts."""
    return "could not be simulated" in text or "Transient op failed" in text


def ring_balance(text):
    """The noise deck's stage-0 imbalance (V) at its operating point, which
    must be the ring's balanced point (its balance.txt)."""
    found = re.search(r"(?m)^ring_unbalance_v = (\S+)", text)
    if found is None:
        raise RuntimeError("noise deck: no ring_unbalance_v in its balance.txt")
    return float(found.group(1))


# the decks
def snake(bands, codes):
    """(band, code) points, codes up in one band and down in the next."""
    pts = []
    for k, b in enumerate(bands):
        pts += [(b, c) for c in (codes if k % 2 == 0 else codes[::-1])]
    return pts


def point_segments(points):
    """Segments (band, i, p, seconds) for tuning points: a longer settle
    after an I step than after a band step, start-up before the first."""
    segs, prev = [], None
    for b, c in points:
        settle = START if prev is None else SETTLE_I if prev[1] != c else SETTLE_BAND
        segs.append((b, c, 0, settle + MEASURE))
        prev = (b, c)
    return segs


def tune_job(bench, name, points):
    segs = point_segments(points)

    def build(lead):
        lines, starts, stop = code_stimulus(segs, lead)
        path = bench.deck(name, "tune.sp", lines, TSTOP=f"{stop:.4e}", OUT=f"{name}.txt")
        return path, (segs, starts)
    return name, build, points[0]


def read_tune(bench, name, plan):
    """{(band, code): Hz}, {(band, code): control-node V}, and the worst
    drift of the period inside a window."""
    segs, starts = plan
    taps = [f"d{k}" for k in range(8)]
    wave = fit.read_table(os.path.join(bench.workdir, f"{name}.txt"), (*taps, "vctl"))
    series = [fit.crossings(wave["time"], wave[d], rising=r) for d in taps for r in (True, False)]
    freq, vctl, drift = {}, {}, 0.0
    for (b, c, _, dur), t0 in zip(segs, starts):
        lo, hi = t0 + dur - MEASURE, t0 + dur
        freq[(b, c)] = fit.window_freq_multi(series, lo, hi)
        drift = max(drift, abs(fit.window_drift_multi(series, lo, hi)))
        sel = (wave["time"] >= lo) & (wave["time"] <= hi)
        vctl[(b, c)] = fit.settled_mean(wave["vctl"][sel])
    return freq, vctl, drift


def table_of(points):
    """Per band, its (code, value) points in code order."""
    return [sorted((c, v) for (b, c), v in points.items() if b == band) for band in range(BANDS)]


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


def kick_positions():
    """Where the kicks fall in the cycle: evenly over it, and closer where
    stage 0's outputs cross (just before the tap pair's crossings at 0 and
    1/2), where the sensitivity peaks."""
    even = [(k + 0.5) / 10 for k in range(10)]
    dense = [0.42 + 0.03 * k for k in range(5)] + [0.92 + 0.03 * k for k in range(5)]
    return [x % 1.0 for x in even + dense]


def isf_pwl(t_first, period):
    """Triangular kicks of KICK_Q, KICK_SPACING periods apart."""
    times, pts = [], ["0 0"]
    peak = 2 * KICK_Q / KICK_W
    for k, x in enumerate(kick_positions()):
        tk = t_first + (k * KICK_SPACING + x) * period
        pts += [f"{tk - KICK_W / 2:.5e} 0", f"{tk:.5e} {peak:.4e}", f"{tk + KICK_W / 2:.5e} 0"]
        times.append(tk)
    return " ".join(pts), times


def second_stage(bench, params, band, code, side_bands, lean=False):
    """The supply, pushing, kick and noise decks at the N = 10 lock point,
    and the outer codes of the bands that N = 8, 10, 12 use, three decks at
    a time. Lean (the agree and loop benches): the supply deck alone, at
    the lock point of their N."""
    def supply_job(name, plan, extra="* no test source", vddr_too=True):
        def build(lead):
            lines, starts, stop = code_stimulus([s[:4] for s in plan], lead)
            vddr = supply_pwl(plan, starts, VDD) if vddr_too else f"0 {VDD:.4f}"
            path = bench.deck(name, "supply.sp", lines, TSTOP=f"{stop:.4e}",
                              VCC_PWL=supply_pwl(plan, starts, VCC), VDDR_PWL=vddr,
                              REF_PWL=reference_pwl(plan, starts), OUT=f"{name}.txt", EXTRA=extra)
            return path, (plan, starts)
        return name, build, (band, code)

    period = 1.0 / freq_hz(band, code, 0, params)

    def isf(lead):
        lines, starts, _ = code_stimulus([(band, code, 0, 1.0)], lead)
        kick_pwl, kick_times = isf_pwl(starts[0] + 12e-9, period)
        t_isf = kick_times[-1] + (KICK_SPACING + 1) * period
        path = bench.deck("isf", "isf.sp", lines, TSTOP=f"{t_isf:.4e}", ISF_PWL=kick_pwl)
        return path, kick_times

    def noise_deck(lead):
        # no transient and no lead: the noise is taken at the lock point
        lines, _, _ = code_stimulus([(band, code, 0, 1.0)])
        for stale in ("noise.txt", "balance.txt"):
            if os.path.exists(os.path.join(bench.workdir, stale)):
                os.remove(os.path.join(bench.workdir, stale))
        return bench.deck("noise", "noise.sp", lines, VDDV=f"{VDD:.4f}", HALF=f"{0.5 * VDD:.4f}"), None

    jobs = [supply_job("supply", supply_plan(band, code))]
    if lean:
        return bench.run(jobs, processes=1)
    points = snake(side_bands, SIDE_CODES)
    half = len(points) // 2
    jobs += [tune_job(bench, "side0", points[:half]), tune_job(bench, "side1", points[half:]),
             supply_job("push_hi", pushing_plan(band, code, +DV), vddr_too=False),
             supply_job("push_lo", pushing_plan(band, code, -DV), vddr_too=False),
             supply_job("push_bn", pushing_plan(band, code, 0.0), f"Ibn 0 xpll.vbn dc {BN_AMPS:g}", vddr_too=False),
             ("isf", isf, (band, code)),
             ("noise", noise_deck, (band, code), None, True)]
    runs = bench.run(jobs, processes=SIDE_PROCESSES)
    path = os.path.join(bench.workdir, "balance.txt")
    unbalance = ring_balance(open(path).read() if os.path.exists(path) else "")
    if not abs(unbalance) < BALANCE_V:
        raise RuntimeError(f"noise deck: stage 0 {unbalance * 1e3:.3g} mV off balance at its operating point")
    say("noise_unbalance_mv", unbalance * 1e3)
    runs["noise"] = (runs["noise"][0], (band, code))
    return runs


# fits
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
    noise deck's AC analyses at the balanced point."""
    out = {}
    for key, name in (("dc", "supply_ac_dc.txt"), ("1mhz", "supply_ac_1mhz.txt")):
        path = os.path.join(bench.workdir, name)
        if not os.path.exists(path):
            raise RuntimeError(f"noise deck: no {name}")
        vals = re.findall(r"=\s*(\S+)", open(path).read())
        if len(vals) != 4:
            raise RuntimeError(f"noise deck: {name} holds {len(vals)} numbers, not 4")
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


def ref_path_noise(bench, spectra, supply_plan_starts):
    """ref_buf's input-referred noise over 10 kHz to 50 MHz at ck_sa's trip
    point (the noise deck's ref_path section), and the reference's slope
    at its mid-level crossings in the supply deck, where it runs into
    ref_buf through its source resistance: the time jitter of ck_sa's edge
    is their ratio."""
    found = re.search(r"(?m)^@section ref_path\s*$(.*)", spectra, re.S)
    value = re.search(r"(?m)^\s*inoise_total\s*=\s*(\S+)", found.group(1)) if found else None
    if value is None:
        raise RuntimeError("noise deck: no ref_path section with inoise_total")
    v_in = float(value.group(1))
    w = fit.read_table(os.path.join(bench.workdir, "supply.txt"), ("rin",))
    t, rin = w["time"], w["rin"]
    slope = np.gradient(rin, t)
    ups = fit.crossings(t, rin, 0.5 * VDD)
    if len(ups) < 2:
        raise RuntimeError("supply deck: the reference does not cross mid-level")
    slews = [float(np.max(slope[(t > u - 20e-12) & (t < u + 20e-12)])) for u in ups]
    slew = float(np.median(slews))
    if not (v_in > 0 and math.isfinite(v_in) and slew > 0):
        raise RuntimeError(f"reference path: noise {v_in} V, slope {slew} V/s")
    return v_in, slew


def fit_isf(bench, kick_times):
    w = fit.read_table(os.path.join(bench.workdir, "isf.txt"), ("ck",))
    edges = fit.crossings(w["time"], w["ck"])
    return fit.isf_from_kicks(edges, kick_times, KICK_Q, KICK_SPACING)


def ring_own(device):
    """A device of the ring core outside its stages (control-node dividers,
    cascode, reference), named xpll.xring.INSTANCE.MODEL."""
    rest = device.split("xpll.xring.", 1)
    return len(rest) == 2 and rest[1].count(".") == 1


def fit_noise(bench, spectra, isf_x, isf_g, kv_hz_per_v, f_bn_hz_per_v):
    """Frequency noise densities (Hz^2/Hz) of the ring and of the DACs.

    Stage noise: the current density across stage 0's outputs from stage 0's
    own devices (those of the later stages reach that node only through the
    ring's loop gain at the balanced point, which the running ring does not
    have), times the cycle mean of the impulse sensitivity squared (white)
    or its mean squared (flicker), times eight stages. Fine-control noise:
    the voltage density across the control node and vref (the steering
    pairs compare the two, df/dvref = -kv) from the DAC and the bias cell
    that feeds it, and from the ring core's own dividers, times (df/dV)^2.
    Tail noise: the voltage density on vbn from every device, times
    (df/dvbn)^2 from the current step into vbn, in the ring's part."""
    out = {}
    for part in ("white", "flicker"):
        kind = 0 if part == "white" else 1
        devices, at_node = fit.read_noise(spectra, f"node_{part}")
        s_i = fit.spot_density(devices, at_node, lambda d: bench.stage in d, kind)
        weight = fit.periodic_mean(isf_x, isf_g ** 2) if part == "white" else fit.periodic_mean(isf_x, isf_g) ** 2
        s_nu = 8 * weight * s_i
        devices, _ = fit.read_noise(spectra, f"ctl_{part}")
        s_dac = sum(v[kind] ** 2 for d, v in devices.items() if "xpll.xdac." in d or "xpll.xbias." in d)
        s_own = sum(v[kind] ** 2 for d, v in devices.items() if ring_own(d))
        devices, _ = fit.read_noise(spectra, f"vbn_{part}")
        s_vbn = sum(v[kind] ** 2 for v in devices.values())
        scale = 1.0 if part == "white" else 1e4          # flicker: the density at 1 Hz
        out[f"ring_{part}"] = (s_nu + kv_hz_per_v ** 2 * s_own + f_bn_hz_per_v ** 2 * s_vbn) * scale
        out[f"vbn_{part}"] = f_bn_hz_per_v ** 2 * s_vbn * scale
        out[f"dac_{part}"] = kv_hz_per_v ** 2 * s_dac * scale
        out[f"node_{part}_a2_per_hz"] = s_i
    return out


# model figures
def loop_figures(params):
    """bw_mhz and peaking_db over N and lock codes at 10/50/90 % of span."""
    t = 1.0 / params.f_ref_hz
    d_p = (params.t_upd_s + params.t_clkq_s + params.t_dac_p_s) / t
    d_i = (params.t_upd_s + params.t_clkq_s + params.t_dac_i_s) / t
    cases = []
    for n in N_SET:
        band = loop.search_band(params, n)
        for share, code in ((10, 410), (50, 2048), (90, 3686)):
            k_meas = loop.local_k(params, band, code)
            kp, ki = loop.gain_norm(k_meas, params.p_per_i, params.f_ref_hz)
            k_here = loop.local_k(params, band, code, span=16)
            bw, pk = loop.bandwidth(lambda f: loop.closed_loop(f, k_here, kp, ki, params.p_per_i,
                                                               d_p, d_i, params.f_ref_hz),
                                    params.f_ref_hz)
            cases.append((n, share, band, kp, ki, bw, pk))
    return cases, d_p, d_i


def extremes(cases):
    """Lowest and highest bandwidth and the largest peaking of the cases;
    both ends of the bandwidth are printed, since the row bounds both."""
    if not cases:
        raise ValueError("no loop case")
    bws = [c[5] for c in cases]
    peaks = [c[6] for c in cases]
    if not all(math.isfinite(v) for v in bws + peaks):
        raise ValueError("a loop case has no figure")
    return min(bws), max(bws), max(peaks)


def jitter_parts(params, seed=11, psd_path=None):
    """Integrated rms time error of the sample clock, 10 kHz to 50 MHz, N = 10,
    locked, two ways. The edge model: every seeded source and the quantiser
    in the edge loop ("all"); the quantiser alone is a noiseless run (a
    deterministic limit cycle, not random jitter). The linear budget: the
    quantiser as white noise of a sixteenth of the period over sqrt(12)
    through the closed loop's H, the ring's and the DACs' frequency noise
    through 1 - H, the reference path's sampling delay through H, summed in
    power ("lin_*"). jitter_ps is the larger of the two totals."""
    n = N_JITTER
    band = loop.search_band(params, n)
    code = loop.lock_code(params, band, n)
    k = loop.local_k(params, band, code)
    kp, ki = loop.gain_norm(k, params.p_per_i, params.f_ref_hz)
    m, skip = JITTER_EDGES, 2000
    ring = noise.fm_cycles(m, params.f_ref_hz, params.ring_fm_white, params.ring_fm_flicker_1hz, seed)
    dac = noise.fm_cycles(m, params.f_ref_hz, params.dac_fm_white, params.dac_fm_flicker_1hz, seed + 1)
    ref_rms = params.ref_path_ps_rms * 1e-12
    ref = noise.white(m, ref_rms, seed + 2)
    pad = np.zeros(skip)
    runs = {"quant": {}, "all": {"ring_cycles": np.concatenate([pad, ring + dac]),
                                 "ref_delay": np.concatenate([pad, ref])}}
    out, spectra = {}, {}
    for name, kw in runs.items():
        x = loop.Loop(params, n, kp, ki, band, int(round(code)), seed=seed).run(m + skip, **kw)["x"][skip:]
        out[name] = noise.integrated_rms(x - np.mean(x), params.f_ref_hz, 1e4, 5e7, JITTER_SEGMENT)
        freq, spectra[name] = noise.psd(x, params.f_ref_hz, JITTER_SEGMENT)

    t = 1.0 / params.f_ref_hz
    d_p = (params.t_upd_s + params.t_clkq_s + params.t_dac_p_s) / t
    d_i = (params.t_upd_s + params.t_clkq_s + params.t_dac_i_s) / t
    f_out = n * params.f_ref_hz
    h = loop.closed_loop(freq[1:], k, kp, ki, params.p_per_i, d_p, d_i, params.f_ref_hz)
    w = (2 * np.pi * freq[1:]) ** 2 * f_out ** 2
    q = 1.0 / (16 * freq_hz(band, code, 0, params))          # one phase step, seconds
    lin = {"lin_quant": np.abs(h) ** 2 * np.full(len(h), 2 * q ** 2 / 12 / params.f_ref_hz),
           "lin_ring": np.abs(1 - h) ** 2 * (params.ring_fm_white + params.ring_fm_flicker_1hz / freq[1:]) / w,
           "lin_dac": np.abs(1 - h) ** 2 * (params.dac_fm_white + params.dac_fm_flicker_1hz / freq[1:]) / w,
           "lin_ref": np.abs(h) ** 2 * np.full(len(h), 2 * ref_rms ** 2 / params.f_ref_hz)}
    inside = (freq[1:] >= 1e4) & (freq[1:] <= 5e7)
    df = freq[1] - freq[0]
    for name, dens in lin.items():
        out[name] = float(np.sqrt(np.sum(dens[inside]) * df))
        spectra[name] = np.concatenate([[0.0], dens])
    out["lin"] = math.sqrt(sum(out[name] ** 2 for name in lin))
    out["jitter"] = max(out["lin"], out["all"])
    if psd_path:
        names = ["quant", "lin_quant", "lin_ring", "lin_ref", "lin_dac", "all"]
        np.savetxt(psd_path, np.column_stack([freq] + [spectra[k] for k in names]),
                   header="f_hz " + " ".join(f"s_{k}_s2_per_hz" for k in names), comments="")
    return out, (band, code, kp, ki)


def ripple_parts(params, seed=11):
    """Peak-to-peak sample-clock edge error with 5 mV, 1 MHz on vcc, N = 10,
    two ways. Edge times: a ring ahead in phase gives early edges (-x), the
    retiming's delay per mV late ones. The edge model: the quantiser, ring
    pushing and the retiming together in the edge loop ("edge"). The linear
    sum: the ring's pushing through 1 - H and the retiming as one 1 MHz
    phasor, plus the quantiser's own peak-to-peak ("lin")."""
    n = N_JITTER
    band = loop.search_band(params, n)
    code = loop.lock_code(params, band, n)
    kp, ki = loop.gain_norm(loop.local_k(params, band, code), params.p_per_i, params.f_ref_hz)
    edges, skip = 3000, 1000
    t = np.arange(edges) / params.f_ref_hz
    v = RIPPLE_V * np.sin(2 * math.pi * RIPPLE_HZ * t)
    latch = params.latch_ps_per_mv * 1e-12 * v * 1e3
    quiet = loop.Loop(params, n, kp, ki, band, int(round(code)), seed=seed).run(edges)["x"]
    pushed = loop.Loop(params, n, kp, ki, band, int(round(code)), seed=seed).run(
        edges, ripple=(RIPPLE_V, RIPPLE_HZ, params.kvdd_per_v))["x"]
    ring, both = linear_ripple(params, kp, ki, band, code)
    quant = noise.peak_to_peak(quiet, skip)
    return {"quant": quant, "ring": ring, "latch": noise.peak_to_peak(latch, skip),
            "lin": both + quant, "edge": noise.peak_to_peak(latch - pushed, skip)}


def linear_ripple(params, kp, ki, band, code):
    """The 1 MHz edge error, quantiser left out: the ring's pushing through
    1 - H (a ring ahead in phase gives early edges) alone, and with the
    retiming's delay added as phasors; both peak to peak."""
    t = 1.0 / params.f_ref_hz
    d_p = (params.t_upd_s + params.t_clkq_s + params.t_dac_p_s) / t
    d_i = (params.t_upd_s + params.t_clkq_s + params.t_dac_i_s) / t
    k = loop.local_k(params, band, code)
    h = loop.closed_loop(np.array([RIPPLE_HZ]), k, kp, ki, params.p_per_i, d_p, d_i, params.f_ref_hz)[0]
    w = 2 * math.pi * RIPPLE_HZ
    # vcc = A sin(w t): the ring's phase error A K_VDD f0 / (j w) cycles, its edges -1/f0 of that
    k = params.kvdd_per_v
    if math.isfinite(params.kvdd_1mhz_phase_deg):
        k = abs(k) * complex(math.cos(math.radians(params.kvdd_1mhz_phase_deg)),
                             math.sin(math.radians(params.kvdd_1mhz_phase_deg)))
    ring = -(1 - h) * k * RIPPLE_V / (1j * w)
    latch = params.latch_ps_per_mv * 1e-12 * RIPPLE_V * 1e3
    return 2 * abs(ring), 2 * abs(ring + latch)


def lock_figures(params, workdir):
    """Power-up to lock at N = 8, 10, 12: pll_ctrl in Icarus against the model."""
    path = os.path.join(workdir, "params.json")
    worst, missed = 0.0, []
    for n in N_SET:
        build = os.path.join(workdir, f"lock_n{n}")
        with open(build + ".log", "w") as log:
            subprocess.run([sys.executable, "-m", "model.lock_cosim", path, str(n), build],
                           cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        result = os.path.join(build, "lock.txt")
        if not os.path.exists(result):
            raise RuntimeError(f"lock co-simulation at N = {n} gave no result; see {build}.log")
        words = [int(w) for w in open(result).read().split()]
        if len(words) != 6:
            raise RuntimeError(f"{result}: garbled")
        r = dict(zip(("edges", "state", "band", "i", "kp", "ki"), words))
        if r["edges"] < 0:
            missed.append(n)
            say(f"lock_failed_n{n}_state", r["state"])
            continue
        us = r["edges"] / params.f_ref_hz * 1e6
        say(f"lock_n{n}_us", us)
        say(f"lock_n{n}_band", r["band"])
        say(f"lock_n{n}_kp", r["kp"])
        say(f"lock_n{n}_ki", r["ki"])
        worst = max(worst, us)
    if missed:
        sys.stderr.write(f"run.py: no lock at N = {missed}; lock_us is not printed\n")
    else:
        say("lock_us", worst)


# main
def lean_fit(bench, first, band, code, runs):
    """Params from the tuning decks and the supply deck: the tuning table
    (with the supply deck's settled points at the lock code and 256 above
    it, and every point scaled to the reference running), delays, DAC
    latencies and P gain; with the figures to print. Supply pushing comes
    later, from the pushing deck."""
    freq, vctl, drift = (dict(first[0]), dict(first[1]), first[2])
    for name in ("side0", "side1"):
        if name not in runs:
            continue
        f, v, d = read_tune(bench, name, runs[name][1])
        freq.update(f)
        vctl.update(v)
        drift = max(drift, d)
    sup = fit_supply(bench, *runs["supply"][1])
    params = Params(corner=os.environ.get("SIGNOFF_CORNER", "typ"))
    # the supply deck's settled points at the lock code and 256 above it:
    # the loop works there, over 1000 codes from the nearest tuning point
    params.tuning = table_of(freq)
    table_error = 100 * (freq_hz(band, code, 0, params) / sup["f_nom"] - 1)
    freq[(band, code)] = sup["f_nom"]
    freq[(band, min(code + 256, CODES - 1))] = sup["f_up"]
    # every point was read with the reference held low; in the loop it runs
    freq = {point: f * sup["ref_running"] for point, f in freq.items()}
    params.tuning = table_of(freq)
    for b in range(BANDS):
        f = [p[1] for p in params.tuning[b]]
        if any(f1 <= f0 for f0, f1 in zip(f[:-1], f[1:])):
            raise RuntimeError(f"band {b}: frequency not monotonic in code: {f}")
    # supply pushing comes from the pushing deck, after the lean part
    params.kvdd_per_v = params.latch_ps_per_mv = float("nan")
    params.t_upd_s = sup["t_upd"]
    params.t_dac_p_s = sup["t_dac_p"]
    params.t_dac_i_s = sup["t_dac_i"]
    params.p_per_i = sup["g"]
    params.t_clkq_s = sup["t_clkq"]
    figures = {"t_clkq_ns": 1e9 * sup["t_clkq"],
               "tune_drift_max_pct": 100 * drift, "lock_code_table_error_pct": table_error,
               "ref_running_pct": 100 * (sup["ref_running"] - 1)}
    return params, sup, table_of(vctl), figures


def fit_params(bench, lean=False, n=N_JITTER):
    """The model's parameters from the block decks at the corner. Lean (the
    agree and loop benches): every band at mid code and the supply deck at
    the lock point of N = n, no side, pushing, kick or noise deck."""
    # every band at mid code, two bands a deck, then the lock point of N = n
    jobs = [tune_job(bench, f"mid{h}", snake((2 * h, 2 * h + 1), MID_CODES)) for h in range(BANDS // 2)]
    freq, vctl, drift = {}, {}, 0.0
    for name, (_, plan) in bench.run(jobs, processes=MID_PROCESSES).items():
        f, v, d = read_tune(bench, name, plan)
        freq.update(f)
        vctl.update(v)
        drift = max(drift, d)
    first = Params(corner=os.environ.get("SIGNOFF_CORNER", "typ"))
    first.tuning = table_of(freq)
    band = loop.search_band(first, n)
    code = int(round(loop.lock_code(first, band, n)))
    side_bands = sorted({loop.search_band(first, m) for m in N_SET})
    runs = second_stage(bench, first, band, code, side_bands, lean)
    params, sup, vctl_pts, figures = lean_fit(bench, (freq, vctl, drift), band, code, runs)
    for name, value in figures.items():
        say(name, value)
    if lean:
        say(f"lock_band_n{n}", band)
        say(f"lock_code_n{n}", code)
        say("p_gain_i_codes", params.p_per_i)
        return params
    push = fit_pushing(bench, runs)
    params.latch_ps_per_mv = push["latch_ps_per_mv"]
    xs, gs = fit_isf(bench, runs["isf"][1])

    # df/dV of the control node about the lock code, from the tuning points
    pairs = list(zip(vctl_pts[band][:-1], vctl_pts[band][1:]))
    (c0, v0), (c1, v1) = min(pairs, key=lambda pr: abs(0.5 * (pr[0][0] + pr[1][0]) - code))
    kv = (freq_hz(band, c1, 0, params) - freq_hz(band, c0, 0, params)) / (v1 - v0)
    f_bn = tails_gain(push, kv)
    ac = read_supply_ac(bench)
    k1m, k_direct = kvdd_1mhz(push, kv, f_bn, ac)
    # the edge model takes the 1 MHz magnitude with the sign of its real part
    params.kvdd_per_v = math.copysign(abs(k1m), k1m.real)
    params.kvdd_1mhz_phase_deg = math.degrees(math.atan2(k1m.imag, k1m.real))
    noise_code = runs["noise"][1]
    with open(os.path.join(bench.workdir, "noise.txt")) as handle:
        dens = fit_noise(bench, handle.read(), xs, gs, kv, f_bn)
    params.ring_fm_white, params.ring_fm_flicker_1hz = dens["ring_white"], dens["ring_flicker"]
    params.dac_fm_white, params.dac_fm_flicker_1hz = dens["dac_white"], dens["dac_flicker"]
    say("node_noise_pa_per_rthz", math.sqrt(dens["node_white_a2_per_hz"]) * 1e12)
    # the free ring's white part as L(1 MHz), and its 1/f^3 corner
    params.ring_white_dbc = 10 * math.log10(params.ring_fm_white / (2 * 1e12))
    params.ring_corner_hz = params.ring_fm_flicker_1hz / params.ring_fm_white
    ref_in, ref_slew = ref_path_noise(bench, open(os.path.join(bench.workdir, "noise.txt")).read(), runs["supply"][1])
    params.ref_path_ps_rms = ref_in / ref_slew * 1e12

    f0 = freq_hz(band, code, 0, params)
    say("lock_band_n10", band)
    say("lock_code_n10", code)
    say("f_lock_n10_ghz", f0 / 1e9)
    for b in range(BANDS):
        say(f"f_b{b}_mid_ghz", freq_hz(b, CODES // 2, 0, params) / 1e9)
    for b in side_bands:
        for share, c in ((10, 410), (50, 2048), (90, 3686)):
            say(f"k_b{b}_c{share}_khz", loop.local_k(params, b, c) / 1e3)
    say("k_n10_khz", loop.local_k(params, band, code) / 1e3)
    say("k_supply_deck_khz", sup["k_supply"] / 1e3)
    say("p_gain_i_codes", params.p_per_i)
    say("k_vdd_static_pct_per_v", 100 * push["kvdd"])
    say("k_vdd_ring_own_pct_per_v", 100 * k_direct)
    say("k_vdd_1mhz_pct_per_v", 100 * params.kvdd_per_v)
    say("k_vdd_1mhz_phase_deg", params.kvdd_1mhz_phase_deg)
    say("df_dvbn_ghz_per_v", f_bn / 1e9)
    say("dvbn_dvcc", push["dvbn_dvcc"])
    say("dvbn_dvcc_1mhz", abs(ac["1mhz"]["vbn"]))
    say("dvd_dvcc_1mhz", abs(ac["1mhz"]["vd"]))
    say("latch_ps_per_mv", params.latch_ps_per_mv)
    say("latch_delay_ps", push["latch_delay"] * 1e12)
    say("ref_in_noise_uv_rms", ref_in * 1e6)
    say("ref_in_slew_v_per_ns", ref_slew * 1e-9)
    say("ref_path_ps_rms", params.ref_path_ps_rms)
    say("t_upd_ns", params.t_upd_s * 1e9)
    print("note: the counter's timing in the model (T_D 200, T_G 100, D_A 150, D_B 120 ps) is the first cut's "
          "constants, not a deck's at this corner (counter_timing_model in signoff/pending)", flush=True)
    say("t_dac_p_ns", params.t_dac_p_s * 1e9)
    say("t_dac_i_ns", params.t_dac_i_s * 1e9)
    say("isf_rms_cycles_per_fc", math.sqrt(fit.periodic_mean(xs, gs ** 2)) * 1e-15)
    say("isf_dc_cycles_per_fc", fit.periodic_mean(xs, gs) * 1e-15)
    say("kv_ghz_per_v", kv / 1e9)
    say("noise_band", noise_code[0])
    say("noise_code", noise_code[1])
    say("ring_fm_white_hz2_per_hz", params.ring_fm_white)
    say("ring_l1mhz_dbc", params.ring_white_dbc)
    say("ring_flicker_corner_hz", params.ring_corner_hz)
    say("dac_fm_white_hz2_per_hz", params.dac_fm_white)
    say("vbn_fm_white_hz2_per_hz", dens["vbn_white"])
    say("vbn_fm_flicker_1hz_hz2", dens["vbn_flicker"])
    return params


def own_fit(workdir, n=N_JITTER):
    """The lean fit for N = n, made in workdir from this bench's own decks."""
    os.makedirs(workdir, exist_ok=True)
    bench = Bench(workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    return fit_params(bench, lean=True, n=n)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "agree"):
        sys.stderr.write("usage: run.py model|agree\n")
        return 2
    workdir = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (workdir and header and netlist) or not (VDD > 0 and VCC > 0):
        sys.stderr.write("run.py: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VCC must be set\n")
        return 2
    bench = Bench(workdir, header, netlist)
    params = fit_params(bench, lean=sys.argv[1] == "agree")
    params.to_json(os.path.join(workdir, "params.json"))

    if sys.argv[1] == "agree":
        sys.path.insert(0, DECKS)
        import agree
        result = agree.run(params, workdir)
        if isinstance(result, dict):
            for name, value in result.items():
                if isinstance(value, str):
                    print(f"{name}: {value}", flush=True)
                else:
                    say(name, value)
        else:
            print(result, flush=True)
        return 0

    cases, d_p, d_i = loop_figures(params)
    say("latency_p_periods", d_p)
    say("latency_i_periods", d_i)
    for n, share, band, kp, ki, bw, pk in cases:
        say(f"bw_n{n}_c{share}_mhz", bw / 1e6)
        say(f"peaking_n{n}_c{share}_db", pk)
        say(f"kp_n{n}_c{share}", kp)
        say(f"ki_n{n}_c{share}", ki)
    bw_lo, bw_hi, peak = extremes(cases)
    say("bw_mhz", bw_lo / 1e6)
    say("bw_mhz", bw_hi / 1e6)
    say("peaking_db", peak)

    jit, _ = jitter_parts(params, psd_path=os.path.join(workdir, "jitter_psd.txt"))
    say("jitter_edge_quant_ps", jit["quant"] * 1e12)
    say("jitter_edge_ps", jit["all"] * 1e12)
    for part in ("quant", "ring", "dac", "ref"):
        say(f"jitter_lin_{part}_ps", jit[f"lin_{part}"] * 1e12)
    say("jitter_lin_ps", jit["lin"] * 1e12)
    say("jitter_ps", jit["jitter"] * 1e12)

    lock_figures(params, workdir)

    rip = ripple_parts(params)
    say("ripple_quant_pp_ps", rip["quant"] * 1e12)
    say("ripple_ring_pp_ps", rip["ring"] * 1e12)
    say("ripple_latch_pp_ps", rip["latch"] * 1e12)
    say("ripple_lin_pp_ps", rip["lin"] * 1e12)
    say("ripple_edge_pp_ps", rip["edge"] * 1e12)
    say("ripple_pp_ps", max(rip["lin"], rip["edge"]) * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
