# cml_latch: the first bench clocked the latch with a one-sided tap

**What failed.** The first blk_cml run put fs 912 ps after the latch's
opening edge at 1 GHz (fs_dly_ps = 912.5, typ), i.e. fs moved with bit 1,
not with the tap: the latch was passing data while it should hold.

**Cause.** The bench started the lp/ln sines at a phase of -112.5 degrees,
so at t = 0 (the operating point) the coupling caps charged to a tap 0.14 V
away from its mean. The gates then carried a ~0.24 V differential offset
that decays with RC ~10 ns, and the 14 ns run measured a clock that stayed
near balance on one side (gate difference -0.16 to +0.40 V).

**Fix.** The bench's tap sines now start at their delay from the common
mode, and every timing run settles 40 ns (3 RC of cml_div2 #2's coupling,
whose clock, bit 0, starts at a full level) before it measures. The latch
then opens at the tap's crossing: fs 2.4 / 4.9 / -2.3 ps after it (typ /
slow / fast). In the loop the same coupling needs ~30-50 ns after power-up or
a ring restart before the counter and fs are trustworthy; the sequencer's
1 us bias-and-ring wait covers it.
