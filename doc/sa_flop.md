# sa_flop: phase-sampling flop (datasheet)

Double-tail dynamic comparator (PMOS-input preamp, latch tail gated by the
preamp outputs), low-threshold buffers and a NOR SR latch; 27 devices on the
1.2 V reference-path branch. Source: `analog/sa_flop.sp`. Bench:
`signoff sim signoff/pll.toml blk_sa_flop --corner CORNER`
(`benches/blocks/sa_flop.sp`): taps through 200 ohm, 5 fF on q and qb, clock
edges 20 ps, tap common mode 0.55 V unless stated.

| figure | typ | slow | fast | budget |
|---|---|---|---|---|
| clk -> q, 1 mV (ps) | 665 | 979 | 448 | well inside 1 ns |
| clk -> q, 10 mV (ps) | 599 | 879 | 403 | |
| tau, fit of t_res over ln(input), 10 uV..10 mV (ps) | 28.9 | 43.4 | 19.6 | <= 25 (unmet typ, slow) |
| aperture: spread of the sampling instant over input direction and 250/300/400 mV pp at 1 GHz (ps) | 0.76 | 6.6 | 1.0 | <= 5 (unmet slow) |
| sampling instant after clk 50 %, 1 GHz, CM 0.55 V (ps) | 129 | 188 | 83 | |
| its shift 0.8 -> 2.2 GHz (ps) | -5.2 | -10.9 | 0.8 | common to the 8 flops |
| its shift CM 0.45 -> 0.65 V (ps) | 93 | > 120 | 55 | common to the 8 flops |
| balance point / memory (mV) | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.01 | |
| offset sigma, estimate (mV) | 6.8 | | | <= 8 |
| offset sigma, 24 mismatch samples (mV) | 6.4 | | | <= 8 |
| +-2 mV right at CM 0.45 and 0.65 V | yes | yes | yes | |
| log10 MTBF (s), logic reads 4 ns after clk, at lock | 42.7 | 23.0 | 71.0 | |
| log10 MTBF (s), read 1 ns after clk, uniform phase | -1.2 | -6.0 | 5.9 | see R12 below |
| energy a decision (fJ) | 276 | 245 | 321 | |
| tap kick at 200 ohm, common / differential (mV) | 28 / 0.8 | 17 / 0.5 | 45 / 1.1 | |

Mismatch samples: by hand, a bisection deck on the balance point with
`mos_tt_mismatch` and `.option seed=1..24` (typ): mean -0.6 mV, sigma
6.4 mV. MTBF: 100 MHz reference, 1 GHz ring at 300 mV pp a side
(1.885 mV/ps), window from the fitted tau; "at lock" puts one flop's
crossing at its sampling instant with 3 ps rms of timing jitter.

Notes for the loop
- R12: the logic reads at ~4 ns (ck_upd): 110 tau at typ, 70 tau at slow
  after the nominal clk -> q. A read at 1 ns would not be safe.
- The sampling instant follows the tap common mode (~0.45 ps/mV at typ).
  The ring's taps sit at 1.35 V - Vbe, which moves ~0.3 V from -40 to 125 C:
  the SA instant then moves against the counter samples (C1..C3), which
  sec_delay times from ck_sec; the corrector margins must be checked with
  the real tap common mode at each corner.
- Inputs valid within 1 ns (pll_ctrl budget): met at typ and fast, ~1 ns
  at slow with taps at 0.55 V, later with hot taps at ~0.7 V.

Open: notes/sa_flop-slow-corner.md. Failures met and fixed:
notes/sa_flop-topology.md, notes/sa_flop-offset.md.
