import json
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "settle"))
import cores  # noqa: E402
import loop_post  # noqa: E402
from loop_post import Unreadable, read_ctrl, rising_crossings  # noqa: E402
from model import loop, pdc  # noqa: E402
from model.dco import freq_hz  # noqa: E402
from model.params import Params  # noqa: E402

N = 10
T_FIRST_EDGE = 2e-9         # reference's first rising edge (benches/loop_stim.inc)
ENTRY_EDGE = 3              # first ck_upd that the loop acts on: rst_n passes two flops in each domain

# A positive step is a reference phase lead: every edge from the step on
# comes step_lsb / (16 N f_ref) earlier and e jumps by about +2 step_lsb.
# The step is the largest of at most STEP_MAX_LSB whose first p stays below
# the table's rail of 63 at the corner's kp (step_for), so that the
# response is the filter's and not its clamp's.
STEP_MAX_LSB = 7
STEP_LSB = 4                # the loop bench's ten edges: count and correction sign

# Edges from entry to the step, from the step to the end. The whole run
# ends with 32 judged edges once the integral has unwound from the step
# and takes some 90 minutes a corner (notes/agree-deck-time.md), so the
# bench runs the specification's substitute: two edges before the step
# (the ring's own offset from the model at the presets) and 17 from it on
# transistors, whose 16 phase advances the model must follow, and beside
# them the settling run of benches/settle, which gives settled.
# AGREE_LENGTH=whole (bench agree_whole) runs the whole transistor loop.
LENGTHS = {
    "whole": (1, 96),
    "short": (1, 9),
    "substitute": (2, 17),
}
LENGTH = "substitute"
JUDGED_ADVANCES = 16        # phase advances after the step that the model must follow
BASE_FROM = 12e-9           # the ring's offset from the model: from here to the step's edge
# The settling run of this bench starts with a lag and I above lock (the
# review's start: at least 3 LSB and 40 codes from lock); the loop bench's
# is a different case, a lead with I below lock (benches/loop_run.py).
SETTLE_STEP_LSB = -4

FIRST_EDGES = 4             # e_first: largest |e| over the first edges
COUNT_SLIP_LSB = 2          # a lost or extra count is 16 LSB; quantisation gives under 1.5


class AgreeError(Exception):
    pass


def presets(params, n=N):
    """Band, I code, K and the gains for N f_ref from the fit, as band search
    and gain_norm set them: the band whose mid-code frequency is nearest
    N f_ref, its code for N f_ref, K over +-256 codes there, and KP, KI in
    sixteenths by gain_norm's arithmetic (alpha = 32 kp K T_ref = 0.1728)."""
    try:
        band = loop.search_band(params, n)
        code = int(round(loop.lock_code(params, band, n)))
    except ValueError as error:
        raise AgreeError(f"no preset from the fit: {error}") from None
    k = loop.local_k(params, band, code)
    if not k > 0:
        raise AgreeError(f"the fit's K at band {band}, code {code} is {k}")
    kp, ki = loop.gain_norm(k, params.p_per_i, params.f_ref_hz)
    return {"n": n, "band": band, "i_code": code, "k_hz": k, "kp": kp, "ki": ki}


def timeline(n, f_ref, length, step_lsb=STEP_LSB):
    """Reference edge of the step, its shift in seconds, the stop time."""
    before, after = LENGTHS[length]
    step_edge = ENTRY_EDGE + before
    last_edge = step_edge + after - 1
    shift = -step_lsb / (16 * n * f_ref)
    t_stop = T_FIRST_EDGE + (last_edge + 0.7) / f_ref      # ck_upd 5.9 ns after the edge at slow
    return step_edge, shift, t_stop


def logic_sources():
    return [ROOT / "benches/loop_ctrl.sv", *sorted((ROOT / "rtl").glob("*.sv"))]


