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

**Further attempts on the re-centred ring (2026-12-21 18:20-19:00).** By
hand on the generated decks of the failing samples (slow 15, typ 15, fast
13 of the runs above), with the kit's models and the run's own .spiceinit:
1. the kick released before the operating point and applied from 30 ps in
   the transient (so that the operating point is the ring's balanced one):
   typ 15 converged and ran through; slow 15 and fast 13 did not;
2. the same with a .nodeset of every stage output at vcc - 0.14 V (the
   balanced point): none of the three converged;
3. `.option klu` in place of the Sparse solver: none converged;
4. `pivrel=1e-2 pivtol=1e-12`: stopped unfinished;
5. on slow 15, the first cut's ring in this deck: did not converge (fast
   13 did), so the deck's new loads share the cause;
6. on slow 15, the counter and its samplers replaced by 20 fF: converged;
7. on slow 15, the code pins' standard-cell buffers replaced by 100 ohm:
   converged; but the whole bench at slow with static code pins lost 8 of
   30 samples (4, 6, 8, 21, 22, 26, 27, 29: the mismatch draws fall on other
   devices once the buffers are gone), and the first cut's taps deck with
   the re-centred ring lost 1 of 30 (sample 8; `signoff sim ... taps
   --corner slow -j 8`, 18:50-19:00);
8. on that sample 8, `itl1=1000 gminsteps=100 srcsteps=100`, `gmin=1e-10`
   and no rshunt: none converged.
The Newton solution goes to NaN on every node, which points at a model
evaluation rather than a slow convergence; which device does it first is
not found yet. One lead: on that sample 8, the deck with the HBTs' corner
models taken without mismatch (hbt_wcs for hbt_wcs_mismatch, the MOS,
resistor and capacitor mismatch kept) converged and ran through (18:50).
The kit draws each HBT's emitter area as agauss(1, 0.1, 1); with one
library fewer the other draws shift as well, so this points at the HBTs
without proving it.

**Cause (2026-12-21 21:45-23:05).** Every library swap or device change
above also moved the mismatch draws of every later device, since the kit's
agauss draws come from one stream in netlist order; so each such test drew
a new sample and proved nothing. With the draws kept and single devices
set to their nominal values by `alter` in the control section (HBT `area`
= 1; MOS `delvto` = 0 and `factuo` = 1), slow sample 15 of the run
`signoff sim signoff/pll.toml taps --corner slow --samples 30 -j 4 --out
/tmp/tp/slow` (21:40-21:43; samples 15, 17 and 22 lost) gave:
- every ring HBT at area 1: still no operating point, so the ring's HBTs
  are not the cause;
- every MOS at nominal: converged; bisected in quarters over the 1,329 MOS
  devices, the first divider's converter (cml2cmos xc2c0, its mirror xn1
  or xn2 alone) set nominal made it converge.
The converter only amplifies what the first divider gives it. The
dividers and the latch take their clocks through coupling capacitors, so
in dc both switches of every latch sit at vgb: each latch is half open and
half holding, its hold pair at a loop gain near 6, and the divider's two
latches form a loop with no definite state. Newton and its homotopies
cross the fold between that balanced state and a latched one, and a
mismatch that tips the converter behind it is enough to lose the path.
The ring's own state was never the trouble: a .ic on every stage, or a
held kick, leaves the dividers as they were (the .ic lost 5 of 30 at typ,
above).

**Fix.** The deck sets both latches of each divider and the latch pair to
one side by .ic (outputs vcc and vcc - 0.3 V), beside the .ic of the ring's
frozen wave (stages 0-3 one way, 4-7 the other), and the held kick is
gone. On the three lost samples at slow each converged, with the ring's
.ic or with the old kick (hand runs 23:06). The whole bench with this
deck:
- slow: 30 of 30, step error 4.7-16.5 % (phase_step 16.5 % against 30;
  `signoff sim signoff/pll.toml taps --corner slow --samples 30 -j 4 --out
  /tmp/tp/slow2`, 23:06-23:10).
- typ: 30 of 30, step error 4.1-12.5 % (`--out /tmp/tp/typ2`, 23:11-23:15);
- fast: 28 of 30: samples 3 and 15 found no operating point (`--out
  /tmp/tp/fast2`, 23:15-23:21).

**The fast corner (2026-12-21 23:21-23:39).** Bisected the same way with
the fix in place: on fast sample 3 several unrelated quarters of the MOS
devices set nominal each made it converge, the narrowest a mirror device
of the flat bias core (xbias.xfl.xm4c); on sample 15, the bias cell's
output mirrors and the dac's reference loop (xbias.xm5 ... xdac.xcb), with
no single quarter of those enough. Both are self-biased loops: the bias
cores have a second, dead state, and the dac's reference follower closes
a loop around iref. A .nodeset of those nodes near their running points
(read from converged operating points at typ, slow and fast, which agree
within about 0.1 V: pg at vcc - 0.68 V, pc at vcc - 0.88 V, a 0.25 V, vbn
0.46 V, iref 0.72 V, vb 0.40 V, and the cascode gate's nodes) made both
samples converge (hand runs 23:37-23:39). But the whole bench at fast with
those nodesets lost 5 others (5, 7, 10, 21 and 30; `--out /tmp/tp/fast3`,
23:40-23:48), so they were taken out again: the failures at fast are
marginal paths, not one state that a nodeset removes.

**The shunt at fast.** On samples 3 and 15 of the fast run, the operating
point converged with no rshunt, with `rshunt=1e7` and (sample 15) with
`gmin=1e-10`, and not with `srcsteps=50 gminsteps=50` (hand runs
23:52-23:55). Over the whole bench at fast:
- no rshunt: 7 of 30 lost (`--out /tmp/tp/fast4`, 23:56-00:02);
- `rshunt=1e9` (1 nA at 1 V): 2 of 30 lost (fast2 above);
- `rshunt=1e8`: 30 of 30, step error 3.4-9.5 % (`/tmp/tp/fast_1e8`,
  00:02-00:10);
- `rshunt=1e7`: 30 of 30, 3.2-9.0 % (`/tmp/tp/fast_1e7`, 00:02-00:10).
The shunt moves the ring's frequency through the bias and dac nodes, whose
branches carry microamps: on samples 1, 2 and 4 at fast, +0.06 % at 1e9,
+0.4 % at 1e8 and +3.4 % at 1e7 against no shunt. The deck takes 1e8 (10 nA
at 1 V), the least shunt that held every sample at fast; the phase-step
error, a ratio of steps within one period, read 5.54 / 6.07 / 6.11 % on
those samples at 1e8 against 5.55 / 6.05 / 6.11 % with no shunt (0.3-0.4
points lower at 1e7).

With `rshunt=1e8` the bench held every sample at every corner: slow 30 of
30, step error 4.6-16.4 % (`signoff sim signoff/pll.toml taps --corner slow
--samples 30 -j 4 --out /tmp/tp/slow5`, 2026-12-22 00:10-00:15); typ 30 of
30, 4.1-12.2 % (`/tmp/tp/typ5`, 00:10-00:15); fast as above.
