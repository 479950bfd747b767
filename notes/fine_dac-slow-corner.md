# fine_dac: slow corner misses DNL and the P settling budget

**What failed.** At slow (ss, 1.14 V, 125 C) the first cut's bench gave DNL
-1.59 / +2.84 LSB, INL 3.4 LSB, and the P step -63 -> 63 settled to 1 LSB
in 2.24 ns (budget 1 ns) (`signoff sim signoff/pll.toml blk_fine_dac
--corner slow`, run at 07:54, pins held at 0.9 V by sources).

**Cause.** (P) The P cells used the I-DAC's binary switch lengths (up to
l = 6 um, chosen to level the cells' drains): at ss/125 C those switches
let pfine creep over ~2 ns. (DNL) Every cell's drain sat at vdd less the
Vgs of whichever minimum-length switch carried it, so it followed the row
node through the switch's drain-induced barrier lowering, and the unit
source (an output resistance of ~13 V / 100 nA) followed its drain. A row
node moves with the row's current and with the pin, so whole rows of cells
changed current together at each row boundary. On the ring core's own load
the pin sits lower than the bench's 0.9 V (0.64 V at code 2048 at slow), and
the minimum-length switches then leave the cell nearly in triode.

**Fix (P).** All P switches at minimum length: P settled in 0.67 ns at slow
(hand run of the first cut's transient).

**Fix (DNL), in progress.** Each cell now has a cascode (w = 1 um, l = 0.5 um
for 64 units, scaled by current for the binary and P cells) between its
source and its steering pair, gated by vcb from a replica cascode at 2-3
times the cells' density over ~24 kohm, so every unit's drain sits at
0.27-0.28 V at slow whatever the row node or the pin does; the reference
has the same cascode at the cells' density, so the unit current is iref/100
whatever vcb is. The steering pairs were widened to w = 1 um so the cascode
keeps ~0.2 V of Vds at slow. The bench now loads the DAC with the ring
core's fine-control network (notes/fine_dac-bench-ring-dc.md).

Two first tries of the cascode gate failed, both at slow: a plain divider
at 0.6 vdd left the cells' drains at 0.12 V (the cascodes need ~0.7 V of
Vgs there), the units in triode and the reference loop at its limit (iref
pin 1.34 V, 238 %/V of ifine on vdd); a replica at the cells' own density
over 30 kohm left them at 0.115 V, since the replica ran at half the
cascodes' current (ifine 27 %/V on vdd). With the denser replica the
operating point at slow reads: unit drains 0.275 V (reference 0.282 V),
cascode drains 0.50 V, unit current 125.8 nA for 126.4 nA of iref/100, iref
pin 0.82 V (scratch deck build/work/taps/s2/op.sp). Its DNL and settling are
not yet simulated; ifine moves 5.1 %/V with vdd at code 2048 at slow,
against 1.7 %/V before the change, cause not yet found.
