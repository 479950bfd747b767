# cnt_sampler: 57 ps window at slow, and buffer A after the re-balance

**What failed.** In the tdc bench at slow (ss, 1.14 V, 125 C) the counter
samplers' setup + hold window was 57 ps against the architecture's 15, and
T_G 231 ps (bits 174 ps). Read from the samplers' own samples, a rising bit
had to reach mid-rail 100-140 ps before the tap's mid-rail crossing, a
falling bit only 80 ps before it: the TSPC flop, balanced on a sharp edge
at typ, split by polarity again on sec_delay's tap edge (80-100 ps 10-90 at
slow) with the counter's bits (100-175 ps 10-90 at slow).

**Cause.** Stage 1's weak long N (0.15u/0.4u) sets how fast a rising d
pulls x down, while a falling d lifts x through the strong P stack. At
typ a rising d was the later of the two by 10 ps, at slow the earlier by
30-60 ps: at ss and 125 C the long N is the weaker side by more, and the
slower the bit, the earlier it must arrive before the clock.

**Search.** Scratch deck: the real ref_buf and sec_delay, three samplers on
the taps, two bits from stacked stages like the counter's slave (90 and
130 ps 10-90 at slow), both bits stepped across s1 edge by edge in one
transient; the window is read as the tdc bench's post-processing reads it.

| sampler | window at slow (ps) | result |
|---|---|---|
| TSPC as it was (stage-1 N 0.15u/0.4u) | 44 | rising bits 20-45 ps earlier than falling |
| TSPC, stage-1 N 0.3u/0.2u | 49 | rising bits 40 ps later than falling |
| TSPC, stage-1 N 0.15u/0.2u | 17 (typ 15) | both polarities within 8 ps steps |
| StrongARM, n pair against vdd/2 from an rppd divider | - | no decision: at slow the reference side (0.57 V, about 0.1 V over threshold) had not discharged its node after 500 ps |
| transmission-gate master-slave, local clock buffer | 39 | rising bits 50 ps later; the open master doubles a bit's rise time (80 to 157 ps) |
| track-and-hold on d and vdd/2, then the StrongARM | - | as the StrongARM; the comparator's firing kicks the held node by 0.46 V |

**Fix.** Stage 1's N is 0.15u/0.2u. The samplers' sampling instant moved
later by about 25 ps at slow, and buffer A's two cells would have put D_A
near 180 ps at slow, where T_DC + P/2 - 2 D_B goes negative; A is one cell
again. B is unchanged: at slow D_B - T_G and T_DC + P/2 - 2 D_B are equal
(62.4 and 60.8 ps), the middle of the window that the margins leave;
at typ they are 66.0 and 129.7 ps.

**Runs (tdc bench).**

| attempt | change | corner | sec_margin_ps | t_g_ps | t_g_bits_ps | smp_window_ps | code_errors |
|---|---|---|---|---|---|---|---|
| before | TSPC N 0.15u/0.4u, A two cells (slow5) | slow | -6.0 | 230.9 | 174.0 | 56.8 | 0 |
| before | as above (typ5) | typ | 22.9 | 138.5 | 108.4 | 30.0 | 0 |
| 1 | TSPC N 0.15u/0.2u, A one cell | slow | 43.2 | 187.5 | 172.7 | 14.8 | 0 |
| 1 | as above | typ | 66.0 | 114.5 | 107.3 | 7.2 | 0 |

Attempt 1 at slow: D_A 49.1-54.7 ps, D_B 249.9-270.5 ps, T_DC 165.5-185.9 ps;
margins 165.5 / 62.4 / 60.8 / 43.2 ps (the least is P/2 - T_DC - T_G); at
1.26 GHz 23.4 ps. `signoff sim signoff/pll.toml tdc --corner slow -j 1
--out build/work/cnt/slow1`, 2026-12-20 17:24-17:53 UTC.

Attempt 1 at typ: D_A 52.7-56.6 ps, D_B 180.6-192.0 ps, T_DC 87.5-107.7 ps;
margins 87.5 / 66.0 / 129.7 / 194.4 ps; at 1.26 GHz 66.0 ps. `--corner typ
... --out build/work/cnt/typ1`, 17:54-18:22 UTC.

**Still open.** The fast corner: the tdc bench stops in the ring there, so
buffer A of one cell has no fast figures. At slow T_G (187.5 ps) is over
the architecture's 170 ps; the margins it protects hold at 1.26 GHz.
