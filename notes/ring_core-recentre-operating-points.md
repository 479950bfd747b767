# The re-centred ring loses operating points in mismatch and at fast

**What failed.** A re-centred ring core (500 ohm loads, 2.2-unit tails,
0.7-unit taps, gate ratio 0.75 with a 32 um latch sink, band unit 3.18 um)
met the design review's R39 and R40 on the schematic: band 7 at full code
1.296 GHz at slow, band 0 at code 0 0.737 GHz at fast, the steering node at
least 0.309 V at 1.425 V and -40 C over codes 0 and 4095 and p = +-63 (osc
runs of 2026-12-21 from 16:26 at typ, slow and fast). With it, and with the
taps deck carrying the real counter, samplers and standard-cell pin
drivers, the sign-off run on a clean clone of all the fourth round's
repairs together (`bash .ci/run`, empty HOME, 2026-12-21 18:28-19:34,
66 minutes) ended SIGNOFF FAIL:
- taps: 2 of 30 mismatch samples at typ with no operating point
  ("Transient op failed, timestep too small", every node NaN; sample 15);
- model at fast: "deck noise: no operating point from any lead";
- agree at fast: the transistor deck stopped on "timestep too small".

**What was tried on the taps deck** (2026-12-21 18:20-19:00, by hand on
the generated decks of slow sample 15, typ 15 and fast 13): the kick
released before the operating point (typ 15 ran through, the others did
not); a .nodeset at the balanced point; `.option klu`; `pivrel` and
`pivtol`; the first cut's ring in the new deck (slow 15 failed, fast 13
ran); the counter and samplers replaced by 20 fF, or the pin drivers by
100 ohm (slow 15 ran through in each); the whole bench at slow with static
code pins (8 of 30 lost, since the mismatch draws fall on other devices)
and the first cut's taps deck on the re-centred ring (1 of 30 lost,
sample 8); on that sample `itl1=1000 gminsteps=100 srcsteps=100`,
`gmin=1e-10` and no rshunt (none converged), and the HBTs' models without
mismatch (converged). The kit draws each HBT's emitter area as
agauss(1, 0.1, 1), so the HBTs are the first suspect, not yet proven.

**Fixes (2026-12-21 21:40-00:20).**
- taps: the mismatch draws come from one stream in netlist order, so the
  library swaps above drew new samples and proved nothing. Bisected with
  the draws kept (`alter` to nominal), the lost samples at slow traced to
  the dividers and the latch: their clocks are ac-coupled, so in dc every
  latch is half open and half holding. The deck now sets both latches of
  each divider and the latch pair by .ic beside the ring's frozen wave, and
  takes a 10 nA shunt (rshunt 1e8) for the marginal paths that remained at
  fast (notes/taps-operating-point.md).
- model, noise deck at fast: the bench read ngspice's "stepping failed"
  notes as a failure though the operating point had converged by source
  stepping; it now fails only on ngspice's own verdict, and every loop
  deck seeks its operating point at the ring's balance by .nodeset
  (notes/model-noise-operating-point-fast.md).
- agree at fast: the deck stopped at 59.9 ns while the first divider
  flipped under a stage-0 edge; xtrtol 2 in place of 7 runs through
  (notes/agree-fast-timestep.md).
