# tdc deck at fast: timestep too small where the first divider flips

**What failed.** The tdc deck at fast stopped once at 162.9 ns with
"timestep too small" at the stage-0 HBT (xpll.xring.xs0.xqsa) and ran
through in the next run with buffer A changed, so a sign-off run at fast
could stop by luck.

**Reproduced.** The tree of that run (commit d03cf97, unpacked to a scratch
folder) run again at fast (`signoff sim signoff/pll.toml tdc --corner fast
-j 1 --out build/work/tdc/repro_a_fast`, the deck saving the first divider's
nodes as well, 2026-12-22 06:54-07:15) stopped at 162.923 ns on the same
device: the stop is deterministic.

**Cause.** The deck set `xtrtol=7`. Over the last 2 ns before the stop
every step was the 10 ps maximum (200 steps, least 8.97 ps). In the last
accepted step the first divider's master latch flipped (mp - mn from -0.096
to +0.048 V) under a falling stage-0 edge (o0p - o0n -0.108 to -0.150 V);
Newton failed on the next step. Of the run's 198 master flips after 2 ns,
91 % were taken in one 10 ps step, with up to 0.20 V of swing in that step:
the step control never shortens across a flip, and whether one flip
defeats Newton depends on where the step grid falls on it. That is the
agree deck's stop at fast (the note "Agree deck at fast: timestep too
small where the first divider flips").

**Fix.** `set xtrtol=2`, as the agree deck. The same d03cf97 deck with only
that change, run by hand (build/old/d03cf97/build/work/tdc/hand_x2,
07:16-07:50) ran through to 250.6 ns, 2054 s. The present deck with KLU
and xtrtol 2 ran through at fast (`signoff sim signoff/pll.toml tdc
--corner fast -j 1 --out build/work/tdc/fast_klu`, 07:01-07:31): 29.1
minutes (rusage: 1744 s elapsed, transient 1725 s, 26,872 accepted and
1,875 rejected points): code_errors 0, sec_margin 41.39 ps.

**What moved.** The unchanged deck (Sparse, xtrtol 7) run by hand at fast
(build/work/tdc/hand/fast_sparse_x7, 07:35-08:10) reads sec_margin 30.37
ps, as rehearsal R8 (30.4). Against it the new deck moves T_D by 1.1 ps
(104.4 to 105.5), the SA instant by 0.3 ps and ck_sa to s1 by under 1 ps,
but D_A by 10 ps (70.3-74.1 to 60.2-64.1 ps), so margin T_D - D_A reads
41.4 for 30.4 ps. D_A rests on sampler 1's aperture, the midpoint between
the latest data edge still taken and the earliest missed: -20.8 and
-18.5 ps in the old run, -27.8 and -31.0 ps (overlapping) in the new. The
sampler's boundary lies in -31 to -18.5 ps in both; the walk's edges land
sparsely there, so a few ps of change in the walk moves the midpoint by
up to 10 ps (as the tdc bench-time note found for xtrtol 1 to 7). Whether
KLU or xtrtol 2 moved this walk was not separated: a KLU run at xtrtol 7
to the end was started and stopped early, and not run again.
