import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "benches"))
import cores  # noqa: E402
BEHAVIOURAL = ("ring_core", "fine_dac", "cml_div2")
# out of the loop: the bias feeds only the behavioural blocks, the latch and
# buffer only the IP's output (their loads are in the fit)
LEFT_OUT = ("xbias", "xlat", "xbuf")
T_FIRST_EDGE = 2e-9          # the reference's first rising edge (benches/loop_stim.inc)
F_REF = 100e6
# the review's start: I at least 40 codes from lock, on the side the step's
# error winds it back from (above lock for a lag), which settles soonest
I_OFFSET = 48
MAX_STEP = 50e-12
# ngspice's own truncation tolerance, which the logic's bridges lower to 1
TRTOL = 7
TAP_FIT_HOLD = 12e-9          # start-up (first code) or I-DAC settling


class SettleError(Exception):
    pass


def without_cells(netlist, names=BEHAVIOURAL):
    """The cells' netlist less the subcircuits named (top-level definitions)."""
    kept, depth, skipping = [], 0, False
    for line in netlist.splitlines():
        word = line.strip().lower().split()
        if word and word[0] == ".subckt":
            if depth == 0 and word[1] in names:
                skipping = True
            depth += 1
            if skipping:
                continue
        elif word and word[0] == ".ends":
            depth -= 1
            if skipping:
                skipping = depth > 0
                continue
        if not skipping:
            kept.append(line)
    if depth != 0:
        raise SettleError("unbalanced .subckt/.ends in the cells' netlist")
    return "\n".join(kept) + "\n"


def oscillator_table(tuning, pad=256):
    """The frequency against control pairs of the oscillator's pwl: control
    8192 x band index + code, in Hz. Each band's points are extended
    linearly by `pad` codes at both ends for the P code's reach."""
    if len(tuning) != 8:
        raise SettleError(f"the fit gives {len(tuning)} bands, not 8")
    pairs = []
    for band, points in enumerate(tuning):
        codes = [c for c, _ in points]
        if len(points) < 2 or any(b <= a for a, b in zip(codes[:-1], codes[1:])):
            raise SettleError(f"band {band}'s tuning table is not a rising list of codes")
        (c0, f0), (c1, f1) = points[0], points[1]
        (c8, f8), (c9, f9) = points[-2], points[-1]
        ext = [(c0 - pad, f0 - (f1 - f0) / (c1 - c0) * pad), *points, (c9 + pad, f9 + (f9 - f8) / (c9 - c8) * pad)]
        pairs += [(8192 * band + code, f) for code, f in ext]
    return ", ".join(f"{c:g}, {f:.9e}" for c, f in pairs)


def tanh_gain(ratio):
    """g with tanh(g) / g = ratio: the steepness of a tanh of a sine whose
    steepest slope is 1 / ratio times the sine's."""
    if not 0 < ratio < 1:
        raise SettleError(f"a fitted edge gives tanh(g)/g = {ratio:.3g}, outside (0, 1)")
    low, high = 1e-6, 1e3
    for _ in range(100):
        mid = (low * high) ** 0.5
        low, high = (mid, high) if np.tanh(mid) / mid > ratio else (low, mid)
    return (low * high) ** 0.5


