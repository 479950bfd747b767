#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

from deck_values import read_values

F_ROW = 1.2e9        # the row's P = 1/1.2 GHz
F_NORM = 1.26e9      # gain_norm's highest ring frequency
N_EDGES = 64
TOL_LSB = 0.25       # decode accepted within a quarter LSB of a code boundary
SA_SEARCH = (0.0, 800e-12, 0.5e-12)
WALK_GAP_LSB = 1.0    # every phase code must be visited
COUNT_LEAD = 2e-9     # count reference: 2 ns before the first judged edge, after the trim

WAVE_NODES = ["ck_sa", "s1", "s2", "s3", "q0", "q1", "q2", "q3", "q4", "ck"] + \
    [f"d{j}" for j in range(8)]
PLAN_KEYS = ["vdd_v", "t_first_ns", "t_ref_ns", "n_edges"]


class Unreadable(Exception):
    pass


# readers

def read_log(path):
    """Edges as dicts: t (s), sa (8 ints, sa[j] at index j), c1..c3, dphi."""
    edges = []
    with open(path) as fh:
        for line in fh:
            parts = line.split()
            if not parts or parts[0].startswith("#"):
                continue
            if len(parts) != 8 or len(parts[1]) != 8 or set(parts[1]) - set("01"):
                raise Unreadable(f"unparsed line in {path}: {line.strip()!r}")
            try:
                t = float(parts[0]) * 1e-12
                c = [int(x) for x in parts[2:5]]
                dphi = int(parts[6])
            except ValueError:
                raise Unreadable(f"unparsed line in {path}: {line.strip()!r}")
            if any(not 0 <= x < 32 for x in c) or not 0 <= dphi < 512:
                raise Unreadable(f"value out of range in {path}: {line.strip()!r}")
            edges.append({"t": t, "sa": [int(b) for b in reversed(parts[1])],
                          "c": c, "dphi": dphi})
    return edges


def read_wave(path):
    """Time and named columns of a wrdata file written with wr_singlescale
    and wr_vecnames."""
    with open(path) as fh:
        head = fh.readline().split()
    if len(head) < 2:
        raise Unreadable(f"no header in {path}")
    names = [h.split("(")[-1].rstrip(")").split(".")[-1] for h in head[1:]]
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise Unreadable(f"{path}: {exc}")
    if data.shape[0] < 10 or data.shape[1] != len(head):
        raise Unreadable(f"{path}: {data.shape[1]} columns for {len(head)} names")
    cols = {n: data[:, i + 1] for i, n in enumerate(names)}
    missing = [n for n in WAVE_NODES if n not in cols]
    if missing:
        raise Unreadable(f"{path}: no column for {', '.join(missing)}")
    return data[:, 0], cols


# waveform measures