def write_inputs(workdir, pre, step_edge, shift, t_stop):
    """The deck's parameters, and pll_ctrl built with the presets."""
    Path(workdir, "agree_presets.inc").write_text(
        f".param n={pre['n']}\n"
        f".param ref_edge={step_edge} ref_step={shift:.6e}\n"
        f".param t_stop={t_stop:.6e}\n")
    sets = {"N": pre["n"], "PRESET_I": pre["i_code"], "PRESET_BAND": pre["band"], "KP": pre["kp"], "KI": pre["ki"]}
    cmd = ["iverilog", "-g2012", "-o", "pll_ctrl.vvp", *(f"-Ploop_ctrl.{k}={v}" for k, v in sets.items()),
           *map(str, logic_sources())]
    done = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True)
    if done.returncode != 0:
        raise AgreeError(f"iverilog: {(done.stderr or done.stdout).strip()[:300]}")


def simulate(workdir):
    """ngspice on the deck in workdir; minutes of wall time. Raises when it fails."""
    env = dict(os.environ, ROOT=str(ROOT))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env.get(name, "")):
            raise AgreeError(f"${name} names no file")
        env[name] = os.path.abspath(env[name])
    deck = Path(workdir, "agree.sp")
    deck.write_text((ROOT / "benches/model/agree.sp").read_text())
    start = time.monotonic()
    with open(Path(workdir, "agree.log"), "w") as log, cores.core():
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=env,
                              stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    text = Path(workdir, "agree.log").read_text(errors="replace")
    for sign in ("Timestep too small", "aborted", "Error", "ERROR", "Unable to open"):
        if sign in text:
            raise AgreeError(f"ngspice: '{sign}' in {workdir}/agree.log")
    if done.returncode != 0:
        raise AgreeError(f"ngspice exited with {done.returncode}; see {workdir}/agree.log")
    return minutes


def edge_index(rows, f_ref):
    """Reference edge of each ctrl.log row (ck_upd comes 3.8-5.9 ns after its
    edge); the rows must be consecutive edges."""
    j = np.floor((rows[:, 0] - T_FIRST_EDGE) * f_ref + 1e-6).astype(int)
    if len(j) == 0 or np.any(np.diff(j) != 1):
        raise AgreeError("ctrl.log rows are not one per reference edge")
    return j


def judge_lock(n, f_ref, rows, t, v):
    """The loop bench's judge (benches/loop_post.py) on the last 32 edges:
    settled = 1 when they are held and settled; e_first is printed apart."""
    try:
        got = loop_post.judge(n, f_ref, rows, t, v)
    except loop_post.Unreadable as error:
        raise AgreeError(str(error)) from None
    return {"settled": got["settled"], **{name: got[name] for name in
                                         ("e_first", "f_ppm", "e_abs_max", "i_move", "e_both_signs",
                                          "held_edges")}}


def lock_verdict(settling, transistor):
    """locked: the settling run settled from a start that showed a real
    phase error (e_first), and the transistor run counted right and
    corrected with the right sign (the specification's two-run substitute:
    each part from its own run)."""
    settled = settling["settled"] == 1 and settling["e_first"] >= loop_post.E_FIRST
    parts = {"settled": int(settled), "count_right": int(transistor["count_right"]),
             "correction_sign": int(transistor["correction_sign"])}
    return {"locked": int(all(v == 1 for v in parts.values())), **parts}


def step_for(kp16):
    """The largest step of at most STEP_MAX_LSB whose first p, from lock
    (e = 2 step + 1), stays below the table's rail at kp16."""
    for step in range(STEP_MAX_LSB, 0, -1):
        if not loop.kp_entry(kp16, 2 * step + 1)[1]:
            return step
    raise AgreeError(f"kp = {kp16}/16 rails p even for a 1 LSB step")


def response(rows, f_ref, step_edge, step_lsb):
    """Rows from the step's edge on; the step must show, with its sign, in
    the first of them."""
    j = edge_index(rows, f_ref)
    if j[0] >= step_edge or j[-1] < step_edge:
        raise AgreeError("ctrl.log does not reach across the step")
    after = rows[j >= step_edge]
    if after[0, 1] * np.sign(step_lsb) < abs(step_lsb):
        raise AgreeError(f"the first edge after a {step_lsb:+} LSB step reads e = {after[0, 1]:+.0f}")
    return after


