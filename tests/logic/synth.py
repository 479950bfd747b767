"""pll_ctrl through Yosys onto the kit's standard cells: flop count, area,
cells left unmapped, and a gate-level netlist for Icarus."""

import os
import re
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIB = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS_V = KIT / "verilog" / "sg13g2_stdcell.v"
UDP_V = KIT / "verilog" / "sg13g2_udp.v"
SEQUENTIAL = re.compile(r"^sg13g2_(s?df\w*|dl\w*|slgcp\w*)$")
FLOP = re.compile(r"^sg13g2_s?df\w*$")


class SynthError(RuntimeError):
    pass


def script(sources, top, params, netlist):
    overrides = " ".join(f"-G {k}={v}" for k, v in params.items())
    files = " ".join(str(s) for s in sources)
    return "\n".join([
        f"read_liberty -lib {LIB}",
        f"read_slang -D SYNTHESIS {overrides} {files} --top {top}",
        f"synth -top {top} -flatten",
        f"dfflibmap -liberty {LIB}",
        f"abc -liberty {LIB}",
        "opt_clean",
        f"stat -liberty {LIB}",
        f"write_verilog -noattr -noexpr {netlist}",
        ""])


def parse_stat(log):
    """{cell: count} and the chip area from the last `stat` of a Yosys log."""
    text = Path(log).read_text()
    last = text.rfind("Printing statistics")
    if last < 0:
        raise SynthError(f"{log}: no statistics")
    part = text[last:]
    cells = {}
    for m in re.finditer(r"^\s+(\d+)\s+(?:[-\d.E+]+\s+)?(\S+)\s*$", part, re.M):
        name = m.group(2)
        if name.startswith("sg13g2_") or name.startswith("$"):
            cells[name] = cells.get(name, 0) + int(m.group(1))
    area = re.search(r"Chip area for module '\\?\S+':\s*([\d.]+)", part)
    if not cells or area is None:
        raise SynthError(f"{log}: statistics without cells or area")
    return cells, float(area.group(1))


def run(sources, top, build, params=None):
    """Synthesise; returns {flops, latches_and_gates, area_um2, unmapped, netlist, cells}."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    netlist = build / f"{top}_gates.v"
    ys = build / "synth.ys"
    log = build / "yosys.log"
    ys.write_text(script(sources, top, params or {}, netlist))
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(log), str(ys)], cwd=build, env=env,
                              capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise SynthError(f"yosys did not run: {exc}") from None
    if done.returncode != 0:
        raise SynthError(f"yosys exited with {done.returncode}: {(done.stderr or done.stdout)[-400:]}")
    cells, area = parse_stat(log)
    unmapped = sorted(c for c in cells if c.startswith("$"))
    flops = sum(n for c, n in cells.items() if FLOP.match(c))
    other = sum(n for c, n in cells.items() if SEQUENTIAL.match(c) and not FLOP.match(c))
    if not netlist.exists():
        raise SynthError("yosys wrote no netlist")
    return {"flops": flops, "latches_and_gates": other, "area_um2": area, "unmapped": unmapped,
            "netlist": netlist, "cells": cells}


def cell_models(folder):
    """The kit's cell models as Icarus reads them: timing blocks left out and
    the timing checks' delayed copies of the pins replaced by the pins. The
    copy is written to `folder` at run time; returns [cells, primitives]."""
    text = CELLS_V.read_text()
    text = re.sub(r"\bspecify\b.*?\bendspecify\b", "", text, flags=re.S)
    text = re.sub(r"^\s*wire\s+delayed_\w+(\s*,\s*delayed_\w+)*\s*;\s*$", "", text, flags=re.M)
    text = re.sub(r"\bdelayed_(\w+)", r"\1", text)
    out = Path(folder) / "sg13g2_stdcell_icarus.v"
    out.write_text(text)
    return [out, UDP_V]
