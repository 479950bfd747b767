#!/usr/bin/env python3
"""Logic bench: builds the RTL in Icarus (-g2012) and runs every cocotb case.

Prints one line per failed case, then `logic: P passed, F failed` and
`failures = F`. Exits 0 when all runs produced results (whatever F is),
non-zero when a build or a run could not produce them.

    python3 tests/logic/run.py [--build DIR]      (default DIR: build/logic)
"""

import argparse
import os
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
RTL = ROOT / "rtl"

# pll_ctrl builds: the converter's N = 10 and the ends of the range.
PLL = {"PRESET_BAND": 3, "PRESET_I": 2000, "KP": 150, "KI": 9}

RUNS = [
    # (name, toplevel, sources, parameters, test module, environment)
    ("pdc_decode", "pdc_decode", ["pdc_decode.sv"], {}, "test_pdc_decode", {}),
    ("loop_filter", "loop_filter", ["loop_filter.sv"], {"I_RST": 2048},
     "test_loop_filter", {}),
] + [
    (f"pll_ctrl_n{n}", "pll_ctrl", ["pdc_decode.sv", "loop_filter.sv", "pll_ctrl.sv"],
     dict(PLL, N=n), "test_pll_ctrl",
     {"PLL_N": str(n), "PLL_PRESET_BAND": str(PLL["PRESET_BAND"]),
      "PLL_PRESET_I": str(PLL["PRESET_I"]), "PLL_KP": str(PLL["KP"]),
      "PLL_KI": str(PLL["KI"])})
    for n in (10, 8, 12)
]


def count(results_xml):
    """(cases, failed names) from a cocotb JUnit file."""
    tree = ET.parse(results_xml)
    cases, failed = 0, []
    for tc in tree.iter("testcase"):
        cases += 1
        if tc.find("failure") is not None or tc.find("error") is not None:
            failed.append(tc.get("name"))
    return cases, failed


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default=str(ROOT / "build" / "logic"))
    args = ap.parse_args()
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)

    from cocotb_tools.runner import get_runner

    sys.path.insert(0, str(HERE))
    total, failures = 0, []
    for name, top, srcs, params, module, env in RUNS:
        runner = get_runner("icarus")
        bdir = build / name
        try:
            runner.build(sources=[RTL / s for s in srcs], hdl_toplevel=top,
                         parameters=params, build_dir=bdir, always=True,
                         build_args=["-Wall"], log_file=bdir / "build.log")
        except Exception as exc:      # noqa: BLE001  (any build failure stops the bench)
            print(f"{name}: build failed: {exc}", file=sys.stderr)
            return 2
        xml = bdir / "results.xml"
        if xml.exists():
            xml.unlink()
        env = dict(env, PYTHONPATH=str(HERE) + os.pathsep + os.environ.get("PYTHONPATH", ""))
        try:
            runner.test(test_module=module, hdl_toplevel=top, build_dir=bdir,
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
        total += cases
        failures += [f"{name}.{f}" for f in failed]
        print(f"{name}: {cases} cases, {len(failed)} failed")

    for f in failures:
        print(f"FAILED {f}")
    print(f"logic: {total - len(failures)} passed, {len(failures)} failed")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
