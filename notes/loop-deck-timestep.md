# Loop deck: "timestep too small" with a 20 ps maximum step

**What failed.** With the ring and the CML counter front end together (ring
core, both dividers, both converters, latch and buffer, ideal bias and DAC
currents) and `tran 5p 20n 0 20p`, the transient stopped within 0.1-3 ns
with "Timestep too small ... trouble with xring.xs0.xqsa" or with the first
divider's hold pair (scratch decks of 2026-12-20, 07:4x). The ring alone
ran at 20 ps, and each CML block ran in its own bench at 2-4 ps.
`reltol=1e-4`, `trtol=1`, `xmu=0.4` and gear integration did not help; a
10 ps maximum step did, and 5 ps too.

**Cause.** Not found in full. The failing devices are always where the
ring's stage-0 tap pair meets the first divider's AC-coupled clock gates or
where the divider's latch pairs switch (edges of ~20 ps, as long as the
step); series resistance at the divider's input did not help, so it is not
an emitter-follower oscillation into the coupling capacitor. With trap and
a step as long as an edge, Newton loses the HBT junctions.

**Fix.** The loop deck's maximum step is 10 ps (100 steps a DCO cycle at
1 GHz, above the 50 the frequency measure needs), which runs the whole
loop. It costs about twice the time of 20 ps (notes/loop-deck-speed.md).

**Cause, found later.** A NaN, not the step: see the note on the HBT thermal
node ("Counter front end: 'timestep too small' is a NaN from the HBT thermal
node"). The step in which the first divider's latch flips under a ring edge
sends Newton far off; the HBTs' thermal nodes then reach 0 K or run away,
and the NaN is caught by ngspice only once a process (in the operating
point). The CML blocks now hold their self-heating as a fixed rise, and the
ring needs the same; even so a 20 ps step stopped once at typ (16 ns) on a
NaN of another source, so the 10 ps step stays. This deck has not been run
since.

**Tried again** with every HBT at a fixed temperature rise (`signoff sim
signoff/pll.toml loop --corner typ` with the loop deck's maximum step at
20 ps, scratch work tree, 2026-12-20, 23:17-23:18): "timestep too small"
at 5.2 ns on stage 0's switching transistor (xs0.xqsa), the step down to
2.5e-23 s. The 10 ps step stays.
