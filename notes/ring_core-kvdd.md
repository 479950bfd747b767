# ring_core: supply pushing from tail output conductance

**What failed.** The first control network (vctl and vref each a divider of
ratio 0.78 on vcc, one unit tail on each node) gave -3.08 %/V at typ; after
a first fix (no tail on vctl, a long vref tail, vref's ratio trimmed to
0.682) the block bench read +0.73 %/V at typ but +4.03 %/V at fast (design
review, R30). The re-planned ring on the osc bench (real bias and fine_dac,
vcc stepped 50 mV about the corner's own value, the band nearest 1 GHz at
code 2048, measured 7 ns in) reads +0.80 %/V at typ and +3.75 %/V at slow
(runs started 12:14); the budget is 1.5 %/V.

**Cause.** The unit tail (w=10u l=1u) is not stiff in this kit: about 20 %
more current per volt of Vds. The switching pair's tail sits at
vcc - Vbe and follows the rail one for one, the steered tail follows the
0.68 vcc of the steering gates, so the switching share rises with vcc and
the ring speeds up; the vref trim (vctl - vref rising 24 mV per volt) slows
it by an amount set by a resistor ratio and the steering gain, which does
not track the tails across corners. The bias is no longer part of it (its
tail reference moves 0.15 / -0.18 / 0.09 %/V at typ / slow / fast).

**Attempts.**
1. A supply-independent tail reference (the bias cell, regulated cascode):
   kept; typ 0.80 %/V, slow 3.75 %/V.
2. Tails at l = 2 um and twice the width (same vdsat), scratch deck of the
   ring on the real bias and fine_dac without the tap loads, slow, band 4,
   code 2048, 1.375 / 1.475 V, measured 7.5 ns in: +1.95 %/V as drawn,
   -1.22 %/V with the long tails. The vref trim now over-corrects; not
   taken, since typ and fast were not run with it.

**Still open.** Cascoded tails need about 0.15 V more at the steering node,
which is already at 0.28-0.30 V at 1.425 V and -40 C
(ring_core-headroom-cold.md), so they wait for the steering gates to be
referred to a device replica instead of the rail.
