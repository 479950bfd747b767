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
| energy a decision (fJ) | 276 | 245 | 321 | |
| tap kick at 200 ohm, common / differential (mV) | 28 / 0.8 | 17 / 0.5 | 45 / 1.1 | |

## The p register's MTBF at slow (R12, R21, R33, R44, R61)

The bench's first section runs a second flop on the real path: ref_buf
driven through the kit resistor, its ck_sa star with seven more flops and
sec_delay on ck_sec, and the flop's inputs from two emitter followers as
the ring draws them (npn13G2, 0.7-unit tail, 5 fF of tap wire and 5 fF of
route), their bases at the ring's own level at the crossing through 500 ohm.
The ring itself (band 4, code 2048, ideal DAC sinks) gives that level and
the taps' slope at the crossing in the same deck. Times are from the
reference edge. `sa[7:0]` is due 2.6 ns after it (the interfaces page), so
an input that has not decided by then is late.

| figure (slow: ss, 1.14 V, 125 C) | value |
|---|---|
| ring frequency in the deck (GHz) | 0.799 (N = 8, the slowest lock) |
| slope of ph0 - ph8 at its crossing (mV/ps) | 2.87 |
| tap level at the crossing, at the flop pins (V) | 0.60, 0.61 |
| reference edge to the flop's clock pin (ps) | 152.6 |
| reference edge to q, 10 uV / 100 uV / 1 mV / 10 mV (ps) | 1509 / 1408 / 1308 / 1209 |
| tau, fit over 10 uV..10 mV / last two decades (ps) | 43.4 / 43.6 |
| input that decides 2.6 ns after the reference edge (V) | 1.35e-16 |
| log10 MTBF (s), lock point uniform over half an LSB (31.25 ps) | 6.52 (39 days) |
| log10 MTBF (s), lock point with 3 ps rms of jitter alone | 5.90 (9 days) |
| sa due for 10 years, from the same figures (ns after the reference edge) | 2.80 / 2.86 |

MTBF = 1 / (f_ref P(late)) with f_ref = 100 MHz and P(late) =
2 v_late rho(0), rho(0) the density at zero of the input at the sampling
instant: the slope times the lock point's phase spread. At lock the loop
holds one flop's crossing at the sampling instant (zero error lies on a
code boundary); its phase wanders by the loop's dither, taken as uniform
over half an LSB of 62.5 ps, and by jitter. Jitter alone (3 ps rms, about
the ring's share at slow) is the denser case, so the figure to meet is the
second: 10^5.90 s, 9 days, against at least 10 years. The last row is the
arithmetic of the table: t = 1509 ps + 43.6 ps ln(9.92 uV / v_10y). It is
not met: pending row sa_flop_tau, notes/sa_flop-mtbf-real-path.md.

Run: `signoff sim signoff/pll.toml blk_sa_flop --corner slow -j 1 --out
build/work/saf2_slow`, 2026-12-22 21:45 UTC; the deck printed the MTBF
section by 21:52 and was stopped at 22:00 in its older sections, which at
slow pass the 30 minutes that the sign-off gives a bench without a time of
its own (see the note). The run's ref_buf had the ramp's longer rppd
(42 um) in place of the larger MIM it has now; ck_sa's path is the same in
both.

Mismatch samples: by hand, a bisection deck on the balance point with
`mos_tt_mismatch` and `.option seed=1..24` (typ): mean -0.6 mV, sigma
6.4 mV. MTBF: 100 MHz reference, 1 GHz ring at 300 mV pp a side
(1.885 mV/ps), window from the fitted tau; "at lock" puts one flop's
crossing at its sampling instant with 3 ps rms of timing jitter.

Notes for the loop
- R12, R61: the logic takes sa 2.6 ns after the reference edge at slow
  (the flow's input delay, with 3.2 ns of logic before ck_upd; ck_upd
  comes 5.90 ns after the edge at slow, 5.73 ns with vdd 50 mV high); the
  MTBF above is for 2.6 ns.
- The sampling instant follows the tap common mode (~0.45 ps/mV at typ).
  The ring's taps sit at 1.35 V - Vbe, which moves ~0.3 V from -40 to 125 C:
  the SA instant then moves against the counter samples (C1..C3), which
  sec_delay times from ck_sec; the corrector margins must be checked with
  the real tap common mode at each corner.
- The ring's taps sit at 0.60 V at slow (125 C) at the crossing, where a
  1 mV input decides 1.16 ns after the flop's clock pin (1308 - 153 ps),
  against 0.98 ns with the ideal clock and 0.55 V taps of the first table.

Open: notes/sa_flop-slow-corner.md. Failures met and fixed:
notes/sa_flop-topology.md, notes/sa_flop-offset.md.
