"""The settling run: the whole loop with a behavioural DCO (ring core and
fine DAC) and dividers fitted at the corner, every other block in
transistors, pll_ctrl in d_cosim.

The whole transistor loop runs at about an hour per simulated microsecond
(notes/loop-deck-speed.md, notes/agree-deck-time.md), while a loop started
40 codes and a few LSB from lock needs some 90 reference edges to settle
and hold 32 judged ones. The specification lets two runs serve in its place:
this settling run, and ten reference edges on transistors alone started in
lock. The DCO reads the DAC codes through the fitted tuning table of its
band, with the I-DAC's and P-DAC's settling as first-order lags; the
dividers and the ring's tap levels come from a short transistor run at the
same corner and codes (fit_taps_and_dividers).
"""
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BEHAVIOURAL = ("ring_core", "fine_dac", "cml_div2")
T_FIRST_EDGE = 2e-9          # the reference's first rising edge (benches/loop_stim.inc)
T_RESET = 15e-9              # the logic leaves reset (benches/loop_stim.inc)
MAX_STEP = 25e-12            # the behavioural ring sets no step; the CML buffer failed at 40 ps
TAP_FIT_HOLD = 12e-9          # start-up (first code) or I-DAC settling, then counted
TAP_FIT_COUNT = 5e-9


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
    """d_osc arrays: control 8192 x band index + code, frequency 16 f (the
    taps divide by 16). Each band's table is extended linearly by `pad`
    codes at both ends for the P code's reach."""
    if len(tuning) != 8:
        raise SettleError(f"the fit gives {len(tuning)} bands, not 8")
    cntl, freq = [], []
    for band, points in enumerate(tuning):
        codes = [c for c, _ in points]
        if len(points) < 2 or any(b <= a for a, b in zip(codes[:-1], codes[1:])):
            raise SettleError(f"band {band}'s tuning table is not a rising list of codes")
        (c0, f0), (c1, f1) = points[0], points[1]
        (c8, f8), (c9, f9) = points[-2], points[-1]
        ext = [(c0 - pad, f0 - (f1 - f0) / (c1 - c0) * pad), *points, (c9 + pad, f9 + (f9 - f8) / (c9 - c8) * pad)]
        for code, f in ext:
            cntl.append(8192 * band + code)
            freq.append(16 * f)
    return " ".join(f"{c:g}" for c in cntl), " ".join(f"{f:.9e}" for f in freq)


