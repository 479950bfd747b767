#!/usr/bin/env python3
"""Each deck's own run time in a sign-off run, from the rusage lines that
every deck prints at its end ("Total elapsed time"), summed per bench and
corner in minutes: the time the decks ran, apart from any wait for a core.

    python3 benches/deck_times.py [build/signoff/pll]

A log of ngspice with no rusage line is listed by name, since its time is
then unknown; the exit code is 1 when there is one.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = +([0-9.eE+-]+)", re.M)
NGSPICE = re.compile(r"^Circuit: |ngspice", re.M)


def deck_seconds(text):
    """The last rusage figure of a log, or None."""
    found = ELAPSED.findall(text)
    return float(found[-1]) if found else None


def tally(run):
    """{(bench, corner): [seconds, decks]} and the ngspice logs with no figure."""
    sums, missing = defaultdict(lambda: [0.0, 0]), []
    spec = Path(run) / "spec"
    for log in sorted(spec.rglob("*.log")):
        parts = log.relative_to(spec).parts
        if len(parts) < 3:
            continue
        text = log.read_text(errors="replace")
        seconds = deck_seconds(text)
        if seconds is None:
            if text.startswith("\nNote: No compatibility mode") or "Circuit: " in text:
                missing.append(str(log))
            continue
        # a bench with samples (taps) runs one folder a sample: summed over its corner
        entry = sums[(parts[0], re.sub(r"_sample_\d+$", "", parts[1]))]
        entry[0] += seconds
        entry[1] += 1
    return sums, missing


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll"
    sums, missing = tally(run)
    if not sums:
        print(f"deck_times: no deck with a rusage line under {run}/spec", file=sys.stderr)
        return 1
    total = 0.0
    print(f"{'bench':10} {'corner':8} {'decks':>5} {'minutes':>8}")
    for (bench, corner), (seconds, decks) in sorted(sums.items()):
        print(f"{bench:10} {corner:8} {decks:5d} {seconds / 60:8.1f}")
        total += seconds
    print(f"{'all':10} {'':8} {sum(d for _, d in sums.values()):5d} {total / 60:8.1f}")
    for log in missing:
        print(f"no rusage line: {log}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