def correction(n, f_ref, after, t, v, step_lsb):
    """After the step, p takes the step's sign and the DCO runs faster (a
    lead) or slower in the period after the step's ck_upd than in the one
    before it."""
    if len(after) < 2:
        raise AgreeError("no edge after the step's first")
    t_step = after[0, 0]
    tc = rising_crossings(t, v)
    settle = 1e-9                          # P-DAC
    before = tc[(tc > t_step - 1 / f_ref + settle) & (tc <= t_step)]
    later = tc[(tc > t_step + settle) & (tc <= t_step + 1 / f_ref)]
    if len(before) < n // 2 or len(later) < n // 2:
        raise AgreeError("the waveform does not cover the periods around the step")
    f0 = (len(before) - 1) / (before[-1] - before[0])
    f1 = (len(later) - 1) / (later[-1] - later[0])
    right = np.sign(after[0, 2]) == np.sign(step_lsb) and np.sign(f1 - f0) == np.sign(step_lsb)
    return {"p_step": int(after[0, 2]), "df_step_ppm": round(float(f1 / f0 - 1) * 1e6, 1),
            "correction_sign": int(right)}


def count_check(n, f_ref, rows, t, v):
    """Phase advance per reference period, in LSB, from the logged e against
    the waveform's crossings between ck_upd instants: the largest
    difference (the reference edges before ck_upd are equally spaced but
    for the step, where both see the same shift)."""
    tc = rising_crossings(t, v)
    t_edge = rows[:, 0]
    if len(t) < 2 or t[0] > t_edge[0] or t[-1] < t_edge[-1]:
        raise AgreeError("the waveform does not cover the logged edges")
    cycles = np.interp(t_edge, tc, np.arange(len(tc)))
    ring = np.diff(cycles) * 16
    logic = 16 * n - np.diff(rows[:, 1]) / 2
    return float(np.max(np.abs(ring - logic)))


def transistor_figures(n, f_ref, rows, t, v, step_edge, step_lsb):
    """count_right and correction_sign of a transistor run, with their figures."""
    after = response(rows, f_ref, step_edge, step_lsb)
    figures = correction(n, f_ref, after, t, v, step_lsb)
    count_error = count_check(n, f_ref, rows, t, v)
    figures["count_error_lsb"] = round(float(count_error), 2)
    figures["count_right"] = int(count_error < COUNT_SLIP_LSB)
    return figures


def code_times(params, rows):
    """When each row's p and i reach the ring: ck_upd, the register's
    clock to output and each DAC's latency."""
    t_p = rows[:, 0] + params.t_clkq_s + params.t_dac_p_s
    t_i = rows[:, 0] + params.t_clkq_s + params.t_dac_i_s
    return t_p, t_i


def model_cycles(params, band, i0, p_codes, i_codes, t_p, t_i, a, b):
    """Ring cycles of the model's DCO from a to b, starting at (i0, p 0)
    and taking p_codes[k] at t_p[k] and i_codes[k] at t_i[k]."""
    events = sorted([(t, "p", int(c)) for t, c in zip(t_p, p_codes)] +
                    [(t, "i", int(c)) for t, c in zip(t_i, i_codes)])
    i_now, p_now, t_now, cycles = int(i0), 0, a, 0.0
    for t_ev, what, code in events:
        if t_ev > t_now:
            end = min(t_ev, b)
            if end > t_now:
                cycles += freq_hz(band, i_now, p_now, params) * (end - t_now)
                t_now = end
        if t_ev >= b:
            break
        if what == "p":
            p_now = code
        else:
            i_now = code
    if b > t_now:
        cycles += freq_hz(band, i_now, p_now, params) * (b - t_now)
    return cycles


def johnson_flags(path):
    """Per edge of ctrl.log: whether its sa was a Johnson code (at most one
    transition), which the logic's integral needs (code_ok)."""
    flags = []
    with open(path) as handle:
        for line in handle:
            parts = line.split()
            if parts and parts[0] != "#":
                flags.append(pdc.is_johnson(int(parts[6], 2)))
    return np.array(flags, dtype=bool)