def behavioural_blocks(dco, taps):
    """The behavioural DCO and dividers with their fitted values. dco holds
    tuning (8 bands of (code, Hz) points), p_per_i, tau_i and tau_p."""
    text = (HERE / "blocks.sp").read_text()
    values = {
        "dco_tau_i": dco["tau_i"], "dco_tau_p": dco["tau_p"], "dco_p_per_i": dco["p_per_i"],
        "dco_vcm": taps["vcm"], "dco_amp": taps["amp"], "dco_edge": taps["tap_edge"],
        # the output lag adds 0.69 of its time constant to the toggle's delay
        "div_delay": max(taps["div_delay"] - 0.69 * taps["div_edge"] / 2.2, 1e-12),
        "div_swing": taps["div_swing"], "div_edge": taps["div_edge"],
    }
    lines = [".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())]
    cntl, freq = oscillator_table(dco["tuning"])
    return "\n".join(lines) + "\n" + text.replace("{dco_cntl}", cntl).replace("{dco_freq}", freq)


def code_sources(band, codes, hold):
    """Logic levels for one band index and I codes held `hold` seconds each
    (50 ps edges), p = 0."""
    lines = []
    for bit in range(12):
        points, level = ["0", "{vdd}" if (codes[0] >> bit) & 1 else "0"], None
        for k, code in enumerate(codes[1:], start=1):
            new = "{vdd}" if (code >> bit) & 1 else "0"
            old = "{vdd}" if (codes[k - 1] >> bit) & 1 else "0"
            points += [f"{k * hold:.6g}", old, f"{k * hold + 50e-12:.6g}", new]
        lines.append(f"Vi{bit} i{bit} 0 pwl({' '.join(points)})")
    for bit in range(6):
        lines.append(f"Vp{bit} p{bit} 0 0")
    lines.append("Vp6 p6 0 {vdd}")
    pins = 7 - band
    for bit in range(3):
        lines.append(f"Vb{bit} band{bit} 0 {{{'vdd' if (pins >> bit) & 1 else 0}}}")
    return "\n".join(lines)


PLL = """Xpll vcc vdd vddr 0 refin en
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6 band0 band1 band2
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7
+ c1_0 c1_1 c1_2 c1_3 c1_4 c2_0 c2_1 c2_2 c2_3 c2_4 c3_0 c3_1 c3_2 c3_3 c3_4
+ q4 ck_upd fsp fsn pll_top
Cfsp fsp 0 200f
Cfsn fsn 0 200f"""


def run_ngspice(deck, workdir, name):
    path = Path(workdir) / f"{name}.sp"
    path.write_text(deck)
    log = Path(workdir) / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|aborted", text):
        raise SettleError(f"ngspice failed in {log}")
    return text


def fit_taps_and_dividers(workdir, header, netlist, band, i_code, span=256):
    """From the transistor ring, DAC and dividers at the corner: the tap
    common mode and amplitude, the first divider's delay, swing and edge
    (at i_code), and the band's frequency at i_code, i_code - span and
    i_code + span. The deck starts at code 0, since the whole IP has no
    operating point at some codes (notes/model-operating-point.md)."""
    codes = [0, i_code, i_code - span, i_code + span]
    hold = TAP_FIT_HOLD
    Path(workdir).mkdir(parents=True, exist_ok=True)
    stop = len(codes) * hold
    deck = "\n".join([
        "fit of the settling run's DCO and dividers, every block in transistors",
        f".include {header}", f".include {netlist}", f".include {ROOT}/analog/pll_top.sp",
        "VCC vcc 0 {vcc}", "VDD vdd 0 {vdd}", "VDDR vddr 0 {vdd}", "Ven en 0 {vdd}",
        "Vref refin 0 0", PLL, code_sources(band, codes, hold),
        "Ikick xpll.xring.o0p xpll.xring.o0n pulse(0 1m 0.1n 10p 10p 100p 1)",
        ".control", "set num_threads=1",
        "save v(xpll.ph0) v(xpll.ph8) v(xpll.ckp) v(xpll.ckn) v(xpll.b0p) v(xpll.b0n)",
        f"tran 5p {stop:.6g} 0 10p",
        "wrdata taps.txt v(xpll.ph0) v(xpll.ph8) v(xpll.ckp) v(xpll.ckn) v(xpll.b0p) v(xpll.b0n)",
        ".endc", ".end", ""])
    run_ngspice(deck, workdir, "taps_fit")
    data = np.loadtxt(Path(workdir) / "taps.txt", ndmin=2)
    t = data[:, 0]
    ph0, ph8, ck, b0p, b0n = data[:, 1], data[:, 3], data[:, 5] - data[:, 7], data[:, 9], data[:, 11]
    at = (t >= hold) & (t < 2 * hold)
    taps = taps_from_waves(t[at], ph0[at], ph8[at], ck[at], b0p[at], b0n[at])
    up = crossings(t, ck)
    points = []
    for k, code in enumerate(codes[1:], start=1):
        window = up[(up > (k + 1) * hold - TAP_FIT_COUNT) & (up <= (k + 1) * hold)]
        if len(window) < 4:
            raise SettleError(f"the ring does not run at code {code} in the fit")
        points.append((code, (len(window) - 1) / (window[-1] - window[0])))
    taps["tuning"] = sorted(points)
    return taps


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
    if not (0 < delay < 1e-9 and 0.05 < swing < 0.6):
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
    t_stop = T_FIRST_EDGE + (ref_edge + edges + 0.55) * 10e-9
    stim = (ROOT / "benches/loop_stim.inc").read_text()
    return "\n".join([
        "settling run: behavioural DCO and dividers fitted at the corner, other blocks in transistors",
        f".include {header}", f".include {netlist_rest}", blocks, f".include {ROOT}/analog/pll_top.sp",
        f".param n={n} ref_step={ref_step:.6g} ref_edge={ref_edge}",
        stim,
        ".control", "set num_threads=1",
        logic_build(n, band, i_code, kp, ki),
        "save v(xpll.ckp) v(xpll.ckn)",
        f"tran 10p {t_stop:.6g} 0 {MAX_STEP:g} uic",
        "wrdata ring.txt v(xpll.ckp)-v(xpll.ckn)",
        ".endc", ".end", ""]), t_stop


def lock_point(points, f_target):
    """I code for f_target and K there, from a band's rising (code, Hz) points."""
    codes, freqs = np.array([c for c, _ in points], float), np.array([f for _, f in points])
    if np.any(np.diff(freqs) <= 0):
        raise SettleError(f"the fitted frequencies do not rise with the code: {points}")
    if not freqs[0] <= f_target <= freqs[-1]:
        raise SettleError(f"{f_target / 1e9:.4f} GHz lies outside the fitted {freqs[0] / 1e9:.4f}-{freqs[-1] / 1e9:.4f} GHz")
    code = float(np.interp(f_target, freqs, codes))
    k = int(np.clip(np.searchsorted(codes, code) - 1, 0, len(codes) - 2))
    return code, (freqs[k + 1] - freqs[k]) / (codes[k + 1] - codes[k])


def run(workdir, header, netlist, dco, n, band, i_code, kp, ki, ref_step, ref_edge, edges, taps=None):
    """Fit (unless taps is given), run and judge; returns the lock judge's
    figures (benches/loop_post.py). With dco["tuning"] None, the preset
    band's tuning is the fit's three points, and the other bands take the
    same table: the run never leaves its band."""
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import loop_post

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if taps is None:
        taps = fit_taps_and_dividers(workdir, header, netlist, band, i_code)
    dco = dict(dco)
    if dco.get("tuning") is None:
        dco["tuning"] = [taps["tuning"]] * 8
    rest = workdir / "cells_settle.spice"
    rest.write_text(without_cells(Path(netlist).read_text()))
    deck, _ = settle_deck(header, rest, behavioural_blocks(dco, taps), n, band, i_code, kp, ki,
                          ref_step, ref_edge, edges)
    run_ngspice(deck, workdir, "settle")
    try:
        n_log, fref, rows = loop_post.read_ctrl(workdir / "ctrl.log")
        data = np.loadtxt(workdir / "ring.txt", ndmin=2)
        figures = loop_post.judge(n_log, fref, rows, data[:, 0], data[:, 1])
    except (OSError, ValueError, loop_post.Unreadable) as error:
        raise SettleError(f"settling run unreadable: {error}") from None
    figures.update({f"fit_{name}": value for name, value in taps.items() if name != "tuning"})
    return figures
