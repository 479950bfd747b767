# Review table: findings R1-R16 of the design review

Each finding of the design review of the plan, the status of its fix in the
design as it stands, the test or run that shows it, and, for an open one,
the part of the plan where it lands. Status words: **done** (built and shown
by the named run), **built** (the fix is in the design, its proving run is not
built yet), **open** (not built; listed in `signoff/pending`). Runs named
`signoff sim signoff/pll.toml BENCH --corner typ` are block benches; their
figures are in the blocks' header comments and name the run that made them.

| id | finding, in short | status | test or run | where it lands, if open |
|---|---|---|---|---|
| R1 | loop gain: alpha = 32 kp K T_ref = 0.18, e in half-LSBs | done (logic), open (model) | logic bench: a one-LSB step of Phi moves p by 2 kp; the loop bench sets KP = 115 from K = 78.4 kHz/code at typ (alpha = 0.180) | model: bw_mhz and peaking_db at N = 8, 10, 12 and lock codes at 10/50/90% of span, each corner |
| R2 | corrector window: four margins, replicas of the counter path | built (sec_delay from counter-path replicas, one A cell after the SA flops' ~129 ps decision latency), open (tdc bench) | loop bench at typ: with no A cell C1 fell in the counter's glitch window at every carry into bit 2 and the rule took C2 (sec_delay header); with one A cell C1 = C2 = C3 at every judged edge (ctrl.log of the run in the README) | tdc bench at each corner, with vdd and vcc skewed +-5% in opposite directions; band search's +-1 count tolerance (cocotb, with band search) |
| R3 | the P path must reach the DAC within the period: split P-DAC / I-DAC | built (split DAC, P path on the steering node; table of kp e registered on ck_upd) | fine_dac block bench at typ: P settles in 0.58 ns, I in 2.37 ns; ring_core block bench: one P unit moves f as one I unit (ratio 1.0000); logic: p path estimated +0.03 ns at slow by a rough synthesis (notes/logic-short-path-timing.md) | flow: setup slack with input delays for sa and c1..c3 at slow and fast; fine_dac settling at codes 16, 256, 2048, 4095 at slow; model prints its latency |
| R4 | lock can sit half a band from mid; temperature drift rails the code | open | ring_core block bench: drift of the 1 GHz point over -40..125 C at typ process (7.7%) | lock_detect's band hop and re-centre; model: cold lock, ramp to 125 C and back at N = 8, 10, 12; osc bench prints drift per band |
| R5 | tail current alone tunes a CML ring ~10%: interpolating stage | done at typ, open at the corners | ring_core block bench at typ: fine span 32.9-35.5% per band, monotonic, K max/min <= 1.16 | osc bench at every corner (slow and fast miss row 1 today: notes/ring_core-corner-range.md) |
| R6 | gain_norm must measure K near the lock code | open | - | gain_norm: K at preset +-256 codes over 32 periods; local K budget +-5% over 512 codes |
| R7 | holdover and implausible edges | built (implausible edges update neither path; re-alignment at the next plausible edge), open (holdover) | logic bench: one missing edge, two in a row, two separated | holdover and ref_watch; cocotb against the model at N = 8, 10, 12 |
| R8 | ref_watch must not sample the reference level on q4 | open | - | ref_watch with a Gray count of reference edges; planted level-sampling patch must fail its case |
| R9 | entry to closed loop: R := Phi_u, I := preset, clamped I frozen while p saturates | done (logic), open (model) | logic bench: R - Phi_u in {-1, 0} and I = preset on the first closed-loop edge, from random counter starts | model: lock_us with a random counter start |
| R10 | ring in its fundamental: ring check, restart, time-out | open | - | sequencer's ring check; osc transient from a seeded three-edge start at each corner; cocotb: dead ring, ring at 3x, late 1.5 V rail |
| R11 | ripple budget: K_VDD <= 1.5 %/V, latch and buffer <= 0.25 ps/mV each | built at typ, open (model) | ring_core block bench: K_VDD +0.73 %/V at typ (fast reads +4.0 %/V: open); cml block bench: latch and buffer 0.008 ps/mV at typ | model ripple_pp_ps from bench-measured sensitivities |
| R12 | a late SA bit: >= 1 ns to the reading register; a late bit moves p by at most kp | done (logic), built (sa_flop; tau unmet) | logic bench: late and unknown sa bits move p by at most kp and never I; sa_flop block bench: tau 28.9 ps typ (budget 25), log10 MTBF 42.7 (typ) and 23.0 (slow) read at 4 ns | sa_flop's regeneration (pending: sa_flop_tau) |
| R13 | reference path on its own decoupled 1.2 V branch, <= 0.1 ps/mV | built (ref_buf, SA flops and corrector delays on their own branch vddr) | ref_buf block bench: 0.100 ps/mV typ, 0.169 slow (unmet), 0.057 fast | ref_buf at slow (pending: ref_buf_vdd_slow); the model adds it to the jitter estimate |
| R14 | register port must work in holdover: regs on pclk | open | - | regs with synchronisers; cocotb reads status during holdover |
| R15 | whole-loop deck speed | done | notes/loop-deck-speed.md: 60 minutes per simulated microsecond (3.6 s/ns), 400 ns in about 24 minutes, one thread | - |
| R16 | divider must toggle at 1.2x the fastest band at each corner | done at the block, open (osc) | cml block bench at typ, slow and fast: toggles at every swept clock up to 8.5 GHz | osc or divider bench at the fastest band of each corner with ring edges |
