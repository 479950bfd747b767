# logic: the proportional path missed its 3 ns by 3.7 ns

**What failed.** The first pdc_decode/loop_filter did everything on the
sa path in series: Johnson decode by counting ones, corrector, 9-bit dPhi,
18-bit D' = D + 16N - dPhi with saturation, e = sat8(2D'+1), |e|, kp*|e|,
rounding, negation, into the p register. R3 gives the path about 3 ns at
slow (sa and c1..c3 valid ~1 ns after the reference edge, ck_upd ~4 ns
after it). A pre-flow estimate put the worst path at 6.4 ns of logic
(slack -3.66 ns); splitting the exact unwrap off still left -2.29 ns.

**Cause.** Three adders and a multiplier in series after a decode that
was itself adder-built (popcounts), all on the late inputs, while most of
the operands (Phi_prev, D, N, kp) are known a whole period earlier.

**Fix.** Only what p needs at this edge stays on the sa path; everything
that depends on registers is formed beforehand:
- Johnson decode as a circle t = {~sa, sa}, a 3-input majority (bubble
  repair) and the end-of-run mark f, one-hot (no popcount).
- R mod 512 kept in its own register (r_mod, +16N an edge), so the expected
  phase E is one 5-bit addition from registers; each count candidate
  C1..C3 is compared with E-derived values and with the plausibility
  window in parallel with the decode; the corrector picks a candidate's
  outcome last.
- The kp table (16 entries, e = 2D+1, D = -8..7) pre-rotated by E[3:0], so
  the phase mark selects the entry directly (AND-OR of 16).
- Exact 16-bit D and e are formed from registers in the following period
  (slow path); the integral path adds e one period later anyway.
- `aligned` (late: it depends on the plausibility test) selects last in
  the filter and never feeds a register's input except its own flag.

**Run that shows it.** Yosys `read_slang rtl/*.sv --top pll_ctrl; synth
-flatten`, mapped by ABC to `sg13g2_stdcell_slow_1p08V_125C.lib` (-D 1500),
then OpenSTA/OpenROAD with `create_clock -period 10 ck_upd` and
`set_input_delay 7.0` on sa, c1..c3 (3 ns to the edge), no placement,
wire-load from the platform's setRC.tcl: before the fix -3.66 ns (mapped
only), after it -0.28 ns mapped only and +0.03 ns after `repair_design;
repair_timing` (sizing). The margin is thin: the OpenROAD flow (a later step),
with placement and clock tree, is the judge. If it does not close,
ck_upd at reference + 4.5 ns still applies p within 0.55 of a period with
the P-DAC's 1 ns settling.

**The integral on the input path (design review, R53).** With p
registered on the short path, the integral still updated under
`upd = e_ok && run`, decoded from this edge's sa and c, so the
accumulator's enable sat behind the whole plausibility decode. The same
unplaced, unsized check (yosys `synth -flatten`, `dfflibmap` and
`abc -D 1500` on `sg13g2_stdcell_slow_1p08V_125C.lib`; OpenSTA with
`create_clock -period 10 ck_upd`, the other clocks asynchronous,
`set_input_delay 7.0` on sa and c1..c3, no wires) on the RTL before the
repair: p[0] -0.98 ns, i_acc[13] -0.50 ns among the worst eight
endpoints. Now the accumulator loads every edge from registers (e of the
last edge and its registered flag) and only p and that flag take this
edge's inputs: no path from sa or c1..c3 ends in i_acc; the worst are
p[0] -1.15 ns and the flag -0.35 ns (2026-12-21 16:50 UTC, commit
b895f7e). The p logic did not change; ABC maps it differently from run
to run. Sizing, placement and the clock tree are the flow's, which is
not built (pll:spec:logic_setup in signoff/pending).
