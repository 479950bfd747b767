# sa_flop: single-stack StrongARM too slow at the tap common mode

**What failed.** The first cut was the planned PMOS-input StrongARM (tail,
input pair, cross-coupled PMOS in series with the pair, cross-coupled NMOS,
four resets) with a NOR SR latch. At typ, with taps at 0.55 V: clk -> q
~0.9 ns for 1 mV at first sizing; after sizing (input pair 10u, latch NMOS
8u), tau 31 ps (fit, 10 uV..10 mV), clk -> q 0.62 ns at 1 mV, and an
effective sampling instant 120-140 ps after the clock that moved by 46 ps
between tap common modes 0.45 and 0.65 V, and 14 ps between rising and
falling inputs (aperture).

**Cause.** The taps sit at 0.4-0.7 V, so the PMOS input pair has only
0.5-0.75 V of |Vgs| on a 1.2 V rail (lv PMOS |Vt| ~0.45 V): moderate
inversion, ~10 uA/um. In a StrongARM the latch PMOS take their current
through that pair, so both the integration and the regeneration run on it.

**Fix.** A double-tail comparator: the PMOS pair only integrates onto dip/din;
a separate cross-coupled latch regenerates on the full rail
(analog/sa_flop.sp). Typ after the change: tau 29 ps (still above the 25 ps budget,
see notes/sa_flop-slow-corner.md), aperture (spread over direction and
swing) 0.8 ps, clk -> q 0.67 ns at 1 mV. The common-mode dependence of the sampling
instant remains (see the datasheet): it is common to all eight flops.

**Run.** `signoff sim signoff/pll.toml blk_sa_flop --corner typ` on each
version (StrongARM sizes kept in the designer's scratch: tail 10u, inputs
10u/0.13u, latch PMOS 4u, latch NMOS 8u, resets 0.3u).
