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
