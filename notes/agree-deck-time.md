# agree: the whole transistor deck does not fit 30 minutes a corner

**What failed.** The comparison asks the whole transistor loop to take a
reference phase step from its presets, settle, and then hold 32 judged
reference cycles: 97 edges, 977.5 ns with the 15 ns start
(notes/agree-step-windup.md). The whole deck (benches/model/agree.sp, every
block in transistors, pll_ctrl in d_cosim) ran at 4.6 s per simulated ns
with a lightly loaded machine and at 5.5-6.0 s per ns with ten ngspice runs
on its 8 cores (load average 10), one thread each. The whole run at typ
(2026-12-20, 11:23-12:56) took 92.9 minutes: 104,811 time points, 425,111
Newton iterations, 4,604 s of its 5,555 s of transient analysis in device
load. That is three times the 30 minutes a corner.

**Where the time goes.** A 50 ns slice of the loop deck at typ (start
included), 2026-12-20 10:51-10:56, `rusage all`: 5,387 time points (5,234
accepted, 153 rejected), 21,835 Newton iterations (4.0 a point), 5,267
equations; of 231 s of transient analysis, 192 s device load, 24.5 s LU
factor, 6.5 s solve. A `perf record -e cpu-clock` of 25 s of the running
deck: 58.6 % in psp103.osdi (its eval_0 alone 51.7 %), 13.3 % in libm (pow,
log, exp, mostly from PSP103), 26.4 % in ngspice itself (matrix and the
VBIC HBTs), 0.7 % in r3_cmc.osdi, 0.05 % in the XSPICE digital code models;
Icarus did not show. So the MOS models set the pace: 1,098 PSP103 devices,
401 of them the fine DAC's static cells, each evaluated at every iteration,
and the step is at its 10 ps limit almost everywhere (108 points a ns).

**What was tried** (each on the same 50 ns slice, one thread):

| change | result |
|---|---|
| keep two vectors (`save v(xpll.ckp) v(xpll.ckn)`) instead of every node | 243 s against 254 s (-4 %); 106 MB resident against 304 MB (about 6 GB for the whole run otherwise) |
| `.option klu` | the transient's operating point failed ("Transient solution failed") |
| maximum step 15 ps | "Timestep too small" at 1.9 ns, on a ring stage's tail HBT |
| maximum step 12.5 ps | "Timestep too small" at 10.5 ns, on the first divider's HBT |
| Icarus co-simulation | under 0.1 % of the samples: nothing to gain |

`.option bypass=1` gave nothing before (notes/loop-deck-speed.md): the
OSDI models have no bypass. A looser `reltol` was not tried, because it is
not a sound setting for a phase error measured in fractions of 62.5 ps.

**Fix.** The agree bench keeps the two-vector save and runs the
specification's substitute by default (`LENGTH = "short"` in
benches/model/agree.py): the first ten reference edges of the same run on
transistors alone, started in lock at the presets with the step on the
second edge, showing the count's advance against the waveform, the sign of
the correction and the first nine edges of the step response against the
model (10.6 to 13.3 minutes at typ). The whole run is the bench
agree_whole, outside CI. The settling half of the substitute, on the behavioural ring and
dividers fitted at the corner, is not built yet, so the short run prints no
`locked`.

**Still open.** With the fit, the bench is over its 40 minutes at typ on a
loaded machine: the model's fit at typ took 29.7 minutes (11:55-12:25,
eight block decks, two at a time, load average about 10) and the short deck
13.3 minutes after it, 43 minutes in all.
