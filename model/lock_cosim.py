"""Power-up to lock: pll_ctrl in Icarus, driven by cocotb, around the fitted model.

    python3 -m model.lock_cosim PARAMS.json N BUILD_DIR

builds pll_ctrl with its register reset at N, runs it from reset against
the model's ring and converter (the logic bench's period driver), and
writes the edges from reset release to `locked` into BUILD_DIR/lock.txt.
Exits non-zero when the build or the run fails, or lock is not reached
within LIMIT edges.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CTRL = ["clock_gate.sv", "set_reset_flop.sv", "udiv.sv", "pdc_decode.sv", "loop_filter.sv", "band_search.sv", "gain_norm.sv",
        "lock_detect.sv", "ref_watch.sv", "sequencer.sv", "regs.sv", "pll_ctrl.sv"]
LIMIT = 3000          # 30 us


try:
    import cocotb
    from cocotb.clock import Clock
except ImportError:   # the runner below needs only cocotb_tools
    cocotb = None

if cocotb is not None and os.environ.get("MODEL_PARAMS"):
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    sys.path.insert(0, str(ROOT))
    from harness import Loop, hold_in_reset  # noqa: E402
    from model.params import Params  # noqa: E402

    @cocotb.test()
    async def power_up_to_lock(dut):
        params = Params.from_json(os.environ["MODEL_PARAMS"])
        cocotb.start_soon(Clock(dut.pclk, 20, unit="ns").start())
        d = dut
        hold_in_reset(d)
        loop = Loop(dut, params=params, seed=int(os.environ.get("MODEL_SEED", "1")))
        await loop.run(2, ref="low")
        d.rst_n.value = 1
        edges = await loop.run_until(lambda r: r["locked"] == 1, LIMIT)
        out = Path(os.environ["MODEL_OUT"])
        last = loop.log[-1]
        out.write_text(f"{edges if edges is not None else -1} {last['state']} {7 - last['band']} "
                       f"{last['i']} {last['kp']} {last['ki']}\n")
        assert edges is not None, f"not locked after {LIMIT} edges, state {last['state']}"


def run(params_json, n, build):
    from cocotb_tools.runner import get_runner
    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / s for s in CTRL], hdl_toplevel="pll_ctrl",
                 parameters={"N": n}, build_dir=build, always=True, log_file=build / "build.log")
    out = build / "lock.txt"
    if out.exists():
        out.unlink()
    env = {"MODEL_PARAMS": str(Path(params_json).resolve()), "MODEL_OUT": str(out),
           "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])}
    try:
        runner.test(test_module="model.lock_cosim", hdl_toplevel="pll_ctrl", build_dir=build,
                    test_dir=build, results_xml=str(build / "results.xml"), extra_env=env, seed=1,
                    log_file=build / "sim.log")
    except Exception as exc:     # noqa: BLE001  (the result file decides)
        sys.stderr.write(f"lock co-simulation: {exc}\n")
    if not out.exists():
        raise RuntimeError(f"lock co-simulation at N = {n} wrote no result; see {build / 'sim.log'}")
    edges, state, band, i, kp, ki = (int(w) for w in out.read_text().split())
    return {"edges": edges, "state": state, "band": band, "i": i, "kp": kp, "ki": ki}


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.stderr.write(__doc__)
        sys.exit(2)
    result = run(sys.argv[1], int(sys.argv[2]), sys.argv[3])
    print(result)
    sys.exit(0 if result["edges"] > 0 else 1)
