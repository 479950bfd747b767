# Settling run: the behavioural DCO lost its phase after 300 ns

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

**Fix.** The DCO is now an XSPICE d_osc at 16 f, whose phase is kept
exactly by the event simulator, divided by a twisted ring of eight flops
into the 16 taps. The taps leave through 150 ohm and the behavioural
dividers' outputs through 300 ohm, about the source resistance of an
emitter follower and of a CML load: with ideal voltage sources on the
converters' and latch's HBT bases the second divider's output stopped the
run at 160 ns (loop bench run loop1, 13:36-13:52).

**Speed.** The settling run takes about 31 s a reference edge at typ
(scratch run of 13:53, one thread), some 3 s a simulated ns against 4.6
for the whole transistor deck: the transistor blocks that stay (reference
buffer, SA flops, counter, samplers, latch and buffer) set the pace, not
the DCO.
