"""The model's controller (model/loop.py) against rtl/loop_filter.sv, edge
by edge: both take the same edges (this edge's D, plausible or not, a
Johnson code or a bubble, re-aligned after an implausible edge) and must
give the same p and I codes after every edge. Icarus runs the RTL."""

import random
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import loop

ROOT = Path(__file__).resolve().parents[2]
TB = Path(__file__).with_name("loop_filter_edges.sv")


def edges(seed, count=400, implausible=0.08, bubble=0.08):
    """(load, D, upd, code_ok, aligned) per edge: the entry edge loads and
    aligns; an edge after an implausible one re-aligns (D = 0)."""
    rng = random.Random(seed)
    out, last_upd = [], True
    for k in range(count):
        d = rng.choice([rng.randint(-3, 3), rng.randint(-9, 8), rng.randint(-40, 40)])
        upd = k == 0 or rng.random() > implausible
        ok = rng.random() > bubble
        aligned = k == 0 or (upd and not last_upd)
        out.append((int(k == 0), 0 if aligned else d, int(upd), int(ok), int(aligned)))
        last_upd = upd
    return out


def rtl_codes(tmp_path, kp16, ki16, preset, seq):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run the RTL")
    lines = [f"{kp16} {ki16} {preset}"] + [" ".join(map(str, s)) for s in seq]
    (tmp_path / "edges.txt").write_text("\n".join(lines) + "\n")
    build = subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", str(TB), str(ROOT / "rtl" / "loop_filter.sv")],
                           cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    done = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    codes = np.loadtxt(tmp_path / "codes.txt", dtype=int, ndmin=2)
    assert len(codes) == len(seq), "the RTL gave codes for fewer edges than it was given"
    return codes[:, 0], codes[:, 1]


def model_codes(kp16, ki16, preset, seq):
    e = [1 if s[4] else max(-127, min(127, 2 * s[1] + 1)) for s in seq]
    return loop.controller_codes(kp16, ki16, preset, e, [bool(s[2]) for s in seq],
                                 johnson=[bool(s[3]) for s in seq])


@pytest.mark.parametrize("kp16, ki16, preset, seed, implausible, bubble", [
    (124, 5, 2048, 1, 0.0, 0.0),          # every edge plausible and a Johnson code
    (124, 5, 2048, 2, 0.08, 0.0),         # implausible edges
    (124, 5, 2048, 3, 0.0, 0.08),         # bubbles in sa
    (115, 5, 1406, 4, 0.08, 0.08),
    (300, 40, 20, 5, 0.05, 0.05),         # near the I clamp at 0
    (300, 40, 4080, 6, 0.05, 0.05),       # near the I clamp at 4095
])
def test_model_controller_follows_the_rtl(tmp_path, kp16, ki16, preset, seed, implausible, bubble):
    seq = edges(seed, implausible=implausible, bubble=bubble)
    p_rtl, i_rtl = rtl_codes(tmp_path, kp16, ki16, preset, seq)
    p_mod, i_mod = model_codes(kp16, ki16, preset, seq)
    off = [k for k in range(len(seq)) if p_rtl[k] != p_mod[k] or i_rtl[k] != i_mod[k]]
    assert not off, (f"{len(off)} of {len(seq)} edges differ, first at edge {off[0]}: "
                     f"RTL p {p_rtl[off[0]]} I {i_rtl[off[0]]}, model p {p_mod[off[0]]} I {i_mod[off[0]]}")
