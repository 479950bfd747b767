# tspc_count: three TSPC attempts slower than the clocked-CMOS flops at slow

**What failed.** The counter's bits 2-4 were to be TSPC flops, synchronous on
q1, with no output that crosses mid-rail unless the bit changes. Each
attempt below was the whole three-bit counter, with its next-state logic,
clocked by q1 at 300 MHz (ring at 1.2 GHz) through a 6u/3u inverter from a
30 ps ramp, each bit loaded by three counter samplers and 5 fF of route, at
the slow corner (ss, 1.14 V, 125 C). Times are from the clock's falling
50 % crossing to each bit's 50 % crossing, over the transitions 011 -> 100,
100 -> 101, 101 -> 110 and 111 -> 000. The glitch is the largest excursion
of a bit that holds its value.

| attempt | change | clk -> q (ps) | glitch (mV) |
|---|---|---|---|
| clocked-CMOS, first cut | for comparison, `blk_counter` at slow | 86-102 | - |
| 1 | negative-edge TSPC: stage 1 an n-latch, stage 2 pre-discharged and charged through a p stack, stage 3 falls through stage 2 and rises through a three-high p stack that includes d, so that a 0 that stays 0 cannot glitch; the flop stores not(d), so the output needs no inverter | 117-157 | 56 |
| 2 | stage 2 p stack 2u -> 4u, stage 3 n 2u -> 3u, p stack 3u -> 5u | 99-147 | 66 |
| 3 | stage 2 p stack 6u; the stack device gated by stage 2 cut to 3u, which halves stage 2's load | 100-123 | 138 |
| 4 | n-type TSPC on a local inverted clock, the output falling through a three-high n stack that includes d | 111-180 | 36 |

**Cause.** In every TSPC form one output edge waits for stage 2 to switch and
then drives the bit's load through a second stage, while the clocked-CMOS
slave moves each edge through one stacked stage. Making stage 2 faster
loads the clock: attempt 3 already puts about 30 um of gate on q1, twice
the first cut's, which slows the clock edge that every bit waits for.

**Effect on the corrector.** The counter's clock-to-output delay adds
straight into T_G (the window in which the five bits change). With the
clocked-CMOS flops the tdc bench already measures T_G = 232 ps at slow
(bits 174 ps, samplers 58 ps; run of 11:55-12:30 into build/work/tdc/slow4),
against the 170 ps that keeps the margins up to 1.26 GHz. The best TSPC
attempt would add about 21 ps to that.

**Fix.** The clocked-CMOS master-slave flops of the first cut stay, as the
stated deviation from the specification's TSPC bits. Their outputs do not
glitch (a slave that sees an unchanged master holds). q4 now also drives a
separate inverter for ref_watch, off the counted bit.

**Runs.** Scratch decks of the counter with the kit's slow models
(2026-12-20, 11:1x-11:3x UTC); the clocked-CMOS figures from
`signoff sim signoff/pll.toml blk_counter --corner slow` (same day, 11:01).
