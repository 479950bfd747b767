# agree: the model's controller against the logic, edge by edge

**What failed.** model_agreement read 22.9 % at slow against 20 % on the
first cut's ring (agree bench, 2026-12-21 19:35-20:16), after the logic's
integral came to take the last edge's error at every edge and the loop to
act from the third ck_upd edge after reset. The model's integral timing
against the co-simulated logic was the first suspect.

**Looked into.** The agreement's model side takes its p and I codes from
`model.loop.controller_codes` on the logged e, so a filter that differs
from rtl/loop_filter.sv would move the figure. A test now drives both with
the same edges (tests/measure/test_model_controller.py: 400 edges a case,
this edge's D as the phase mark and expected phase that pdc_decode
presents, implausible edges, bubble codes, the entry edge's load and the
re-alignment after an implausible edge, kp and ki as the RTL's sixteenths,
I near both clamps), with loop_filter in Icarus.
- The controller as it stood matched the RTL on every edge where each edge
  was plausible and a Johnson code, and missed on 281 to 395 of 400 edges
  in the five cases with implausible edges or bubbles: it skipped the
  integral at an implausible edge (the RTL adds the last edge's e whatever
  the present edge is) and integrated an e whose sa was a bubble (the RTL
  feeds I only from a Johnson code).
- The edge model's own filter (`Loop.run`) already did both as the RTL
  does; only the agreement's replay of the logged codes was wrong.

**Fix.** `controller_codes` integrates the last edge's e at every edge and
only where that edge was plausible, a Johnson code and not re-aligned; the
agree bench passes each edge's Johnson flag from the logged sa
(`bubble_edges` is printed). All six cases of the test then match on every
edge, and the test that holds the controller to the edge model still
passes.

**Effect on the figure.** None on the runs so far: every agree run logged
only plausible Johnson edges (code_mismatch_edges 0, bubble_edges 0), and
the 22.9 % run re-evaluated with the fixed controller
(`python3 benches/model/agree.py` on a copy of its folder,
build/work/repro/ev_main_slow, 2026-12-21 22:10) reads 22.9 % again, with
the ring 4.709 LSB and the model 4.022 LSB ahead of nominal after 16
periods. So the controller's timing was not the cause there: the model's
codes were the logic's own, and the 0.7 LSB lies in the fitted DCO (its
tuning, P gain and DAC latencies at the preset point), on the first cut's
ring. On the re-centred ring the same measure read 7.4 % at typ and 3.0 %
at slow (clean-clone sign-off run, 2026-12-21 18:28-19:34).
