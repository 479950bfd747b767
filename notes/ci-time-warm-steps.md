# Sign-off run: 62 minutes, with the comparison bench at fast last

**What failed.** The sign-off run of 9b5cc55 took 3696 s in CI and 63.5
minutes in rehearsal R5 (clean clone of cb1ba67, 2026-12-21 07:22-08:25),
against the 60 minutes asked for on 8 cores.

**Cause.** The run ends on one chain: the model bench at fast, whose lean
part the agree bench at fast waits for, then the agree bench's ten
transistor edges. Three things made that chain start late and run slowly:

- signoff hands its eight slots out in the rows' order, so the three model
  jobs wait behind the osc and tdc jobs and the 30 taps samples. In R5 the
  model bench at fast started 22 minutes in, when the osc bench at typ
  ended.
- The osc deck ran at a 7 ps maximum step at typ and slow, a step chosen
  while the HBTs' thermal nodes stopped the counter front end at longer
  steps (the note on the HBT thermal node), and the taps deck at 5 ps.
  Since the CML blocks and the ring hold their self-heating as a fixed
  rise, 10 ps runs through at typ and slow. At fast the osc deck
  still stops at 10 ps (0.19 ns in, "timestep too small" on xring.xs0.xqsa;
  `build/work/osc10_fast` in a scratch clone, 2026-12-21 12:47), so the
  cold corner keeps 5 ps.
- The model benches' pushing, kick and noise decks, which no other bench
  waits for, ran at the same priority as the lean decks and the agree
  bench's transistor runs, with 12-15 ngspice processes on 8 cores.

**Fix.**

- The osc deck takes 10 ps steps where the corner is warm and 5 ps where it
  is cold. At typ the bench took 10.1 minutes against 12.8 with the same
  deck at 7 ps, with 29 % fewer time points (scratch run
  `build/work/osc10_typ` against `build/work/base/osc`, 2026-12-21
  12:22-12:57, four to eight processes on the machine). Its figures moved
  by at most 0.16 % of frequency (band 4 and band 6 at code 4095): f_low
  0.563247 against 0.56326 GHz, f_high 1.53676 against 1.53808 GHz,
  overlap 50.56 against 51.03 %, K_VDD -0.285 against -0.237 %/V.
- The taps deck takes 10 ps steps: samples 1 and 2 read 9.605 and 10.912 %
  against 9.629 and 10.927 % at 5 ps, the ring 0.94067 against 0.94081
  GHz, in 26 s of one thread a sample against 41 s (`build/work/taps10`
  against `build/work/base/taps`, 2026-12-21).
- The model bench runs its pushing, kick and noise decks at nice 10, so
  that the lean decks and the other benches' transistor runs keep the
  cores. No figure depends on it.
- The noise deck is taken at the N = 10 lock point alone, with no
  wall-clock limit: its operating point converged in 38 s at typ and 44 s
  at slow (`build/work/base/model` and `model_slow_new`), and the bench
  fails where it does not (the note on the model's operating points).

**Result.** Sign-off rehearsal R6 (`bash .ci/run` with an empty HOME on a
clean clone of 6f4b6e7, 2026-12-21 13:13-13:55) took 41.5 minutes in all:
the sign-off stage 2404 s, the fault 62 s. The 30 taps samples were done
6.7 minutes in (20-42 s each), the osc bench at typ ended 14.0 minutes in,
and the model bench at fast started then, against 22 minutes in R5. Its
lean part was ready about 27 minutes in, and the agree bench at fast,
the last job, ended 40 minutes in. Bench times in minutes, typ / slow /
fast: osc 14.0 / 14.4 / 23.9, tdc 24.2 / 22.4 / 33.2, model 28.6 / 28.0 /
23.6 (the background decks last), agree 9.4 / 10.4 / 15.7, loop 13.8,
logic 1.2. Every row printed as in R5 to its printed digit, except
f_high 1.537 / 1.226 GHz at typ / slow against 1.538 / 1.227, overlap
50.6 % at typ against 51.0, and phase_step 12.383 % against 12.400. The
noise deck took the lock point at every corner (band 5 code 1393, band 6
code 2529, band 3 code 1655).

A second clean-clone run (`bash .ci/run` on 39948e3, after a comment and
lead-order clean-up, 2026-12-21 14:04-14:48, "R7") took 44.3 minutes, the
sign-off stage 2563 s and the fault 66 s, and printed the same value for
every row as R6.

**Still open.** The osc bench at fast took 23.9 of its 45 minutes; up to
15 ngspice processes ran on the 8 cores, since the model benches run three
or four decks at once; and the model bench still shares its lean fit with
the agree and loop benches (pending rows osc_bench_time and bench_sharing).
