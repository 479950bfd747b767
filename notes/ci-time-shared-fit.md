# Sign-off run: three fits of the same ring at typ

**What failed.** The sign-off run took 88 minutes on 8 cores (CI of
d743dde, 5303 s in all) against the 60 that the specification asks for.
In rehearsal R3 (clean clone of eed8d15, 2026-12-21 01:14-02:46) the agree
bench at fast started 48 minutes in and ran 41 minutes, and the rows'
order (osc, tdc, the 30 taps samples, model, loop, agree) keeps the model,
loop and agree benches waiting for slots.

**Cause.** The same transistor fits ran more than once in one run:

- the model bench fitted its tuning, supply, kick and noise decks at each
  corner (24-36 minutes);
- the agree bench fitted the tuning and supply decks again at each corner
  (11-21 minutes: 01:52-02:03 at typ, 02:03-02:24 at fast);
- the loop bench fitted the preset band's taps and dividers (11 minutes at
  typ) and then ran the same settling run that the agree bench ran at typ:
  same N, lag, start offset and 96 edges; both read locked 1 and e_first 9.

**Fix.**

- The model bench runs the supply and tuning decks first. As soon as they
  are read, it hands the lean part of its fit (tuning table, supply
  pushing, delays, DAC lags, P gain) to the other benches of the run
  (benches/model/shared.py), while its kick and noise decks go on.
- The agree bench at that corner and the loop bench at typ wait for that
  part rather than fitting again. Where no model bench ran (a bench run
  alone), they make the same lean fit themselves: the same decks, batches
  and leads.
- The loop bench now takes its presets from that fit, as the agree bench
  does, rather than from a fit of its own around the osc bench's band
  table. Its settling run thus has the same inputs as the agree bench's at
  typ (presets, gains, the fit's tuning and DAC lags), and is run once:
  whichever bench comes first runs it and the other reads it.
- The settling run's DCO takes its tuning table and P gain from that fit,
  so its own tap fit now holds the start and the lock code alone (36 ns
  instead of 72 ns of transistor run) and reads the taps and the first
  divider in the last hold. At typ, band 5, code 1406 its fitted values
  read the same to the last digit before and after the dead code went
  (build/work/me/lite_typ, 2026-12-21 05:34, and build/work/me/tapfit_smoke,
  08:31); the six-point fit there read vcm 0.5457 V, div_delay 38.80 ps
  against 0.5455 V and 38.95 ps (build/work/me/share2, 05:08). The six-point fit, with the table,
  P gain and lock point it gave for the loop bench's own presets, is gone.
- A shared result holds the inputs it was made from. A reader with other
  inputs (for example the loop bench at another N) makes its own.
- The shared folder lies beside the bench folders of the run, which
  signoff empties at every run, so nothing carries over from one run to
  the next.

**Then the fit's own chain.** Rehearsal R4 (clean clone of 4b0aa2b,
2026-12-21 06:05-07:11, 66 minutes, the sign-off stage 3836 s) ran with
the shared fit. Its last job was the agree bench at fast: the model bench
at fast started 22 minutes in, when the first slot freed, and its lean part
took 24 minutes (mid-code decks 10.2, supply deck 13.2); the agree bench's
ten transistor edges then took about 18 more. Three changes shorten that
chain:

- The first stage runs four mid-code decks of two bands each, four at a
  time, instead of two decks of four bands: 2.4-2.9 minutes at typ instead
  of 5.5-6.5 (model runs build/work/me/share3 and share4, 06:56 and 07:08).
- The supply deck's two stepped-supply segments go to a deck of their own
  (pushing), which runs after the lean part. The supply deck and the two
  side-code decks run three at a time: the lean part was ready 9.0 minutes
  after the start at typ in share4 (11.5 in the first shared run, share2).
  bw, peaking, lock time, P gain, DAC lags and the lock code read as in R4;
  K_VDD 1.29 against 1.30 %/V, ripple 12.12 against 12.16 ps.
- The agree deck sets xtrtol=7, as the tdc and settling decks do (ngspice
  cuts trtol to 1 for pll_ctrl's XSPICE devices, whose inputs have settled
  long before they are read): the ten edges at typ took 11.5 minutes
  against 16.9, with the same presets, step_error_pct 10, count right,
  spur -42.7 dBc and power 27.32 mW (share3).

**Undone.** The fourth round of the design review (R46) found the shared
fit and settling run against the rule that benches share no results: a
fault in the model bench's decks reached bandwidth, agreement and both
lock rows with no independent measurement. benches/model/shared.py is
gone. The agree bench and the loop bench each run the four mid-code decks
and the supply deck at the lock point of their own N (no side decks: those
serve the model bench's N = 8 and 12), and the loop bench's settling run is
a reference lead with I 48 codes below lock, apart from the agree bench's
lag with I above lock. The CPU this costs is counted in notes/ci-time-cores.md
and the ci_time row of signoff/pending.
