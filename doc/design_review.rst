Design review
=============

The plan was reviewed five times: R1-R16 on the first plan, R17-R31 and
R38 on the first transistor loop, R32-R37 on the second revision of the
plan, R39-R58 on the corners work, R59-R63 before the ring is drawn (R61-R63
are built in part and R60's bench is built; what is open of them is in
signoff/pending under review_round5). A second review of the plan added five
cases (C1-C5, C5 being R28). Each row gives the failing case in short, its
severity, the fix taken into the design, the run that covers it and where
it stands. Status words: *fixed* (built and shown by the named run),
*built* (in the design, its run still missing or failing somewhere), *open*
(not built, or its run fails; listed in signoff/pending with the reason).
Figures are schematic figures from the named runs of 2026-12-20 to 22;
"logic bench" is ``make logic-bench``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 20 15

   * - id
     - failing case
     - severity
     - fix
     - run that covers it
     - status
   * - R1
     - loop gain sized from the open-loop crossover: 5.7-14 MHz bandwidth
     - high
     - alpha = 32 kp K T_ref = 0.18, ki = kp/24; gain_norm sets kp and ki from the measured K
     - model bench: bw_mhz, peaking_db over N = 8, 10, 12 and 10/50/90 % of span
     - met: 4.03-4.15 MHz, 1.51 dB (typ, model run of 2026-12-20 23:01-23:13), 4.20-4.31 MHz, 1.58 dB (slow, 23:22-23:37), 4.03-4.13 MHz, 1.46 dB (fast, 22:36-22:55; its noise deck now reads spot densities)
   * - R2
     - corrector margins shrink at the corners; the fourth condition was missing
     - high
     - four margins measured on the transistors; replica buffers
     - tdc bench at each corner
     - met per data polarity: sec_margin 53.65 / 46.09 / 15.15 ps at typ / slow / fast, code_errors 0; B's middle loads removed; the samplers' shift with their last output open (tdc runs build/work/i27/b3_CORNER, 2026-12-23; pending cnt_sampler_history)
   * - R3
     - P path cannot reach the DAC by ref + 2 ns
     - high
     - split DAC, P on a short path registered on ck_upd, I one period later
     - fine_dac block bench; flow with input delays
     - built; the flow is not built
   * - R4
     - lock half a band from mid; drift rails the code
     - medium
     - fine-span rule; band hop and re-centre while locked; a lost lock searches from the current band
     - logic bench (band hop while locked); osc bench (drift per band)
     - fixed in the logic; fine-span rule holds at typ (+2.15 %) and slow (+1.68 %), misses at fast (-1.58 %, open) (sign-off rehearsal of 2026-12-20 19:09-20:37)
   * - R5
     - tail current alone tunes a CML ring about 10 %
     - high
     - interpolating stage, DACs set the cross-coupled share
     - osc bench: fine span, f rising over the code steps, K max/min (five codes a band)
     - built: span 28-33 %; f rises over every 1024-code step at every corner, K max/min 1.22-1.61 (osc runs of 2026-12-21); local K over 512 codes not read
   * - R6
     - gain_norm measures K far from lock
     - medium
     - K at preset +-256 codes over 32 periods
     - logic bench; model at 10/50/90 % of span
     - fixed
   * - R7
     - holdover kicks the integrator; return loses lock
     - high
     - implausible edges update nothing; integral from 8 edges back, p = 0; R := Phi_u on return
     - logic bench: stopped reference, runts, return after 1 us and 100 us at +-100 ppm
     - fixed, but holdover comes 2.6-3.6 q4 periods after the last edge (listed miss, see R8)
   * - R8
     - ref_watch sampling the reference level trips at N = 8
     - high
     - 3-bit Gray count of reference edges through two flops on q4
     - logic bench: 10^4 locked periods at each N; planted level-sampling patch (fault)
     - fixed; the patch gives 46 failed cases; holdover within 3 q4 periods is a listed miss
   * - R9
     - closed loop entered with R from reset
     - high
     - R := Phi_u and I := preset on entry; I clamped
     - logic bench; model lock_us from random counter starts
     - fixed (lock_us 7.6 us at slow)
   * - R10
     - no check of the ring's mode
     - high
     - ring check, restarts, error bit; acquire time-out
     - logic bench: dead ring, ring at 3x, 1.5 V rail 5 us late
     - fixed
   * - R11
     - ripple budget over the limit
     - high
     - K_VDD <= 1.5 %/V; latch and buffer <= 0.25 ps/mV
     - model bench: ripple_pp_ps and its parts
     - built: 23.9 ps at slow; K_VDD 3.75 %/V (osc) and 7.4 %/V (model fit) at slow
   * - R12
     - a late SA bit flips e's sign
     - medium
     - >= 1 ns to the reading register; the table bounds a late bit to +-kp
     - logic bench (late and X bits); sa_flop block bench
     - fixed in the logic; sa_flop tau open
   * - R13
     - reference path on the kicked 1.2 V rail
     - medium
     - own decoupled branch; <= 0.1 ps/mV
     - ref_buf block bench; model jitter part
     - built: the model's fit reads -0.058 ps/mV at slow
   * - R14
     - status unreadable in holdover
     - low
     - regs on pclk with synchronisers
     - logic bench: status read during holdover
     - fixed
   * - R15
     - whole-loop deck may take hours
     - medium
     - start at presets; the specification's two-run substitute where a run passes 30 minutes
     - notes/loop-deck-speed.md, notes/agree-deck-time.md; loop and agree benches
     - fixed by the substitute: the loop and agree benches run the settling run (behavioural DCO and dividers, 8-10 minutes) beside ten transistor edges; the whole deck takes 93 minutes a corner (agree_whole)
   * - R16
     - divider budgeted below the fastest band
     - medium
     - toggle at 1.2x the fastest band of each corner
     - blk_div2 bench at each corner
     - fixed: divides to 2.75 GHz (typ, slow) and 3.5 GHz (fast)
   * - R17
     - range at the corners
     - high
     - typ covers 0.569-1.564 GHz; fixed MIM reserve 35 fF
     - osc bench at every corner
     - met: 0.563-1.538 GHz at typ, 0.457-1.228 GHz at slow, 0.696-1.850 GHz at fast, overlap 51-56 % (sign-off rehearsal of 2026-12-20 19:09-20:37)
   * - R18
     - headroom and drift at slow
     - high
     - bias holds swing (rsil core) and delay (rppd core) over temperature
     - osc bench: swing, steering node, Vbc, drift per band
     - built: drift 3.5 / 4.5 / 3.1 % at typ / slow / fast; steering node 0.289 V at ss, 1.425 V, -40 C (open) (sign-off rehearsal of 2026-12-20 19:09-20:37)
   * - R19
     - counter bits not TSPC
     - medium
     - TSPC bits, or the clocked-CMOS flops with the record of three attempts
     - tdc bench; notes/tspc_count-tspc-attempts.md
     - open: four TSPC attempts slower at slow; the clocked-CMOS flops stay as the stated deviation
   * - R20
     - block benches hide the corners
     - high
     - benches true to the corner
     - osc, tdc, taps, model benches
     - built; benches/blocks/ring_core.sp still uses ideal bias and sinks
   * - R21
     - SA regeneration slow at slow
     - medium
     - tau budget; 1 mV decided >= 1 ns before ck_upd at slow
     - sa_flop block bench at slow
     - open: not re-run
   * - R22
     - ck_upd clears its trip point by 16 mV at slow
     - high
     - every trip point clears by >= 100 mV for 40-60 % duty
     - ref_buf block bench
     - see signoff/pending
   * - R23
     - corrector margins from fixed bench numbers
     - high
     - buffer A replicates the SA latency (one delay cell); margins measured
     - tdc bench
     - met: sec_margin 56.9 / 46.4 / 38.4 ps at typ / slow / fast (sign-off rehearsal of 2026-12-20 19:09-20:37); D_A 53-57 ps at typ, 49-55 ps at slow (tdc runs typ1, slow1 of 17:24-18:22)
   * - R24
     - ifine headroom and DNL at slow
     - high
     - ifine >= 0.7 V; DNL > -1 LSB through the ring's cascode
     - fine_dac block bench at each corner
     - see signoff/pending
   * - R25
     - pull-in fails 80 codes from lock
     - high
     - integrand clamp, no freeze; acquire re-alignment
     - logic bench: presets +-80, +-400, +-1000 codes, steps +-80, KP 115 and 150, K +-30 %
     - fixed
   * - R26
     - plausibility holds a frequency error; I gated by the fast decode
     - high
     - plausibility only while locked; I from registers one period later
     - logic bench; flow setup slack
     - fixed in the logic; the flow is not built
   * - R27
     - D saturates while R keeps counting
     - medium
     - re-align when D passes 216
     - logic bench: long-offset case
     - fixed
   * - R28 (C5)
     - power_mw leaves out the logic
     - medium
     - power_mw is the whole IP, logic_mw printed apart with its source
     - loop bench
     - built: logic_mw is the 2 mW budget until a routed power report exists
   * - R29
     - the loop bench's locked figure cannot fail
     - high
     - start >= 40 codes and >= 3 LSB from lock; e_first >= 6
     - loop bench (settled_from_start), agree_whole
     - met by the substitute: settling runs from 48 codes and 4 LSB off lock, e_first 9 / 7 / 9 and locked = 1 at typ / slow / fast, the loop bench's at typ shared with the agree bench (rehearsal R5, clean clone of cb1ba67, 2026-12-21 07:22-08:25)
   * - R30
     - K_VDD +4.0 %/V at fast
     - high
     - supply-independent tail reference; vref at vctl's ratio and a latch sink on each stage
     - osc bench
     - fixed: -0.24 / +1.18 / +0.16 %/V at typ / slow / fast (sign-off rehearsal of 2026-12-20 19:09-20:37)
   * - R31
     - logic bench with no reset test and no X on c bits
     - medium
     - reset test from t = 0 with X on all inputs; X on each c bit
     - logic bench
     - fixed
   * - R32
     - margin negative at 1.26 GHz at slow; q4 loads the slowest bit
     - high
     - T_G <= 170 ps at slow: bits 2-4 clocked on bit 0 with bit 1 registered a half period earlier as the enable; buffer A with a pair of inverters; bit 3 buffered (q3o, ck_watch on pll_top)
     - tdc bench
     - met: T_G 145.7 ps of bits at slow with bits 2-4 on bit 0 and bit 1 as the enable; the least margin at 1.26 GHz 53.65 / 45.66 / 15.15 ps at typ / slow / fast, each bit on its polarity's capture boundary (tdc runs build/work/i27/b3_CORNER, 2026-12-23; doc/sec_delay.md); q4 buffered
   * - R33
     - SA flop MTBF 7 s at slow
     - high
     - p register MTBF >= 10 years at slow
     - sa_flop block bench at slow
     - open: not re-run
   * - R34
     - ring check window misses slow band 0
     - high
     - check at fine mid-scale, 3-30 cycles a period
     - logic bench
     - fixed
   * - R35
     - band ratio too small for 2.63:1
     - high
     - band unit 14 fF, fine span 29-35 %
     - osc bench at every corner
     - built: 2.75:1 at typ
   * - R36
     - tail leaves saturation cold at 1.425 V
     - high
     - steering node and tail rules at 1.425 V and -40 C; Vbc at 125 C
     - osc bench headroom runs
     - open: 0.289 V at ss (rule 0.3 V); Vbc 0.316 V at tt, 125 C (osc_t2, osc_s2)
   * - R37
     - band hop changes K by the band ratio
     - medium
     - kp, ki scaled by the two bands' K
     - logic bench: hop while locked
     - fixed
   * - R38
     - locked passes while the loop still acquires
     - high
     - integral moves <= 2 codes over the window; e takes both signs
     - loop and agree benches (benches/loop_post.py)
     - met: the judge asks both; the settling runs above hold i_move 1 and e of both signs over their last 32 edges
   * - C1
     - a change of N while locked freezes the loop
     - high
     - any write that changes N restarts at band search from band 0
     - logic bench: N changes of 1 to 4 both ways
     - fixed
   * - C2
     - one missing reference edge loses lock
     - high
     - the next plausible edge re-aligns R := Phi_u
     - logic bench: one, two in a row, separated missing edges
     - fixed
   * - C3
     - the proportional path's gain is never measured
     - medium
     - gain_norm measures the P gain at p = +-63; osc bench prints it
     - logic bench; osc bench; model fit
     - fixed: P/I 1.01 (typ), 0.98 (slow) in osc; 1.038 in the model fit at slow
   * - C4
     - the converter bench may never sample a carry into bits 2-4
     - high
     - the walk starts at a count of 3 mod 4 and fails if no carry was sampled
     - tdc bench
     - fixed
   * - R39
     - band 7 tops out at 1.227 GHz at slow, 2.2 % above 1.2 GHz, before the drawn ring's slowdown
     - high
     - re-centre the ring: band 7 at full code >= 1.26 GHz at slow and band 0 at code 0 <= 0.76 GHz at fast, on the schematic with its reserve
     - osc at every corner; then the extracted ring
     - met on the schematic: 1.296 GHz at slow, 0.737 GHz at fast; 0.594-1.624 GHz at typ; overlap 51-55 % (osc runs of 2026-12-21 started 16:26 (build/work/osc/d_CORNER)); the fine-span rule now misses at every corner (pending ring_core_fine_span)
   * - R40
     - the steering node at 1.425 V and -40 C is lowest at full code and p = +63, where the osc bench does not read it
     - high
     - steering pair out of the stack or a Vbe-tracking vref; osc prints the minimum over codes 0 and 4095 and p = +-63
     - osc at every corner (x1v425_t-40_steer_c*_p*, steer_cold_v)
     - met: least of codes 0 and 4095 and p = +-63 at 1.425 V and -40 C 0.321 / 0.309 / 0.326 V at typ / slow / fast, always at full code with p = +63; gate ratio 0.75 with a latch sink, not a topology change (osc runs of 2026-12-21 started 16:26 (build/work/osc/d_CORNER); notes/ring_core-headroom-cold.md)
   * - R41
     - swing spreads 0.29-0.39 V over process, which sets Vbc hot and the ring current at fast
     - medium
     - tail current from a replica of the load resistor
     - osc swing, Vbc and current at every corner
     - built in part: Vbc at 1.425 V and 125 C 0.273 / 0.252 / 0.300 V, 7.46 / 6.35 / 9.25 mA at typ / slow / fast (osc runs of 2026-12-22 started 22:45:59, build/work/osc/g_CORNER; at fast 0.3003 V, read 1.5-3.1 probe units after the headroom run's start from 1.425 V, pending osc_swing_window); swing still spreads 1.19:1 over process, no replica tail (pending ring_core_swing_replica); the HBTs' self-heating per corner: the osc bench prints each pair's power at the lock point and its rise at the kit's rth (switching 1.54 / 1.16 / 1.95 K against the fixed 1.7 K), a table keyed on the corner was built and taken back, since with it the model's noise deck at slow found no operating point (pending ring_core_selfheat_corner, notes/ring_core-selfheat-corner.md)
   * - R42
     - decks without a DC operating point at some codes converge to the ring's one balanced point
     - medium
     - every deck that starts the ring sets it by .ic or .nodeset
     - every deck that starts the ring
     - fixed: osc, tdc, taps and the cml block bench set the stage nodes by .ic; taps also sets both latches of each divider and the latch pair by .ic, since their ac-coupled clocks leave every latch half open in dc, where 3 of 30 samples at slow found no operating point, and takes a 10 nA shunt for the marginal paths at fast; 30 of 30 samples at every corner (taps runs of 2026-12-22 00:02-00:15, notes/taps-operating-point.md); the loop's decks seek the ring's balance by .nodeset and start it with a 100 ps kick (pending ideal_sources_loop, notes/model-noise-operating-point-fast.md)
   * - R43
     - benches break the rules on sources and loads: ideal reference and code-pin sources, unloaded outputs in tdc, missing next stages in osc, ideal capacitors in taps, a non-kit source resistor in the model decks
     - high
     - reference through a kit resistor into ref_buf, code pins from the kit's standard cells, every output loaded by its real next stage
     - osc, tdc, taps, model and agree decks
     - built: osc, tdc and taps drive the code pins from kit buffers (band pins buf_4, buf_8, buf_16 for their switch gates, notes/osc-band-pin-drivers.md) and the reference through a kit rppd with 100 ps edges into ref_buf; osc has cml2cmos on both dividers, cml_buf into MIM and the SA flops on the real ck_sa (reference held low in the half-period windows); tdc loads sa0-7, c1-c3 and q4 with kit inverters sized to yosys's fan-out capacitance on rtl/ and ck_upd with a buf_16, walks edges four ring periods apart (3.34-3.36 ns), and fails without a 3 -> 0 and a 31 -> 0 carry (code_errors 0 and sec_margin 78.8 / 29.1 / 41.6 ps at typ / slow / fast in runs c_typ, c_slow, c_fast; 16.5 / 17.3 / 27.9 minutes); taps has the real counter and samplers and the ring's, dividers' and latch's .ic: phase_step 12.2 / 16.4 / 9.5 % at typ / slow / fast over 30 samples (taps runs of 2026-12-22 00:02-00:15); the model, agree and loop decks take the reference through a kit rppd into ref_buf and the code pins from kit buffers (pending ideal_sources_loop for their start kick and co-simulation bridges)
   * - R44
     - the SA flop's regeneration at slow leaves about 9 % of lock edges past the p path's 1 ns
     - high
     - retime sa[7:0] about 2.6 ns after ck_sa, or a faster latch; MTBF printed at slow
     - sa_flop bench at slow
     - open: the sa_flop bench prints the p register's MTBF at slow on the real path (ref_buf's ck_sa through its star, the ring's emitter-follower taps at 0.61 V, the ring's slope 2.87 mV/ps at 0.8 GHz, sa due 2.6 ns after the reference edge): 10^5.90 s (9 days) with 3 ps rms at the lock point, 10^6.52 s with the lock point uniform over half an LSB, against 10 years; tau 43.4 ps, a 10 uV input decides 1.51 ns after the reference edge; 10 years needs sa read 2.80-2.86 ns after the edge, a faster latch or lower taps hot (blk_sa_flop, build/work/saf2_slow, 2026-12-22 21:45-21:52, stopped after that section; notes/sa_flop-mtbf-real-path.md; pending sa_flop_tau)
   * - R45
     - no row reads the transistor run's count and correction sign
     - high
     - locked = settled (settling run) and count_right and correction_sign (transistor run)
     - loop and agree benches print locked with settled, count_right and correction_sign, each naming its run; tests/measure/test_agree.py: a start without a phase error, an unsettled run, a lost count and a wrong-sign correction each fail locked alone
     - fixed: locked 1 = settled 1 and count_right 1 and correction_sign 1 in the agree bench at typ, slow and fast (count_error_lsb 0.90 / 0.74 / 0.93) and the loop bench at typ (0.88), on the benches of commit e8a94cd (2026-12-21, signoff sim, build/work/BENCH/CORNER: model fast 22:03-22:25, typ 22:24-22:45, slow 22:45-22:59; agree fast 22:07-22:43, typ 22:42-23:08, slow 23:08-23:31; loop typ 22:59-23:20)
   * - R46
     - the model, agree and loop benches share a fit and a settling run
     - high
     - each bench makes the fit it needs; the loop bench's settling run a different case from agree's
     - benches/model/shared.py and its test gone; the agree and loop benches run their own mid-code and supply decks for their N; the loop bench's settling run is a 4 LSB lead with I 48 codes below lock, the agree bench's a 4 LSB lag with I above
     - built: each bench run with nothing of another's; wall / CPU minutes model 20.3 / 26.9, 14.5 / 24.3, 21.6 / 38.5 at typ / slow / fast, agree 25.8 / 35.7, 22.0 / 34.3, 35.6 / 47.5, loop 20.9 / 29.1 at typ, three ngspice at most between two benches beside other runs on the machine (the runs of R45); sign-off rehearsal R8 on a clean clone of e7a7207 (2026-12-22 00:17-01:43) took 86 minutes (ci_time)
   * - R47
     - the agreement cannot see the filter: the 10 LSB step rails p and one code is 10 %
     - high
     - a step of at most 7 LSB and the per-edge phase advance compared over at least 16 edges, with no quantum
     - tests/measure/test_agree.py: a ring that follows the edge model with kp x2, ki x2, ki = 0, K x2, K x0.5 or kp x0.5 reads over 20 %, the model against itself under 1 %; agree bench at each corner
     - fixed: a 3 LSB step, 16 phase advances; step_error_pct 3.2 / 3.5 / 4.2 % at typ / slow / fast, first p 38 / 53 / 62, code_mismatch_edges 0 and bubble_edges 0 at each (the runs of R45); the model's controller now integrates the last edge's e at every edge and only from Johnson codes, as rtl/loop_filter.sv does, held to it edge by edge in Icarus (tests/measure/test_model_controller.py); the 22.9 % at slow on the first cut's ring did not come from the controller (notes/agree-controller-against-rtl.md)
   * - R48
     - jitter_ps is the edge model's total, below the model's own linear ring part
     - high
     - print the linear budget beside the edge total and judge the row on the larger
     - model bench: jitter_edge_ps and jitter_lin_ps with their parts, jitter_ps the larger
     - fixed: jitter_ps 8.69 / 8.65 / 8.11 ps at typ / slow / fast by the linear budget (at typ: quantisation 6.29, ring 5.75, DACs 1.72, reference 0.0004) against 5.06 / 5.16 / 4.38 ps by the edge model (model bench, the runs of R45); the typ stretch row (7 ps) is missed (notes/model-jitter-relay.md)
   * - R49
     - noise of vref and vbn left out; the reference path's noise assumed
     - medium
     - vref and vbn noise through their frequency gains; ref_buf's own .noise
     - model bench's noise parts: the control noise across vctl and vref, vbn_fm_white_hz2_per_hz through df/dvbn, ref_path_ps_rms from the noise of refin, the input inverter and ck_sa's driver over each node's whole band, through its slope
     - fixed: df/dvbn 0.98 / 1.17 / 0.77 GHz/V at typ / slow / fast; vbn's white part 131 / 179 / 78 Hz^2/Hz in the ring's 1894 / 1779 / 1361 (model bench, the runs of R45); the reference path from each node's own noise over its whole band (refin's source on the input capacitance, the input inverter, ck_sa's driver), not the input-referred density over the jitter band: 0.0358 ps rms a sampled edge and jitter_lin_ref_ps 0.0126 at slow, against 0.0015 and 0.0005 before, jitter_ps 8.650 (model bench at slow, build/work/model_slow_ref, 2026-12-22 21:26-21:52; tests/measure/test_model_ref_path.py holds it to hand figures; notes/model-reference-path-band.md)
   * - R50
     - K_VDD read 13-17 ns after a supply step while the bias and DAC still settle; the pushed part summed with the wrong sign
     - high
     - K_VDD at 1 MHz from a 5 mV sine over at least 3 us at the lock code; one figure; ripple the larger of linear and edge model
     - model bench: k_vdd_static_pct_per_v from fresh operating points at vcc +-50 mV (vddr held), k_vdd_1mhz_pct_per_v through the AC ratio of its vbn and vctl - vref paths; ripple_lin_pp_ps and ripple_edge_pp_ps, ripple_pp_ps the larger
     - built: K_VDD static -1.67 / -3.96 / +1.68 %/V, at 1 MHz -2.48 / -4.11 / +3.15 %/V at typ / slow / fast; ripple_pp_ps 20.1 / 34.9 / 24.6 ps by the linear sum against 14.1 / 19.4 / 14.0 by the edge model (model bench, the runs of R45); the 1 MHz figure is the static decks and the AC analysis, not the 3 us sine (about three hours a corner): open (model_kvdd, notes/model-kvdd-static-vddr.md)
   * - R51
     - figures from constants: the logic's 2 mW, the counter timing's defaults, a fixed clock-to-output
     - medium
     - each from a deck the bench runs at the corner, or printed as a budget with its source
     - model, agree and loop benches: t_clkq_ns from a kit flop toggled by ck_upd in the supply deck; logic_mw printed as the architecture's budget with its source; the reference path's noise from ref_buf's .noise; a noise deck that fails fails the bench
     - built in part: t_clkq 0.13 / 0.18 / 0.26 ns at fast / typ / slow (the runs of R45); the noise deck is taken at the lock point and fails the bench when its operating point fails or is not the ring's balanced point (noise_unbalance_mv, below 1e-6 mV in each run); the corrector timing is still the first cut's constants, printed as such, after one attempt from the supply deck broke lock at fast (counter_timing_model, notes/model-counter-timing-deck.md); the logic's power stays a budget (logic_power)
   * - R52
     - holdover comes 3.78-3.85 q4 periods after the first missing edge; the stop-low case reads 10 ns short
     - medium
     - ref_watch samples the reference's Gray count on counter bit 3 (ck_watch) and sets holdover after five equal samples, on the next bit-3 edge; the bench times stops high and low from the first missing edge
     - logic bench: pll_hold_nN.holdover_latency_every_phase (the last edge stepped over a q4 period in sixteenths, stops low and high) and longest_gap_no_holdover, N = 8..12
     - fixed: worst 2.688 / 2.694 / 2.631 / 2.633 / 2.572 q4 periods at N = 8 / 9 / 10 / 11 / 12 against 2.85; four missing edges in a row (six at N = 8, 9) never set it (logic bench, make logic-bench, 2026-12-21 16:17 UTC, commit 284ffc1); the level patch (the logic fault) fails 35 cases (make planted, 2026-12-21 16:20-16:44 UTC, commit a4b3fe7)
   * - R53
     - the integral accumulator sits on the fast sa/c path (-1.20 ns at slow)
     - high
     - the integral adds e of edge k at edge k+1 whatever edge k+1 is, from a registered flag of edge k; of the filter's registers only p and that flag take this edge's sa and c
     - logic bench: loop_filter.implausible_edge_holds, the missing-edge cases, gates.unknown_input_bits (i stays known at an edge with any sa or c bit unknown, kit cells); the flow's setup slack with input delays
     - built: i known at the edge for all 31 unknown-bit cases (logic bench, make logic-bench, 2026-12-21 16:17 UTC, commit 284ffc1); unplaced, unsized OpenSTA at the slow library with 7.0 ns input delays: no path from sa or c1..c3 ends in i_acc (-0.50 ns before), worst p[0] -1.15 ns (notes/logic-short-path-timing.md, 2026-12-21 16:50 UTC); the flow's slack not built (pll:spec:logic_setup in signoff/pending)
   * - R54
     - hold crosses into ck_upd unsynchronised; its asynchronous-load flop has no kit cell
     - high
     - the raw holdover flag drives only the DAC mux, every ck_upd use passes two ck_upd flops; the flag is the kit's scan flop with set and reset (sg13g2_sdfbbp_1, set gated by reset); rst_n released through two flops in each of the three domains
     - logic bench: synthesis on the kit's typical library (no unmapped cell), the hold cases at N = 8..12, the reset test on every build and on the gate-level netlist
     - fixed: every cell mapped, 1,089 flops of sg13g2_dfrbpq_1 and sg13g2_sdfbbp_1 beside 4 clock gates (logic bench, make logic-bench, 2026-12-21 16:17 UTC, commit 284ffc1)
   * - R55
     - kp and ki scaling after a band hop overflows
     - medium
     - kp and ki scaled by the band ratio saturate at 511
     - logic bench: gain_norm.hop_scaling_exact (eight hops, among them kp = 484 on a 1.13 ratio) and pll_seq.band_hop_while_locked
     - fixed: kp 484 gives 511 on the 1.13 hop, every hop exact (logic bench, make logic-bench, 2026-12-21 16:17 UTC, commit 284ffc1)
   * - R56
     - the logic bench misses 3 of 12 planted bugs; its phase sweep is tracked out; X reads as 0 in RTL
     - medium
     - kp, ki and the hop scaling checked exactly; an acquisition at 18 LSB a period that needs the acquire re-alignment; a return whose first edge is plausible; locks entered from 16 counter starts a sixteenth of a q4 period apart; lock_detect's counts edge by edge; X on every sa and c bit through the yosys netlist of kit cells with the kit's cell models; the reset test on every build; twelve planted bugs as patches run by make planted
     - logic bench; make planted (tests/cases/planted, doc/logic_planted_bugs.md)
     - fixed: the twelve planted bugs and the logic fault all caught, 13 of 13 (make planted, 2026-12-21 16:20-16:44 UTC, commit a4b3fe7; table in doc/logic_planted_bugs.md); at gate level an unknown bubble bit reaches the outputs one edge later through the bubble flag and an unknown C1 bit at once, both logged by the case
   * - R57
     - status crosses to pclk on a toggle that holds only above 37.5 MHz; 1,173 flops against a 2 mW budget
     - medium
     - status words cross to pclk by a four-phase handshake; band search, gain normalisation and the holdover snapshot are clocked through the kit's clock gate (sg13g2_slgcp_1) only while they work; the holdover history is two 12-bit snapshots (96 flops before), the divider's quotient its shift register
     - logic bench: pll_seq.status_at_slow_pclk (4 MHz), status_in_holdover, registers_manual_and_override; synth_flops and synth_area_um2; the flow's power report
     - built: 1,089 flops, 130,696 um2 on the typical library (the review read 1,173 and 139,494; this synthesis gives 1,173 flops and 136,999 um2 on the RTL before the repairs) (logic bench, make logic-bench, 2026-12-21 16:17 UTC, commit 284ffc1); logic_mw from the routed logic not built (logic_power in signoff/pending)
   * - R58
     - CI depends on the machine's load: a clean-clone run with other processes failed (osc at slow past its limit), and the noise deck chose its operating point by a 150 s wall-clock limit
     - high
     - each bench's longest run under half its minutes, never more ngspice processes than cores, no limit by seconds, two clean-clone runs alike
     - sign-off run
     - built in part: no wall-clock limit; the decks that start the ring seek their operating point at its balanced point (.nodeset, benches/ring_balance.inc), a deck's operating point fails only on ngspice's own verdict, and the noise at the lock point or the bench fails (notes/model-noise-operating-point-fast.md); make signoff runs as many benches as cores and a command bench's further decks take a core only when one is free (benches/cores.py, notes/ci-time-cores.md); the tdc deck at fast runs through at xtrtol 2 (notes/tdc-fast-abort.md) in both clean-clone runs of 2026-12-22 (8430e47, 15:32-16:30, and ecad46b, 17:36-18:33, "R9"), and the model bench, the taps bench and tdc at slow and typ gave the same figures to the last printed digit in the two; R9 took 56.9 minutes (notes/ci-time-lean-signoff.md); a second clean-clone run, of 1279261 (19:04-19:55, 51.2 minutes), gave every figure of R9 to the last digit; open: agree at fast ran 54.7 of its 80 minutes and loop at typ 27.9 of its 45, their decks one after another while signoff held every core (ci_time)
   * - R59
     - the range rows hold only for 35-58 fF of drawn wiring a ring node; a light layout fails the fast bottom and widens the top band step
     - high
     - the reserve MIM stays in the drawn cell as a trim, a parameter of the layout script, sized from the first extraction so that wiring plus trim is 47-50 fF a node; the loads shortened if the wiring alone passes 53 fF
     - ring_core's analog configuration row and osc on the extracted ring at every corner
     - open: taken when the ring is drawn; the schematic keeps its 35 fF reserve a side (cf_w in ring_core.sp) and its 15 fF wire estimate (review_round5, ring_layout)
   * - R60
     - the osc bench's K_VDD started each supply from .ic values of the corner's own vcc and read one period at 7 ns, inside the bias's recovery; the model's decks read -1.5 to -1.8 %/V at typ and -3.9 to -4.1 %/V at slow, 2.6 times the plan's 1.5 %/V
     - high
     - osc reads K_VDD at the N = 10 lock code from each supply's own operating point over at least 4 periods after 15 ns, within 0.5 %/V of the model's figure; the ring cut to 1.5 %/V by design (cascoded tails, or steering references that do not follow vcc)
     - osc and model at every corner
     - built in part: osc moves the rail and the ring's .ic together (Vcc at {vcc+dvcc}, alterparam and reset) and reads five periods after 15 ns at the lock code: K_VDD -2.18 / -4.62 / +0.73 %/V at typ / slow / fast (bands 4 / 6 / 2, I codes 2264 / 1955 / 2422; osc runs of 2026-12-22 started 22:45:59, build/work/osc/g_CORNER); the model bench's static decks read -1.67 / -3.96 / +1.66 %/V at their lock code + 256 in the clean-clone run of 1d209d4 (2026-12-22 23:41-00:41), 0.51 / 0.66 / 0.93 %/V from osc, not yet within 0.5 (a scratch copy of its pushing decks read -4.61 at slow, which the bench's own run does not repeat); the ring's own gain not cut: three designs (vctl and vref a fixed drop below vcc without the latch sink; plus an lv cascode on the switching tail; plus cascodes on both tails) read +5.34 / +4.67 / +4.69 %/V at slow, the cascodes at the edge of saturation with 0.33 V at the steering node (notes/ring_core-supply-gain.md; pending model_kvdd)
   * - R61
     - sa is due 1 ns after the reference edge and the p path reaches its register on ck_upd at ref + 4 ns; at slow about 9-10 % of lock edges bring a late bit, and the printed MTBF assumed the whole 4 ns
     - high
     - ck_upd at ref + 5.8 ns from ref_buf, the flow's input delay on sa and c1..c3 2.6 ns at slow; kp about 4 % lower so that the slow corner's bandwidth stays inside 4.5 MHz; MTBF at slow printed with the lock point's spread
     - blk_ref_buf and the model bench at every corner; the sa_flop bench at slow; the flow's setup slack
     - built in part: ck_upd 5.90 / 4.80 / 3.79 ns after the reference edge at slow / typ / fast from a 265 fF MIM ramp on the first cut's rppd, every trip point clear by 253 mV or more at duty 40-60 %, ck_sec less ck_sa 3.33 ps at slow (blk_ref_buf, build/work/rbc132_CORNER, 2026-12-22 21:57-22:05; notes/ref_buf-upd-later.md); KP_NUM 11148 and KI_NUM 944 (alpha 0.1728, ki = kp/24); the model with t_upd 5.83 / 4.77 / 3.78 ns: bandwidth 4.06-4.20 / 3.99-4.08 / 3.89-3.97 MHz, peaking 1.64 / 1.54 / 1.54 dB at slow / typ / fast (model bench, build/work/model2_CORNER, 2026-12-22 21:59-22:56); the interfaces page gives the flow sa and c1..c3 valid 2.6 ns after the reference edge and 3.2 ns of logic; with ck_upd at 5.9 ns the agree and settling decks stopped before the last edge's update at slow (15 of 16 phase advances in the clean-clone run of 1d209d4) and now stop 7 ns after it: agree at slow locked 1, step error 2.9 % (build/work/fix_agree_slow, 2026-12-23 00:56-01:18; notes/agree-last-update-slow.md); open: the MTBF at slow is 9 days (R44, sa_flop_tau) and the flow's setup slack waits for the flow (logic_flow)
   * - R62
     - CI passes its 120 minutes only by luck: a clean-clone run of 28d8d37 ran 150 minutes and failed, its command benches waiting for cores and starting late in the lock's row order; about 780 CPU-minutes
     - high
     - rows and corners in the lock ordered so the longest runs start first; KLU in the transient decks; the impulse-sensitivity and noise decks only where a row reads jitter; faults aimed at short benches; the sign-off stage at most 55 minutes on 8 cores with the extracted ring
     - clean-clone run R9 (ecad46b, 2026-12-22 17:36-18:33); ``python3 benches/deck_times.py`` on its folder
     - built in part: signoff/pll.limits.toml is the lock's copy (fast, slow, typ; tdc, flow, agree, osc, model, loop, taps, logic); KLU in the tdc, taps, agree, loop and settling decks, with a 1 pS shunt in the agree deck (its operating point at fast, notes/model-decks-klu.md), osc and the model's block decks on Sparse (KLU lost operating points there: notes/ci-time-klu-osc.md, notes/model-decks-klu.md); the model bench runs its kick and noise decks only at slow and typ, the corners whose rows read jitter (benches/model/run.py reads them from the lock); osc's sweep at 10 ps (notes/osc-sweep-step.md); every deck ends with rusage; R9: 56.9 minutes in all, the sign-off stage 54.7 minutes and 393.8 CPU-minutes of decks, SIGNOFF OPEN, every figure within 1 % of R8 or explained (notes/ci-time-lean-signoff.md); open: two runs over half their minutes (ci_time), the .ic start of the loop decks (it moved the agree deck's step error to 35.6 %, notes/loop-decks-ic-start.md), the extracted ring, the flow and three more faults not yet in the run (lean_signoff)
   * - R63
     - when the ring is drawn its in-cell wire estimates leave with the schematic and no cell holds the routes between blocks; 4 fF of tap-route difference or 7 ps more T_D would use phase_step's or the corrector's slack at slow
     - high
     - estimated, matched route capacitances for every net between the ring and its neighbours in pll_top.sp, each with its length from a floorplan of the IP; tap tails sized for the routed load
     - taps (30 samples) and tdc at every corner with the routes; then the extracted ring
     - built on the schematic: a floorplan of the IP (doc/floorplan.md; doc/plots/floorplan.py draws it and checks pll_top.sp's lengths; outlines from the kit's PCells); every net between blocks carries its estimated capacitance at 0.18 fF/um on Metal3 in pll_top.sp (pll_routes_taps, pll_routes): with the SA flops at the stage pitch under an interleaved ring and the divider and latch above their stages all 20 tap routes are one shape (24 um, 4.3 fF), ck_sa an H-tree of 518 um; the taps bench instances the same subcircuits; tap tails kept at 0.7 unit, the routed fall still faster than the rise (notes/routes-tap-tails.md); phase_step 12.26 / 16.32 % at typ / slow over 30 samples, 9.40 % at fast over 27 (taps runs build/work/routes/taps_CORNER, 2026-12-22 21:35-22:56; taps_fast_op); the routes took sec_margin at slow to -44.86 ps (notes/routes-tdc-slow.md), and buffer A and ref_buf's star copy re-sized for them bring it back over 15 ps (R2); open: osc and the model's decks without the routes (routes_unrouted_decks), the run on the extracted ring (ring_layout)
