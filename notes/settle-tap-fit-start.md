# Settling run's tap fit: the divider's delay after the .ic start

**What failed.** With the ring, dividers and latch started from their .ic
(benches/ring_start.inc) in place of the balanced .nodeset and the 1 mA
kick, the tap fit first held the lock code from its operating point for
one 12 ns hold, since no start at code 0 and no I-DAC step were needed any
more. By hand at typ (band 4, code 2838, the kit's models and the agree
run's cells, 2026-12-22 06:48-06:56, build/work/hand/tapfit), the first
divider's delay read 92.3 ps after that hold, against 41.8 ps from the old
deck (balanced start, kick, codes 0 / 2838 / 2838, 36 ns, Sparse); the
taps' levels and edge agreed within 0.4 %, the divider's swing within 3 %.

**Cause.** The frozen wave holds stage 0 at one side in the operating
point, so the coupling capacitors of the first divider's clock inputs
charge to the tap's high level, not to its running mean: once the ring
runs, the divider's clock gates sit about 0.12 V off balance, and that
decays with their RC of about 10 ns (the same as in
notes/cml-bench-held-start.md). The divider's delay, read at the end of
successive 4 ns windows of one run, falls from 92.3 ps (12 ns) through
66.1 (20 ns), 53.7 (28 ns) to 48.2 ps (36 ns), a time constant of about
12 ns; the old deck's read 40.9-41.8 ps over the same windows.

**Tried.** An .ic on the three clock-gate pairs (the dividers' and the
latch's, 0.115-0.118 V either side of their 0.65 vcc bias, so that the
capacitors start at the running mean) found no operating point: dynamic
and true gmin and source stepping failed (build/work/hand/tapfit_cc,
07:09-07:11).

**Fix.** The fit holds the lock code for three holds (36 ns, the old deck's
length) and reads the last 4 ns. The divider's delay then reads 48.2 ps,
still 6.4 ps (15 %) above the balanced start's; the taps' common mode,
amplitude and edge are within 0.1 %, the divider's swing and edge within
0.4 and 1.1 % (build/work/hand/tapfit3, 06:53-06:56, KLU, against
tapfit/old, Sparse).

**Outcome.** The .ic start is not kept in the loop decks (the agree deck's
step error, notes/loop-decks-ic-start.md), and the tap fit is back to its
balanced start: kick, codes 0 / lock / lock, 36 ns, now on KLU. Its
operating point, which under the .ic start at code 2258 converged only by
source stepping (build/work/agree/typ_lean, settle/taps_fit.log), converges
by dynamic gmin. The divider's delay reads 41.49 ps
(build/work/agree/typ_lean2 and build/work/loop/typ_lean2, 2026-12-22).