def crossings(t, x, level, rising=True):
    """Linearly interpolated times where x crosses level (rising or falling)."""
    a, b = x[:-1] - level, x[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def all_crossings(t, x, level):
    """(times, new level 0/1) of every crossing of level, in time order."""
    up = crossings(t, x, level, True)
    dn = crossings(t, x, level, False)
    times = np.concatenate([up, dn])
    new = np.concatenate([np.ones(len(up), int), np.zeros(len(dn), int)])
    order = np.argsort(times)
    return times[order], new[order]


def level_at(t, x, when, level):
    return (np.interp(when, t, x) > level).astype(int)


def sa_instant(t_clk, decisions, t, diffs):
    """Delay from the ck_sa crossing at which the tap differences' signs best
    match the SA flops' decisions: (delay s, disagreements there)."""
    lo, hi, step = SA_SEARCH
    cand = np.arange(lo, hi + step / 2, step)
    bad = np.zeros(len(cand), int)
    for j, d in enumerate(diffs):
        want = np.array([e[j] for e in decisions])
        for k, tc in enumerate(t_clk):
            bad += (np.interp(tc + cand, t, d) > 0).astype(int) != want[k]
    best = bad.min()
    run = np.nonzero(bad == best)[0]
    # the contiguous stretch that holds the first best point
    end = run[0]
    while end + 1 < len(bad) and bad[end + 1] == best:
        end += 1
    return 0.5 * (cand[run[0]] + cand[end]), int(best)


def capture_bounds(t_clks, sampled, bit_edges, bit_new):
    """Where the counter samplers stop taking a changed bit, for each
    polarity of the change: {1: (lo, hi), 0: (lo, hi)} in s of the data's
    crossing after the clock's. The three samplers are one cell on the same
    bit nets, each on a copy of one clock tap, so their samples are read
    together. For each clock and bit the data edge nearest the clock
    (dt = t_data - t_clk) is taken if the sample holds its new value. A bit
    taken at dt < lo and missed at dt > hi is certain; between the two the
    samples overlap or leave a gap, and the boundary may lie anywhere."""
    taken = {0: [], 1: []}
    missed = {0: [], 1: []}
    for clks, smp in zip(t_clks, sampled):
        for k, tc in enumerate(clks):
            for b in range(5):
                te, nv = bit_edges[b], bit_new[b]
                if len(te) == 0:
                    continue
                i = int(np.argmin(np.abs(te - tc)))
                pol = int(nv[i])
                (taken if smp[k][b] == pol else missed)[pol].append(te[i] - tc)
    bounds = {}
    for pol in (1, 0):
        name = "rising" if pol else "falling"
        if not taken[pol] or not missed[pol]:
            raise Unreadable(f"counter samples do not bracket a {name} data edge")
        a, z = max(taken[pol]), min(missed[pol])
        bounds[pol] = (min(a, z), max(a, z))
    return bounds


def seen_change(bit_times, bit_pols, bounds):
    """A count change as a sampler sees it: (first, last) clock instants
    from which it may take a changed bit and from which it takes them all.
    A bit crossing at t with boundary (lo, hi) may be taken by a clock
    after t - hi and is taken by every clock after t - lo."""
    first = min(t - bounds[p][1] for t, p in zip(bit_times, bit_pols))
    last = max(t - bounds[p][0] for t, p in zip(bit_times, bit_pols))
    return first, last


# truth and decode

def count_truth(t, q, t_cross, vh, t_start):
    """Counter value after each stage-0 crossing, read at the next crossing
    (before the next change starts), and its miscounts against +1 a crossing.
    The count's reference is the first crossing at or after t_start, so that
    the ring's start and the code trim (where the counter may jump) stay out."""
    when = t_cross[1:]
    k0 = int(np.searchsorted(when, t_start))
    if k0 >= len(when):
        raise Unreadable("no stage-0 crossing after the counter's reference instant")
    val = sum(level_at(t, q[b], when, vh) << b for b in range(5))
    expect = (val[k0] + np.arange(len(val)) - k0) % 32
    return expect, int(np.sum(val[k0:] != expect[k0:]))


def ring_phase(t, taps, t_cross, n_last, when):
    """Phase of the ring in LSB (0 to 16) at each instant, read from the 16
    tap crossings of its own period: boundary k is tap k mod 8 rising (k < 8)
    or falling, 0 and 16 the stage-0 crossings that bound the period. The
    reference edge kicks the ring while the SA flops decide, so a phase
    interpolated over the whole period is off by up to a third of an LSB."""
    up = [crossings(t, d, 0.0, True) for d in taps]
    dn = [crossings(t, d, 0.0, False) for d in taps]
    phase = []
    for n, when_n in zip(n_last, when):
        a, b = t_cross[n], t_cross[n + 1]
        bounds = [a]
        for k in range(1, 16):
            x = (up if k < 8 else dn)[k % 8]
            x = x[(x > a) & (x < b)]
            if len(x) != 1:
                raise Unreadable(f"tap {k % 8} crosses {len(x)} times "
                                 f"({'rising' if k < 8 else 'falling'}) in the period at {a:.4e}")
            bounds.append(x[0])
        bounds = np.array(bounds + [b])
        if np.any(np.diff(bounds) <= 0):
            raise Unreadable(f"tap crossings out of order in the period at {a:.4e}")
        k = min(int(np.searchsorted(bounds, when_n, side="right")) - 1, 15)
        phase.append(k + (when_n - bounds[k]) / (bounds[k + 1] - bounds[k]))
    return np.array(phase)


def decode_phi(edges):
    """Phi of each edge from the decoder's dphi (phi_prev starts at 0)."""
    return np.cumsum([e["dphi"] for e in edges]) % 512


def code_errors(phi_dec, phi_true, tol=TOL_LSB):
    """Edges whose decoded Phi is not floor(Phi_true) within tol LSB of a
    boundary: (errors, count errors among them)."""
    err = (np.asarray(phi_dec, float) - np.asarray(phi_true, float) + 256) % 512 - 256
    bad = (err < -1 - tol) | (err > tol)
    return int(np.sum(bad)), int(np.sum(bad & (np.abs(err) > 8)))


def decode_off(phi_dec, phi_true):
    """How far the worst decoded Phi lies outside [Phi_true - 1, Phi_true]
    in LSB (negative while every edge is inside)."""
    err = (np.asarray(phi_dec, float) - np.asarray(phi_true, float) + 256) % 512 - 256
    return float(max(err.max(), (-1 - err).max()))


def margins(td_min, td_max, tg, da_min, da_max, db_min, db2_max, period):
    """The corrector's four margins, each at its worst combination."""
    tdc_min, tdc_max = td_min - da_max, td_max - da_min
    m = [td_min - da_max,
         db_min - max(tg, tdc_max),
         tdc_min + period / 2 - db2_max,
         period / 2 - tdc_max - tg]
    return m, tdc_min, tdc_max


# the run

def analyse(run_dir):
    figs = read_values(os.path.join(run_dir, "run.log"))
    missing = [k for k in PLAN_KEYS if k not in figs]
    if missing:
        raise Unreadable(f"run.log lacks {', '.join(missing)}")
    vh = figs["vdd_v"] / 2
    t0 = figs["t_first_ns"] * 1e-9
    edges = [e for e in read_log(os.path.join(run_dir, "tdc.log")) if e["t"] > t0]
    t, w = read_wave(os.path.join(run_dir, "tdc_wave.txt"))
    n_edges = int(figs["n_edges"])
    if len(edges) < n_edges:
        raise Unreadable(f"{len(edges)} decoded edges, {n_edges} expected")
    edges = edges[:n_edges]

    # clocks of each edge: the last crossing before the decode clock
    def per_edge(name):
        tc = crossings(t, w[name], vh, True)
        out = []
        for e in edges:
            before = tc[tc < e["t"]]
            if len(before) == 0 or e["t"] - before[-1] > 3 * figs["t_ref_ns"] * 1e-9:
                raise Unreadable(f"no {name} edge before the decode at {e['t']:.4e}")
            out.append(before[-1])
        return np.array(out)

    t_sa = per_edge("ck_sa")
    t_s = [per_edge(f"s{m}") for m in (1, 2, 3)]

    # stage-0 crossings (ph0 over ph8, as the SA flops see it)
    t_cross = crossings(t, w["d0"], 0.0, True)
    if len(t_cross) < 16:
        raise Unreadable("the ring does not run")
    count_after, miscounts = count_truth(t, [w[f"q{b}"] for b in range(5)], t_cross, vh,
                                         t0 - COUNT_LEAD)

    # SA decision instant, then the truth at each edge
    d_sa, sa_bad = sa_instant(t_sa, [e["sa"] for e in edges], t,
                              [w[f"d{j}"] for j in range(8)])
    t_inst = t_sa + d_sa
    walk = t_cross[(t_cross > t_inst[0]) & (t_cross < t_inst[-1])]
    f_ring = (len(walk) - 1) / (walk[-1] - walk[0])
    n_last = np.searchsorted(t_cross, t_inst) - 1
    if n_last.min() < 0 or n_last.max() + 2 > len(t_cross):
        raise Unreadable("an edge falls outside the recorded crossings")
    phase = ring_phase(t, [w[f"d{j}"] for j in range(8)], t_cross, n_last, t_inst)
    phase_lin = 16 * (t_inst - t_cross[n_last]) / (t_cross[n_last + 1] - t_cross[n_last])
    frac = phase / 16
    count = count_after[n_last]
    phi_true = 16 * count + phase
    phi_dec = decode_phi(edges)
    errors, count_err = code_errors(phi_dec, phi_true)

    # the walk: phases covered, and carries of the low two bits sampled
    # with the phase under half a turn (where the corrector reads C2, C3)
    ph_sorted = np.sort(frac)
    gaps = np.diff(np.concatenate([ph_sorted, [ph_sorted[0] + 1]]))
    carries = int(np.sum((count % 4 == 0) & (frac < 0.5)))
    carries_31 = int(np.sum((count == 0) & (frac < 0.5)))

    # counter timing: T_D from each crossing to the first change of bits 0-4,
    # T_G from there to the last; bit 1 can lead bit 0 (both turn on bit 0's
    # edge), so the bits of a crossing are those that change from a quarter
    # period before bit 0 to half a period after it
    q_edges = [all_crossings(t, w[f"q{b}"], vh) for b in range(5)]
    td, td_q0, tg_bits, q0_up, changes = [], [], [], [], {}
    lo, hi = t_inst[0] - 2e-9, t_inst[-1] + 2e-9
    for n in range(len(t_cross) - 1):
        tc, tn = t_cross[n], t_cross[n + 1]
        if not lo < tc < hi:
            continue
        in_period = (q_edges[0][0] > tc) & (q_edges[0][0] < tn)
        q0 = q_edges[0][0][in_period]
        if len(q0) != 1:
            raise Unreadable(f"bit 0 changes {len(q0)} times after the crossing at {tc:.4e}")
        td_q0.append(q0[0] - tc)
        q0_up.append(int(q_edges[0][1][in_period][0]))
        times, pols = [q0[0]], [q0_up[-1]]
        period = tn - tc
        for bit in range(1, 5):
            e, nv = q_edges[bit]
            near = (e > q0[0] - period / 4) & (e < q0[0] + period / 2)
            times += list(e[near])
            pols += list(nv[near])
        td.append(min(times) - tc)
        tg_bits.append(max(times) - min(times))
        changes[n] = (np.array(times), np.array(pols, int))
    td, td_q0, tg_bits, q0_up = np.array(td), np.array(td_q0), np.array(tg_bits), np.array(q0_up)
    if q0_up.min() == q0_up.max():
        raise Unreadable("bit 0 changes one way only")
    td_skew = td_q0[q0_up == 1].mean() - td_q0[q0_up == 0].mean()

    # counter samplers: where they stop taking a rising and a falling bit,
    # read from their own samples; each change is then timed as the
    # samplers see it, every bit on the boundary of its own polarity
    bounds = capture_bounds(t_s, [[[(e["c"][m] >> b) & 1 for b in range(5)] for e in edges]
                                  for m in range(3)],
                            [q[0] for q in q_edges], [q[1] for q in q_edges])
    seen = {n: seen_change(tb, pb, bounds) for n, (tb, pb) in changes.items()}
    td_seen = np.array([seen[n][0] - t_cross[n] for n in sorted(seen)])
    tg_seen = max(seen[n][1] - seen[n][0] for n in seen)

    # the corrector's delays between the SA decision and the samplers' clocks
    d_a = t_s[0] - t_inst
    d_b1 = t_s[1] - t_s[0]
    d_b2 = t_s[2] - t_s[1]
    parts = (td_seen.min(), td_seen.max(), tg_seen, d_a.min(), d_a.max(),
             min(d_b1.min(), d_b2.min()), (d_b1 + d_b2).max())
    m, tdc_min, tdc_max = margins(*parts, 1 / F_ROW)
    m_norm, _, _ = margins(*parts, 1 / F_NORM)

    # the third sample against the next count change, for every edge under
    # half a turn (where the rule may take C3), moved to the half turn
    c3_next = []
    for k in np.nonzero(frac < 0.5)[0]:
        n = n_last[k] + 1
        if n not in seen:
            raise Unreadable(f"no count change recorded after the edge at {t_inst[k]:.4e}")
        local = t_cross[n] - t_cross[n - 1]
        c3_next.append(seen[n][0] - t_s[2][k] - (0.5 - frac[k]) * local)
    if not c3_next:
        raise Unreadable("no edge of the walk lies under half a turn")

    ps = 1e12
    out = {
        "f_ring_ghz": f_ring / 1e9,
        "edges": len(edges),
        "walk_span": float(ph_sorted[-1] - ph_sorted[0]),
        "walk_gap_max_lsb": float(16 * gaps.max()),
        "carries_sampled": carries,
        "carries_31_0": carries_31,
        "counter_miscounts": miscounts,
        "count_code_errors": count_err,
        "sa_instant_ps": d_sa * ps,
        "sa_disagreements": sa_bad,
        "phase_off_period_lsb": float(np.abs(phase_lin - phase).max()),
        "t_d_min_ps": td.min() * ps,
        "t_d_max_ps": td.max() * ps,
        "t_d_rise_minus_fall_ps": td_skew * ps,
        "t_g_bits_ps": tg_bits.max() * ps,
        "smp_rise_lo_ps": bounds[1][0] * ps,
        "smp_rise_hi_ps": bounds[1][1] * ps,
        "smp_fall_lo_ps": bounds[0][0] * ps,
        "smp_fall_hi_ps": bounds[0][1] * ps,
        "t_d_seen_min_ps": td_seen.min() * ps,
        "t_d_seen_max_ps": td_seen.max() * ps,
        "t_g_ps": tg_seen * ps,
        "d_a_min_ps": d_a.min() * ps,
        "d_a_max_ps": d_a.max() * ps,
        "d_b_min_ps": min(d_b1.min(), d_b2.min()) * ps,
        "d_b_max_ps": max(d_b1.max(), d_b2.max()) * ps,
        "t_dc_min_ps": tdc_min * ps,
        "t_dc_max_ps": tdc_max * ps,
        "margin_td_da_ps": m[0] * ps,
        "margin_db_tg_ps": m[1] * ps,
        "margin_tdc_db_ps": m[2] * ps,
        "margin_p_tdc_tg_ps": m[3] * ps,
        "sec_margin_at_1g26_ps": min(m_norm) * ps,
        "c3_to_next_count_ps": min(c3_next) * ps,
        "decode_off_lsb": decode_off(phi_dec, phi_true),
        "code_errors": errors,
    }
    if carries == 0:
        raise Unreadable("no 3 -> 0 carry of the low two bits was sampled")
    if carries_31 == 0:
        raise Unreadable("no 31 -> 0 carry was sampled")
    if 16 * gaps.max() > WALK_GAP_LSB:
        raise Unreadable(f"the walk leaves a gap of {16 * gaps.max():.2f} LSB in the period")
    out["sec_margin_ps"] = min(m) * ps
    return out


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    try:
        out = analyse(run_dir)
    except (OSError, Unreadable) as exc:
        print(f"tdc_post: {exc}", file=sys.stderr)
        return 1
    for name, value in out.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"tdc_post: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
