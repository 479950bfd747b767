#!/usr/bin/env python3
import os
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "benches/model"), str(ROOT / "benches/settle")]
import agree  # noqa: E402
import loop_post  # noqa: E402
import settle  # noqa: E402
from model import loop  # noqa: E402

F_REF = 100e6
STEP_LSB = 4             # transistor run: phase lead on the edge after entry
STEP_EDGE = agree.ENTRY_EDGE + 1   # the edge after entry
SETTLE_LSB = agree.SETTLE_STEP_LSB   # settling run: the agree bench's lag
SETTLE_EDGES = 96        # edges from the step to the end: the model settles in about 80

# Band index, I code that gives N f_ref and K there (Hz per I code), read off
# the osc bench's sweep at each corner (band nearest mid-code), and at N = 10
# from fits of the present ring at the corner; the I code is the fit's
# starting guess.
PRESETS = {
    "typ": {8: (2, 2138, 72.0e3), 9: (3, 2494, 73.3e3), 10: (4, 2827, 71.8e3),
            11: (5, 2466, 86.5e3), 12: (6, 2067, 93.8e3)},
    "slow": {8: (4, 2195, 62.8e3), 9: (5, 2374, 72.2e3), 10: (6, 2550, 68.2e3),
             11: (7, 1833, 91.1e3), 12: (7, 3046, 73.3e3)},
    "fast": {8: (0, 2046, 74.7e3), 9: (1, 2594, 87.6e3), 10: (3, 1644, 64.7e3),
             11: (4, 1596, 75.7e3), 12: (4, 2831, 85.7e3)},
}

# tuning and P gain from the fit at the corner; the DACs' settling from the
# model bench's supply deck at typ
DCO = {"tuning": None, "p_per_i": None, "tau_i": 1.8e-9, "tau_p": 0.6e-9}


def presets(corner, n, workdir):
    """Band from the osc bench's table; I code and K from a fit of that band
    in transistors at the corner (settle.fit_taps_and_dividers), fitted
    again about the code found where it lies beyond the first fit's
    reach, and kp, ki as gain_norm sets them (alpha = 0.18)."""
    try:
        band, guess, _ = PRESETS[corner][n]
    except KeyError:
        raise SystemExit(f"loop_run: no presets for corner {corner}, N = {n}")

    def fit(folder, code):
        return settle.fit_taps_and_dividers(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                            band, code)

    taps = fit(workdir, guess)
    try:
        code, k_hz = settle.lock_point(taps["tuning"], n * F_REF)
    except settle.SettleError:
        code, _ = settle.lock_point(taps["tuning"], n * F_REF, reach=4096)
        taps = fit(Path(workdir) / "again", int(np.clip(round(code), 256, 3839)))
        code, k_hz = settle.lock_point(taps["tuning"], n * F_REF)
    kp, ki = loop.gain_norm(k_hz, taps["p_per_i"], F_REF)
    return {"n": n, "band": band, "i_code": int(round(code)), "k_hz": k_hz, "kp": kp, "ki": ki}, taps


def short_run(workdir, pre):
    """Ten edges on transistors from lock, the phase step on the second."""
    workdir.mkdir(parents=True, exist_ok=True)
    step_edge, shift, t_stop = agree.timeline(pre["n"], F_REF, "short", STEP_LSB)
    agree.write_inputs(workdir, pre, step_edge, shift, t_stop)
    agree.simulate(workdir)
    n, fref, rows = loop_post.read_ctrl(workdir / "ctrl.log")
    data = np.loadtxt(workdir / "ring.txt", ndmin=2)
    t, v = data[:, 0], data[:, 1]
    after = agree.response(rows, fref, step_edge, STEP_LSB)
    figures = agree.correction(n, fref, after, t, v, STEP_LSB)
    count_error = agree.count_check(n, fref, rows, t, v)
    figures["count_error_lsb"] = round(count_error, 2)
    figures["count_right"] = int(count_error < agree.COUNT_SLIP_LSB)
    tc = loop_post.rising_crossings(t, v)
    tc = tc[(tc >= after[0, 0]) & (tc <= after[-1, 0])]
    figures["spur_dbc"] = round(loop_post.spur_dbc(tc, fref), 1)
    analog = loop_post.analog_mw(workdir / "agree.log")
    figures["logic_mw"] = loop_post.LOGIC_MW
    figures["power_mw"] = round(analog + loop_post.LOGIC_MW, 3)
    return figures


def settling_run(workdir, pre, taps):
    shift = -SETTLE_LSB / (16 * pre["n"] * F_REF)
    return settle.run(workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], DCO,
                      pre["n"], pre["band"], pre["i_code"], pre["kp"], pre["ki"],
                      shift, STEP_EDGE, SETTLE_EDGES, taps=taps)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "")
    run = os.environ.get("SIGNOFF_DIR")
    if not run or not corner:
        print("loop_run: SIGNOFF_DIR and SIGNOFF_CORNER must be set", file=sys.stderr)
        return 2
    n = int(float(os.environ.get("SIGNOFF_N", "10")))
    try:
        pre, taps = presets(corner, n, Path(run) / "fit")
    except settle.SettleError as error:
        print(f"loop_run: fit: {error}", file=sys.stderr)
        return 1
    results, errors = {}, []

    def one(name, function, folder, *more):
        try:
            results[name] = function(Path(run) / folder, pre, *more)
        except Exception as error:        # noqa: BLE001  (a failed run fails the bench)
            errors.append(f"{name}: {error}")

    threads = [threading.Thread(target=one, args=("settling run", settling_run, "settle", taps)),
               threading.Thread(target=one, args=("transistor run", short_run, "short"))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        for error in errors:
            print(f"loop_run: {error}", file=sys.stderr)
        return 1
    print(f"preset_band = {pre['band']}")
    print(f"preset_i = {pre['i_code']}")
    print(f"k_khz = {pre['k_hz'] / 1e3:.2f}")
    print(f"kp = {pre['kp']}")
    print(f"ki = {pre['ki']}")
    for name, value in results["settling run"].items():
        print(f"{name} = {value}")
    for name, value in results["transistor run"].items():
        print(f"{name} = {value}")
    side, kind = ("above", "lag") if SETTLE_LSB < 0 else ("below", "lead")
    print(f"note: locked and e_first come from the settling run (behavioural DCO and dividers fitted at {corner}; "
          f"reference path, SA flops, counter converters and bits, samplers in transistors; bias, latch and buffer "
          f"left out), started {settle.I_OFFSET} codes {side} lock with a {abs(SETTLE_LSB)} LSB {kind}")
    print("note: power_mw, spur_dbc, count_right and correction_sign come from ten reference edges on transistors "
          "alone, started in lock; spur_dbc spans the step's response; logic_mw is the architecture's 2 mW budget")
    return 0


if __name__ == "__main__":
    sys.exit(main())
