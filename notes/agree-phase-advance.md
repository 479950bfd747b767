# agree: the agreement could not see the filter

**What failed.** model_agreement compared the logged e of ten transistor
edges with the model's e after a 10 LSB reference step. The step railed p
(|D| > 7 takes +-63) on four of the nine compared edges, and e counts in
half-LSBs, so one code was 10 % of the step. In the review's cases kp x2,
kp x0.5 and ki x2 read 10 % and ki = 0 read 20 %, all passing; only K or
the P gain x2 failed (the fourth round of the design review, R47).

**Cause.** A railed p and a quantised e measure the clamp and the
quantiser, not the loop's gains; nine edges see little of the integral.

**Fix** (benches/model/agree.py, `phase_agreement`).

- The step is the largest of at most 7 LSB whose first p stays below the
  table's rail of 63 at the corner's kp (`step_for`): 3 LSB at kp = 115.
- Two edges before the step and 17 from it on transistors; the ring's
  phase is read from its crossings on the reference's nominal grid, so no
  quantum enters.
- The model's phase over the same periods comes from its DCO (the fit's
  tuning table and P gain) for the codes that the model's filter gives for
  the logged e, applied at ck_upd plus the registers' clock to output and
  each DAC's latency (`model.loop.controller_codes`, held to the edge
  loop's filter by a test). Where model and RTL agree these are the logged
  codes, and `code_mismatch_edges` counts where they do not.
- The ring's own offset from the model at the presets is read from 12 ns
  to the step's edge and taken out; the two phase responses are summed
  over the 16 periods from the step on, and step_error_pct is their
  largest difference as a share of the step.
- Measurement tests (tests/measure/test_agree.py) run a ring that follows
  the edge model with one part changed, at a fit like the typ corner's
  (kp 115, ki 5, step 3 LSB): the model against itself reads under 1 %;
  kp x2, ki x2, ki = 0, K x2, K x0.5 and kp x0.5 each read over 20 %
  (40, 37, 43, 47, 81 and 49 % in the first runs of the tests); K x1.05
  reads between 1 and 10 %.
