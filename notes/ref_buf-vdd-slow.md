# ref_buf: ck_sa's delay moved 0.17 ps/mV of vdd at slow

**What failed.** The first cut's clock path (16u/8u input inverter, 32u/16u
drivers for ck_sa and ck_sec) moved ck_sa by -0.169 ps/mV of vdd at slow
(typ -0.100, fast -0.057) against 0.1 ps/mV (`signoff sim signoff/pll.toml
blk_ref_buf --corner slow`, first-cut bench, vdd +-10 mV). On the present
bench (vdd +-50 mV, reference through ~100 ohm with 40 ps edges) the same
path reads -0.163 ps/mV at slow.

**Cause.** The drive current of a CMOS stage at ss, 125 C and 1.14 V rises
about 2.5 times faster with vdd than the charge it moves, so each stage's
delay falls by about 1.7 %/V of itself; two stages of ~150 ps at slow give
about -0.17 ps/mV.

**Tries** (scratch decks build/work/taps/s4/sens_*.sp, slow, vdd +-50 mV,
to the flop pins' mid-point):

| clock path | t_sa (ps) | ps/mV |
|---|---|---|
| first cut: 16u/8u, drivers 32u/16u, ck_sec copy with dummy load | 178 | -0.163 |
| 24u/24u, one 96u/32u driver, ck_sec an arm of the same star | 135 | -0.225 |
| 16u/8u, one 32u/16u driver, ck_sec an arm | 155 | -0.188 |
| 16u/8u, one 48u/16u driver, ck_sec an arm | 163 | -0.24 (to +0 mV only) |
| first cut with the drivers' PMOS at 20u | 155 | -0.106 |
| first cut with the drivers' PMOS at 16u | 150 | -0.091 |
| first cut with the drivers' PMOS at 12u | 162 | -0.115 |

**Fix.** Faster stages made it worse; a slower final rise helps, because
the mid-point that the flop's clock inverter (and the bench) trips at moves
up with vdd and offsets the faster drive. The drivers' PMOS went from 32u
to 16u (rise 156 ps at slow, 113 ps at typ), and the lighter drivers also
speed up the input stage. Result: -0.058 / -0.090 / -0.034 ps/mV at typ /
slow / fast (`signoff sim signoff/pll.toml blk_ref_buf --corner CORNER`,
runs rb_typ1, rb_slow4, rb_fast1). The margin at slow is thin (10 %), and
the flops' own clock inverter still adds about as much again.
