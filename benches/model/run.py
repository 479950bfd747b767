#!/usr/bin/env python3
"""The model and agree benches: block decks at the corner, the fit, the model.

    python3 benches/model/run.py model|agree

Runs from the project's root under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR set), at most four ngspice processes at once, and prints
"name = number" figures. Exits non-zero when a deck or a fit fails. Each
bench makes the fit it needs and reads no other bench's output: the model
bench its whole fit, the agree bench (and the loop bench, through
own_fit) the tuning and supply decks for its N alone.
"""

import math
import os
import sys
import tomllib

from decks import (DECKS, ROOT, VCC, VDD, Bench, code_stimulus, read_tune, say, snake, table_of,
                   tune_job)
from figures import N_JITTER, N_SET, extremes, jitter_parts, lock_figures, loop_figures, ripple_parts
from model import fit, loop
from model.dco import freq_hz
from model.params import BANDS, CODES, Params
from noise_fit import (BALANCE_V, KICK_SPACING, fit_isf, fit_noise, isf_pwl, ref_path_noise, ref_path_slopes,
                       ring_balance)
from supply_fit import (BN_AMPS, DV, fit_pushing, fit_supply, kvdd_1mhz, pushing_plan, read_supply_ac,
                        reference_pwl, supply_plan, supply_pwl, tails_gain)

MID_CODES = (1792, 2304)                # every band: its mid-code frequency and K
SIDE_CODES = (154, 666, 3430, 3942)     # bands that N = 8, 10, 12 use: 10 and 90 % of span, +-256
MID_PROCESSES = 4                 # the first stage's four decks at once
SIDE_PROCESSES = 3                # the supply and the two side decks at once
LIMITS = os.path.join(ROOT, "signoff", "pll.limits.toml")


def second_stage(bench, params, band, code, side_bands, lean=False, noise=True):
    """The supply, pushing and supply-AC decks at the N = 10 lock point, with
    the kick and noise decks where noise is asked, and the outer codes of
    the bands that N = 8, 10, 12 use, three decks at a time. Lean (the agree
    and loop benches): the supply deck alone, at the lock point of their N."""
    def supply_job(name, plan, extra="* no test source", vddr_too=True):
        def build(lead):
            lines, starts, stop = code_stimulus([s[:4] for s in plan], lead)
            vddr = supply_pwl(plan, starts, VDD) if vddr_too else f"0 {VDD:.4f}"
            path = bench.deck(name, "supply.sp", lines, TSTOP=f"{stop:.4e}",
                              VCC_PWL=supply_pwl(plan, starts, VCC), VDDR_PWL=vddr,
                              REF_PWL=reference_pwl(plan, starts), OUT=f"{name}.txt", EXTRA=extra)
            return path, (plan, starts)
        return name, build, (band, code)

    period = 1.0 / freq_hz(band, code, 0, params)

    def isf(lead):
        lines, starts, _ = code_stimulus([(band, code, 0, 1.0)], lead)
        kick_pwl, kick_times = isf_pwl(starts[0] + 12e-9, period)
        t_isf = kick_times[-1] + (KICK_SPACING + 1) * period
        path = bench.deck("isf", "isf.sp", lines, TSTOP=f"{t_isf:.4e}", ISF_PWL=kick_pwl)
        return path, kick_times

    def at_lock(name, template, stale, **items):
        # no transient and no lead: the small-signal decks are taken at the lock point
        def build(lead):
            lines, _, _ = code_stimulus([(band, code, 0, 1.0)])
            for old in stale:
                if os.path.exists(os.path.join(bench.workdir, old)):
                    os.remove(os.path.join(bench.workdir, old))
            return bench.deck(name, template, lines, **items), None
        return name, build, (band, code), None, True

    jobs = [supply_job("supply", supply_plan(band, code))]
    if lean:
        return bench.run(jobs, processes=1)
    points = snake(side_bands, SIDE_CODES)
    half = len(points) // 2
    jobs += [tune_job(bench, "side0", points[:half]), tune_job(bench, "side1", points[half:]),
             supply_job("push_hi", pushing_plan(band, code, +DV), vddr_too=False),
             supply_job("push_lo", pushing_plan(band, code, -DV), vddr_too=False),
             supply_job("push_bn", pushing_plan(band, code, 0.0), f"Ibn 0 xpll.vbn dc {BN_AMPS:g}", vddr_too=False),
             at_lock("supply_ac", "supply_ac.sp", ("supply_ac_dc.txt", "supply_ac_1mhz.txt", "balance_ac.txt"))]
    if noise:
        jobs += [("isf", isf, (band, code)),
                 at_lock("noise", "noise.sp", ("noise.txt", "balance.txt"), VDDV=f"{VDD:.4f}", HALF=f"{0.5 * VDD:.4f}")]
    runs = bench.run(jobs, processes=SIDE_PROCESSES)
    for name, file in (("supply_ac", "balance_ac.txt"), ("noise", "balance.txt")):
        if name not in runs:
            continue
        path = os.path.join(bench.workdir, file)
        unbalance = ring_balance(open(path).read() if os.path.exists(path) else "")
        if not abs(unbalance) < BALANCE_V:
            raise RuntimeError(f"{name} deck: stage 0 {unbalance * 1e3:.3g} mV off balance at its operating point")
        say(f"{name}_unbalance_mv", unbalance * 1e3)
        runs[name] = (runs[name][0], (band, code))
    return runs


