# Settling run fit: the tuning was taken at P = -64

**What failed.** The fit of the settling run's DCO (benches/settle) drove
the P pins with p6 high and p0-p5 low, meant as P = 0. pll_ctrl drives P in
two's complement and the fine DAC adds its 64 middle units on p6 low, so
that word is P = -64. The fit at typ put 1 GHz at I = 2894 in band 4,
outside the loop bench's first guess (2628), so the run stopped before any
simulation ("1.0000 GHz lies outside the fitted 0.9625-0.9993 GHz"), scratch
fit of 2026-12-20, 22:29-22:34.

**Cause.** The P word. With P = -64 the ring runs about 64 P units (65 I
codes at typ) slower than at P = 0, so the lock code came out about 65 codes
high. The ten-edge transistor run of the loop bench, which starts "in lock"
at that code, would have started 65 codes off, and the behavioural DCO read
the table as P = 0.

**Fix.** The fit's code sources take (I, P) pairs and write P in two's
complement, as pll_ctrl does. Run again (scratch fit, 22:49-22:54), 1 GHz
lies at I = 2827, next to the 2838 that the loop deck uses at typ. The fit
now also steps P to +63 at the lock guess and gives the P gain at the corner
(0.975 I codes a P code at typ, against the osc bench's 1.01), which
sets kp and ki and the behavioural DCO. A lock code up to 64 codes beyond the
fitted span is extrapolated on the end segment, and one further out is fitted
again about the extrapolated code.

**Then: the I-DAC's tail.** The first bench run with that fit (loop_settle,
typ, 22:57-23:02) gave 0.905 for the P gain, 7 % below the scratch fit 67
codes higher. Frequencies over 2 ns windows showed why: after the step of
2827 codes from the start the ring overshot to 1006 MHz and was still
falling at 999 MHz in the counted window, and after the 256-code step into
the P point it crept up by 0.5 MHz, a tenth of the 4 MHz P step. The fit now
holds the lock guess once unmeasured after the start, measures 256 codes
below and above, then the guess, and then the guess at P = +63, into which
only the P-DAC moves; each frequency is the least-squares slope of the
window's rising and falling crossings. At typ (loop_settle, 23:11-23:17)
the P segment is flat within 0.1 MHz, but the step from 3083 to 2827 into
the guess still dips to 830 MHz and creeps up by 0.15 MHz a nanosecond at
its end, so the P gain (1.052 against the osc bench's 1.01) carries a few
per cent of the I-DAC's tail.
