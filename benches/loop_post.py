#!/usr/bin/env python3
"""Post-processing of the whole-loop deck (benches/loop.sp).

Reads, from this run's folder ($SIGNOFF_DIR, else the current folder):
  ctrl.log  written by the co-simulated logic (benches/loop_ctrl.sv): a header
            line '# N <n> FREF_HZ <f>' and one line per ck_upd edge,
            '<time_ps> <e> <p> <i> <band> <ok> <sa> <c1> <c2> <c3>', ok = 1
            when the decoder found the edge plausible and the loop updated;
  ring.txt  ngspice wrdata of the counter tap pair: time, v(ckp) - v(ckn).
Prints, for signoff:
  locked    1 when the last 32 reference periods all have |e| <= 4 half-LSBs
            and the DCO's mean frequency over them, from the waveform's
            rising zero crossings, is within 500 ppm of N * f_ref; else 0.
            Stricter than that definition in one way: every one of those
            edges must also have been plausible (ok = 1), so that a loop
            held or re-aligned edge after edge (|e| small by construction)
            is never read as locked.
  spur_dbc  the reference spur: the phase modulation of the DCO at f_ref over
            the same window, as a sideband relative to the carrier.
and, for the record, f_ppm, e_abs_max, p_span.
Exits non-zero when a file is missing or too short: a check that can't run fails.
"""
import math
import os
import sys

import numpy as np

WINDOW = 32          # reference periods judged
E_MAX = 4            # half-LSBs
PPM_MAX = 500.0


def fail(msg):
    print(f"loop_post: {msg}", file=sys.stderr)
    sys.exit(1)


def read_ctrl(path):
    n = fref = None
    rows = []
    with open(path) as fh:
        for line in fh:
            parts = line.split()
            if not parts:
                continue
            if parts[0] == "#":
                kv = dict(zip(parts[1::2], parts[2::2]))
                n = int(kv["N"])
                fref = float(kv["FREF_HZ"])
                continue
            if len(parts) != 10:
                fail(f"unparsed line in {path}: {line.strip()!r}")
            try:
                rows.append([float(x) for x in parts[:6]])
            except ValueError:
                fail(f"unparsed line in {path}: {line.strip()!r}")
    if n is None:
        fail(f"{path} has no header line")
    return n, fref, np.array(rows)


def rising_crossings(t, v):
    """Times where v crosses 0 upwards, linearly interpolated."""
    k = np.where((v[:-1] < 0.0) & (v[1:] >= 0.0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    ctrl = os.path.join(run, "ctrl.log")
    ring = os.path.join(run, "ring.txt")
    for f in (ctrl, ring):
        if not os.path.isfile(f):
            fail(f"missing {f}")
    n, fref, rows = read_ctrl(ctrl)
    if len(rows) < WINDOW + 1:
        fail(f"only {len(rows)} reference edges in {ctrl}; {WINDOW + 1} needed")
    win = rows[-WINDOW:]
    t0 = rows[-WINDOW - 1, 0] * 1e-12      # the edge before the window opens
    t1 = win[-1, 0] * 1e-12
    e = win[:, 1]

    data = np.loadtxt(ring)
    if data.ndim != 2 or data.shape[1] < 2:
        fail(f"{ring} is not a two-column waveform")
    t, v = data[:, 0], data[:, 1]
    if t[-1] < t1:
        fail("the waveform ends before the last reference edge")
    tc = rising_crossings(t, v)
    tc = tc[(tc >= t0) & (tc <= t1)]
    if len(tc) < 10:
        fail("too few DCO cycles in the window")
    f_mean = (len(tc) - 1) / (tc[-1] - tc[0])
    ppm = (f_mean / (n * fref) - 1.0) * 1e6

    # Reference spur: phase deviation of the crossings from a straight line,
    # then its Fourier component at f_ref (the window holds whole periods).
    k = np.arange(len(tc))
    slope, icpt = np.polyfit(k, tc, 1)
    phase = 2 * math.pi * (tc - (slope * k + icpt)) / slope    # rad, lagging positive
    comp = np.sum(phase * np.exp(-2j * math.pi * fref * tc)) * 2 / len(tc)
    beta = abs(comp)                                           # peak phase deviation, rad
    spur = 20 * math.log10(max(beta / 2, 1e-12))

    plausible = win[:, 5]
    locked = int(np.all(np.abs(e) <= E_MAX) and np.all(plausible == 1) and abs(ppm) <= PPM_MAX)
    print(f"locked = {locked}")
    print(f"spur_dbc = {spur:.1f}")
    print(f"f_ppm = {ppm:.1f}")
    print(f"e_abs_max = {int(np.max(np.abs(e)))}")
    print(f"p_span = {int(win[:, 2].max() - win[:, 2].min())}")
    print(f"held_edges = {int(np.sum(plausible != 1))}")


if __name__ == "__main__":
    main()
