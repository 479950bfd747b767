"""The model's figures from its parameters: bandwidth and peaking over N
and lock codes, jitter and ripple at N = 10 (edge model and linear
budget), and power-up to lock against the logic in Icarus."""

import math
import os
import subprocess
import sys

import numpy as np

from decks import ROOT, say
from model import loop, noise
from model.dco import freq_hz

N_SET = (8, 10, 12)
N_JITTER = 10
JITTER_EDGES = 1 << 16
JITTER_SEGMENT = 1 << 14
RIPPLE_V, RIPPLE_HZ = 5e-3, 1e6


def loop_figures(params):
    """bw_mhz and peaking_db over N and lock codes at 10/50/90 % of span."""
    t = 1.0 / params.f_ref_hz
    d_p = (params.t_upd_s + params.t_clkq_s + params.t_dac_p_s) / t
    d_i = (params.t_upd_s + params.t_clkq_s + params.t_dac_i_s) / t
    cases = []
    for n in N_SET:
        band = loop.search_band(params, n)
        for share, code in ((10, 410), (50, 2048), (90, 3686)):
            k_meas = loop.local_k(params, band, code)
            kp, ki = loop.gain_norm(k_meas, params.p_per_i, params.f_ref_hz)
            k_here = loop.local_k(params, band, code, span=16)
            bw, pk = loop.bandwidth(lambda f: loop.closed_loop(f, k_here, kp, ki, params.p_per_i,
                                                               d_p, d_i, params.f_ref_hz),
                                    params.f_ref_hz)
            cases.append((n, share, band, kp, ki, bw, pk))
    return cases, d_p, d_i


def extremes(cases):
    """Lowest and highest bandwidth and the largest peaking of the cases;
    both ends of the bandwidth are printed, since the row bounds both."""
    if not cases:
        raise ValueError("no loop case")
    bws = [c[5] for c in cases]
    peaks = [c[6] for c in cases]
    if not all(math.isfinite(v) for v in bws + peaks):
        raise ValueError("a loop case has no figure")
    return min(bws), max(bws), max(peaks)


def jitter_parts(params, seed=11, psd_path=None):
    """Integrated rms time error of the sample clock, 10 kHz to 50 MHz, N = 10,
    locked, two ways. The edge model: every seeded source and the quantiser
    in the edge loop ("all"); the quantiser alone is a noiseless run (a
    deterministic limit cycle, not random jitter). The linear budget: the
    quantiser as white noise of a sixteenth of the period over sqrt(12)
    through the closed loop's H, the ring's and the DACs' frequency noise
    through 1 - H, the reference path's sampling delay through H, summed in
    power ("lin_*"). jitter_ps is the larger of the two totals."""
    n = N_JITTER
    band = loop.search_band(params, n)
    code = loop.lock_code(params, band, n)
    k = loop.local_k(params, band, code)
    kp, ki = loop.gain_norm(k, params.p_per_i, params.f_ref_hz)
    m, skip = JITTER_EDGES, 2000
    ring = noise.fm_cycles(m, params.f_ref_hz, params.ring_fm_white, params.ring_fm_flicker_1hz, seed)
    dac = noise.fm_cycles(m, params.f_ref_hz, params.dac_fm_white, params.dac_fm_flicker_1hz, seed + 1)
    ref_rms = params.ref_path_ps_rms * 1e-12
    ref = noise.white(m, ref_rms, seed + 2)
    pad = np.zeros(skip)
    runs = {"quant": {}, "all": {"ring_cycles": np.concatenate([pad, ring + dac]),
                                 "ref_delay": np.concatenate([pad, ref])}}
    out, spectra = {}, {}
    for name, kw in runs.items():
        x = loop.Loop(params, n, kp, ki, band, int(round(code)), seed=seed).run(m + skip, **kw)["x"][skip:]
        out[name] = noise.integrated_rms(x - np.mean(x), params.f_ref_hz, 1e4, 5e7, JITTER_SEGMENT)
        freq, spectra[name] = noise.psd(x, params.f_ref_hz, JITTER_SEGMENT)

    t = 1.0 / params.f_ref_hz
    d_p = (params.t_upd_s + params.t_clkq_s + params.t_dac_p_s) / t
    d_i = (params.t_upd_s + params.t_clkq_s + params.t_dac_i_s) / t
    f_out = n * params.f_ref_hz
    h = loop.closed_loop(freq[1:], k, kp, ki, params.p_per_i, d_p, d_i, params.f_ref_hz)
    w = (2 * np.pi * freq[1:]) ** 2 * f_out ** 2
    q = 1.0 / (16 * freq_hz(band, code, 0, params))          # one phase step, seconds
    lin = {"lin_quant": np.abs(h) ** 2 * noise.white_density(q / math.sqrt(12), params.f_ref_hz),
           "lin_ring": np.abs(1 - h) ** 2 * (params.ring_fm_white + params.ring_fm_flicker_1hz / freq[1:]) / w,
           "lin_dac": np.abs(1 - h) ** 2 * (params.dac_fm_white + params.dac_fm_flicker_1hz / freq[1:]) / w,
           "lin_ref": np.abs(h) ** 2 * noise.white_density(ref_rms, params.f_ref_hz)}
    for name, dens in lin.items():
        out[name] = noise.band_rms(freq[1:], dens, 1e4, 5e7)
        spectra[name] = np.concatenate([[0.0], dens])
    out["lin"] = math.sqrt(sum(out[name] ** 2 for name in lin))
    out["jitter"] = max(out["lin"], out["all"])
    if psd_path:
        names = ["quant", "lin_quant", "lin_ring", "lin_ref", "lin_dac", "all"]
        np.savetxt(psd_path, np.column_stack([freq] + [spectra[k] for k in names]),
                   header="f_hz " + " ".join(f"s_{k}_s2_per_hz" for k in names), comments="")
    return out, (band, code, kp, ki)


