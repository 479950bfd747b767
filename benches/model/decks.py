"""The model bench's decks: the code pins' stimulus, the deck templates
filled, ngspice runs with their operating-point leads, and the tuning
decks read back."""

import concurrent.futures
import os
import subprocess
import sys
import threading
import time

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model import fit  # noqa: E402
from model.params import BANDS  # noqa: E402
import cores  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
EDGE = 50e-12                 # logic edges on the code pins
START = 8e-9                  # ring start-up and self-heating before the first point
SETTLE_I = 6e-9               # a tuning point after an I-code step: the I-DAC's long tail
SETTLE_BAND = 2e-9            # after a band step at the same I code
MEASURE = 2.5e-9              # then the 16 tap crossings give the frequency
PROCESSES = 2
LEAD_CODES = (2304, 1792, 1024)   # operating points to start from: the first, then the deck's own
LEAD_T = 1e-9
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
