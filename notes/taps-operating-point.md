# taps: the operating point failed in 12 of 30 mismatch samples

**What failed.** The first 30-sample run of the taps bench at typ gave 18
results (step_error_pct 6.0-7.1 %) and 12 runs with no value: the operating
point failed dynamic and true gmin stepping and source stepping, and the
transient operating point stopped with "timestep too small"
(`signoff sim signoff/pll.toml taps --corner typ --samples 30 -j 1 --out
build/work/taps/taps_typ30`, samples 3, 7, 8, 11, 12, 14, 15, 18, 19, 20,
23, 24).

**Cause.** The deck's operating point holds the ring at its balanced point
(every stage at its crossing), which the stages' cross-coupled pairs make
ill-conditioned; with the mismatch of some samples Newton's iteration on
the whole deck (the kit's resistors carry thermal nodes, which reported NaN
on the first iteration) found no way in.

**Fix.** A shunt on every node gives Newton a DC path everywhere. With
`.option rshunt=1e12` (1 pA at 1 V) sample 3 converged by dynamic gmin
stepping alone (scratch deck build/work/taps/s3/v1.sp), but the next
30-sample run still lost samples 2 and 9 of its first 14 (run
build/work/taps/taps_typ30b). With `rshunt=1e9` (1 nA at 1 V, under 0.02 %
of the smallest branch current that sets a tap's timing) sample 2 converged
(scratch deck build/work/taps/s5/b.sp), yet the slow run then lost samples 2
and 4 of its first four (run build/work/taps/taps_slow30, first attempt).

The lasting fix removes the ill-conditioned point itself: the start kick,
a 1 mA differential current on stage 0, is now held through the operating
point and released at 0.1 ns. Stage 0 is then driven to one side, the
other stages follow it, and the ring has one well-conditioned DC solution;
letting go launches the fundamental as the kick did. Slow sample 2
converged by dynamic gmin stepping (scratch deck build/work/taps/s6/k.sp).
The deck keeps `rshunt=1e9` as well, and the cml block bench starts its
ring the same way.

**The held kick itself (later).** With the kick held at 1 mA between the
two outputs of stage 0, typ sample 2 still stopped, now at the initial time
point ("timestep too small ... xring.xs0.xqxb") after a converged operating
point (`signoff sim signoff/pll.toml taps --corner typ -j 2 --out
build/work/main/taps_typ`, 2026-12-20 16:54-17:15: 29 of 30 samples). The
operating point showed why: the kick pushed 1 mA into o0n while stage 0's
pair steered its tail away from it, so o0n stood at 1.76 V, 0.26 V above
vcc, and o0p at 0.91 V; the latch pair's xqxb had 0.85 V forward on its
base-collector junction, a state the ring never reaches when it runs. The
kick is now half a tail (0.25 mA) drawn from o0p to ground: stage 0 is
still driven to one side, no node rises above vcc, and sample 2 ran through
(5.4 % step error, scratch copy of its deck in /tmp/tp2/k1.sp). The cml
block bench, which held the same kick, has the same change.

**An .ic in place of the kick (this round).** With the ring started from an
.ic on its 16 stage nodes (stages 0-3 at vcc and vcc - 0.28 V, 4-7 the
other way), as the osc and tdc decks now start it, the 30-sample run at typ
lost 5 samples (6, 15, 18, 22, 25: "Transient op failed, timestep too
small" at xs0.xqsa; `signoff sim signoff/pll.toml taps --corner typ -j 1
--out build/work/taps/a_typ`, 2026-12-21 17:26-17:47). By hand on the
generated decks, an .ic on stage 0 alone at vcc and vcc - 0.28 V converged
for sample 6 and not for 15; at vcc - 0.06 and vcc - 0.22 V for 15 and not
for 6. The deck keeps the held kick, which is an ideal current source on
the ring (listed under ideal_sources in signoff/pending).

**The re-centred ring at slow (open).** With the held kick back, the
30-sample run at slow on the re-centred ring (500 ohm loads, 2.2-unit
tails, gate ratio 0.75, latch sink 32 um) lost the operating point in
samples 15 and 17 of the first 26 ("Transient op failed, timestep too
small"; `signoff sim signoff/pll.toml taps --corner slow -j 1 --out
build/work/taps/b_slow`, 2026-12-21 17:55-18:08, stopped there). By hand
on sample 15's generated deck, `.option gminsteps=40 srcsteps=40`, a kick
of 0.12 mA and `rshunt=1e7` each failed the same way. The cause is not
found. The runs at typ and fast with the kick lost samples as well (15 at
typ; 13, 14, 15 and 19 at fast; `--out build/work/taps/b_typ`, `b_fast`,
17:55-18:15), while the samples that converge give step errors of
3.6-10.6 %. phase_step is unmeasured at every corner until the cause is
found, so the locked row fails.
