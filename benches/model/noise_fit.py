"""The impulse-sensitivity and noise decks: the kicks, the ring's balance
at the noise deck's operating point, and the frequency noise densities of
the ring, the DACs and the reference path."""

import math
import os
import re

import numpy as np

from decks import VDD
from model import fit, noise

KICK_Q, KICK_W = 3e-15, 20e-12
KICK_SPACING = 3              # ring periods from one kick to the next
BALANCE_V = 1e-3                  # the noise and supply-AC decks' stage 0: its two outputs within this at the op


def ring_balance(text):
    """A small-signal deck's stage-0 imbalance (V) at its operating point, which
    must be the ring's balanced point (its balance file)."""
    found = re.search(r"(?m)^ring_unbalance_v = (\S+)", text)
    if found is None:
        raise RuntimeError("no ring_unbalance_v at the deck's operating point")
    return float(found.group(1))


def kick_positions():
    """Where the kicks fall in the cycle: evenly over it, and closer where
    stage 0's outputs cross (just before the tap pair's crossings at 0 and
    1/2), where the sensitivity peaks."""
    even = [(k + 0.5) / 10 for k in range(10)]
    dense = [0.42 + 0.03 * k for k in range(5)] + [0.92 + 0.03 * k for k in range(5)]
    return [x % 1.0 for x in even + dense]


def isf_pwl(t_first, period):
    """Triangular kicks of KICK_Q, KICK_SPACING periods apart."""
    times, pts = [], ["0 0"]
    peak = 2 * KICK_Q / KICK_W
    for k, x in enumerate(kick_positions()):
        tk = t_first + (k * KICK_SPACING + x) * period
        pts += [f"{tk - KICK_W / 2:.5e} 0", f"{tk:.5e} {peak:.4e}", f"{tk + KICK_W / 2:.5e} 0"]
        times.append(tk)
    return " ".join(pts), times

REF_STAGES = (("n1", "xpll.xref.xmi_"), ("cksa", "xpll.xref.xmsa_"))   # node, its own devices
REF_CAP_HZ = 10e9                 # the cap sections' spot frequency


def ref_path_slopes(bench):
    """The slopes (V/s) of refin, n1 and ck_sa at their mid-level crossings
    after each rising reference edge of the supply deck, median over edges."""
    w = fit.read_table(os.path.join(bench.workdir, "supply.txt"), ("rin", "n1", "cksa"))
    return edge_slopes(w["time"], {name: w[name] for name in ("rin", "n1", "cksa")}, 0.5 * VDD)


def edge_slopes(t, waves, level):
    """refin rises, n1 falls, ck_sa rises: each node's steepest slope within
    20 ps of its first crossing in the 300 ps after refin's."""
    ups = fit.crossings(t, waves["rin"], level)
    if len(ups) < 2:
        raise RuntimeError("supply deck: the reference does not cross mid-level")
    out = {}
    for name, rising in (("rin", True), ("n1", False), ("cksa", True)):
        slope = np.gradient(waves[name], t) * (1 if rising else -1)
        found = []
        for u in ups:
            near = fit.crossings(t, waves[name], level, rising=rising)
            near = near[(near >= u - 1e-12) & (near < u + 300e-12)]
            if len(near):
                found.append(float(np.max(slope[(t > near[0] - 20e-12) & (t < near[0] + 20e-12)])))
        if len(found) < 2 or not np.median(found) > 0:
            raise RuntimeError(f"supply deck: {name} has no edge after the reference's")
        out[name] = float(np.median(found))
    return out


