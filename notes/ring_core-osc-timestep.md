# osc bench: "timestep too small" with the divider on the counter taps

**What failed.** The first osc deck (ring, real bias and fine_dac, SA flops,
both dividers and the latch) stopped within 0.1-5 ns with "Timestep too
small ... trouble with xring.xs0.xqsa" (or xs0.xqtbp) at a 15, 12 and
10 ps maximum step (scratch copies of the deck at typ). The same deck
without the dividers and the latch ran at 15 ps.

**Cause.** Not found. Self-heating off (selft=0 on every ring HBT) moved
the stop from 0.19 ns to 5.1 ns but did not remove it; a series rppd
between the counter tap and the divider moved it to the tap's emitter
follower. It is the case the loop deck met at 20 ps.

**Fix.** The deck runs at a 7 ps maximum step, which ran 10 ns clean where
10 ps stopped at 5.1 ns. That costs about 6 s of one thread per simulated
ns, so the deck measures half a period (one tap pair's rising to falling
crossing, on the first of the eight pairs to cross) in each window of one
long transient instead of whole periods in separate runs.

**Cause, found later.** A NaN from the HBTs' thermal nodes in the step where
the first divider's latch flips, which every later retry inherits: see the
note on the HBT thermal node ("Counter front end: 'timestep too small' is a
NaN from the HBT thermal node"). The CML blocks now hold their self-heating
as a fixed rise; with the ring's HBTs held the same way the reproducer ran
60 ns at 15 ps at fast, but one 20 ps run at typ still stopped (16 ns). The
osc deck keeps its 7 and 5 ps steps; it has not been run since.
