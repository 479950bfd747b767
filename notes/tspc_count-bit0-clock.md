# tspc_count: T_G over 170 ps at slow with bits 2-4 on bit 1

**What failed.** With bits 2-4 clocked on bit 1's falling edge, the tdc
bench at slow read T_G 187.5 ps (bits 172.7 ps, samplers 14.8 ps) against
the 170 ps that keeps the corrector's margins up to 1.26 GHz (the design
review's R32; tdc run slow1 of 2026-12-20 17:24-17:53).

**Cause.** Bit 1 comes from the second divider and its own converter, so
the three upper bits started one divider delay after bit 0 and then added
their flop's clock-to-output.

**Fix.** Bits 2-4 count on bit 0's falling edge, the edge on which bit 1
changes, and are enabled by bit 1 taken on bit 0's rising edge half a
bit-0 period earlier (a fourth flop of the same kind); their next-state
muxes select on the enable (bit 2), enable and bit 2 (bit 3), enable, bit 2
and bit 3 (bit 4). The flops stay the clocked-CMOS ones (the architecture's
stated deviation from TSPC). Bit 0's converter now drives the counter's
clock, so bit 0 changes up to 15 ps after bit 1 at slow, and the tdc
bench's T_D and T_G now start at the first of the five bits to change.

**Run.** `signoff sim signoff/pll.toml tdc --corner slow -j 1 --out
build/work/tdc/a_slow`, 2026-12-21 16:46-17:04, post re-run on the same
folder with the first-change rule: T_G 169.0 ps (bits 145.1, samplers
23.8), bit 2 73-84 ps after bit 0 at typ and 117-133 ps at slow. The
corrector's margins then missed at slow (-31.9 ps): bit 0's heavier load
moved T_D to 242-287 ps, so C1 sat too close after the SA instant. Buffer
A gained a pair of small inverters and each B a second cell load on its
middle node (sec_delay-slow-da.md). With those, the tdc bench gives T_G
157.0 / 63.0 ps and sec_margin 29.1 / 41.6 ps at slow / fast, 0 code
errors (`--out build/work/tdc/c_slow`, `c_fast`, 2026-12-21 17:26-17:54);
the margin at 1.26 GHz from the slow run's parts is 9.2 ps, under 15.
