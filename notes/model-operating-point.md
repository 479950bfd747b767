# Model decks: no operating point at some codes

**What failed.** At typ, the supply and kick decks, which start at the
N = 10 lock point (logic band 4, I code 2648 and 2650 in two runs), found
no operating point: gmin and source stepping failed, then "Transient op
failed, timestep too small", with the bias cell's nodes and `refin` at NaN
after "The temperature limiting function received NaN" (`signoff sim
signoff/pll.toml model --corner typ -j 1 --out build/work/model/typ4`,
2026-12-20, 11:45; again in typ6 at 12:03, 65 s for each failed attempt).
The same circuit at code 1792 found its operating point in seconds, and
the tuning decks, which start at codes 154, 1792 or 3942, never failed.

**Cause.** Not found. The failure depends on the code (the DAC's current
into the ring's control node at the balanced point) and begins in a
self-heating node, where Newton's iterate runs away; an `op` at a good
code followed by `alter` to the failing code did not help, since ngspice
starts the second operating point from scratch.

At slow it was worse (`--corner slow --out build/work/model/slow1`, 12:25):
band 4 failed at codes 1792 and 2304 and converged at 1024; band 6 (the
N = 10 point) failed at its lock code, 2304 and 1792. With 60-90 s per
failed attempt, a 5-minute hang of the noise deck's operating point and a
slow parse of its log, the typ run `typ6` passed the bench's 30 minutes.

**Fix.** A deck starts from the operating point at a lead (band, code)
for its first nanosecond, after which the codes step to the point under
test; every deck has at least 6 ns of settling after that step. The leads
are tried in order: those whose operating point already converged in this
run, then codes 2304, 1792 and 1024 of the deck's own band, then the
deck's own start. The noise deck, which has no transient, is taken at the
N = 10 lock point alone, and the bench fails when that operating point
fails; it prints where (noise_band, noise_code). Until 2026-12-21 it moved
on to the next lead after 150 s of wall time, which made the figure
depend on the machine's load (in one sign-off run under load it took
band 4, code 2304 instead of the lock point); with the fixed rise of the
HBTs' self-heating the lock point's operating point converged in 38 s at
typ and 44 s at slow (model runs build/work/base/model and
model_slow_new, 2026-12-21). Each failed attempt stays in the run folder as
NAME.op_failed_LEAD.log. The bench's time-out is 40 minutes. The
whole-loop and agree decks, which start from an operating point at their
preset codes, can meet the same failure.

**On the re-centred ring** every deck sets `.nodeset` on the ring's
outputs at the balanced point (benches/ring_balance.inc; the design
review's R42), and a deck's operating point has failed only where ngspice
says so (notes/model-noise-operating-point-fast.md). In the model benches
of 2026-12-21 at fast (22:03-22:25) and typ (22:24-22:45), every operating
point of every deck, the noise deck's at the lock point among them,
converged at the first dynamic gmin pass but one (typ's vbn-current deck,
by source stepping), and no deck moved to another lead or step. At slow
(22:45-22:59) one did: the supply deck's operating point from lead (6,
2304) failed gmin and source stepping and ngspice's transient operating
point, every node NaN ("Transient op failed, timestep too small", 33 s;
supply.op_failed_(6,2304).log), and converged from the next lead, (4,
2304), where the tuning deck, the three pushing decks and the kick deck at
(6, 2304), the pushing decks with the same kit flop on ck_upd, all
converged. The deck's `op` alone at that lead, by hand (build/work/repro/sup_slow,
2026-12-21 23:22-23:27), failed the same way; it converged at the first
dynamic gmin pass with the kit flop on ck_upd left out, or with an ideal
100 ohm in place of the reference's rppd, or with `.nodeset v(refin)=0`
(the reference input's own level with the reference held low), and
failed with a nodeset on the flop's outputs instead. With that nodeset on
refin in every model deck, the model bench at slow (build/work/model/slow2,
2026-12-21 23:31-23:44, stopped there) found the supply deck's operating
point from (6, 2304), but the first tuning deck's failed from (2, 2304)
the same way (mid1.op_failed_(2,2304).log), where it had converged without
it, and ran from (2, 1024). A nodeset moves which operating point fails,
not whether one does, so it was not kept. The leads stay: each deck starts
1 ns at a lead before its first point and moves to the next lead where
ngspice says that the operating point failed; the noise deck, which has no
lead, converged at every corner.
