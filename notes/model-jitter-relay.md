# Model: jitter_ps below the model's own linear ring part

**What failed.** jitter_ps was the edge model's total. In lock the
quantised loop acts as a relay: its limit cycle is deterministic and its
quantiser does not add white noise, so the total at slow (5.24 ps in
rehearsal R6) was below the model's own linear ring part (5.58 ps). With
the quantisation as white noise (a sixteenth of the period over sqrt(12)
through H) the linear budget is about 8.6 ps at slow and 9.4 ps at typ (the
fourth round of the design review, R48). The ring's noise was read on
v(pfine) alone, though its steering pairs compare vctl with vref and vbn
feeds every tail, and the reference path's noise was an assumed 20 mV on
its supply through its delay per mV (R49).

**Cause.** A noiseless relay loop is no estimate of random jitter; the
noise paths were those of the first cut.

**Fix** (benches/model/run.py, `jitter_parts`, `fit_noise`,
`ref_path_noise`; benches/model/noise.sp).

- The model bench prints both totals with their parts: the edge model
  (jitter_edge_ps, its noiseless quantiser jitter_edge_quant_ps) and the
  linear budget (jitter_lin_ps: quantisation through H, ring and DACs
  through 1 - H, reference path through H, in power). jitter_ps is the
  larger.
- The control noise is read across vctl and vref (`noise v(pfine, vref)`),
  so that vref enters with df/dvref = -kv and what the two share cancels.
- vbn's noise (every device, `noise v(vbn)`) enters the ring's part times
  (df/dvbn)^2 from the vbn deck of the pushing fit.
- The reference path's jitter is ref_buf's input-referred noise over 10
  kHz to 50 MHz at ck_sa's trip point (two DC sweeps of the reference find
  it) over the reference's slope at refin in the supply deck.
- At typ (build/work/model_typ, 2026-12-21 17:42-17:53): linear 9.19 ps
  (quantisation 6.30, ring 6.55, DACs 1.34, reference 0.0004) against the
  edge model's 5.40; at fast (build/work/model_fast, 17:34-17:52) 7.27
  against 3.80; at slow (build/work/model_slow, 17:54-18:11) 8.75 against 5.26. The typ stretch
  row (7 ps) is missed; it gates nothing.
