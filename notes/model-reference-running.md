# Model decks: the ring runs 0.11 % slower with the reference running

**What failed.** With the table's gap at the lock code closed
(notes/agree-slow-lock-code.md), the agree bench at typ still read 20 %
(`signoff sim signoff/pll.toml agree --corner typ -j 1 --out
build/work/s3/agree_typ2`, 2026-12-20, 23:05-23:23): after the step the
transistor loop brought e down about 0.75 LSB an edge, the model 1.0. In
the ring's waveform the transistor ring ran about 0.1 % below the model's
frequency at the same codes, before and after the step.

**Cause.** Every tuning point of the model is read with the reference held
low (notes/model-tuning-windows.md), so that ck_sa stays low and the SA
flops sit in reset on the taps. In the loop the reference runs, and for
half of each period the eight SA flops are latched, which loads the taps
more and slows the ring. Two scratch decks at typ, the whole IP at band 5,
code 1393, p = 0, its operating point at those codes, 46 ns
(build/work/s3/kick, 23:51-23:54): with the reference held low the ring
read 1000.32, 1000.21 and 1000.17 MHz over 15-25, 25-35 and 35-45 ns; with
the reference at 100 MHz and half duty, 999.17, 999.06 and 999.03 MHz:
0.114 % lower, and in a window that holds only the reference's low phase
the two agree (1000.165 against 1000.159 MHz). The single 2 ns pulse of
the supply deck shifts the ring's phase by about 3.5 ps, which the
frequency windows after it do not see.

A second, smaller effect showed on the way: the loop and agree decks find
their operating point with every code pin at 0 (the code bridges are low
until the logic's first event, 38 ps in), so the fine-control node then
settles from band 7, code 0 to the presets; at typ it still moved 0.6 mV
(about 0.07 % of frequency) between 10 and 24 ns. Not changed.

**Fix.** The supply deck holds a segment at the lock code with the
reference running at half duty for two and a half periods, and reads the
ring over the last two whole periods; its ratio to the held-low reading at
the same code (printed as ref_running_pct) scales every point of the
tuning table, which the model then uses with the reference running, as in
the loop. K and the P gain are ratios of points and barely move.

**Result.** `signoff sim signoff/pll.toml agree --corner typ -j 1 --out
build/work/s3/agree_typ4` (2026-12-20 23:58 to 00:21): ref_running_pct
-0.116, preset 1406 (was 1391), step_error_pct 10 (was 20); at slow
(`--out build/work/s3/agree_slow4`, 23:58 to 00:19): -0.115 %, preset 2567,
step_error_pct 10. The supply deck takes some 100 s longer.
