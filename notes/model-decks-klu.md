# Model decks on KLU: singular bias node at slow; the agree deck's operating point at fast

**What failed.**

1. The clean-clone run of 8430e47 (`bash .ci/run`, empty HOME,
   2026-12-22 15:32-16:30, in /tmp/ci1) ended SIGNOFF FAIL on one item: the
   agree bench at fast stopped in its transistor deck, "Transient op failed,
   timestep too small" (trouble at xpll.xring.xs0.xqsa), so loop_lock_corners
   and model_agreement had no value there. That deck had taken KLU on a run
   at typ alone.
2. The model decks (tune, supply, isf) on KLU with a 1 pS shunt on every
   node (`.option rshunt=1e12`), model bench at slow (`signoff sim
   signoff/pll.toml model --corner slow --out build/work/model_slow`,
   PLL_LONE_CORES=4, 2026-12-22 16:28-16:32, stopped then, kept as
   build/work/model_slow_klu): every mid deck lost its operating point from
   its first lead (band, 2304) and converged from (band, 1024); the supply
   deck lost it from (6, 1024), (4, 1024) and (2, 1024) in turn. Each failed
   log reads "singular matrix: check node n.xpll.xbias.xfl.xrc.nr1#i1" six
   times, then gmin and source stepping fail.

**Cause.** KLU finds a singular pivot at an internal node of the kit's rppd
model (r3_cmc) in the bias cell's cascode-bias resistor (XRC, 77 um), where
Sparse pivots through it. The shunt reaches circuit nodes, not a model's
internal nodes, so it does not help there. In the agree deck at fast the
operating point fails the same way without the shunt; with it the
operating point converges by dynamic gmin (a 2 ns copy of the deck from
/tmp/ci1, run by hand in /tmp/agf, ended 16:08: 230 time points, no error).

**Fix.**

- The agree deck keeps KLU and takes the 1 pS shunt (`.option
  rshunt=1e12`, benches/model/agree.sp). Its run at fast: see below.
- The model decks stay on Sparse. The mid decks on KLU ran 94-112 s at slow
  against 108-138 s on Sparse in the clean-clone run, about a fifth less,
  but an operating point that depends on which lead converges is not taken.
  Not tried: an `op` on Sparse before the transient on KLU.

**KLU pairs (one deck each, same corner).**

| bench, deck, corner | Sparse | KLU | figures |
|---|---|---|---|
| model, mid0..mid3, slow | 138 / 108 / 138 / 126 s (clean-clone run, 8 processes on 8 cores) | 94 / 98 / 107 / 112 s (4 processes) | operating point from another lead; not taken |
| agree, transistor deck, typ | 396 s, 60 ns | 231 s, 60 ns, same points | notes/loop-decks-ic-start.md |
| tdc, taps, osc | | | notes/ci-time-klu-tdc-taps.md, notes/ci-time-klu-osc.md |
