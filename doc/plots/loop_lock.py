#!/usr/bin/env python3
"""Draws doc/loop_lock.png, a lock transient, from one run folder that holds
ctrl.log and ring.txt (benches/loop_ctrl.sv and the loop decks write them).

    python3 doc/plots/loop_lock.py RUN_FOLDER [OUT.png [TITLE]]

RUN_FOLDER is e.g. build/signoff/pll/spec/loop/typ/settle, the loop bench's
settling run. The title names the run.
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    run = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/loop_lock.png"
    label = sys.argv[3] if len(sys.argv) > 3 else run
    rows, n, fref = [], None, None
    for line in open(f"{run}/ctrl.log"):
        parts = line.split()
        if parts[0] == "#":
            kv = dict(zip(parts[1::2], parts[2::2]))
            n, fref = int(kv["N"]), float(kv["FREF_HZ"])
            continue
        rows.append([float(x) for x in parts[:6]])
    rows = np.array(rows)
    t_e, e, p, i = rows[:, 0] * 1e-3, rows[:, 1], rows[:, 2], rows[:, 3]

    d = np.loadtxt(f"{run}/ring.txt")
    t, v = d[:, 0], d[:, 1]
    k = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    tc = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    edges = np.arange(np.ceil(tc[0] * fref), np.floor(tc[-1] * fref)) / fref
    cyc = np.interp(edges, tc, np.arange(len(tc)))
    f_ppm = (np.diff(cyc) * fref / (n * fref) - 1) * 1e6

    fig, ax = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    ax[0].step(t_e, e, where="post")
    ax[0].set_ylabel("e (half-LSB)")
    ax[1].step(t_e, p, where="post", label="p (P-DAC)")
    ax[1].step(t_e, i - i[0], where="post", label=f"i - {int(i[0])} (I-DAC)")
    ax[1].set_ylabel("code")
    ax[1].legend(fontsize=7, loc="upper right")
    ax[2].plot(edges[1:] * 1e9, f_ppm, ".-", ms=3)
    ax[2].axhspan(-500, 500, color="0.9")
    ax[2].set_ylabel(f"f / {n} f_ref - 1 (ppm)")
    ax[2].set_xlabel("time (ns)")
    ax[2].set_ylim(-3000, 3000)
    ax[0].set_title(f"{label}, N = {n}", fontsize=8)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
