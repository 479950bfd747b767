#!/usr/bin/env python3
# usage: agree_plot.py RUN_FOLDER OUT.png "LABEL"
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agree  # noqa: E402


def main(argv):
    run, out, label = argv[1], argv[2], argv[3]
    saved = json.loads(Path(run, "agree.json").read_text())
    pre, step_edge = saved["presets"], saved["step_edge"]
    n, f_ref, rows = agree.read_ctrl(Path(run, "ctrl.log"))
    j = agree.edge_index(rows, f_ref) - step_edge

    params = agree.Params.from_json(Path(run, "params.json"))
    data = agree.np.loadtxt(Path(run, "ring.txt"), ndmin=2)
    grid, ring, model, _, _, _ = agree.phase_responses(params, pre, rows, data[:, 0], data[:, 1], step_edge)
    k = agree.np.arange(len(grid))
    nominal = 16 * n * k

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.plot(k, ring - nominal, "o-", ms=4, lw=0.8, label="transistors (crossings)")
    top.plot(k, model - nominal, "s--", ms=3, lw=0.8, label="model (its filter on the logged e)")
    top.axhline(saved["step_lsb"], color="0.7", lw=0.5)
    top.set_ylabel("phase gained (LSB)")
    top.legend(loc="lower right", fontsize=8)
    bottom.plot(j, rows[:, 2], "o-", ms=3, lw=0.8, color="C2", label="p")
    bottom.plot(j, rows[:, 3] - pre["i_code"], "o-", ms=3, lw=0.8, color="C3", label="i - preset")
    bottom.set_ylabel("code")
    bottom.set_xlabel(f"reference edge from the step of +{saved['step_lsb']} LSB")
    bottom.legend(loc="upper right", fontsize=8)
    fig.suptitle(label, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main(sys.argv)
