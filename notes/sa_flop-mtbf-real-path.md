# sa_flop: the p register's MTBF at slow is 9 days on the real path, not 10 years

**What failed.** The design review's R61 asks for the p register's MTBF at
slow to be at least 10 years, with the lock point's spread of inputs and
`sa` due 2.6 ns after the reference edge. The sa_flop bench now measures
it on the real path (ck_sa from ref_buf with its star and loads, inputs
from the ring's emitter-follower taps at their own level, the ring's slope
in the same deck). At slow it prints log10 MTBF 5.90 s (9 days) with 3 ps
rms of jitter at the lock point and 6.52 s (39 days) with the lock point
uniform over half an LSB (`signoff sim signoff/pll.toml blk_sa_flop
--corner slow -j 1 --out build/work/saf2_slow`, 2026-12-22 21:45-21:52 UTC
for this section).

**Cause.** The earlier figure (10^23 s) read the flop 4 ns after an ideal
clock with 0.55 V taps. On the real path three things come off the time to
resolve: ck_sa reaches the flop 153 ps after the reference edge; the taps
sit at 0.60-0.61 V at 125 C, where the PMOS input pair has less headroom,
so a 1 mV input decides 1.16 ns after the clock pin instead of 0.98 ns;
and the logic's 3.2 ns leaves `sa` 2.6 ns after the reference edge, not
4 ns after the clock. What is left is 1.09 ns past a 10 uV decision, 25 tau
at tau = 43.6 ps. 10 years needs `sa` at 2.80 ns (uniform spread) or
2.86 ns (jitter alone), 0.2-0.26 ns later.

**Fix, not yet made.** Three ways, none in this change:
- ck_upd at ref + 6.1 ns at slow with the flow's input delay at 2.9 ns and
  the logic's 3.2 ns kept: about 0.69 of a period of update latency, one
  step further than R61's 0.67 (the review found peaking moves 0.03 dB
  per 0.1 period). This moves the architecture's 5.8 ns figure.
- A faster latch (R44: cross-coupled NMOS at minimum length, clocked tail,
  a complementary preamplifier for the 0.43-0.72 V tap common mode); a
  shorter latch raises the offset estimate (9-11 mV against 8 at
  L = 0.13-0.18 um). analog/sa_flop.sp is not changed here.
- The taps lower at hot (the ring's level shift), which gives the PMOS
  pair its headroom back.
The row sa_flop_tau stays pending with these figures. This is the first
recorded attempt at the 10-year row on the real path.
