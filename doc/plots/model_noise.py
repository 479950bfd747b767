#!/usr/bin/env python3
"""Draws doc/model_noise.png, the sample clock's phase noise by source, from
one run folder of the model bench (jitter_psd.txt, written by
benches/model/run.py: time-error densities of the locked model at N = 10,
each source alone and all together).

    python3 doc/plots/model_noise.py RUN_FOLDER [OUT.png] [LABEL]

RUN_FOLDER is e.g. build/signoff/pll.sim.model/spec/model/slow after
`signoff sim signoff/pll.toml model --corner slow`.
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

F_SAMPLE = 250e6
NAMES = {"quant": "quantisation alone (edge model, noiseless run)",
         "lin_quant": "quantisation as white noise, through H (linear)",
         "lin_ring": "ring devices, vref and vbn, through 1 - H (linear)",
         "lin_ref": "reference path (refin, ref_buf's two stages), through H (linear)",
         "lin_dac": "DACs and control node, through 1 - H (linear)",
         "all": "all together (edge model)"}


def main():
    run = sys.argv[1]
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/model_noise.png"
    label = sys.argv[3] if len(sys.argv) > 3 else run
    with open(f"{run}/jitter_psd.txt") as handle:
        head = handle.readline().split()
    data = np.loadtxt(f"{run}/jitter_psd.txt", skiprows=1)
    f = data[:, 0]
    keep = (f >= 1e4) & (f <= 5e7)
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for col, name in enumerate(head[1:], start=1):
        key = name[2:].rsplit("_s2_per_hz", 1)[0]
        s_phi = (2 * np.pi * F_SAMPLE) ** 2 * data[:, col]
        ax.semilogx(f[keep], 10 * np.log10(s_phi[keep] / 2), lw=1.8 if key == "all" else 1.0,
                    color="k" if key == "all" else None, label=NAMES.get(key, key))
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) of the 250 MHz sample clock (dBc/Hz)")
    ax.set_title(f"Model estimate by source, N = 10: {label}", fontsize=8)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


if __name__ == "__main__":
    main()