def behavioural_blocks(dco, taps, f_c):
    """The behavioural DCO and dividers with their fitted values, about
    f_c. dco holds tuning (8 bands of (code, Hz) points), p_per_i, tau_i
    and tau_p. The taps' edge (4 amp over the steepest slope of ph0 - ph8)
    and the divider's (10-90 %, 1.6 swing over its steepest slope) set the
    tanh gains."""
    values = {
        "dco_fc": f_c, "dco_tau_i": dco["tau_i"], "dco_tau_p": dco["tau_p"], "dco_p_per_i": dco["p_per_i"],
        "dco_vcm": taps["vcm"], "dco_amp": taps["amp"], "dco_g": tanh_gain(taps["tap_edge"] * np.pi * f_c),
        "div_delay": taps["div_delay"], "div_swing": taps["div_swing"],
        "div_g": tanh_gain(taps["div_edge"] * np.pi * f_c / 1.6),
    }
    lines = [".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())]
    text = (HERE / "blocks.sp").read_text().replace("@DCO_TABLE@", oscillator_table(dco["tuning"]))
    return "\n".join(lines) + "\n" + text


def top_level():
    """pll_top with the second divider as stage 1 of the behavioural pair
    and the blocks of LEFT_OUT left out."""
    lines = (ROOT / "analog/pll_top.sp").read_text().split("\n")
    first = [line.split()[0].lower() if line.split() else "" for line in lines]
    for name in ("xdiv1", *LEFT_OUT):
        at = [k for k, word in enumerate(first) if word == name]
        if len(at) != 1 or continued(lines, at[0]):
            raise SettleError(f"pll_top has no single one-line instance {name}")
    lines[first.index("xdiv1")] += " stage=1"
    if lines[first.index("xdiv1")].split()[-2] != "cml_div2":
        raise SettleError("pll_top's xdiv1 is not a cml_div2")
    return "\n".join(line for line, word in zip(lines, first) if word not in LEFT_OUT)


def continued(lines, k):
    return k + 1 < len(lines) and lines[k + 1].lstrip().startswith("+")


def code_sources(band, points, hold):
    """Logic levels for one band index and (I, P) codes held `hold` seconds
    each (50 ps edges); P in two's complement, as pll_ctrl drives it."""
    lines = []
    words = [(i, p & 0x7f) for i, p in points]
    for name, width, index in (("i", 12, 0), ("p", 7, 1)):
        for bit in range(width):
            levels = ["{vdd}" if (word[index] >> bit) & 1 else "0" for word in words]
            pwl = ["0", levels[0]]
            for k in range(1, len(levels)):
                pwl += [f"{k * hold:.6g}", levels[k - 1], f"{k * hold + 50e-12:.6g}", levels[k]]
            lines.append(f"V{name}{bit} {name}{bit} 0 pwl({' '.join(pwl)})")
    pins = 7 - band
    for bit in range(3):
        lines.append(f"Vb{bit} band{bit} 0 {{{'vdd' if (pins >> bit) & 1 else 0}}}")
    return "\n".join(lines)


PLL = """Xpll vcc vdd vddr 0 refin en
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6 band0 band1 band2
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7
+ c1_0 c1_1 c1_2 c1_3 c1_4 c2_0 c2_1 c2_2 c2_3 c2_4 c3_0 c3_1 c3_2 c3_3 c3_4
+ ck_watch ck_upd fsp fsn pll_top
Cfsp fsp 0 200f
Cfsn fsn 0 200f"""


def run_ngspice(deck, workdir, name):
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    log = Path(workdir) / f"{name}.log"
    with open(log, "w") as out, cores.core():
        done = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|aborted", text):
        raise SettleError(f"ngspice failed in {log}")
    return text


def fit_points(i_code):
    """I codes of the tap fit: a start at code 0 (the whole IP has no
    operating point at some codes, notes/model-operating-point.md), then
    the lock code held twice: the I-DAC's long tail after that step, then
    the hold whose end the taps are read in. The .ic start of
    benches/ring_start.inc, with the lock code from the operating point,
    left the first divider's delay 15 % high after 36 ns
    (notes/settle-tap-fit-start.md)."""
    return [0, i_code, i_code]


def fit_taps_and_dividers(workdir, header, netlist, band, i_code):
    """From the transistor ring, DAC and dividers at the corner, at i_code:
    the tap common mode and amplitude, the first divider's delay, swing and
    edge."""
    points = [(code, 0) for code in fit_points(i_code)]
    hold = TAP_FIT_HOLD
    Path(workdir).mkdir(parents=True, exist_ok=True)
    stop = len(points) * hold
    deck = "\n".join([
        "fit of the settling run's DCO and dividers, every block in transistors",
        f".include {header}", f".include {netlist}", f".include {ROOT}/analog/pll_top.sp",
        f".include {ROOT}/benches/ring_balance.inc",
        "VCC vcc 0 {vcc}", "VDD vdd 0 {vdd}", "VDDR vddr 0 {vdd}", "Ven en 0 {vdd}",
        "Vref refin 0 0", PLL, code_sources(band, points, hold),
        "Ikick xpll.xring.o0p xpll.xring.o0n pulse(0 1m 0.1n 10p 10p 100p 1)",
        ".control", "set num_threads=1",
        "save v(xpll.ph0) v(xpll.ph8) v(xpll.ckp) v(xpll.ckn) v(xpll.b0p) v(xpll.b0n)",
        "option klu", f"tran 5p {stop:.6g} 0 10p",
        "wrdata taps.txt v(xpll.ph0) v(xpll.ph8) v(xpll.ckp) v(xpll.ckn) v(xpll.b0p) v(xpll.b0n)",
        "rusage all", ".endc", ".end", ""])
    run_ngspice(deck, workdir, "taps_fit")
    return read_fit(workdir, len(points))


def read_fit(workdir, holds):
    """The tap fit's figures from its waveforms in workdir (taps.txt): taps
    and divider in the last of its holds."""
    hold = TAP_FIT_HOLD
    data = np.loadtxt(Path(workdir) / "taps.txt", ndmin=2)
    t = data[:, 0]
    ph0, ph8, ck, b0p, b0n = data[:, 1], data[:, 3], data[:, 5] - data[:, 7], data[:, 9], data[:, 11]
    at = (t >= (holds - 1) * hold) & (t < holds * hold)
    return taps_from_waves(t[at], ph0[at], ph8[at], ck[at], b0p[at], b0n[at])


def crossings(t, v, rising=True):
    k = np.where((v[:-1] < 0) & (v[1:] >= 0))[0] if rising else np.where((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def taps_from_waves(t, ph0, ph8, ck, b0p, b0n):
    """The last 4 ns of a running ring: tap levels, divider delay, swing, edge."""
    late = t >= t[-1] - 4e-9
    if np.count_nonzero(late) < 50:
        raise SettleError("the tap fit has too few points in its last 4 ns")
    vcm = float(np.mean(np.r_[ph0[late], ph8[late]]))
    amp = float(np.percentile(ph0[late] - ph8[late], 98) - np.percentile(ph0[late] - ph8[late], 2)) / 4
    up = crossings(t[late], ck[late])
    div = b0p[late] - b0n[late]
    out = np.sort(np.r_[crossings(t[late], div), crossings(t[late], div, rising=False)])
    if len(up) < 3 or len(out) < 2 or not amp > 0.02:
        raise SettleError("the ring or the first divider does not run in the tap fit")
    delays = [o - up[up <= o].max() for o in out if np.any(up <= o)]
    delay = float(np.median(delays))
    swing = float(np.percentile(div, 98) - np.percentile(div, 2)) / 2
    # 10-90% edge of the divider output, from its steepest slope
    slope = np.abs(np.gradient(div, t[late]))
    edge = float(0.8 * 2 * swing / np.max(slope))
    # the behavioural pair toggles on rising input crossings
    if not (0 < delay < 0.5 * np.median(np.diff(up)) and 0.05 < swing < 0.6):
        raise SettleError(f"divider fit out of range: delay {delay:.3g} s, swing {swing:.3g} V")
    # the taps' differential as a linear ramp of the same steepest slope
    tap_edge = float(4 * amp / np.max(np.abs(np.gradient(ck[late], t[late]))))
    return {"vcm": vcm, "amp": amp, "tap_edge": tap_edge, "div_delay": delay, "div_swing": swing,
            "div_edge": max(edge, 10e-12)}


def logic_build(n, band, i_code, kp, ki):
    files = " ".join(str(p) for p in [ROOT / "benches/loop_ctrl.sv", *sorted((ROOT / "rtl").glob("*.sv"))])
    return (f"shell iverilog -g2012 -o pll_ctrl.vvp -Ploop_ctrl.N={n} -Ploop_ctrl.PRESET_I={i_code} "
            f"-Ploop_ctrl.PRESET_BAND={band} -Ploop_ctrl.KP={kp} -Ploop_ctrl.KI={ki} {files}")


def settle_deck(header, netlist_rest, blocks, n, band, i_code, kp, ki, ref_step, ref_edge, edges):
    t_stop = T_FIRST_EDGE + (ref_edge + edges + 0.7) / F_REF      # ck_upd 5.9 ns after the edge at slow
    stim = (ROOT / "benches/loop_stim.inc").read_text()
    return "\n".join([
        "settling run: behavioural DCO and dividers fitted at the corner, the loop's other blocks in transistors",
        f".include {header}", f".include {netlist_rest}", blocks, top_level(),
        f".param n={n} ref_step={ref_step:.6g} ref_edge={ref_edge}",
        stim,
        ".ic v(dco_th)=0",
        ".control", "set num_threads=1", f"set xtrtol={TRTOL}",
        logic_build(n, band, i_code, kp, ki),
        "save v(xpll.ckp) v(xpll.ckn)",
        "option klu", f"tran 10p {t_stop:.6g} 0 {MAX_STEP:g} uic",
        "wrdata ring.txt v(xpll.ckp)-v(xpll.ckn)",
        "rusage all", ".endc", ".end", ""]), t_stop


def start_code(i_code, ref_step):
    """I at the start: I_OFFSET above the lock code i_code for a lag
    (ref_step > 0, the reference late), below it for a lead."""
    return i_code + (I_OFFSET if ref_step >= 0 else -I_OFFSET)


def run(workdir, header, netlist, dco, n, band, i_code, kp, ki, ref_step, ref_edge, edges):
    """Fit the taps and dividers, run from I_OFFSET codes off the lock code
    i_code with the reference ref_step seconds late (a lag) from edge
    ref_edge on, and judge; returns the lock judge's figures
    (benches/loop_post.py) and the run's wall time. dco holds the model
    fit's tuning table, P gain and DAC lags."""
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import loop_post

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    taps = fit_taps_and_dividers(workdir, header, netlist, band, i_code)
    rest = workdir / "cells_settle.spice"
    rest.write_text(without_cells(Path(netlist).read_text()))
    start = start_code(i_code, ref_step)
    deck, _ = settle_deck(header, rest, behavioural_blocks(dco, taps, n * F_REF), n, band, start, kp, ki,
                          ref_step, ref_edge, edges)
    began = time.monotonic()
    run_ngspice(deck, workdir, "settle")
    wall = time.monotonic() - began
    try:
        n_log, fref, rows = loop_post.read_ctrl(workdir / "ctrl.log")
        data = np.loadtxt(workdir / "ring.txt", ndmin=2)
        figures = loop_post.judge(n_log, fref, rows, data[:, 0], data[:, 1])
    except (OSError, ValueError, loop_post.Unreadable) as error:
        raise SettleError(f"settling run unreadable: {error}") from None
    figures["settle_spur_dbc"] = figures.pop("spur_dbc")
    figures.update({"settle_i_start": start, "settle_edges": len(rows), "settle_minutes": round(wall / 60, 2),
                    "settle_s_per_edge": round(wall / len(rows), 2)})
    figures.update({f"fit_{name}": value for name, value in taps.items()})
    figures["dco_p_per_i"] = dco["p_per_i"]
    return figures
