#!/usr/bin/env python3
"""python3 tests/logic/plot_power_up.py RUN_DIR OUT.png [LABEL]: power-up to lock
from the logic bench's power_up_nN.csv files (RUN_DIR/pll_seq)."""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STATES = ["off", "bias", "check", "band", "gain", "acquire", "locked", "error", "manual", "rest"]


def main():
    run, out = Path(sys.argv[1]), sys.argv[2]
    label = sys.argv[3] if len(sys.argv) > 3 else str(run)
    files = sorted(run.glob("power_up_n*.csv"), key=lambda f: int(f.stem.split("_n")[1]))
    if not files:
        sys.exit(f"no power_up_n*.csv in {run}")
    fig, ax = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    for f in files:
        rows = list(csv.DictReader(open(f)))
        t = [float(r["t_us"]) for r in rows]
        n = f.stem.split("_n")[1]
        ax[0].step(t, [int(r["state"]) for r in rows], where="post", label=f"N = {n}")
        ax[1].step(t, [int(r["i"]) + int(r["p"]) for r in rows], where="post")
        closed = [(x, int(r["e"])) for x, r in zip(t, rows) if r["state"] in ("5", "6")]
        ax[2].step([c[0] for c in closed], [c[1] for c in closed], where="post")
    ax[0].set_yticks(range(8))
    ax[0].set_yticklabels(STATES[:8], fontsize=7)
    ax[0].legend(fontsize=7, ncol=5)
    ax[1].set_ylabel("i + p (codes)")
    ax[2].set_ylabel("e, closed loop\n(half-LSB)")
    ax[2].set_ylim(-40, 40)
    ax[2].set_xlabel("time from reset (us)")
    ax[0].set_title(f"pll_ctrl power-up to lock, model ring at typ\n{label}", fontsize=9)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
