# ref_buf: ck_upd later by a longer rppd lost the model's noise deck at slow

**What failed.** To move ck_upd from ref + 4.8 ns to about 5.8 ns at slow
(the design review's R61), the ramp's rppd went from 33 to 42 um. The
block bench gave 5.89 / 4.79 / 3.79 ns at slow / typ / fast with every
trip point clear by 256 mV or more (`signoff sim signoff/pll.toml
blk_ref_buf --corner CORNER -j 1 --out build/work/rb42_CORNER`,
2026-12-22 21:13-21:21 UTC), but the model bench at slow (`signoff sim
signoff/pll.toml model --corner slow -j 1 --out build/work/model_slow`,
PLL_LONE_CORES=1, 21:23-21:55) stopped: "deck noise: no operating point
from any lead". Its block decks had converged from their leads.

**Cause.** The noise deck takes the whole IP's DC operating point from
its own codes, with no other lead to fall back on, and at slow that
operating point is already marginal (pending row ring_core_op). A longer
resistor changes the DC circuit, so Newton's path from its start changed
with it; the ramp's node is one of the nodes it has to find. Not looked
into further.

**Fix.** The ramp keeps the first cut's 19 kohm rppd and its MIM grows
from 200 to 265 fF (11.5 to 13.2 um a side), which a DC operating point
does not see: 5.90 / 4.80 / 3.79 ns at slow / typ / fast, the ramp 253 mV
above the upper trip at slow (`--out build/work/rbc132_CORNER`,
21:57-22:05). The model bench at slow on it ran through every deck, the
noise deck included (`--out build/work/model2_slow`, PLL_LONE_CORES=1,
21:59-22:25): t_upd_ns 5.83, bandwidth 4.06-4.20 MHz, peaking 1.64 dB.
