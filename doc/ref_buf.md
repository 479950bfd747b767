# ref_buf: reference path

The reference path turns the 100 MHz reference into the clock of the eight
SA flops (`ck_sa`), the clock of the corrector's delays (`ck_sec`) and the
logic's clock (`ck_upd`). It sits on the reference branch of the 1.2 V rail,
apart from the logic.

`ck_sa` is two inverters into a star of eight arms. `ck_sec` comes from a
copy of the second inverter that carries a copy of the star's load (eight
flop clock inverters and seven arms of route), so the two edges track over
corners and supply. The output stage's PMOS is kept small on purpose: the
slower rise moves its mid-point up with vdd, which offsets most of the
stage's faster drive, and the delay moves by less than 0.1 ps/mV of vdd at
every corner.

`ck_upd` is an RC ramp (rppd and MIM) from vdd into a Schmitt trigger and
three tapered inverters. A one-shot on each rising reference edge empties
the ramp, so the ramp has the whole period at any reference duty. `ck_upd`
rises about 4 ns after the reference edge and falls a few hundred
picoseconds after the next one. The logic uses its rising edge only.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | reference branch of the 1.2 V rail |
| refin | input | 100 MHz reference, 1.2 V CMOS |
| ck_sa | output | clock of the 8 SA flops (about 220 fF of star) |
| ck_sec | output | clock of sec_delay |
| ck_upd | output | clock of pll_ctrl, rising about 4 ns after refin |

## Figures

Schematic with wire estimates. Bench `benches/blocks/ref_buf.sp`: refin
from a source with 40 ps edges through about 100 ohm, eight sa_flop
instances on a star (20 ohm and 15 fF an arm), sec_delay with three sampler
loads on `ck_sec`, an inverter and 15 fF on `ck_upd`. Delays are from the
source's mid-point to the loads' mid-point of the local vdd, in the second
reference period. The supply of the branch and the flops is stepped 50 mV
either side of the corner's own vdd, with the reference levels held.
Run with `signoff sim signoff/pll.toml blk_ref_buf --corner CORNER -j 1
--out build/work/taps/RUN` on 2026-12-20 (typ: rb_typ1, 12:24-12:28; slow:
rb_slow4, 12:11-12:15; fast: rb_fast1, 12:29-12:32).

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| refin to ck_sa at the flop pins (ps) | 111.8 | 152.6 | 85.8 | |
| ck_sec less ck_sa (ps) | 1.12 | 1.45 | 0.88 | at most 5 |
| skew of the 8 SA clocks, schematic (ps) | 0 | 0 | 0 | at most 3, set by the drawn star |
| ck_sa delay per mV of vdd (ps/mV) | -0.058 | -0.090 | -0.034 | at most 0.1 in size |
| the same to the flops' sampling edge (ps/mV) | -0.156 | -0.236 | -0.097 | |
| ck_sa rise / fall, 10-90 % (ps) | 113 / 51 | 156 / 71 | 80 / 39 | |
| refin to ck_upd rising (ns) | 3.91 | 4.83 | 3.09 | about 4 |
| ck_upd falls after the next refin edge (ns) | 0.43 | 0.60 | 0.31 | |
| ck_upd delay per mV of vdd (ps/mV) | -2.34 | -3.10 | -1.58 | |
| ramp above the Schmitt trip, worst of duty 40/50/60 % (mV) | 407 | 331 | 483 | at least 100 |
| ramp floor during the reset (mV) | 5.8 | 9.4 | 3.4 | |
| one-shot width (ps) | 269 | 361 | 203 | |
| one-shot peak above vdd/2 (mV) | 580 | 539 | 616 | at least 100 |
| periods without exactly one ck_upd edge | 0 | 0 | 0 | 0 |
| supply current (uA) | 152 | 145 | 160 | |

The ramp's lower trip (about 0.5 V) is cleared by the reset, which empties
the ramp to under 10 mV at every corner; it is not measured on its own. The
flops' own clock inverter adds about as much supply sensitivity again as
the reference path (second sensitivity row). `ck_upd`'s delay follows vdd
because the Schmitt trip is a threshold, not a share of vdd; only its
rising edge's place in the period matters to the logic.
