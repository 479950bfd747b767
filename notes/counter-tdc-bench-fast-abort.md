# tdc bench: the transient aborts at fast

**What failed.** At the fast corner (ff, 1.26 V / 1.575 V, -40 C) the tdc
deck's trim reached band 4, code 2814 (1.199 GHz over 16-20 ns) and moved
the code to 2822 at 20 ns. At 25.6 ns the transient stopped: "Timestep too
small ... trouble with xpll.xring.xs0.xqsa", the same stage-0 HBT that
fails the loop deck at a 20 ps step. With no data past 25.6 ns the plan
had no crossings to read and the run gave nothing to judge
(`signoff sim signoff/pll.toml tdc --corner fast -j 1 --out
build/work/tdc/fast5`, 2026-12-20 12:33-12:41 UTC).

**Cause.** Not found. The step was 10 ps at most, as in the loop deck. The
abort came 5.6 ns after a code change of 8 LSB, so the change itself is
not the trigger.

**Tried.** A larger Newton iteration limit per time point (`.option
itl4=40`) aborted at the same instant, 25.6 ns, with the same device
(`--out build/work/tdc/fast6`, 13:07-13:14 UTC); the option was taken
out again.

**Next.** The fast corner has no tdc figures yet. Candidates are a smaller
step around the trim's code moves, or a trim that avoids the code step at
20 ns at fast; a 5 ps step throughout would double the deck's time.

**Cause, found later.** A NaN from the HBTs' thermal nodes in the step where
the first divider's latch flips under a stage-0 edge: see the note on the
HBT thermal node ("Counter front end: 'timestep too small' is a NaN from the
HBT thermal node"). With the CML blocks' HBTs at a fixed rise the run got to
133.5 ns, walk edge 29 of 64, and stopped the same way in the ring (`signoff
sim signoff/pll.toml tdc --corner fast -j 1 --out
build/work/fast/tdc_fast1`, 16:54-17:15). The generated deck of that run,
with the ring's HBTs also at a fixed rise in its cells.spice and run by hand
(build/work/fast/tdc_fast_ring, 17:22-18:07, 10 ps), ran through:
benches/tdc_post.py gives sec_margin_ps = 4.88 (margin_td_da_ps, below the
specification's 15 ps) and code_errors = 64.

**The 64 code errors are the post script's truth, not the counter.** It
takes the count at the first stage-0 crossing and adds one a crossing; at
fast the counter jumps twice while the ring starts (28 to 19 at 0.30 ns, 19
to 16 at 0.98 ns, before the trim), in the unchanged run fast5 as well, and
then counts +1 at each of the 303 crossings to the end. With the truth
anchored after 2 ns the same analysis gives code_errors 0 and
counter_miscounts 0 (sec_margin unchanged). The post script should anchor
its count after the start.
