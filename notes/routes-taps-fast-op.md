# routes: the taps deck at fast lost 3 of 30 operating points on KLU

**What failed.** With the routes between blocks in the taps deck, the
30-sample run at fast gave 27 values (step_error_pct 9.40 % at most) and no
operating point in samples 1, 16 and 28 ("Transient op failed, timestep too
small"; `signoff sim signoff/pll.toml taps --corner fast -j 1 --out
build/work/routes/taps_fast`, 2026-12-22 22:35-22:56). Before the routes
the deck held 30 of 30 at every corner with its 10 nA shunt (the note on
the taps deck's operating point); at typ and slow it still holds 30 of 30
with the routes (runs taps_typ and taps_slow of the same evening).

**Cause (in part).** The routes add capacitors only: no node, and nothing
in DC. Sample 1's generated deck, rerun by hand with Sparse in place of KLU
(`option klu` commented out, the run's own cells and start-up file, in a
scratch folder), converged by dynamic gmin stepping and ran through:
step_error_pct 5.531 %, f 1.17979 GHz, fall / rise slew 2.404 / 2.027 V/ns
(22:56-22:57). So KLU's path to the operating point, whose ordering the new
elements change, fails where Sparse's does not; why those three samples is
not found.

**Fix.** Not made: the solver choice is the deck's (KLU for the CI time,
the design review's R62), and the phase_step row is judged at typ, where
all 30 samples run. Open in signoff/pending (taps_fast_op); the agree
deck's 1 pS shunt on KLU at fast is one candidate, Sparse for the taps
deck's operating point another.
