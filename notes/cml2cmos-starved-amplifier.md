# cml2cmos: a self-biased complementary amplifier starves at 1.2 V

**What failed.** The first converter was emitter followers into a
self-biased complementary differential amplifier (NMOS and PMOS pairs with
tails gated by the bias node, after Bazes), then two inverters. Chained after
the dividers at 1 GHz (pairs 4u and 8u), bit-0 crossing to q0 took 284 / 225 ps (rise / fall)
at typ and 297 / 387 ps at slow: 90 ps of rise-fall difference against a
10 ps budget (scratch deck /tmp/cml/c2c.sp at typ, slow, fast).

**Cause.** The amplifier stacks four thresholds (NMOS tail, NMOS pair, PMOS
pair, PMOS tail) across 1.14-1.26 V: it ran on ~45 uA, and its output slewed
rail to rail from deep saturation.

**Fix.** A tail-less PMOS pair (sources at vdd; the follower outputs at
~0.55 V give 0.65 V of Vsg) into an NMOS mirror, then an inverter held at its
trip point by a 3.2 k feedback resistor, then the output inverter. Bit 0
crossing to q0: 117.6 / 118.0 ps typ, 180.7 / 181.3 ps slow, 84.9 / 83.1 ps
fast (rise / fall); difference <= 1.8 ps (`signoff sim signoff/pll.toml
blk_cml --corner CORNER`, c2c_rise_ps, c2c_fall_ps, c2c_skew_ps). The plain
inverter in place of the feedback one was 25 % slower (161 / 246 / 118 ps).
