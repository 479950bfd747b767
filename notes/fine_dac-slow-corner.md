# fine_dac: slow corner misses DNL and the P settling budget

**What failed.** At slow (ss, 1.14 V, 125 C) the full bench gave DNL
-1.59 / +2.84 LSB, INL 3.4 LSB, and the P step -63 -> 63 settled to 1 LSB
in 2.24 ns (budget 1 ns); I settled in 2.89 ns (budget 5 ns)
(`signoff sim signoff/pll.toml blk_fine_dac --corner slow`, run at 07:54).

**Cause.** (P) The P cells used the I-DAC's binary switch lengths (up to
l = 6 um, chosen to level the cells' drains): at ss/125 C those switches
let pfine creep over ~2 ns. (DNL) Two systematic patterns: the row-boundary
step grows by ~0.3 LSB per completed row (+2.8 LSB at 3584) and the
column-4 segments (C4 = i8 itself, ~C4 from the decoder's input inverter)
fall by ~0.3 LSB per row; the binary bits 3..5 come out 1 % light. Both
grow with the number of rows in one state, which points at leakage of the
w = 40 um row switches at 125 C and at the drain-level trim of the binary
switches being a typ-only fit. Not yet isolated.

**Fix (P).** All P switches at minimum length: P settles in 0.67 ns at
slow and 0.58 ns at typ (hand runs of the bench's transient,
/tmp/fine_dac/tr7_slow.sp and tr7_typ.sp, same sources and 100 ohm).
**Open (DNL).** Candidates: shorter/narrower row switches with the row
node held by a cascode per row; binary switches at minimum length with a
per-cell cascode; measure leakage per row node at slow first.