def phase_responses(params, pre, rows, t, v, step_edge, johnson=None):
    """The ring's and the model's phase (LSB) on the reference's nominal grid
    from the step's edge to the last logged edge, both from zero there; the
    ring's offset from the model (LSB a second); the model's codes."""
    f_ref = params.f_ref_hz
    j = edge_index(rows, f_ref)
    if j[0] >= step_edge:
        raise AgreeError("ctrl.log starts after the step")
    grid = T_FIRST_EDGE + np.arange(step_edge, j[-1] + 1) / f_ref
    if len(grid) - 1 < JUDGED_ADVANCES:
        raise AgreeError(f"{len(grid) - 1} phase advances after the step; {JUDGED_ADVANCES} needed")
    tc = rising_crossings(t, v)
    if len(tc) < 2 or tc[0] > BASE_FROM or tc[-1] < grid[-1]:
        raise AgreeError("the waveform does not cover the judged edges")
    ring = 16 * np.interp(grid, tc, np.arange(len(tc)))
    base_ring = 16 * np.interp([BASE_FROM], tc, np.arange(len(tc)))[0]
    ok = rows[:, 5] == 1
    p_m, i_m = loop.controller_codes(pre["kp"], pre["ki"], pre["i_code"], rows[:, 1].astype(int), ok, johnson)
    t_p, t_i = code_times(params, rows)

    def model(a, b):
        return 16 * model_cycles(params, pre["band"], pre["i_code"], p_m, i_m, t_p, t_i, a, b)
    span = grid[0] - BASE_FROM
    if span <= 0:
        raise AgreeError("no time before the step to read the ring's offset")
    offset = (ring[0] - base_ring - model(BASE_FROM, grid[0])) / span      # LSB per second
    phase_model = np.array([model(grid[0], g) for g in grid]) + offset * (grid - grid[0])
    return grid, ring - ring[0], phase_model, offset, p_m, i_m


def phase_agreement(params, pre, rows, t, v, step_edge, step_lsb, johnson=None):
    """The ring's phase advance, from its crossings on the reference's
    nominal grid, against the model's for the codes that the model's
    filter gives for the logged e (the logged codes, when model and RTL
    agree), summed from the step's edge on over every logged edge (at
    least JUDGED_ADVANCES), after the ring's own offset from the model at
    the presets before the step is taken out. Returns the largest
    difference of the two phase responses as a share of the step (%), and
    its parts. No quantiser enters: both phases are continuous."""
    grid, phase_ring, phase_model, offset, p_m, i_m = phase_responses(params, pre, rows, t, v, step_edge, johnson)
    diff = phase_ring - phase_model
    nominal = 16 * pre["n"] * (len(grid) - 1)
    return {"step_error_pct": round(float(np.max(np.abs(diff)) / abs(step_lsb) * 100), 1),
            "agree_advances": len(grid) - 1,
            "ring_phase_lsb": round(float(phase_ring[-1] - nominal), 3),
            "model_phase_lsb": round(float(phase_model[-1] - nominal), 3),
            "ring_offset_ppm": round(float(offset / (16 * pre["n"] * params.f_ref_hz) * 1e6), 1),
            "code_mismatch_edges": int(np.sum((p_m != rows[:, 2]) | (i_m != rows[:, 3])))}


def evaluate(params, workdir, pre, step_edge, length, step_lsb):
    """Figures from a finished transistor run in workdir."""
    n, f_ref, rows = read_ctrl(os.path.join(workdir, "ctrl.log"))
    data = np.loadtxt(os.path.join(workdir, "ring.txt"), ndmin=2)
    if data.shape[1] < 2:
        raise AgreeError("ring.txt is not a two-column waveform")
    if n != pre["n"]:
        raise AgreeError(f"ctrl.log is for N = {n}, the presets for N = {pre['n']}")
    t, v = data[:, 0], data[:, 1]
    after = response(rows, f_ref, step_edge, step_lsb)
    figures = {"e_first_step_run": int(np.max(np.abs(rows[:FIRST_EDGES, 1]))), "e_step": int(after[0, 1]),
               "response_edges": len(after)}
    figures.update(transistor_figures(n, f_ref, rows, t, v, step_edge, step_lsb))
    if length == "whole":
        figures.update(judge_lock(n, f_ref, rows, t, v))
    johnson = johnson_flags(os.path.join(workdir, "ctrl.log"))
    figures["bubble_edges"] = int(np.sum(~johnson))
    figures.update(phase_agreement(params, pre, rows, t, v, step_edge, step_lsb, johnson))
    return figures