# main
def lean_fit(bench, first, band, code, runs):
    """Params from the tuning decks and the supply deck: the tuning table
    (with the supply deck's settled points at the lock code and 256 above
    it, and every point scaled to the reference running), delays, DAC
    latencies and P gain; with the figures to print. Supply pushing comes
    later, from the pushing deck."""
    freq, vctl, drift = (dict(first[0]), dict(first[1]), first[2])
    for name in ("side0", "side1"):
        if name not in runs:
            continue
        f, v, d = read_tune(bench, name, runs[name][1])
        freq.update(f)
        vctl.update(v)
        drift = max(drift, d)
    sup = fit_supply(bench, *runs["supply"][1])
    params = Params(corner=os.environ.get("SIGNOFF_CORNER", "typ"))
    # the supply deck's settled points at the lock code and 256 above it:
    # the loop works there, over 1000 codes from the nearest tuning point
    params.tuning = table_of(freq)
    table_error = 100 * (freq_hz(band, code, 0, params) / sup["f_nom"] - 1)
    freq[(band, code)] = sup["f_nom"]
    freq[(band, min(code + 256, CODES - 1))] = sup["f_up"]
    # every point was read with the reference held low; in the loop it runs
    freq = {point: f * sup["ref_running"] for point, f in freq.items()}
    params.tuning = table_of(freq)
    for b in range(BANDS):
        f = [p[1] for p in params.tuning[b]]
        if any(f1 <= f0 for f0, f1 in zip(f[:-1], f[1:])):
            raise RuntimeError(f"band {b}: frequency not monotonic in code: {f}")
    # supply pushing comes from the pushing deck, after the lean part
    params.kvdd_per_v = params.latch_ps_per_mv = float("nan")
    params.t_upd_s = sup["t_upd"]
    params.t_dac_p_s = sup["t_dac_p"]
    params.t_dac_i_s = sup["t_dac_i"]
    params.p_per_i = sup["g"]
    params.t_clkq_s = sup["t_clkq"]
    figures = {"t_clkq_ns": 1e9 * sup["t_clkq"],
               "tune_drift_max_pct": 100 * drift, "lock_code_table_error_pct": table_error,
               "ref_running_pct": 100 * (sup["ref_running"] - 1)}
    return params, sup, table_of(vctl), figures


def jitter_corners():
    """The corners at which a row of the specification reads the model's
    jitter: there alone the bench runs its kick and noise decks."""
    with open(LIMITS, "rb") as handle:
        lock = tomllib.load(handle)
    every = [c["name"] for c in lock["corner"]]
    return {c for row in lock["spec"] if row.get("figure") == "model.jitter_ps" for c in row.get("corners", every)}


