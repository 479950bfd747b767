# Settling run: stops with timestep too small on the CML buffer

**What failed.** The settling run (benches/settle) first modelled the DCO as
a phase integrator: a 1 pF capacitor charged by a current proportional to
the fitted frequency, with the taps as sines of its voltage. Scratch runs at
typ on 2026-12-20 (11:59-12:40, N = 9 and 10, 88 edges asked) stopped with
"timestep too small" at 270, 305 and 325 ns, each time reported on the CML
buffer's output transistor, at maximum steps of 40, 25 and 20 ps alike.

**Cause.** The phase node grows by one volt a cycle, so at 300 ns it holds
about 300 V, and ngspice accepts a Newton solution within reltol of the
node's value: 0.3 V there, a third of a cycle. The taps, sines of that node,
then jumped between iterations, and the step collapsed wherever a stiff
transistor load sat on a tap pair. A quadrature oscillator keeps its
nodes bounded but trapezoidal integration shifts its frequency by
(omega h)^2 / 12, about 1000 ppm at a 20 ps step, varying with the step.

**Fix, in part.** The DCO is now an XSPICE d_osc at 16 f, whose phase is
kept exactly by the event simulator, divided by a twisted ring of eight
flops into the 16 taps; the taps leave through 150 ohm and the behavioural
dividers' outputs through 300 ohm, about the source resistance of an
emitter follower and of a CML load (with ideal voltage sources the second
divider's output stopped the run at 160 ns, loop bench run loop1,
13:36-13:52).

**Still failing.** With those changes the run still stops with "timestep too
small" on the CML buffer's output transistor, now at 168 ns (scratch run
of 13:53-14:02, typ, 25 ps maximum step). Tried after it, each stopped
unfinished at the session's end: the dividers in transistors behind the
behavioural taps (the counter did not count: c held at 4 for 15 edges, so
the taps do not clock the real divider as the ring does), and the
behavioural dividers with gear integration, with gmin = 1e-10, and with a
10 ps maximum step (each past 90-120 ns when stopped). The `uic` start
also prints VBIC's "temperature limiting function received NaN"; without
`uic` the operating point converges but the run stops at 5 ns on the
second converter's input transistor.

**Speed.** About 31 s a reference edge at typ on a lightly loaded machine,
60 s with fifteen runs on its eight cores: the transistor blocks that stay
(reference buffer, SA flops, counter, samplers, latch and buffer) set the
pace, not the DCO.

**Where it stands.** The loop bench runs the whole transistor deck from a
start at lock; the settling run is the bench loop_settle, outside the
sign-off run, until it runs through.

**Cause, found later.** Probably the one in the note on the HBT thermal node
("Counter front end: 'timestep too small' is a NaN from the HBT thermal
node"): the buffer's output pair (2.3 mA, ~18 K above ambient while on) is
the most heated HBT of the deck. Its HBTs now carry a fixed rise; this run
has not been repeated.
