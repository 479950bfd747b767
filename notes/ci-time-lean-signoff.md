# The lean sign-off: CPU-minutes and stage times of a clean-clone run

**The run.** `bash .ci/run` on a clean clone of ecad46b (empty HOME, 8 cores,
2026-12-22 17:36:14-18:33:06, in /tmp/ci2; "R9" in the README): SIGNOFF OPEN,
exit 0, 16 of 19 rows met, the three open rows the logic's flow (not built).

**Stages** (the UTC stamps that `make test` prints):

| stage | from | to | minutes |
|---|---|---|---|
| install, lint and measurement tests | 17:36:14 | 17:36:52 | 0.6 |
| sign-off run: spec (signoff's own figure 3283 s) | 17:36:52 | 18:31:35 | 54.7 |
| sign-off run: the fault (90 s) | 18:31:35 | 18:33:06 | 1.5 |
| all | 17:36:14 | 18:33:06 | 56.9 |

**CPU-minutes by the decks' own rusage** (`python3 benches/deck_times.py
/tmp/ci2/build/signoff/pll`; each deck's "Total elapsed time", its own run
apart from any wait for a core, eight ngspice processes on eight cores for
most of the run):

| bench | typ | slow | fast | all |
|---|---|---|---|---|
| agree | 39.8 (8 decks) | 38.1 (9) | 54.7 (8) | 132.6 |
| model | 35.7 (13) | 31.5 (14) | 39.0 (11) | 106.2 |
| tdc | 16.0 | 15.3 | 29.7 | 61.0 |
| osc | 12.9 | 12.4 | 17.6 | 42.9 |
| loop | 34.8 (8) | - | - | 34.8 |
| taps | 16.1 (30 samples) | - | - | 16.1 |
| all | | | | 393.8 (107 decks) |

Against the clean-clone run of 8430e47 (15:32-16:30, /tmp/ci1), 400.9
CPU-minutes with the agree deck at fast stopped at its operating point
(notes/model-decks-klu.md): the model at fast lost its kick and noise decks
(11.4 minutes there) for a supply-AC deck of under a minute, osc at fast
took the sweep at 10 ps (24.2 to 17.6 minutes, notes/osc-sweep-step.md),
and the agree deck at fast ran through (23.2 minutes).

**Each run's wall time** (its folder's first and last file; limits from
signoff/pll.toml):

| run | start | end | minutes | limit |
|---|---|---|---|---|
| agree fast / slow / typ | 17:36:52 | 18:31:35 / 18:15:01 / 18:16:41 | 54.7 / 38.2 / 39.8 | 80 |
| tdc fast / slow / typ | 17:36:52 | 18:06:35 / 17:52:13 / 17:52:54 | 29.7 / 15.4 / 16.0 | 80 |
| osc fast / slow / typ | 17:36:52, 17:36:52, 17:49:19 | 17:54:29 / 17:49:19 / 18:02:12 | 17.6 / 12.4 / 12.9 | 45 |
| model fast / slow / typ | 17:52:13, 17:52:54, 17:54:29 | 18:26:19 / 18:21:48 / 18:25:25 | 34.1 / 28.9 / 30.9 | 80 |
| loop typ | 18:02:12 | 18:30:04 | 27.9 | 45 |
| taps typ, 30 samples | 18:06:35 | 18:18:15 | 11.7 | 8 a sample (each 0.4-0.6) |

Two runs are over half their minutes: agree at fast (54.7 of 80) and loop
at typ (27.9 of 45). With `-j 8` signoff holds all eight cores with runs
until its queue is empty (the taps samples start at 18:06), so a command
bench's further decks find no free core before then and its decks run one
after another: agree at fast ran 54.7 minutes for 54.7 CPU-minutes. Half
its minutes would need either fewer or shorter decks at fast (its four
mid-code decks 14.5 minutes, the supply deck 6.0, the settling run and its
tap fit 13.1, the transistor deck 23.2) or a core kept free for further
decks, which delays the model benches that start on the cores osc frees.
Not yet done (pending row ci_time).

**Figures against the last landed run** (rehearsal R8, clean clone of
e7a7207) and the run of 8430e47: every row's figure is R8's within 1 %
but these, each explained:

- sec_margin at fast 41.39 ps (R8 30.4): the tdc deck's xtrtol 2 and KLU move
  sampler 1's aperture midpoint (notes/tdc-fast-abort.md); 41.39 in both
  clean-clone runs.
- band_overlap at fast 50.50 % (R8 51.0, 8430e47 51.04): the sweep at 10 ps
  (notes/osc-sweep-step.md); f_low 0.737188 GHz (0.736913), f_high 1.94871
  (1.94613).
- model_agreement 2.7 / 3.5 / 3.1 % at typ / slow / fast (R8 3.2 / 3.5 /
  4.2): at fast KLU with its shunt against Sparse on the same presets, 3.1
  against 4.3 % with the same codes at every edge (notes/model-decks-klu.md).
  At typ the shunt moves where the ring's phase stands when the step comes:
  the step edge's error reads 7 LSB where it read 5 (p step 53 for 38, as at
  slow), and the model follows the logged codes either way.
- ref_spur (stretch) -44.6 dBc (R8 and 8430e47 -43.8): the loop bench's
  transistor run is the agree deck; with the shunt its step lands at
  another phase (p step 63 for 53), and the ten edges' spur moves with it.
  power_mw 25.424 (25.423).

code_errors (0 / 0 / 0) and the lock verdicts (locked 1 at every corner,
loop_lock 1) are equal. The model bench, the taps bench and tdc at slow
and typ gave the same figures to the last printed digit in both clean-clone
runs; the model bench at fast prints no jitter now, as no row reads it
there.

At slow and typ the supply-AC deck and the noise deck each find the same
operating point at the lock code (the supply-AC deck about 40 s): kept as
two decks so that fast runs the AC analysis alone.

**Repeated** on a clean clone of 1279261 (`bash .ci/run`, empty HOME,
2026-12-22 19:04-19:55, the commits after ecad46b being notes, the README,
the review table, the pending list and three block design benches that the
sign-off does not run): SIGNOFF OPEN, exit 0, 51.2 minutes in all (sign-off
rows 2959 s, fault 79 s), 361.0 CPU-minutes of decks (agree 49.3 / 35.5 /
38.0 at fast / slow / typ, model 31.1 / 27.5 / 29.9, tdc 27.1 / 16.8 / 17.4,
osc 18.4 / 14.1 / 10.8, loop 29.4, taps 15.8). Every figure of report.json,
every printed figure of the model, agree and loop benches and every post
figure of osc and tdc equal R9's to the last digit. agree at fast again ran
over half its minutes (49.3 of 80) and loop at typ 22.9 of 45.
