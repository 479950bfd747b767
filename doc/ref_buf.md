# ref_buf: reference path

The reference path turns the 100 MHz reference into the clock of the eight
SA flops (`ck_sa`), the clock of the corrector's delays (`ck_sec`) and the
logic's clock (`ck_upd`). It sits on the reference branch of the 1.2 V rail,
apart from the logic.

`ck_sa` is two inverters into a star of eight arms. `ck_sec` comes from a
copy of the second inverter that carries a copy of the star's load (eight
flop clock inverters and seven arms of route), so the two edges track over
corners and supply. `ck_sec` clocks sec_delay, whose three outputs clock
the counter samplers after the SA flops' decision; the corrector's timing
and margins are on the sec_delay page. The output stage's PMOS is kept small on purpose: the
slower rise moves its mid-point up with vdd, which offsets most of the
stage's faster drive, and the delay moves by less than 0.1 ps/mV of vdd at
every corner.

`ck_upd` is an RC ramp (rppd and MIM) from vdd into a Schmitt trigger and
three tapered inverters. A one-shot on each rising reference edge empties
the ramp, so the ramp has the whole period at any reference duty. `ck_upd`
rises about 5.8 ns after the reference edge at slow (4.8 ns at typ, 3.8 ns
at fast) and falls a few hundred picoseconds after the next one. The logic
uses its rising edge only. At slow that edge leaves the SA flops 2.6 ns to
resolve and the logic 3.2 ns from sa to the p register (the design review's
R61; the interfaces page gives the flow's constraints).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | reference branch of the 1.2 V rail |
| refin | input | 100 MHz reference, 1.2 V CMOS |
| ck_sa | output | clock of the 8 SA flops (about 220 fF of star) |
| ck_sec | output | clock of sec_delay |
| ck_upd | output | clock of pll_ctrl, rising about 5.8 ns after refin at slow |

## Figures

Schematic with wire estimates. Bench `benches/blocks/ref_buf.sp`: refin
from a source with 40 ps edges through about 100 ohm, eight sa_flop
instances on a star (20 ohm and 15 fF an arm), sec_delay with three sampler
loads on `ck_sec`, an inverter and 15 fF on `ck_upd`. Delays are from the
source's mid-point to the loads' mid-point of the local vdd, in the second
reference period. The supply of the branch and the flops is stepped 50 mV
either side of the corner's own vdd, with the reference levels held.
Run with `signoff sim signoff/pll.toml blk_ref_buf --corner CORNER -j 1
--out build/work/rbc132_CORNER` on 2026-12-22 (slow 21:57-22:00, typ
22:00-22:03, fast 22:03-22:05 UTC).

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| refin to ck_sa at the flop pins (ps) | 111.7 | 152.5 | 85.7 | |
| ck_sec less ck_sa (ps), star copy 105 fF | 2.48 | 3.33 | 1.93 | at most 5 |
| the same with the star copy at 67 fF for the routed ck_sa (ps) | -8.56 | -12.46 | -5.89 | at most 5; the bench's loads predate the floorplan |
| skew of the 8 SA clocks, schematic (ps) | 0 | 0 | 0 | at most 3, set by the drawn star |
| ck_sa delay per mV of vdd (ps/mV) | -0.057 | -0.089 | -0.034 | at most 0.1 in size |
| the same to the flops' sampling edge (ps/mV) | -0.156 | -0.236 | -0.097 | |
| ck_sa rise / fall, 10-90 % (ps) | 113 / 51 | 156 / 71 | 80 / 39 | |
| refin to ck_upd rising (ns) | 4.80 | 5.90 | 3.79 | about 5.8 at slow (R61) |
| the same at vdd + 50 mV (ns, from the row below) | 4.66 | 5.73 | 3.70 | |
| ck_upd falls after the next refin edge (ns) | 0.44 | 0.61 | 0.32 | |
| ck_upd delay per mV of vdd (ps/mV) | -2.69 | -3.51 | -1.84 | |
| ramp above the Schmitt trip, worst of duty 40/50/60 % (mV) | 341 | 253 | 435 | at least 100 |
| ramp floor during the reset (mV) | 7.9 | 13.3 | 5.4 | |
| one-shot width (ps) | 268 | 359 | 202 | |
| one-shot peak above vdd/2 (mV) | 572 | 543 | 606 | at least 100 |
| periods without exactly one ck_upd edge | 0 | 0 | 0 | 0 |
| supply current (uA) | 159 | 151 | 168 | |

The star's copy on ck_sec (Cw_dm) is now 67 fF, so that ck_sec's load with its own
route equals ck_sa's routed H-tree (93 fF, doc/floorplan.md); in a scratch deck with
the floorplan's routes ck_sec then follows ck_sa within 0.2-0.3 ps at every corner,
but this bench still loads ck_sa with its older star (eight arms of 20 ohm and
15 fF) and so reads -8.56 / -12.46 / -5.89 ps at typ / slow / fast
(`--out build/work/sec/rb_CORNER`, 2026-12-22 23:27-23:33;
notes/sec_delay-routed-recentre.md; signoff/pending ref_buf_star_copy). The rest
of the table is from the runs above, with the 105 fF copy.

The table's runs loaded ck_sec with buffer A's earlier input pair (4/2 um,
now 0.6/0.3 um); the runs with the 67 fF copy have the current sec_delay.

The ramp's larger MIM (200 to 265 fF)
moved ck_upd by 0.7-1.1 ns and left the ramp 253 mV above the upper trip
at slow (331 mV before). A longer rppd (42 um) did the same in the block
bench, but the model's noise deck then lost the IP's DC operating point at
slow; the MIM leaves the DC circuit as it was (notes/ref_buf-upd-later.md).
ck_upd's spread over corners (3.8 to 5.9 ns) is the rppd's and the MIM's
spread with the Schmitt's threshold; the model reads each corner's own
figure from its deck.

The ramp's lower trip (about 0.5 V) is cleared by the reset, which empties
the ramp to under 10 mV at every corner; it is not measured on its own. The
flops' own clock inverter adds about as much supply sensitivity again as
the reference path (second sensitivity row). `ck_upd`'s delay follows vdd
because the Schmitt trip is a threshold, not a share of vdd; only its
rising edge's place in the period matters to the logic.
