# gain_norm: I pairs under N f_ref cut the bandwidth at slow

**What failed.** At N = 12, gain_norm measures K at preset ± 256 codes, so
its upper pair runs the ring 256 codes above N f_ref: 1.222 GHz with the
slow corner's K of 87 kHz a code (logic bench, below), and up to 1.26 GHz
by the design review's R32 estimate. The tdc run at slow (`PLL_LONE_CORES=1
signoff sim signoff/pll.toml tdc --corner slow -j 1 --out
build/work/tdc_slow_norm`, 2026-12-22 21:53-22:09 UTC) reads T_G 164.0 ps
and sec_margin_ps 31.0 at 1.2 GHz (T_DC + P/2 - 2 D_B, with P/2 - T_DC -
T_G at 32.6). Both margins fall with P/2, so at 1.26 GHz the least is
11.2 ps against 15. The model's fitted table at slow (run
build/work/model_slow_ref, 21:26-21:52 UTC) puts N = 12 at band 7, code
2617, so the second pass's top runs at 1.2196 GHz, where the least
margin is 24.3 ps; the 15 ps at 1.26 GHz that R32 asks for is not met. A count error there moves
the measured K: dsi sums dphi over 32 periods, so a wrong count inside
the window telescopes away, but one at either end of a window moves dsi
by 16 LSB, 7 % of dsi = 228 at 87 kHz a code.

**Choice.** Of the three ways (a wider margin in sec_delay and the
counter, a run showing that count errors move K by at most 3 %, or a
measurement that stays at or below 1.2 GHz), the third was tried first,
since it removes the operating point instead of arguing about it and the
logic bench can show it exactly. One end error already exceeds 3 %, and
the second way rests on an error rate that a short margin does not bound
once extraction and mismatch move the edges.

**Attempt 1: every I pair at or under N f_ref** (commit 798feb0). The
first pair ended at mid-code when band search counted mid-code at or
under 256 N, and at code 512 when over; each further pair ended 32 codes
and a quarter of the last distance under the last preset, until the
preset lay within 224 codes above the pair's top, four pairs at most. The
P pair stayed at the preset ± 63, and the model's K for kp and ki
followed the same pairs.

| run | result |
|---|---|
| logic bench, case at N = 12 in the top band (K 87 kHz a code, straight and bent ±25 %, lock codes 548-3948), 21:39 UTC | highest frequency 1.2050-1.2062 GHz, against 1.2056-1.2350 GHz for lock codes 2048-3948 and 1.3641 GHz at code 548 with the previous logic; 281-569 edges against 281-377 |
| whole logic bench (21:56-21:58), make lint, the planted bugs in gain_norm (21:58-22:01) | 261 cases pass, lint clean, both bugs caught by the same cases |
| tdc at slow with F_NORM 1.215 GHz (run above) | sec_margin_at_1g215_ps 25.9 |
| `PLL_LONE_CORES=1 signoff sim signoff/pll.toml model --corner slow -j 1 --out build/work/model_slow_norm`, 22:12-22:36 UTC | bandwidth 3.126 MHz at N = 12 and 90 % of span (row missed; 4.272 before), 3.212 at N = 8 and 3.547 at N = 10 at 90 %; kp 117 against 159; lock_us 8.58 (7.62 before); jitter_ps 8.663 |

**Cause.** At slow, K falls steeply toward the top of the band (band 7:
86.9 kHz a code at mid-code, 56.1 at 90 % of span). A pair that ends under
the lock code reads K about 290 codes lower, 36 % high at code 3686, so
kp comes out a quarter low and the bandwidth drops out of the window. The
ring's local K misses the architecture's ±5 % over 512 codes already
(ring_core_local_k), and a one-sided window turns that into a bandwidth
error.

**Fix.** None yet: the attempt was reverted, gain_norm is as before, and
counter_t_g_slow stays on the pending list. Still open: a window that
straddles the lock code but is shifted down by the P-DAC (p = -63 during
the upper I measurement takes about 63 codes), a narrower upper half, or
the count-error run of the second way with errors injected at the
windows' ends.
