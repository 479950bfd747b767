# Model: K_VDD read while the bias still settles, and with vddr moved too

**What failed.** The model's pushing deck read K_VDD 1.29 / 6.42 / -0.35
%/V at typ / slow / fast (sign-off rehearsal R6) against the osc bench's
-0.28 / +1.26 / +0.16, and the ripple row took it (the fourth round of
the design review, R50). At slow the ring's part of the ripple alone was
35.5 ps by the linear loop.

**Cause.** Two, found apart:

- The deck stepped the supply by 50 mV and read the ring 13-17 ns later,
  while the bias mirror (about 0.64 us to 1 %) and the DAC's reference
  (about 32 ns) still moved: neither a static nor a 1 MHz figure.
- It stepped vddr (the reference branch: ref_buf, SA flops, corrector
  delays) with vcc. The SA flops load the taps, and their load moves with
  vddr: with vcc and vddr both 50 mV up and down from fresh operating
  points, the ring at typ, band 5, code 1662 ran at 1.01903 and 1.02470 GHz,
  -5.49 %/V (model run build/work/model_typ_vddr, 2026-12-21 16:03-16:19);
  with vcc alone, -2.19 %/V (build/work/model_typ_ratio, 16:21-16:35). The
  ripple row is on the 1.5 V rail alone.

**Fix** (benches/model/run.py, `fit_pushing`, `tails_gain`, `kvdd_1mhz`).

- Static pushing from three decks at the lock code + 256, each from its own
  operating point: vcc 50 mV up, 50 mV down, and vcc at its value with
  20 uA into vbn; vddr stays at the corner's value. Each reads f, vbn and
  vctl - vref over its last 4 ns.
- The noise deck's AC analyses at 1 Hz and 1 MHz give vcc to vbn and to
  vctl - vref at the balanced point.
- df/dvbn comes from the vbn deck, less what its vctl - vref step
  explains (kv from the tuning points). The ring's own pushing is the
  static figure less its paths through vbn and vctl - vref as the static
  decks read them; the 1 MHz figure adds those paths at their AC value at
  1 MHz. It is complex: the edge model takes its magnitude with the sign
  of its real part, the linear sum its phasor.
- A first cut scaled the static paths by their AC ratio of 1 MHz to 1 Hz.
  The bias cell holds vbn at DC (0.13 mV per V of vcc at slow in the AC
  analysis, 0.65 mV in the static decks) but not at 1 MHz (37 mV per V),
  so the ratio multiplied the static decks' reading error by some 280:
  -16.8 %/V at slow (build/work/model_slow_ratio, 2026-12-21 16:35-16:52),
  ripple 128 ps. The paths now enter at their AC value alone.
- With the paths at their AC value (model bench, build/work/model_typ,
  model_slow, model_fast, 2026-12-21 17:42-17:53, 17:54-18:11, 17:34-17:52):
  static -2.19 / -1.58 / -0.17 %/V at typ / slow / fast; ring's own -1.71 /
  -1.71 / +0.34; at 1 MHz 1.94 / 3.50 / 1.08 %/V in magnitude (128, 77 and
  61 degrees), most of the rise vbn at 1 MHz (26 / 37 / 19 mV per V,
  df/dvbn 0.80 / 0.86 / 0.63 GHz/V); ripple_pp_ps by the linear sum 21.8 /
  31.2 / 13.5 ps against 13.1 / 16.2 / 12.3 ps by the edge model.

**Still open.** The architecture's 1 MHz figure (section Model) is a 5 mV sine on vcc over at
least 3 us at the lock code. At about 3.5 s of one thread a simulated ns
for the model decks' IP (the supply deck), 3 us would take about three hours a corner, far
past the model bench's 80 minutes; the figure here is the static decks
and the AC ratio, not that sine. The osc bench (static pushing at its own
codes, every band) reads -0.28 %/V at typ where this reads -2.19; the two
decks differ in code, band and loads, and the difference is not yet
looked into (model_kvdd in signoff/pending).
