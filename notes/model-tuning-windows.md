# Model decks: tuning points read in short windows were off by up to 4 %

**What failed.** The first tuning deck stepped the I code through six
codes a band in one transient, 3 ns to settle and 3 ns to read the
frequency from the counter tap pair (`signoff sim signoff/pll.toml model
--corner typ -j 1 --out build/work/model/typ2`, 2026-12-20, 11:06-11:23).
Band 0 (0.58 GHz) left one crossing in a window and the fit stopped. Read
again with both crossing directions, the same points moved by up to 4 %
between a window 1.5 ns earlier and the last one (band 4, code 1792:
0.8947 against 0.9323 GHz), enough to spoil K from codes 512 apart.

**Cause.** Two effects. The I-DAC's output settles in about 4 ns after a
step of a thousand codes, with a slower tail of several ns after some
512-code steps that cross a unary segment (the control node still moved
30 mV, 5.8 ns after 154 -> 666). And with the reference running, every
reference edge clocks the eight SA flops, whose kickback on the taps steps
the ring's phase; single cycles read 0.5-0.7 % apart, so a window that
holds a reference edge reads a different frequency from one that does not.

**Fix.** The tuning and kick decks hold the reference low (the SA flops
still load the taps, unclocked); the supply deck gives one reference pulse
early in a segment and reads the frequency after it. A point waits 6 ns
after an I step and 2 ns after a band step, and the frequency is read over
2.5 ns from all 16 tap crossings (8 taps, both directions), so that even
the slowest band gives whole periods. Every band is read at codes 1792 and
2304 first; the outer codes (10 and 90 % of the span, +-256) follow only
in the bands that N = 8, 10 and 12 use. The bench prints the largest
change of the period inside a window as tune_drift_max_pct. The phase
step of the kickback itself is periodic at the reference rate and is left
to the loop bench's reference spur.
