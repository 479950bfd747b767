# Loop bench: presets of the earlier ring after the ring's vref change

**What failed.** In a sign-off rehearsal on a clean clone of commit 504fb46
(`bash .ci/run`, empty HOME, 2026-12-20 19:09-), the loop bench's whole
transistor loop started at band 4, code 2650, its lock code on the ring
before vref was set to vctl's ratio and the latch sinks were added. The ring
now runs about 1.3 % slower there: p saturated at +63 from the third edge, I
ramped 6-8 codes an edge, e passed 31 and wrapped (a cycle slip at 145 ns),
and at 285 ns I stood at 2793 and was still rising; the run could not be
locked in its 400 ns.

**Cause.** The presets (band and I code for each N at typ) were constants in
the deck, read from the osc bench of the earlier ring; the ring change moved
every band's table by 150-190 codes.

**Fix.** The presets come from the osc bench's band table of the same
rehearsal (band 4: 1 GHz at code 2816; N = 8, 9, 11, 12 at 2324, 2676, 2634,
2195), N = 10 keeping the 22 codes that the loop deck's loads added before.
The deck's ki also follows gain_norm's ki = kp/24 (5 sixteenths at
K = 72.5 kHz a code; it was 8, kp/16).
