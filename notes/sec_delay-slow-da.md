# sec_delay: C1 sampled before the SA flops at slow

**What failed.** With one A cell, the tdc bench (64 reference edges walked
over 1.3 ring periods at 1.2 GHz, every block in transistors) gave:

| figure | typ | slow |
|---|---|---|
| SA sampling instant after ck_sa (ps) | 138.2 | 217.2 |
| D_A (ps) | -0.1 to 5.0 | -48.1 to -41.2 |
| T_D (ps) | 145.0 to 161.2 | 222.0 to 236.5 |
| T_G: bits, sampler window, sum (ps) | 108.4, 29.8, 138.2 | 174.2, 58.0, 232.2 |
| D_B (ps) | 171.7 to 187.0 | 252.6 to 262.2 |
| least margin (ps) | 10.3 (D_B - max(T_G, T_DC)) | -100.1 (P/2 - T_DC - T_G) |
| code errors | 0 | 3 |

At slow the counter sampler C1 took the count 41-48 ps before the SA
flops took the phase, so T_DC grew to 285 ps. Half a turn after a crossing
C1 then still caught the previous carry (count 0 read for 4 and 8), and
the corrector, which takes C1 for a phase of half a turn or more, passed
the wrong count: three count errors.

**Cause.** The SA flops' sampling instant moves 1.57 times from typ to
slow, the A cell and the sampler's aperture about 1.48 times, and the
single A cell left no room for that difference. At typ D_A was near zero as
well, so T_DC (up to 161 ps) exceeded T_G and ate the D_B margin.

**Fix, and what it left.** A is two cells. At slow that removed the count
errors (0 of 64) but moved D_A by +186 ps, not the +136 ps that the block
bench's delay per cell suggested, to 138-145 ps. The least margin at slow
is now -6.0 ps (T_DC + P/2 - 2 D_B, with T_DC 77-100 ps and D_B 235-262 ps),
and D_B - max(T_G, T_DC) is 4.5 ps.

At slow no D_A gives 15 ps: D_B - T_G >= 15 needs D_B >= 246 ps, and
T_DC + P/2 - 2 D_B >= 15 then needs T_DC >= 90 ps on every edge, while
P/2 - T_DC - T_G >= 15 allows T_DC up to 171 ps. That leaves a window only
if D_B spreads by less than about 10 ps between B1 and B2 and across
edges; the measured spread is 26 ps. The margins need T_G down from
231 ps: the counter's bits spread over 174 ps and the samplers' window is
57 ps (budget 15).

**Runs.** One A cell: `signoff sim signoff/pll.toml tdc --corner typ -j 1
--out build/work/tdc/typ4` and `--corner slow ... --out
build/work/tdc/slow4`, 2026-12-20 11:55-12:30 UTC. Two A cells: `--corner
slow ... --out build/work/tdc/slow5`, 12:33-13:07 UTC.

**Later.** With the counter samplers' stage 1 re-balanced (window 14.8 ps
at slow, T_G 187.5 ps) their sampling instant moved later and A is one
cell again: D_A 49-55 ps at slow, least margin 43.2 ps (note on the
samplers' slow window).

**With bits 2-4 on bit 0 (this round).** Bit 0's converter now drives the
counter's clock, so T_D at slow grew to 241-287 ps (the tdc bench's first
change of bits 0-4) and C1 sat only 7-14 ps after the SA instant: T_DC
reached 280 ps and P/2 - T_DC - T_G fell to -31.9 ps at slow (run
`build/work/tdc/a_slow`, 16:46-17:04). A pair of minimum inverters ahead
of A (0.6/0.3 um into 1.2/0.6 um) and a second cell input on each B's
middle node gave D_A 127-134 ps and D_B 258-290 ps at slow, which swung the
miss to T_DC + P/2 - 2 D_B, -27.4 ps (`build/work/tdc/b_slow`, 17:07-17:25;
typ met at 45.4 ps). The pair is now 4/2 um into 2.5/1.3 um, fan-out about
0.6 a stage, for D_A about 70 ps at slow.
