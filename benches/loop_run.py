#!/usr/bin/env python3
import os
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "benches/model"), str(ROOT / "benches/settle")]
import agree  # noqa: E402
import run as model_run  # noqa: E402
import loop_post  # noqa: E402
import settle  # noqa: E402

F_REF = 100e6
STEP_LSB = agree.STEP_LSB   # transistor run: phase lead on the edge after entry
# this bench's settling case, apart from the agree bench's lag with I above
# lock: a reference phase lead with I 48 codes below lock
SETTLE_STEP_LSB = 4


def short_run(workdir, pre):
    """Ten edges on transistors from lock, the phase step on the second."""
    workdir.mkdir(parents=True, exist_ok=True)
    step_edge, shift, t_stop = agree.timeline(pre["n"], F_REF, "short", STEP_LSB)
    agree.write_inputs(workdir, pre, step_edge, shift, t_stop)
    agree.simulate(workdir)
    n, fref, rows = loop_post.read_ctrl(workdir / "ctrl.log")
    data = np.loadtxt(workdir / "ring.txt", ndmin=2)
    t, v = data[:, 0], data[:, 1]
    figures = agree.transistor_figures(n, fref, rows, t, v, step_edge, STEP_LSB)
    after = agree.response(rows, fref, step_edge, STEP_LSB)
    tc = loop_post.rising_crossings(t, v)
    tc = tc[(tc >= after[0, 0]) & (tc <= after[-1, 0])]
    figures["spur_dbc"] = round(loop_post.spur_dbc(tc, fref), 1)
    analog = loop_post.analog_mw(workdir / "agree.log")
    figures["logic_mw"] = loop_post.LOGIC_MW
    figures["power_mw"] = round(analog + loop_post.LOGIC_MW, 3)
    return figures


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    run = os.environ.get("SIGNOFF_DIR")
    if not run or not corner:
        print("loop_run: SIGNOFF_DIR and SIGNOFF_CORNER must be set", file=sys.stderr)
        return 2
    n = int(float(os.environ.get("SIGNOFF_N", "10")))
    # presets as the logic's calibration sets them, from this bench's own
    # fit at the corner for its N
    try:
        params = model_run.own_fit(str(Path(run) / "fit"), n)
        pre = agree.presets(params, n)
    except (RuntimeError, ValueError, agree.AgreeError) as error:
        print(f"loop_run: fit: {error}", file=sys.stderr)
        return 1
    results, errors, settled = {}, [], {}

    def short():
        try:
            results["transistor run"] = short_run(Path(run) / "short", pre)
        except Exception as error:        # noqa: BLE001  (a failed run fails the bench)
            errors.append(f"transistor run: {error}")

    # two ngspice at once: the settling run (its tap fit, then the run) and the ten edges
    threads = [threading.Thread(target=agree.settling_run,
                                args=(params, Path(run) / "settle", pre, SETTLE_STEP_LSB, settled)),
               threading.Thread(target=short)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if "error" in settled:
        errors.append(f"settling run: {settled['error']}")
    if errors:
        for error in errors:
            print(f"loop_run: {error}", file=sys.stderr)
        return 1
    results["settling run"] = settled["figures"]
    print(f"preset_band = {pre['band']}")
    print(f"preset_i = {pre['i_code']}")
    print(f"k_khz = {pre['k_hz'] / 1e3:.2f}")
    print(f"kp = {pre['kp']}")
    print(f"ki = {pre['ki']}")
    verdict = agree.lock_verdict(results["settling run"], results["transistor run"])
    for name, value in results["settling run"].items():
        if name not in verdict:
            print(f"{name} = {value}")
    for name, value in results["transistor run"].items():
        if name not in verdict:
            print(f"{name} = {value}")
    for name, value in verdict.items():
        print(f"{name} = {value}")
    side = "below" if SETTLE_STEP_LSB > 0 else "above"
    kind = "lead" if SETTLE_STEP_LSB > 0 else "lag"
    print(f"note: settled and e_first come from the settling run in {settled['made_in']} (behavioural DCO and "
          f"dividers fitted at {corner}; reference path, SA flops, counter converters and bits, samplers in "
          f"transistors; bias, latch and buffer left out), started {settle.I_OFFSET} codes {side} lock with a "
          f"{abs(SETTLE_STEP_LSB)} LSB {kind}; presets and the DCO's tuning and DAC lags from this bench's fit at "
          f"{corner} in {Path(run) / 'fit'}")
    print(f"note: count_right, correction_sign, power_mw and spur_dbc come from the transistor run in "
          f"{Path(run) / 'short'}: ten reference edges on transistors alone, started in lock; spur_dbc spans the "
          f"step's response; locked = settled and count_right and correction_sign")
    print(f"note: logic_mw is a budget, not a measurement: the architecture's {loop_post.LOGIC_MW:g} mW for the "
          f"logic (section Budgets, power) until the routed logic's power report with a locked run's activity "
          f"replaces it")
    return 0


if __name__ == "__main__":
    sys.exit(main())
