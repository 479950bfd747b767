# sa_flop bench: the deck passes the sign-off's 30 minutes at slow

**What failed.** With the real-path MTBF section added (ring, ref_buf, eight
flops and sec_delay in the deck), `signoff sim signoff/pll.toml blk_sa_flop
--corner slow -j 1 --out build/work/saf2_slow` (2026-12-22 21:45 UTC)
printed the MTBF section in 7 minutes and was still in the first of its
older sections (the ideal-clock balance point) at 15 minutes; it was
stopped at 22:00. The bench has no `minutes` of its own in the sign-off
configuration, so it gets 30.

**Cause.** The older sections run about 155 transients of 2.5-11 ns at a
1 ps step and reltol 1e-5; one 3.2 ns transient of the ideal-clock flop
took 12 s at slow on the loaded machine, 13 s with the real path's
devices idle beside it (hand runs of the deck's first transient, without
and with those devices), so the older sections alone take about 32
minutes at slow, and the new section adds 7.

**Fix, not yet made.** The bench's entry in the sign-off configuration
needs `minutes = 60`; KLU is not yet tried on this deck (nor on the
ref_buf bench), which may shorten it. Until then the MTBF figures come
from the stopped run, whose log holds the whole section.
