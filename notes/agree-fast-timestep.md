# Agree deck at fast: "timestep too small" where the first divider flips

**What failed.** In the sign-off run on a clean clone of the fourth round's
repairs with the re-centred ring (2026-12-21 18:28-19:34) the agree
bench's transistor deck at fast stopped at 59.90 ns of 217.5 with
"Timestep too small ... trouble with xpll.xring.xs0.xqsa", the step cut to
1.25e-23 s. Its deck took `tran 5p 217.5n 0 10p` with `set xtrtol=7`.

**Cause.** The deck run again by hand on that run's netlist and logic
(build/work/repro/agree_fast, 2026-12-21 21:43-21:48, every node saved)
stopped at the same time to the last digit, so the stop is deterministic.
Over the last accepted points every step was the 10 ps maximum; the
solution holds no NaN there. In those 50 ps the first divider's slave pair
flips (b0p - b0n from -0.19 to +0.08 V, its collectors moving 0.11-0.14 V)
under a stage-0 edge (o0p - o0n from +0.03 to +0.20 V), 5 ns after the
step's ck_upd has moved p from 9 to 62. The divider's hold pair
regenerates with a time constant of 0.8 ps at fast (notes/hbt-self-heating-newton.md),
and with the truncation tolerance at 7 the step control kept the full
10 ps across the flip, so Newton had to cross the regeneration in one step
and did not.

**Tried** (each the same deck to 62 ns at fast, build/work/repro/ag_A, ag_B,
ag_C, 2026-12-21 21:54-22:01, three at once):
- no `xtrtol`, so trtol 1 for the whole deck, as the loop deck runs: ran
  through, 6,830 accepted and 535 rejected points, 321 s;
- a 7 ps maximum step, xtrtol 7: ran through, 9,038 accepted, 361 s;
- `set xtrtol=2` with the 10 ps maximum: ran through, 6,523 accepted and
  214 rejected points, 300 s.

**Fix.** The agree deck sets `xtrtol=2`: the step shortens where the divider
flips and stays at 10 ps elsewhere, for no more time than trtol 7 took to
the same point. A run through is shown to 62 ns only here; the agree bench
at fast on this tree is the test of the whole deck.