def ripple_parts(params, seed=11):
    """Peak-to-peak sample-clock edge error with 5 mV, 1 MHz on vcc, N = 10,
    two ways. Edge times: a ring ahead in phase gives early edges (-x), the
    retiming's delay per mV late ones. The edge model: the quantiser, ring
    pushing and the retiming together in the edge loop ("edge"). The linear
    sum: the ring's pushing through 1 - H and the retiming as one 1 MHz
    phasor, plus the quantiser's own peak-to-peak ("lin")."""
    n = N_JITTER
    band = loop.search_band(params, n)
    code = loop.lock_code(params, band, n)
    kp, ki = loop.gain_norm(loop.local_k(params, band, code), params.p_per_i, params.f_ref_hz)
    edges, skip = 3000, 1000
    t = np.arange(edges) / params.f_ref_hz
    v = RIPPLE_V * np.sin(2 * math.pi * RIPPLE_HZ * t)
    latch = params.latch_ps_per_mv * 1e-12 * v * 1e3
    quiet = loop.Loop(params, n, kp, ki, band, int(round(code)), seed=seed).run(edges)["x"]
    pushed = loop.Loop(params, n, kp, ki, band, int(round(code)), seed=seed).run(
        edges, ripple=(RIPPLE_V, RIPPLE_HZ, params.kvdd_per_v))["x"]
    ring, both = linear_ripple(params, kp, ki, band, code)
    quant = noise.peak_to_peak(quiet, skip)
    return {"quant": quant, "ring": ring, "latch": noise.peak_to_peak(latch, skip),
            "lin": both + quant, "edge": noise.peak_to_peak(latch - pushed, skip)}


def linear_ripple(params, kp, ki, band, code):
    """The 1 MHz edge error, quantiser left out: the ring's pushing through
    1 - H (a ring ahead in phase gives early edges) alone, and with the
    retiming's delay added as phasors; both peak to peak."""
    t = 1.0 / params.f_ref_hz
    d_p = (params.t_upd_s + params.t_clkq_s + params.t_dac_p_s) / t
    d_i = (params.t_upd_s + params.t_clkq_s + params.t_dac_i_s) / t
    k = loop.local_k(params, band, code)
    h = loop.closed_loop(np.array([RIPPLE_HZ]), k, kp, ki, params.p_per_i, d_p, d_i, params.f_ref_hz)[0]
    w = 2 * math.pi * RIPPLE_HZ
    # vcc = A sin(w t): the ring's phase error A K_VDD f0 / (j w) cycles, its edges -1/f0 of that
    k = params.kvdd_per_v
    if math.isfinite(params.kvdd_1mhz_phase_deg):
        k = abs(k) * complex(math.cos(math.radians(params.kvdd_1mhz_phase_deg)),
                             math.sin(math.radians(params.kvdd_1mhz_phase_deg)))
    ring = -(1 - h) * k * RIPPLE_V / (1j * w)
    latch = params.latch_ps_per_mv * 1e-12 * RIPPLE_V * 1e3
    return 2 * abs(ring), 2 * abs(ring + latch)


def lock_figures(params, workdir):
    """Power-up to lock at N = 8, 10, 12: pll_ctrl in Icarus against the model."""
    path = os.path.join(workdir, "params.json")
    worst, missed = 0.0, []
    for n in N_SET:
        build = os.path.join(workdir, f"lock_n{n}")
        with open(build + ".log", "w") as log:
            subprocess.run([sys.executable, "-m", "model.lock_cosim", path, str(n), build],
                           cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        result = os.path.join(build, "lock.txt")
        if not os.path.exists(result):
            raise RuntimeError(f"lock co-simulation at N = {n} gave no result; see {build}.log")
        words = [int(w) for w in open(result).read().split()]
        if len(words) != 6:
            raise RuntimeError(f"{result}: garbled")
        r = dict(zip(("edges", "state", "band", "i", "kp", "ki"), words))
        if r["edges"] < 0:
            missed.append(n)
            say(f"lock_failed_n{n}_state", r["state"])
            continue
        us = r["edges"] / params.f_ref_hz * 1e6
        say(f"lock_n{n}_us", us)
        say(f"lock_n{n}_band", r["band"])
        say(f"lock_n{n}_kp", r["kp"])
        say(f"lock_n{n}_ki", r["ki"])
        worst = max(worst, us)
    if missed:
        sys.stderr.write(f"run.py: no lock at N = {missed}; lock_us is not printed\n")
    else:
        say("lock_us", worst)
