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
  rshunt=1e12`, benches/model/agree.sp). The bench at fast with it
  (`signoff sim signoff/pll.toml agree --corner fast --out
  build/work/agree_fast`, PLL_LONE_CORES=3, 16:28-17:00; its fit's block decks ran on KLU, the
  attempt above being in the tree then: lock code 2435 where the Sparse
  fit gives 2436): locked 1, step_error_pct 3.1, where rehearsal R8 read
  4.2 on Sparse. The clean-clone run of ecad46b (notes/ci-time-lean-signoff.md),
  with the Sparse fit: locked 1, step_error_pct 3.1. The same
  transistor deck on Sparse, with no shunt, from the same folder (fit,
  presets and logic alike; by hand in /tmp/agsp, 17:06-17:31, judged by
  `python3 benches/model/agree.py /tmp/agsp`): step_error_pct 4.3. The two
  runs take the same codes at every edge (e_step 7, p_step 62,
  code_mismatch_edges 0, count and sign right); the ring's phase over the
  response reads 3.111 against 3.129 LSB. The step error is the largest of
  16 per-edge differences as a share of the 3 LSB step: 3.1 against 4.3 %
  is 0.036 LSB, 2.3 ps on one edge, the level at which the two solvers'
  time points (23,005 and 23,056 accepted) place a crossing. Deck time at
  fast: 1300 s on KLU, 1492 s on Sparse.
- The model decks stay on Sparse. The mid decks on KLU ran 94-112 s at slow
  against 108-138 s on Sparse in the clean-clone run, about a fifth less,
  but an operating point that depends on which lead converges is not taken.
  Not tried: an `op` on Sparse before the transient on KLU.

**KLU pairs (one deck each, same corner).**

| bench, deck, corner | Sparse | KLU | figures |
|---|---|---|---|
| model, mid0..mid3, slow | 138 / 108 / 138 / 126 s (clean-clone run, 8 processes on 8 cores) | 94 / 98 / 107 / 112 s (4 processes) | operating point from another lead; not taken |
| agree, transistor deck, typ | 396 s, 60 ns | 231 s, 60 ns, same points | notes/loop-decks-ic-start.md |
| agree, transistor deck, fast | 1492 s, step error 4.3 % | 1300 s with the shunt, 3.1 % | same codes at every edge |
| tdc, taps, osc | | | notes/ci-time-klu-tdc-taps.md, notes/ci-time-klu-osc.md |
