# ring_core: supply pushing from tail output conductance

**What failed.** The first control network (vctl and vref each a divider of
ratio 0.78 on vcc, one unit tail on each node) gave -3.08 %/V at typ; after
a first fix (no tail on vctl, a long vref tail, vref's ratio trimmed to
0.682) the block bench read +0.73 %/V at typ but +4.03 %/V at fast (design
review, R30). The re-planned ring on the osc bench (real bias and fine_dac,
vcc stepped 50 mV about the corner's own value, the band nearest 1 GHz at
code 2048, measured 7 ns in) read +0.80 %/V at typ and +3.75 %/V at slow;
the budget is 1.5 %/V at every corner.

**Cause.** Split on a scratch deck of the osc deck's own pieces (bias,
fine_dac at code 2048, the ring, the sa flops, both dividers and the latch
on their taps; the bench's band at the corner; vcc +-50 mV, 7 ns in), which
gives the bench's +3.74 %/V at slow as drawn:

| ring | typ | slow | fast |
|---|---|---|---|
| as drawn (band 4 / 6 / 3) | +0.79 | +3.74 | -1.11 |
| divider tops held at the corner's vcc | +10.0 | +10.2 | +8.2 |
| same, ideal tails | | +2.6 | |
| vref's ratio set to vctl's (0.70) | +5.1 | +6.4 | +6.1 |

- The switching tail sits at vcc - Vbe and follows the rail one for one; the
  unit tail (w=10u l=1u, near weak inversion) carries about 21-23 % more
  current per volt there (drain-induced barrier lowering, only 18 % at
  l = 2 um and 13 % at l = 4 um). This, and not the core, is the +10 %/V.
- The old trim (vctl - vref rising 1.8 mV per 100 mV) worked through the
  steering pair, whose gain falls hot: -9.2, -6.4 and -9.3 %/V at typ, slow
  and fast. A resistor-ratio trim against the tails' pushing cannot track.
- With equal ratios the steering is left alone and what remains, +5 to
  +6.4 %/V, is nearly flat over the corners.

**Attempts.** (scratch deck as above unless a run is named; K_VDD in %/V at
typ / slow / fast)
1. A supply-independent tail reference (the bias cell, regulated cascode):
   kept; typ 0.80, slow 3.75 on the osc bench.
2. Tails at l = 2 um and twice the width (same w/l), ring without the tap
   loads: slow +1.95 as drawn, -1.22 with them; not taken (typ and fast not
   run). In this kit l = 2 um at the same w/l carries 30 % more current (its
   threshold is lower), so "twice the width" is not the same tail.
3. vref's ratio set to vctl's: +5.1 / +6.4 / +6.1. Flat, not small.
4. Plus an rppd sink from each stage's latch tail node (ex) to ground: ex
   follows vcc one for one like the switching tail, so 1/R adds latch current
   per volt against the tails' added switching current. rppd 0.5 x 100 um:
   +2.3 / +4.0 / -; 0.5 x 50 um: - / +0.9 / -.
5. Plus the switching tail long (w=36u l=2u, the same 240 uA): rppd
   0.5 x 75 um: +0.86 / +2.90 / +2.28; 0.5 x 52 um: - / - / +0.09; 0.5 x
   45 um: -2.11 / +0.19 / -. rppd is 11 % weaker at slow (wcs), so the
   spread between typ and slow grew to 2.2 %/V: no length gives both within
   1.5 with margin.
6. The switching tail at l = 4 um (w=60u): slow +4.18, worse than at 2 um;
   the steered tail also at l = 2 um (w=36u): -0.33 / +2.45 / -. Not taken.
