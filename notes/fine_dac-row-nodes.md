# fine_dac: DNL at row boundaries, and a slow tail from empty row nodes

**What failed.** (1) DNL of -2.4 LSB at codes 512 k (row complete), growing
with k; later -1.2 LSB with the same pattern. (2) After the steering fix,
the I step 2047 -> 2048 still carried +2 uA decaying over > 10 ns
(`signoff sim signoff/pll.toml blk_fine_dac --corner typ`; waveforms of
/tmp/fine_dac/tr1.sp: r0..r4 creeping from 0.83 V to 0.9 V).

**Cause.** (1) A cell's drain sits at vdd - Vgs of whichever switch
carries it, and the switch at l = 0.13 um has DIBL: the drain moved with
the row node (10-16 mV), and the unit source (VA ~13 V at 100 nA) moved
~0.1 %. Row 0 joined ifine directly (0.9 V) while the others went through
a row switch (~0.7 V), so row 0's seven segments lost ~0.6 LSB at every
row boundary, and in the first topology full rows had two switches in
parallel. (2) At a row boundary the column code returns to 0 and every r_k
node empties; an empty node still connected to ifine is charged only by
the row switch's sub-threshold current: a slow, code-dependent tail.

**Fix.** (1) Every path has the same shape: row 0's r-path has a switch
with its gate at vdd like the others, one path per cell at a time, and the
binary switches' lengths are chosen so that their cells' drains sit at the
segments' level. (2) r_k joins ifine only when column line c1 is high
(r_k holds a cell) and is dumped to vdd otherwise; s_k always holds
column 7's segment. The on-path row switches went from w=10u to w=40u: at
10u the row node sat ~0.1 V above the cell drains and the segments spread
63.0-64.6 LSB along a row. Result at typ: DNL -0.55 / +0.34 LSB, INL
0.94 LSB over all 4096 codes (`signoff sim signoff/pll.toml blk_fine_dac
--corner typ`). The remaining pattern (first segment of a row +0.6 LSB,
last -0.5) is the same DIBL at the row switch's current: XA/XE at
l = 0.13 um; a per-cell cascode would remove it at 63 more devices.
