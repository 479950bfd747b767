# osc bench at fast: over half its minutes; the sweep at 10 ps

**What failed.** In the clean-clone run of 8430e47 (`bash .ci/run`, empty
HOME, 2026-12-22 15:32-16:30, in /tmp/ci1) the osc deck at fast ran 24.2
minutes by its own rusage, over the 22.5 that is half of the bench's 45
(20.0 minutes alone on the machine in the run of notes/ci-time-klu-osc.md).

**Where the time goes.** The same deck (the run's generated run.sp) with
`rusage all` after each transient, by hand in /tmp/oscf (run_t.sp,
16:33-16:56, beside three to seven other ngspice processes): 1406 s in all; probe
75 s, sweep 586 s, drift at -40 and 125 C 178 s, supply pushing 162 s, p
runs 129 s, headroom runs 226 s, the hot run 49 s. At fast every transient
takes a 5 ps maximum step, since 10 ps stopped there.

**Attempts.**

1. KLU (notes/ci-time-klu-osc.md): lost operating points at 125 C; with a 1
   pS shunt, at slow. Not taken.
2. 10 ps and `trtol=2` over the whole deck at fast (run_tr2.sp, 16:49-17:00):
   the sweep took 360 s, but the 125 C drift run stopped at 5.73 ns,
   "timestep too small" at xring.xs0.xqsa. Not taken: 10 ps stops in the
   hot drift run whatever the tolerance.
3. 10 ps in the sweep alone, the rest at 5 ps, trtol as before (sw10.sp, a
   copy cut after the sweep, 17:00-17:07): runs through; the sweep 307 s
   against 586 s. Against the 5 ps run of the clean-clone run, the 40
   frequencies move by at most 0.26 % (f_b7_c1024 1.62512 to 1.62930 GHz;
   f_b0_c0, the range's low end, 0.736913 to 0.737188 GHz), the swing
   by at most 0.58 %, the emitter minimum by 0.96 % (emitter_b1 0.544 to
   0.550 V: a minimum over 1.05 periods, read between time points). The
   same with trtol 2 (sw10tr2.sp) read alike and took 325 s.

**Fix.** The sweep's transient takes 10 ps at every corner (at typ and slow
it did already); the other runs keep 5 ps at the cold corner. About 280 s
less at fast.

**The bench with it** (`signoff sim signoff/pll.toml osc --corner fast
--out build/work/osc_fast`, PLL_LONE_CORES=1, 2026-12-22 17:09-17:29, beside
one to three other ngspice processes): 1167 s, 19.5 minutes. Against the
clean-clone run: f_low_ghz 0.737188 (0.736913), f_high_ghz 1.94871
(1.94613, +0.13 %), overlap_pct 50.50 (51.04; the least overlap is the
difference of two band ends as a share of a band's span, so the band ends'
0.1-0.26 % moves it by 1.1 % of itself), k_ratio_max 1.549 (1.538),
kvdd_pct_per_v 0.2993 (0.2994), p_gain_khz equal.
