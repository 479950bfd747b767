#!/usr/bin/env python3
"""Logic bench: python3 tests/logic/run.py [--build DIR]; prints failures = F."""

import argparse
import os
import sys
import tempfile
import xml.etree.ElementTree as ET
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RTL = ROOT / "rtl"

CTRL = ["clock_gate.sv", "set_reset_flop.sv", "udiv.sv", "pdc_decode.sv", "loop_filter.sv", "band_search.sv", "gain_norm.sv",
        "lock_detect.sv", "ref_watch.sv", "sequencer.sv", "regs.sv", "pll_ctrl.sv"]


def acq(n, band, preset, kp, ki):
    """A build that enters closed loop from reset at its presets (the loop deck's start)."""
    params = {"N": n, "PRESET_BAND": band, "PRESET_I": preset, "KP": kp, "KI": ki, "START_ACQ": 1}
    env = {"PLL_N": str(n), "PLL_PRESET_BAND": str(band), "PLL_PRESET_I": str(preset),
           "PLL_KP": str(kp), "PLL_KI": str(ki)}
    return params, env


RUNS = [
    # (name, toplevel, sources, parameters, test module, environment)
    ("pdc_decode", "pdc_decode", ["pdc_decode.sv"], {}, "test_pdc_decode", {}),
    ("loop_filter", "loop_filter", ["loop_filter.sv"], {"I_RST": 2048},
     "test_loop_filter", {}),
    ("gain_norm", "gain_norm", ["udiv.sv", "gain_norm.sv"], {}, "test_gain_norm", {}),
    ("lock_detect", "lock_detect", ["lock_detect.sv"], {}, "test_lock_detect", {}),
] + [
    (f"pll_acq_n{n}_kp{kp}", "pll_ctrl", CTRL, *acq(n, 3, 2000, kp, ki)[:1], "test_pll_ctrl",
     acq(n, 3, 2000, kp, ki)[1])
    for n, kp, ki in ((10, 150, 9), (8, 150, 9), (12, 150, 9), (10, 115, 7))
] + [
    (f"pll_hold_n{n}", "pll_ctrl", CTRL, *acq(n, band, preset, 150, 9)[:1], "test_pll_hold",
     acq(n, band, preset, 150, 9)[1])
    for n, band, preset in ((8, 0, 1563), (9, 2, 1632), (10, 3, 2320), (11, 5, 2071), (12, 7, 1711))
] + [
    ("pll_seq", "pll_ctrl", CTRL, {}, "test_pll_seq", {}),   # the product's own build
]

ONLY = os.environ.get("LOGIC_ONLY", "")
PENDING = ROOT / "signoff" / "pending"
MISS = "logic_miss."


def listed_misses(path=PENDING):
    """Failing cases kept in the bench and listed on the pending list, each
    under a key 'logic_miss.RUN.CASE' with its reason."""
    misses = {}
    for line in path.read_text().splitlines():
        if line.startswith(MISS):
            key, _, reason = line.partition(" ")
            misses[key[len(MISS):]] = reason.strip()
    return misses


def count(results_xml):
    """(cases, failed names) from a cocotb JUnit file; a skipped case failed."""
    tree = ET.parse(results_xml)
    cases, failed = 0, []
    for tc in tree.iter("testcase"):
        cases += 1
        if any(tc.find(tag) is not None for tag in ("failure", "error", "skipped")):
            failed.append(tc.get("name"))
    return cases, failed


def one_run(name, top, sources, params, modules, env, build):
    """Build and run one cocotb run; (cases, failed names) or an exit code."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    bdir = build / name
    try:
        runner.build(sources=sources, hdl_toplevel=top, parameters=params, build_dir=bdir,
                     always=True, build_args=["-Wall"], timescale=("1ns", "1ps"),
                     log_file=bdir / "build.log")
    except Exception as exc:      # noqa: BLE001  (any build failure stops the bench)
        print(f"{name}: build failed: {exc}", file=sys.stderr)
        return 2
    xml = bdir / "results.xml"
    if xml.exists():
        xml.unlink()
    env = dict(env, PYTHONPATH=os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")]))
    try:
        runner.test(test_module=modules, hdl_toplevel=top, build_dir=bdir,
                    test_dir=bdir, results_xml=str(xml), extra_env=env,
                    seed=1, log_file=bdir / "sim.log")
    except Exception as exc:      # noqa: BLE001
        print(f"{name}: run failed: {exc}", file=sys.stderr)
    if not xml.exists():
        print(f"{name}: no results (see {bdir / 'sim.log'})", file=sys.stderr)
        return 3
    cases, failed = count(xml)
    if cases == 0:
        print(f"{name}: no case ran", file=sys.stderr)
        return 4
    print(f"{name}: {cases} cases, {len(failed)} failed")
    return cases, [f"{name}.{f}" for f in failed]


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default=str(ROOT / "build" / "logic"))
    args = ap.parse_args()
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(HERE))
    total, failures = 0, []

    # RTL in Icarus; every build of pll_ctrl also takes the reset test
    for name, top, srcs, params, module, env in RUNS:
        if ONLY and ONLY not in name:
            continue
        modules = [module, "test_pll_reset"] if top == "pll_ctrl" else [module]
        got = one_run(name, top, [RTL / s for s in srcs], params, modules, env, build)
        if isinstance(got, int):
            return got
        total += got[0]
        failures += got[1]

    # the logic on the kit's cells: counts, every cell mapped, and the
    # gate-level cases on the loop deck's build
    synth_figures = None
    if not ONLY or ONLY in "gates":
        import synth
        gl_params, gl_env = acq(10, 3, 2000, 150, 9)
        try:
            product = synth.run([RTL / s for s in CTRL], "pll_ctrl", build / "synth")
            gl = synth.run([RTL / s for s in CTRL], "pll_ctrl", build / "synth_gates", params=gl_params)
        except synth.SynthError as exc:
            print(f"synthesis: {exc}", file=sys.stderr)
            return 6
        synth_figures = product
        for which, got in (("product", product), ("gates", gl)):
            if got["unmapped"]:
                failures.append(f"synth_{which}.unmapped ({', '.join(got['unmapped'])})")
        with tempfile.TemporaryDirectory() as folder:
            got = one_run("gates", "pll_ctrl", [gl["netlist"], *synth.cell_models(folder)], {},
                          ["test_pll_gate"], gl_env, build)
        if isinstance(got, int):
            return got
        total += got[0]
        failures += got[1]

    if total == 0:
        print(f"no run matches LOGIC_ONLY={ONLY!r}", file=sys.stderr)
        return 5
    misses = listed_misses()
    for f in failures:
        print(f"listed miss {f}: {misses[f]}" if f in misses else f"FAILED {f}")
    if not ONLY:
        for f in sorted(set(misses) - set(failures)):
            print(f"listed miss {f} passed in this run: take it off signoff/pending")
    unlisted = [f for f in failures if f not in misses]
    print(f"{total - len(failures)} passed, {len(failures)} failed")
    if synth_figures is not None:
        print("synthesis: yosys on the kit's typical library, every build flattened; "
              f"{synth_figures['latches_and_gates']} latches and clock gates beside the flops")
        print(f"synth_flops = {synth_figures['flops']}")
        print(f"synth_area_um2 = {synth_figures['area_um2']:.0f}")
    print(f"listed_misses = {len(failures) - len(unlisted)}")
    print(f"failures = {len(unlisted)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
