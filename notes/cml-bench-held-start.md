# blk_cml: the dividers miscounted after a held start

**What failed.** The block bench now runs the latch and the buffer on the
real ring's taps (real bias and fine_dac, the SA flops on the taps, the
counter's dividers and converters). Its first run at slow measured bit 1
changing every 1.1 ns instead of every 2.5 ns, and the latch output
following bit 1 (latch delay 606 ps, a bit-1 change 594 ps into the open
half) (`signoff sim signoff/pll.toml blk_cml --corner slow -j 1 --out
build/work/taps/cml_slow1`). The waveforms (scratch deck
build/work/taps/s7/w.sp) showed bit 0 toggling at irregular times up to
24 ns and the latch's clock gates 83 mV off balance.

**Cause.** The ring's start kick was held through the operating point (the
fix of notes/taps-operating-point.md), so every stage sat at one side when
the coupling capacitors of the dividers' and the latch's clock inputs
charged. After the kick was released, those inputs carried a DC offset that
decays with their RC of about 9 ns. Without the held kick the operating
point failed at slow (run build/work/taps/cml_slow2).

**Fix.** The kick stays held, and nothing is measured before 36 ns (four
RC). The bench prints b1_periods, the period of bit 1 in ring periods,
which must read 4 when the dividers count right: 4.007 at slow (run
build/work/taps/cml_slow3). The latch's margins at 0.8 and 1.2 GHz are taken
from bit 1's measured delay and the tap's place in the period (stage 6), not
from runs at those frequencies.