def fit_params(bench, lean=False, n=N_JITTER, noise=True):
    """The model's parameters from the block decks at the corner. Lean (the
    agree and loop benches): every band at mid code and the supply deck at
    the lock point of N = n, no side, pushing, kick or noise deck. Without
    noise: no kick or noise deck, and the noise densities left unknown."""
    # every band at mid code, two bands a deck, then the lock point of N = n
    jobs = [tune_job(bench, f"mid{h}", snake((2 * h, 2 * h + 1), MID_CODES)) for h in range(BANDS // 2)]
    freq, vctl, drift = {}, {}, 0.0
    for name, (_, plan) in bench.run(jobs, processes=MID_PROCESSES).items():
        f, v, d = read_tune(bench, name, plan)
        freq.update(f)
        vctl.update(v)
        drift = max(drift, d)
    first = Params(corner=os.environ.get("SIGNOFF_CORNER", "typ"))
    first.tuning = table_of(freq)
    band = loop.search_band(first, n)
    code = int(round(loop.lock_code(first, band, n)))
    side_bands = sorted({loop.search_band(first, m) for m in N_SET})
    runs = second_stage(bench, first, band, code, side_bands, lean, noise)
    params, sup, vctl_pts, figures = lean_fit(bench, (freq, vctl, drift), band, code, runs)
    for name, value in figures.items():
        say(name, value)
    if lean:
        say(f"lock_band_n{n}", band)
        say(f"lock_code_n{n}", code)
        say("p_gain_i_codes", params.p_per_i)
        return params
    push = fit_pushing(bench, runs)
    params.latch_ps_per_mv = push["latch_ps_per_mv"]

    # df/dV of the control node about the lock code, from the tuning points
    pairs = list(zip(vctl_pts[band][:-1], vctl_pts[band][1:]))
    (c0, v0), (c1, v1) = min(pairs, key=lambda pr: abs(0.5 * (pr[0][0] + pr[1][0]) - code))
    kv = (freq_hz(band, c1, 0, params) - freq_hz(band, c0, 0, params)) / (v1 - v0)
    f_bn = tails_gain(push, kv)
    ac = read_supply_ac(bench)
    k1m, k_direct = kvdd_1mhz(push, kv, f_bn, ac)
    # the edge model takes the 1 MHz magnitude with the sign of its real part
    params.kvdd_per_v = math.copysign(abs(k1m), k1m.real)
    params.kvdd_1mhz_phase_deg = math.degrees(math.atan2(k1m.imag, k1m.real))

    f0 = freq_hz(band, code, 0, params)
    say("lock_band_n10", band)
    say("lock_code_n10", code)
    say("f_lock_n10_ghz", f0 / 1e9)
    for b in range(BANDS):
        say(f"f_b{b}_mid_ghz", freq_hz(b, CODES // 2, 0, params) / 1e9)
    for b in side_bands:
        for share, c in ((10, 410), (50, 2048), (90, 3686)):
            say(f"k_b{b}_c{share}_khz", loop.local_k(params, b, c) / 1e3)
    say("k_n10_khz", loop.local_k(params, band, code) / 1e3)
    say("k_supply_deck_khz", sup["k_supply"] / 1e3)
    say("p_gain_i_codes", params.p_per_i)
    say("k_vdd_static_pct_per_v", 100 * push["kvdd"])
    say("k_vdd_ring_own_pct_per_v", 100 * k_direct)
    say("k_vdd_1mhz_pct_per_v", 100 * params.kvdd_per_v)
    say("k_vdd_1mhz_phase_deg", params.kvdd_1mhz_phase_deg)
    say("df_dvbn_ghz_per_v", f_bn / 1e9)
    say("dvbn_dvcc", push["dvbn_dvcc"])
    say("dvbn_dvcc_1mhz", abs(ac["1mhz"]["vbn"]))
    say("dvd_dvcc_1mhz", abs(ac["1mhz"]["vd"]))
    say("latch_ps_per_mv", params.latch_ps_per_mv)
    say("latch_delay_ps", push["latch_delay"] * 1e12)
    say("t_upd_ns", params.t_upd_s * 1e9)
    print("note: the counter's timing in the model (T_D 200, T_G 100, D_A 150, D_B 120 ps) is the first cut's "
          "constants, not a deck's at this corner (counter_timing_model in signoff/pending)", flush=True)
    say("t_dac_p_ns", params.t_dac_p_s * 1e9)
    say("t_dac_i_ns", params.t_dac_i_s * 1e9)
    say("kv_ghz_per_v", kv / 1e9)
    if noise:
        fit_noise_params(bench, params, runs, kv, f_bn)
    else:
        for name in ("ring_fm_white", "ring_fm_flicker_1hz", "dac_fm_white", "dac_fm_flicker_1hz"):
            setattr(params, name, float("nan"))
    return params


def fit_noise_params(bench, params, runs, kv, f_bn):
    """The ring's, the DACs' and the reference path's noise into params,
    from the kick and noise decks at the lock point."""
    xs, gs = fit_isf(bench, runs["isf"][1])
    noise_code = runs["noise"][1]
    spectra = open(os.path.join(bench.workdir, "noise.txt")).read()
    dens = fit_noise(bench, spectra, xs, gs, kv, f_bn)
    params.ring_fm_white, params.ring_fm_flicker_1hz = dens["ring_white"], dens["ring_flicker"]
    params.dac_fm_white, params.dac_fm_flicker_1hz = dens["dac_white"], dens["dac_flicker"]
    say("node_noise_pa_per_rthz", math.sqrt(dens["node_white_a2_per_hz"]) * 1e12)
    # the free ring's white part as L(1 MHz), and its 1/f^3 corner
    params.ring_white_dbc = 10 * math.log10(params.ring_fm_white / (2 * 1e12))
    params.ring_corner_hz = params.ring_fm_flicker_1hz / params.ring_fm_white
    slopes = ref_path_slopes(bench)
    ref = ref_path_noise(spectra, slopes, VDD)
    params.ref_path_ps_rms = ref["total"] * 1e12
    say("ref_in_noise_uv_rms", ref["v_in"] * 1e6)
    for node, name in (("rin", "in"), ("n1", "n1"), ("cksa", "cksa")):
        say(f"ref_{name}_slew_v_per_ns", slopes[node] * 1e-9)
    for node in ("n1", "cksa"):
        say(f"ref_{node}_noise_pa_per_rthz", math.sqrt(ref[f"s_{node}"]) * 1e12)
        say(f"ref_{node}_cap_ff", ref[f"c_{node}"] * 1e15)
    for part in ("in", "n1", "cksa"):
        say(f"ref_path_{part}_fs_rms", ref[f"t_{part}"] * 1e15)
    say("ref_path_ps_rms", params.ref_path_ps_rms)
    say("isf_rms_cycles_per_fc", math.sqrt(fit.periodic_mean(xs, gs ** 2)) * 1e-15)
    say("isf_dc_cycles_per_fc", fit.periodic_mean(xs, gs) * 1e-15)
    say("noise_band", noise_code[0])
    say("noise_code", noise_code[1])
    say("ring_fm_white_hz2_per_hz", params.ring_fm_white)
    say("ring_l1mhz_dbc", params.ring_white_dbc)
    say("ring_flicker_corner_hz", params.ring_corner_hz)
    say("dac_fm_white_hz2_per_hz", params.dac_fm_white)
    say("vbn_fm_white_hz2_per_hz", dens["vbn_white"])
    say("vbn_fm_flicker_1hz_hz2", dens["vbn_flicker"])


def own_fit(workdir, n=N_JITTER):
    """The lean fit for N = n, made in workdir from this bench's own decks."""
    os.makedirs(workdir, exist_ok=True)
    bench = Bench(workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    return fit_params(bench, lean=True, n=n)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "agree"):
        sys.stderr.write("usage: run.py model|agree\n")
        return 2
    workdir = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER")
    if not (workdir and header and netlist and corner) or not (VDD > 0 and VCC > 0):
        sys.stderr.write("run.py: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, SIGNOFF_VDD and "
                         "SIGNOFF_VCC must be set\n")
        return 2
    bench = Bench(workdir, header, netlist)
    noise = corner in jitter_corners()
    params = fit_params(bench, lean=sys.argv[1] == "agree", noise=noise)
    params.to_json(os.path.join(workdir, "params.json"))

    if sys.argv[1] == "agree":
        sys.path.insert(0, DECKS)
        import agree
        result = agree.run(params, workdir)
        if isinstance(result, dict):
            for name, value in result.items():
                if isinstance(value, str):
                    print(f"{name}: {value}", flush=True)
                else:
                    say(name, value)
        else:
            print(result, flush=True)
        return 0

    cases, d_p, d_i = loop_figures(params)
    say("latency_p_periods", d_p)
    say("latency_i_periods", d_i)
    for n, share, band, kp, ki, bw, pk in cases:
        say(f"bw_n{n}_c{share}_mhz", bw / 1e6)
        say(f"peaking_n{n}_c{share}_db", pk)
        say(f"kp_n{n}_c{share}", kp)
        say(f"ki_n{n}_c{share}", ki)
    bw_lo, bw_hi, peak = extremes(cases)
    say("bw_mhz", bw_lo / 1e6)
    say("bw_mhz", bw_hi / 1e6)
    say("peaking_db", peak)

    if noise:
        jit, _ = jitter_parts(params, psd_path=os.path.join(workdir, "jitter_psd.txt"))
        say("jitter_edge_quant_ps", jit["quant"] * 1e12)
        say("jitter_edge_ps", jit["all"] * 1e12)
        for part in ("quant", "ring", "dac", "ref"):
            say(f"jitter_lin_{part}_ps", jit[f"lin_{part}"] * 1e12)
        say("jitter_lin_ps", jit["lin"] * 1e12)
        say("jitter_ps", jit["jitter"] * 1e12)
    else:
        print(f"note: no row reads the jitter at {corner}: the kick and noise decks and the jitter were not run",
              flush=True)

    lock_figures(params, workdir)

    rip = ripple_parts(params)
    say("ripple_quant_pp_ps", rip["quant"] * 1e12)
    say("ripple_ring_pp_ps", rip["ring"] * 1e12)
    say("ripple_latch_pp_ps", rip["latch"] * 1e12)
    say("ripple_lin_pp_ps", rip["lin"] * 1e12)
    say("ripple_edge_pp_ps", rip["edge"] * 1e12)
    say("ripple_pp_ps", max(rip["lin"], rip["edge"]) * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