def ref_path_noise(spectra, slopes, swing):
    """ck_sa's edge time error (s rms) and its parts: refin's noise over its
    whole band (the source resistance on ref_buf's input) over refin's
    slope, and each stage's own white current noise into its output node
    (n1: the input inverter, ck_sa: its driver) integrated while the node
    slews to its crossing."""
    found = re.search(r"(?m)^@section ref_in\s*$(.*?)(?=^@section|\Z)", spectra, re.S)
    value = re.search(r"(?m)^\s*onoise_total\s*=\s*(\S+)", found.group(1)) if found else None
    if value is None:
        raise RuntimeError("noise deck: no ref_in section with onoise_total")
    v_in = float(value.group(1))
    parts = {"v_in": v_in, "t_in": noise.edge_rms_input(v_in, slopes["rin"])}
    for node, own in REF_STAGES:
        devices, at_node = fit.read_noise(spectra, f"ref_{node}_white")
        s_i = fit.spot_density(devices, at_node, lambda d: own in d, 0)
        if not s_i > 0:
            raise RuntimeError(f"noise deck: no own device noise at {node}")
        _, (onoise, inoise) = fit.read_noise(spectra, f"ref_{node}_cap")
        c = inoise / onoise / (2 * math.pi * REF_CAP_HZ)
        parts[f"s_{node}"], parts[f"c_{node}"] = s_i, c
        parts[f"t_{node}"] = noise.edge_rms_stage(s_i, c, slopes[node], swing)
    parts["total"] = math.sqrt(sum(parts[k] ** 2 for k in ("t_in", "t_n1", "t_cksa")))
    return parts


def fit_isf(bench, kick_times):
    w = fit.read_table(os.path.join(bench.workdir, "isf.txt"), ("ck",))
    edges = fit.crossings(w["time"], w["ck"])
    return fit.isf_from_kicks(edges, kick_times, KICK_Q, KICK_SPACING)


def ring_own(device):
    """A device of the ring core outside its stages (control-node dividers,
    cascode, reference), named xpll.xring.INSTANCE.MODEL."""
    rest = device.split("xpll.xring.", 1)
    return len(rest) == 2 and rest[1].count(".") == 1


def fit_noise(bench, spectra, isf_x, isf_g, kv_hz_per_v, f_bn_hz_per_v):
    """Frequency noise densities (Hz^2/Hz) of the ring and of the DACs.

    Stage noise: the current density across stage 0's outputs from stage 0's
    own devices (those of the later stages reach that node only through the
    ring's loop gain at the balanced point, which the running ring does not
    have), times the cycle mean of the impulse sensitivity squared (white)
    or its mean squared (flicker), times eight stages. Fine-control noise:
    the voltage density across the control node and vref (the steering
    pairs compare the two, df/dvref = -kv) from the DAC and the bias cell
    that feeds it, and from the ring core's own dividers, times (df/dV)^2.
    Tail noise: the voltage density on vbn from every device, times
    (df/dvbn)^2 from the current step into vbn, in the ring's part."""
    out = {}
    for part in ("white", "flicker"):
        kind = 0 if part == "white" else 1
        devices, at_node = fit.read_noise(spectra, f"node_{part}")
        s_i = fit.spot_density(devices, at_node, lambda d: bench.stage in d, kind)
        weight = fit.periodic_mean(isf_x, isf_g ** 2) if part == "white" else fit.periodic_mean(isf_x, isf_g) ** 2
        s_nu = 8 * weight * s_i
        devices, _ = fit.read_noise(spectra, f"ctl_{part}")
        s_dac = sum(v[kind] ** 2 for d, v in devices.items() if "xpll.xdac." in d or "xpll.xbias." in d)
        s_own = sum(v[kind] ** 2 for d, v in devices.items() if ring_own(d))
        devices, _ = fit.read_noise(spectra, f"vbn_{part}")
        s_vbn = sum(v[kind] ** 2 for v in devices.values())
        scale = 1.0 if part == "white" else 1e4          # flicker: the density at 1 Hz
        out[f"ring_{part}"] = (s_nu + kv_hz_per_v ** 2 * s_own + f_bn_hz_per_v ** 2 * s_vbn) * scale
        out[f"vbn_{part}"] = f_bn_hz_per_v ** 2 * s_vbn * scale
        out[f"dac_{part}"] = kv_hz_per_v ** 2 * s_dac * scale
        out[f"node_{part}_a2_per_hz"] = s_i
    return out
