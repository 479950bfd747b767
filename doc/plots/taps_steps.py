#!/usr/bin/env python3
"""Draws doc/taps_steps.png, the 16 phase steps of every mismatch sample of
the taps bench at each corner, from signoff's run folders.

    python3 doc/plots/taps_steps.py OUT.png LABEL=FOLDER [LABEL=FOLDER ...]

FOLDER is a bench folder such as build/work/taps/taps_slow8/spec/taps after
`signoff sim signoff/pll.toml taps --corner slow --samples 8 ...`; each of its
sample folders holds taps.txt.
"""
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import taps_post  # noqa: E402


def main():
    out = sys.argv[1]
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for offset, pair in enumerate(sys.argv[2:]):
        label, folder = pair.split("=", 1)
        worst = 0.0
        count = 0
        for path in sorted(glob.glob(os.path.join(folder, "*", "taps.txt"))):
            time, d = taps_post.read_taps(path)
            period, steps = taps_post.phase_steps(time, d)
            error = 100 * (steps / (period / 16) - 1)
            x = np.arange(16) + 0.25 * (offset - 1)
            ax.plot(x, error, ".", color=f"C{offset}", ms=3,
                    label=None if count else label)
            worst = max(worst, np.abs(error).max())
            count += 1
        print(f"{label}: {count} samples, worst {worst:.2f} %")
    ax.axhline(30, color="k", lw=0.8, ls="--")
    ax.axhline(-30, color="k", lw=0.8, ls="--")
    ax.set_xlabel("phase step k (ph[k] to ph[k+1])")
    ax.set_ylabel("error from T/16 (%)")
    ax.set_xticks(range(16))
    ax.set_ylim(-35, 35)
    ax.legend(loc="lower right", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
