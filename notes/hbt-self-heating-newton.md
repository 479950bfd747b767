# Counter front end: "timestep too small" is a NaN from the HBT thermal node

**What failed.** Every deck with the ring and the CML counter front end
stopped at fast with "Timestep too small ... trouble with xring.xs0.xqsa"
(or xqtbp, or a divider pair), at maximum steps from 7 to 20 ps; at typ and
slow the same decks stopped from 10-15 ps up (the timestep notes of the tdc,
model, osc, loop and settling decks).

**Reproducer.** The ring with its real bias and fine_dac, both dividers and
both converters (20 fF on each CMOS output), driven by the codes of the
model bench's first tuning deck, at fast (ff, 1.26 / 1.575 V, -40 C): it
stopped at 9.78 ns with a 7 ps step (68 s) and at 0.96 ns with 15 ps; at
typ at 12.4 ns with 15 ps. Scratch decks of 2026-12-20, 16:30-17:40.

**Cause.** A NaN in the solution, reached through the HBTs' thermal nodes:
- After the stop every node and every HBT reads NaN (`show` on the
  instances), and every retry at a shorter step starts from it. No
  iteration limit (itl4 = 100), truncation tolerance (trtol = 1000), KLU or
  pivot tolerance moved the stop.
- The step that fails is the one in which the first divider's master or
  slave latch flips under a stage-0 edge (six of the six stops read). The
  hold pair regenerates with a time constant of 0.8 ps at fast (a kick on
  the balanced pair, 0.05 ps steps), a tenth of the step or less, so Newton
  starts far from the answer and wanders.
- npn13G2 has a thermal node (rth 11 kK/W, cth 0.43 pJ/K). ngspice limits
  its Newton steps only to 100 K each, and the model gives NaN near 0 K
  (13 K in a one-transistor test at -40 C) and in runaway when the junction
  is held (+300 K and up). ngspice's guard catches only the first NaN of a
  process, and each deck spends it in its operating point ("The temperature
  limiting function received NaN"), so a later one is fatal.
- With self-heating off (`selft=0`) on every HBT the reproducer ran 20 ns
  at 15 ps at fast and 30 ns at 20 ps at typ. Off in the CML blocks only,
  it stopped at 0.96 ns at 15 ps (fast), as before; off in the ring only,
  at 2.8 ns: both sets of thermal nodes fail.
- No parasitic oscillation: with stage 0 held either way and the real
  dividers and converters on its counter taps, the small-signal impedance
  at the tap and at the stage output has a positive real part from 0.1 to
  1000 GHz and no peak above the ring's own 2-3 GHz.

**Fix.** The HBTs of cml_div2, cml_latch, cml_buf and cml2cmos carry their
self-heating as a fixed mean rise, `selft=0 dtemp=T`, T their average at
typ from the reproducer's thermal nodes and an operating point of the latch
and buffer (divider track 0.8 K, hold 1.6 K; latch 0.9 K; buffer 1.2 and
9 K; converter followers 2.1 K; ~0.5 K more at fast). blk_cml at fast reads
the same to 0.05 ps (b1_dly_ps 47.69, buf_dly_ps 18.79, lat_dly_ps 1.14,
buf_tr_ps 41.56; `--out build/work/fast/blk_cml_fast1`, 17:41-17:58), and
the tdc bench at typ gives code_errors 0 and sec_margin 23.03 ps
(`build/work/fast/tdc_typ1`, 16:54-17:23; 22.87 ps before).

**Still failing.** With the ring's HBTs still self-heated the tdc bench at
fast got past its old stop (25.6 ns) and stopped at 133.5 ns, walk edge 29
of 64, on a stage-0 edge (`build/work/fast/tdc_fast1`, 16:54-17:15). The
ring's HBTs need the same fixed rise (switching pair 1.7 K, cross pair 0.4
K, taps 1.0 K at typ). With it, in copies of the generated netlists run by
hand at fast and 10 ps, the tdc deck ran through
(build/work/fast/tdc_fast_ring, 17:22-18:07) and so did every deck of the
model bench (build/work/fast/model_fast_ring, 18:07-18:30); the reproducer
ran 60 ns at 15 ps at fast. The ring's frequency at typ then reads 0.04 %
above the self-heated ring's in both code windows of the reproducer, and the
step between the two codes differs by 0.02 %. The fixed rise drops the slow
thermal tail after a start or a code step (tau ~5 ns).

**In the tree as it stands** (CML blocks fixed, ring self-heated) the model
bench at fast (`signoff sim signoff/pll.toml model --corner fast -j 1 --out
build/work/fast/model_fast1`, from 18:35) ran tune0 at 10 ps (432 s); tune1
stopped at 22.5 ns on the same NaN, ran again at 7 ps (487 s), and the later
decks took 7 ps (isf 561 s, supply 583 s, tune2 508 s, tune3 498 s, noise 65
s, to 19:07); its fit then stopped with "noise totals are not positive",
which the hand run with the ring's fixed rise did not; not looked into.

**Not cured.** Without any thermal node a 20 ps step still stopped once at
typ (16 ns, on a divider flip, all NaN again), so another, rarer path
remains and the decks keep their 7-10 ps steps. The slow reproducer stopped
at its first time point with or without the change (its code levels are 1.26
V against a 1.14 V supply), so slow was not tried.
