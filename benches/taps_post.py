#!/usr/bin/env python3
import os
import sys

import numpy as np

SETTLE_S = 0.5e-9       # past the start from the frozen wave
MIN_PERIODS = 2         # as three within 0.05 %
PHASES = 16


class Unreadable(Exception):
    pass


def read_taps(path, columns=8):
    """(time, d) with d a columns x n array; raises Unreadable."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}")
    rows = []
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 0:
                continue
            raise Unreadable(f"{path}: line {number + 1} is not numeric")
        if len(values) != columns + 1:
            raise Unreadable(f"{path}: line {number + 1} has {len(values)} columns, not {columns + 1}")
        rows.append(values)
    if len(rows) < 10:
        raise Unreadable(f"{path}: {len(rows)} rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise Unreadable(f"{path}: time not increasing, or values not finite")
    return data[:, 0], data[:, 1:].T


def crossings(time, signal, rising):
    """Interpolated zero crossings of one polarity."""
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def phase_steps(time, d, settle=SETTLE_S):
    """(period, steps): the mean period and the 16 mean phase steps, in s."""
    keep = time >= settle
    time, d = time[keep], d[:, keep]
    events = []
    for k in range(8):
        events.append(crossings(time, d[k], True))
    for k in range(8):
        events.append(crossings(time, d[k], False))
    starts = events[0]
    if len(starts) < MIN_PERIODS + 1:
        raise Unreadable(f"{len(starts)} crossings of phase 0 after {settle * 1e9:g} ns")
    periods = np.diff(starts)
    offsets = np.zeros((len(periods), PHASES + 1))
    for m, (start, period) in enumerate(zip(starts[:-1], periods)):
        for j in range(1, PHASES):
            later = events[j][(events[j] >= start) & (events[j] < start + period)]
            if len(later) != 1:
                raise Unreadable(f"phase {j} crosses {len(later)} times in period {m}")
            offsets[m, j] = later[0] - start
        offsets[m, PHASES] = period
    mean = offsets.mean(axis=0)
    return mean[PHASES], np.diff(mean)


def edge_slews(time, taps, settle=SETTLE_S):
    """(fall, rise): the least 20-80 % slew of any falling and of any
    rising edge of the single-ended taps, in V/s; each tap's levels are
    its 2nd and 98th percentiles after settle."""
    keep = time >= settle
    time = time[keep]
    fall, rise = np.inf, np.inf
    for k, tap in enumerate(taps[:, keep]):
        low, high = np.percentile(tap, [2, 98])
        if high - low < 0.05:
            raise Unreadable(f"tap {k} swings {1e3 * (high - low):.0f} mV")
        v20, v80 = low + 0.2 * (high - low), low + 0.8 * (high - low)
        for rising in (False, True):
            t20 = crossings(time, tap - v20, rising)
            t80 = crossings(time, tap - v80, rising)
            spans = []
            for start in (t80 if not rising else t20):
                later = (t20 if not rising else t80)
                later = later[later > start]
                if len(later):
                    spans.append(later[0] - start)
            if len(spans) < MIN_PERIODS:
                raise Unreadable(f"tap {k}: {len(spans)} whole edges after {settle * 1e9:g} ns")
            slew = 0.6 * (high - low) / max(spans)
            if rising:
                rise = min(rise, slew)
            else:
                fall = min(fall, slew)
    return fall, rise


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, d = read_taps(os.path.join(folder, "taps.txt"))
        period, steps = phase_steps(time, d)
        time_se, taps = read_taps(os.path.join(folder, "taps_se.txt"), PHASES)
        fall, rise = edge_slews(time_se, taps)
    except Unreadable as error:
        print(f"taps_post: {error}", file=sys.stderr)
        return 1
    nominal = period / PHASES
    error_pct = 100 * np.abs(steps - nominal) / nominal
    print(f"freq_ghz = {1e-9 / period:.5f}")
    print(f"step_min_ps = {1e12 * steps.min():.3f}")
    print(f"step_max_ps = {1e12 * steps.max():.3f}")
    print(f"worst_step = {int(np.argmax(error_pct))}")
    print(f"step_error_pct = {error_pct.max():.3f}")
    print(f"tap_fall_min_v_ns = {1e-9 * fall:.3f}")
    print(f"tap_rise_min_v_ns = {1e-9 * rise:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
