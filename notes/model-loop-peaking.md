# Loop: 2.0-2.1 dB of peaking and up to 4.51 MHz with ki = kp/16

**What failed.** The model bench gives the loop's closed-loop peaking as
2.07 dB and the bandwidth as 4.43-4.51 MHz over N = 8, 10, 12 and lock
codes at 10/50/90 % of the span at slow (`signoff sim signoff/pll.toml
model --corner slow -j 1 --out build/work/model/slow2`, 2026-12-20,
12:41-13:00), and 1.90-2.06 dB and 4.40-4.48 MHz from the typ decks of
run typ6 (11:55-12:21). The specification's limits are 2 dB and
3.5-4.5 MHz.

**Cause.** gain_norm sets alpha = 32 kp g K T_ref = 0.18 and ki = kp/16.
The integral reaches the ring one reference period after the
proportional part (I is registered from the last edge's e), and both
arrive 0.50-0.67 of a period after the edge (ck_upd at 4.3-4.8 ns, the
register, then 0.54-0.63 ns for the P-DAC and 1.56-1.76 ns for the I-DAC,
measured by the supply deck). With that latency the transfer of the
loop as built peaks by 2.0 dB at alpha = 0.18 and ki = kp/16; the first
plan's 1 dB assumed no extra period on the integral.

**Fix.** ki = kp/24 (gain_norm's KI_NUM 1475 -> 983). In the model's
transfer at alpha = 0.18 and K = 75 kHz per code: kp/16 gives 4.54-4.75 MHz
and 2.2 dB, kp/24 4.19-4.40 MHz and 1.4 dB, kp/32 4.07-4.27 MHz and 1.2 dB
(latency d_p, d_i = 0.50, 0.60 to 0.67, 0.67); kp/24 keeps the most of the
integral's pull for the settling while leaving room under 4.5 MHz. The
model's gain_norm also truncated the quotients where the block rounds them;
it now rounds as the block does. Model bench with the change (`signoff sim
signoff/pll.toml model --corner typ|slow -j 1 --out
build/work/main/model_typ_ki24|model_slow_ki24`, 2026-12-20 16:30-16:53):
4.09-4.21 MHz and 1.48 dB at typ, 4.19-4.29 MHz and 1.50 dB at slow,
lock 7.6 us at both (unchanged); the logic bench gives the same 226 of 231
cases (the five listed misses).
