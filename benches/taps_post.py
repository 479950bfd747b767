#!/usr/bin/env python3
import os
import sys

import numpy as np

SETTLE_S = 0.5e-9       # past the start from the frozen wave
MIN_PERIODS = 2         # as three within 0.05 %
PHASES = 16


class Unreadable(Exception):
    pass


def read_taps(path):
    """(time, d) with d an 8 x n array; raises Unreadable."""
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
        if len(values) != 9:
            raise Unreadable(f"{path}: line {number + 1} has {len(values)} columns, not 9")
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


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        time, d = read_taps(os.path.join(folder, "taps.txt"))
        period, steps = phase_steps(time, d)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