def run(params, workdir, length=None):
    length = length or os.environ.get("AGREE_LENGTH", LENGTH)
    if length not in LENGTHS:
        raise AgreeError(f"no run length '{length}'; {', '.join(LENGTHS)}")
    pre = presets(params)
    step_lsb = step_for(pre["kp"])
    step_edge, shift, t_stop = timeline(pre["n"], params.f_ref_hz, length, step_lsb)
    params.to_json(Path(workdir, "params.json"))
    Path(workdir, "agree.json").write_text(json.dumps({"presets": pre, "step_edge": step_edge, "length": length,
                                                       "step_lsb": step_lsb}))
    write_inputs(workdir, pre, step_edge, shift, t_stop)
    settled = {}
    if length == "substitute":
        # the transistor run and, beside it, the settling run: two ngspice at once
        thread = threading.Thread(target=settling_run, args=(params, Path(workdir) / "settle", pre,
                                                             SETTLE_STEP_LSB, settled))
        thread.start()
    minutes = simulate(workdir)
    figures = {"preset_band": pre["band"], "preset_i": pre["i_code"], "kp": pre["kp"], "ki": pre["ki"],
               "step_lsb": step_lsb, "deck_minutes": round(minutes, 1)}
    figures.update(evaluate(params, workdir, pre, step_edge, length, step_lsb))
    if length == "substitute":
        thread.join()
        if "error" in settled:
            raise AgreeError(f"settling run: {settled['error']}")
        figures.update(settled["figures"])
        figures.update(lock_verdict(settled["figures"], figures))
        figures["note"] = (f"settled and e_first from the settling run in {settled['made_in']}; count_right, "
                           f"correction_sign and step_error_pct from the transistor run in {workdir}")
    elif length == "whole":
        figures.update(lock_verdict(figures, figures))
        figures["note"] = f"every figure from the whole transistor run in {workdir}"
    return figures


def settling_run(params, folder, pre, step_lsb, out):
    """The whole loop with the behavioural DCO and dividers fitted at the
    corner (benches/settle), the presets and gains of the fit, a reference
    step of step_lsb on the edge after entry and I 48 codes off lock on the
    side the step winds back from, 96 edges after it; made here, for this
    bench alone."""
    import settle
    dco = {"tuning": params.tuning, "p_per_i": params.p_per_i, "tau_i": params.t_dac_i_s, "tau_p": params.t_dac_p_s}
    step_edge, shift, _ = timeline(pre["n"], params.f_ref_hz, "whole", step_lsb)
    edges = LENGTHS["whole"][1]
    try:
        figures = settle.run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], dco,
                             pre["n"], pre["band"], pre["i_code"], pre["kp"], pre["ki"], shift, step_edge, edges)
        figures["settle_step_lsb"] = step_lsb
        out["figures"], out["made_in"] = figures, str(folder)
    except Exception as error:      # noqa: BLE001  (reported by the caller)
        out["error"] = str(error)


def main(argv):
    if len(argv) != 2:
        print("usage: agree.py RUN_DIR", file=sys.stderr)
        return 2
    workdir = argv[1]
    try:
        params = Params.from_json(Path(workdir, "params.json"))
        saved = json.loads(Path(workdir, "agree.json").read_text())
        figures = evaluate(params, workdir, saved["presets"], saved["step_edge"], saved["length"],
                           saved["step_lsb"])
    except (OSError, ValueError, KeyError, AgreeError, Unreadable) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
