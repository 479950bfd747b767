# Model bench at fast: "no operating point" where the noise deck had one

**What failed.** In the sign-off run on a clean clone of the fourth round's
repairs with the re-centred ring (2026-12-21 18:28-19:34) the model bench
at fast stopped with "deck noise: no operating point from any lead" after
433 s in the noise deck, which is taken at the N = 10 lock point alone
(band 2, code 2435 at fast).

**Cause.** The bench, not the circuit. The noise deck's log shows that
every one of its operating points (the `op`, both AC points, six noise
analyses and the reference path's sweeps) failed dynamic and true gmin
stepping and then converged by source stepping ("Source stepping
completed"), and the deck wrote every section of noise.txt. The bench read
"stepping failed" without "Transient op finished successfully" as a failed
operating point, which is right only for a transient deck that has gone on
to ngspice's transient operating point. The deck's `op` rerun by hand on
the run's netlist (build/work/repro/noise_fast/op_plain, 2026-12-21 21:44)
converged by source stepping in 21 s, at the balanced point: stage 0's two
outputs both 1.41731 V, pfine 1.05201 V, vbn 0.43868 V.

**Fix.**
- Every deck that starts the ring (the model's tuning, supply, pushing,
  kick and noise decks, the agree and loop decks and the settling run's
  tap fit) sets `.nodeset` on the sixteen ring outputs at vcc - 0.15 V
  (benches/ring_balance.inc), the balanced point. With it the same `op`
  converged at the first dynamic gmin pass in 7.4 s, to the same point to
  the last digit; a nodeset 0.23 V off the answer (1.35 V) converged the
  same way in 7.0 s (op_nodeset and op_ns135, 21:44-21:46).
- A deck's operating point has failed only when ngspice says so: "The
  operating point could not be simulated successfully" or "Transient op
  failed". Gmin stepping that fails before source stepping converges is an
  operating point.
- The noise deck prints stage 0's imbalance at its operating point
  (noise_unbalance_mv), and the bench fails when it is 1 mV or more, so
  that the noise is read at the balanced point or not at all.
