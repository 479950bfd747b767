#!/usr/bin/env python3
# usage: osc_post.py [run.log], else $SIGNOFF_DIR/run.log
import math
import os
import sys

from deck_values import read_values
from osc_sweep import CODES

BANDS = range(8)
F_LO, F_HI = 0.8, 1.2            # GHz, the range every corner must cover
GUARD_PCT = 4.0                  # fine-span rule: band step + 5 % + 2 drift + 4 %
OVERLAP_PCT = 5.0
P_UNITS = 126                    # p = -63 to +63
DVCC = 0.1                       # V, corner's vcc -50 mV to +50 mV, each its own operating point
DIV_TOL = 0.02                   # a divider period within 2 % of two ring periods
F_REF_GHZ = 0.1
COLD_CODES = (0, 4095)            # headroom at 1.425 V and -40 C: both ends of the code
COLD_P = (-63, 63)                 # and of p
RTH_NX1 = 3.26e3 * 4 ** 0.9       # K/W, the kit's npn13G2 thermal resistance at nx = 1


class Unreadable(Exception):
    pass


def need(values, name):
    if name not in values:
        raise Unreadable(f"{name} missing from the deck's output")
    v = values[name]
    if not math.isfinite(v):
        raise Unreadable(f"{name} is not a finite number")
    return v


def table(values):
    """f[b][j] in GHz, band b (0 slowest), code CODES[j]."""
    f = [[need(values, f"f_b{b}_c{c}") for c in CODES] for b in BANDS]
    for row in f:
        if min(row) <= 0:
            raise Unreadable("a frequency is zero or negative")
    return f


def slopes(row):
    """K of each 1024-code step, in Hz per I code."""
    return [(row[j + 1] - row[j]) * 1e9 / (CODES[j + 1] - CODES[j]) for j in range(len(row) - 1)]


def overlap_pct(f):
    """Least overlap of adjacent bands whose boundary lies inside 0.8-1.2 GHz,
    in % of the larger fine span of the two; negative for a gap."""
    worst = None
    for b in range(len(f) - 1):
        lo, hi = min(f[b + 1]), max(f[b])
        if max(lo, hi) < F_LO or min(lo, hi) > F_HI:
            continue
        span = max(max(f[b]) - min(f[b]), max(f[b + 1]) - min(f[b + 1]))
        pct = 100.0 * (hi - lo) / span
        worst = pct if worst is None else min(worst, pct)
    return 100.0 if worst is None else worst


def band_for(f, target):
    """Band whose mid-code frequency is nearest the target, and the I code
    that gives the target there (linear between table codes, None when the
    band does not reach it)."""
    mid = CODES.index(2048)
    b = min(BANDS, key=lambda k: abs(f[k][mid] - target))
    row = f[b]
    for j in range(len(row) - 1):
        if row[j] <= target <= row[j + 1]:
            code = CODES[j] + (target - row[j]) * (CODES[j + 1] - CODES[j]) / (row[j + 1] - row[j])
            return b, code, slopes(row)[j]
    return b, None, None