7. rhigh instead of rppd for the sink (its -2300 ppm/K offsets its wcs
   sheet, so its conductance at slow equals typ's): 0.5 x 8.5 um:
   -1.05 / +0.32 / -0.05; 0.5 x 9 um: -0.71 / +0.68 / +0.31 (band 3).
8. Loads cut to l = 1.76 um (for Vbc hot) with 0.5 x 9 um rhigh:
   -0.71 / +1.54 / -0.38; loads 1.9 um and the switching tail 33 um wide:
   -1.61 / +0.56 / -. A smaller swing widens the spread; not taken.
9. Attempt 7 at 0.5 x 9 um on the osc bench (`signoff sim signoff/pll.toml
   osc --corner typ|slow|fast -j 1 --out build/work/kvdd/osc_t1|osc_s1|osc_f1`,
   all started 2026-12-20 17:23, done 17:58, 18:06, 18:13): K_VDD -0.71
   (band 4) / +0.67 (band 6) / -0.45 (band 2), within 1.5 at every corner,
   range and overlap met (0.568-1.575, 0.452-1.238, 0.705-1.908 GHz;
   overlap 50.8 / 54.4 / 56.4 %), fast ran to its end without "timestep too
   small". But the drift at code 2048 from -40 to 125 C grew to 8.9 / 10.3 /
   8.1 % (was 4.3 / 4.6 % at typ / slow), hot now slower in every band, and
   the fine-span rule margin fell to -8.7 / -8.3 / -12.1 % (was +2.0 /
   +3.3 %). The cause is mostly the long switching tail (attempt 11); the
   sink adds a little, since ex follows vcc - Vbe and moves 0.16 V from -40
   to 125 C, and rhigh's tc adds to that. Not taken.
10. A fixed latch tail (w=4u l=1u on vbn, flat over temperature, the same
   pushing as the switching tail) on ex with the old trim, scratch:
   -0.62 / +3.12 / -; the ring slows 6.6 % at typ, which the slow corner's
   1.2 GHz cannot spare, and it too is weaker at slow. Not taken.
11. Where attempt 9's drift comes from (scratch, band 7, code 2048, typ,
   -40 / 27 / 125 C, range over the own value): as drawn 2.3 %; vref at
   vctl's ratio 3.2 %; plus the switching tail at l = 2 um 6.7 %; vref's
   ratio and an rppd sink (0.5 x 50 um) with the unit-length tail 3.7 %;
   attempt 7's ring with an rsil-rppd sink of flat current 6.5 % (and
   -0.72 / +2.14 %/V). The long tail, not the sink, is the drift: vbn is
   made flat over temperature for l = 1 um tails, and an l = 2 um tail on it
   loses current hot.

12. vref at vctl's ratio and an rppd sink (0.5 x 52 um, about 20 uA) on
   ex, unit-length tails as drawn. Scratch: -0.89 / +1.18 / +0.14 (band 3);
   drift at fast 2.3 % (band 0) and 3.2 % (band 7). Osc bench (`signoff sim signoff/pll.toml
   osc --corner typ|slow -j 1 --out build/work/kvdd/osc_t2|osc_s2`, started
   2026-12-20 18:23, done 18:53 and 18:58): -0.23 (band 5) / +1.22 (band 6);
   range 0.563-1.538 and 0.457-1.229 GHz, overlap 50.8 / 53.1 %, drift
   3.54 / 4.58 %, fine-span rule margin +1.82 / +1.62 %. Taken. Its cost:
   the sink's 20 uA a stage raise the swing about 5 %, so Vbc at 1.425 V and
   125 C went from 0.301 to 0.316 V at tt (0.296 V at ss, 0.345 V at ff by
   scratch) and the ring current at fast to about 10.8 mA (scratch). The
   fast corner was not run on the osc bench with it.

**Still open.** The fix is a cancellation (a resistor's conductance
against the tails' drain-induced pushing) whose strength follows the
corners within 0.3 %/V of the budget at slow. What would remove the cause: a
tail whose drain does not follow vcc (a cascode, about 0.15 V more at the
steering node, which is at 0.29 V at ss, 1.425 V and -40 C), or a tail gate
set by a loop around a replica tail whose drain sits at vcc - Vbe like the
switching tail's. Narrowing the steered tail by the sink's current would
give back the swing and Vbc; not simulated.
