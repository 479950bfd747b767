# osc bench: five codes a band read code 4095 off at band 0

**What failed.** The sweep cut from 17 codes a band to 0, 1024, 2048, 3072
and 4095, with the deck's wait once a code ((1 + 768/code) tc, 3.56 ns at
4095), read band 0 at 4095 2.7 % (typ) and 2.0 % (fast) below the 17-code
run, band 1 0.6 % and 1.4 % above it, f_high 0.13 % low at typ, and
overlap_pct 0.25 % (typ) and 0.34 % (fast) off; codes 0 to 3072 read within
0.3 % at band 0 and 0.14 % elsewhere (`--out build/work/osc/typ1`, `fast1`,
2026-12-21 04:38-05:03, against the sign-off rehearsal of 01:15-02:14).

**Cause.** The step 3072 -> 4095 is the only one of the four that turns the
column code on: fine_dac then joins the empty row nodes r0..r7, held at vdd
while empty, to ifine at once (s6 besides). Each lifts ifine until the
code's own current pulls it back (the settling note of this bench). The
17-code sweep's steps to 512k + 256, which join k + 1 such nodes, read
band 0 low in the same way: at typ its K there is 22-52 kHz a code against
54-78 kHz at the neighbouring steps, which join only a column node s_k. The
steps to 1024, 2048 and 3072 join two s nodes each and no r node.

**Fix.** The wait after a code step is (1 + 768/code) tc for each empty row
node it joins, one at least: 2.5 tc (7.5 ns) at 4095, unchanged at the other
steps. Band 0 at 4095 then reads +0.14 % (typ) and -0.19 % (fast) from the
17-code run, f_high -0.025 % and -0.011 % (`build/work/osc/typ3`, `fast4`).

**Tried and dropped.**
- Windows at 0.88 of their length (0.62-0.75 of a period): code 0's bands
  1-7 read up to 0.15 % higher (`typ2`), read earlier after the start; the
  windows keep their length.
- The supply runs read at 2.2 tp instead of 7 ns: K_VDD at typ went from
  -0.24 to +0.07 %/V (`typ2`). The ring's HBTs hold a fixed rise, so it is
  not self-heating; what still settles there was not looked into. They stay
  at 7 ns.

**Still open: swing at band 7.** The swing, Vbc, steering and ring-current
measures at code 2048 read 1.05 periods from the window's start, while the
window is 0.72-0.85 of a period: the last 0.2-0.3 period falls into the
next switch. At band 7 that is the code step and the return to band 0, so
swing_b7 at slow read 0.354 V after the step to 3072 (`slow1`) against
0.297 V after the step to 2304 in the 17-code run, whose band 7 read high
at typ and fast in the same way (0.382 and 0.450 V against 0.334-0.341 and
0.388-0.397 V in the other bands). A window of 1.1 periods at code 2048, or
the measures closed at the window's end, would remove it; not yet run.