def figures(values):
    late = need(values, "late_windows")
    if late != 0:
        raise Unreadable(f"{late:g} sweep windows closed before their half period")
    f = table(values)
    out = {}
    flat = [x for row in f for x in row]
    out["f_low_ghz"] = min(flat)
    out["f_high_ghz"] = max(flat)
    out["overlap_pct"] = overlap_pct(f)

    ks = [slopes(row) for row in f]
    out["monotonic"] = 1 if all(k > 0 for row in ks for k in row) else 0
    allk = [k for row in ks for k in row]
    out["k_min_khz"] = min(allk) / 1e3
    out["k_max_khz"] = max(allk) / 1e3
    ratio = []
    local = []
    for row in ks:
        ratio.append(max(row) / min(row) if min(row) > 0 else math.inf)
        for j in range(len(row) - 1):
            s = row[j] + row[j + 1]
            local.append(100.0 * abs(row[j + 1] - row[j]) / s if s > 0 else math.inf)
    out["k_ratio_max"] = max(ratio)
    out["klocal_max_pct"] = max(local)

    spans = [100.0 * (max(row) / min(row) - 1) for row in f]
    mid = CODES.index(2048)
    steps = [100.0 * (f[b + 1][mid] / f[b][mid] - 1) for b in range(len(f) - 1)]
    for b in BANDS:
        out[f"span_b{b}_pct"] = spans[b]
    out["span_min_pct"] = min(spans)
    out["step_max_pct"] = max(steps)

    drifts = []
    for b in BANDS:
        fc = f[b][mid]
        cold = need(values, f"fd_b{b}_t-40")
        hot = need(values, f"fd_b{b}_t125")
        out[f"drift_b{b}_pct"] = 100.0 * (hot - cold) / fc
        drifts.append(100.0 * (max(fc, cold, hot) - min(fc, cold, hot)) / fc)
    out["drift_max_pct"] = max(drifts)
    out["fine_span_margin_pct"] = out["span_min_pct"] - (
        out["step_max_pct"] + OVERLAP_PCT + 2 * out["drift_max_pct"] + GUARD_PCT)

    kb = int(need(values, "kv_band"))
    if kb not in BANDS:
        raise Unreadable("kv_band is not a band")
    # supply pushing at the N = 10 lock code (band kvdd_band, code kvdd_icode),
    # each supply from its own operating point, over its own mean frequency
    lo, hi = need(values, "fv_dv-0.05"), need(values, "fv_dv0.05")
    out["kvdd_pct_per_v"] = 100.0 * (hi - lo) / (0.5 * (hi + lo)) / DVCC
    out["kvdd_band"] = need(values, "kvdd_band")
    out["kvdd_icode"] = need(values, "kvdd_icode")
    out["kvdd_f_ghz"] = 0.5 * (hi + lo)
    # stage 3's hbts at that point: mean power of a device, uW, and its rise at
    # the kit's thermal resistance, K (the ring's fixed self-heating rise)
    for part in ("sw", "cr", "tap"):
        uw = 0.5 * (need(values, f"hbt_{part}_uw_dv-0.05") + need(values, f"hbt_{part}_uw_dv0.05"))
        out[f"hbt_{part}_uw"] = uw
        out[f"hbt_{part}_rise_k"] = RTH_NX1 * uw * 1e-6
    p_gain = (need(values, "fp_s1") - need(values, "fp_s0")) * 1e9 / P_UNITS
    # i gain about 2048: the chord from 1024 to 3072
    j0, j1 = CODES.index(1024), CODES.index(3072)
    i_gain = (f[kb][j1] - f[kb][j0]) * 1e9 / (CODES[j1] - CODES[j0])
    out["p_gain_khz"] = p_gain / 1e3
    out["i_gain_khz"] = i_gain / 1e3
    out["p_to_i"] = p_gain / i_gain

    swings = [need(values, f"swing_b{b}") for b in BANDS]
    out["swing_min_v"] = min(swings)
    out["swing_max_v"] = max(swings)
    out["vbc_max_v"] = max(need(values, f"vbc_b{b}") for b in BANDS)
    out["steer_min_v"] = min(need(values, f"steer_b{b}") for b in BANDS)
    out["ring_ma"] = max(need(values, f"iring_ma_b{b}") for b in BANDS)
    cold = [f"c{c}_p{p}" for c in COLD_CODES for p in COLD_P]
    out["steer_cold_v"] = min(need(values, f"x1v425_t-40_steer_{k}") for k in cold)
    out["emitter_cold_v"] = min(need(values, f"x1v425_t-40_emitter_{k}") for k in cold)
    out["vbc_hot_v"] = need(values, "x1v425_t125_vbc")
    out["swing_cold_v"] = min(need(values, f"x1v425_t-40_swing_p{p}") for p in COLD_P)
    out["swing_hot_v"] = need(values, "x1v425_t125_swing")

    ratio = need(values, "div_ratio")
    out["div_toggles"] = 1 if abs(ratio - 1) <= DIV_TOL else 0

    for n in range(8, 13):
        b, code, k = band_for(f, n * F_REF_GHZ)
        out[f"n{n}_band"] = b
        out[f"n{n}_icode"] = -1 if code is None else code
        out[f"n{n}_k_khz"] = -1 if k is None else k / 1e3
    return out


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        values = read_values(path)
        out = figures(values)
    except (OSError, Unreadable) as err:
        print(f"osc_post: {err}", file=sys.stderr)
        return 1
    for name, v in out.items():
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
