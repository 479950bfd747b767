# sec_delay: buffer A and the star's copy re-centred on the routed IP

**What failed.** With the routes between blocks in pll_top.sp the tdc
bench at slow gave sec_margin -44.86 ps against 15 (P/2 - T_DC - T_G),
with D_A 21.9-28.5 ps and T_DC 243.3-285.7 ps (the note on the routes and
the corrector's margins, run `build/work/routes/tdc_slow`). Buffer A had
been sized with ck_sa unrouted, and ref_buf's copy of the star on ck_sec
(Cw_dm 105 fF for about 700 um of star) no longer matched ck_sa's routed
load: ck_sa carries the floorplan's H-tree (518 um, 93 fF), ck_sec its own
142 um (25.6 fF) on top of the copy.

**Cause.** Two parts, read from a scratch deck at slow (ref_buf and
sec_delay from the block files, the eight SA flops and the three samplers
as loads, the floorplan's route capacitors on ck_sa, ck_sec and s1-s3; not
kept): ck_sec crossed 15.8 / 11.0 / 7.7 ps after ck_sa at slow / typ /
fast, over the architecture's 5 ps between the two, because its load was
the old star's copy plus its own route; and D_A had lost 44 ps to ck_sa's
tree (a later crossing of ck_sa and the SA decision 19 ps later after it),
while the counter's routes added 21-30 ps to T_D.

**Fix.** Cw_dm is 67 fF: ck_sa's 93 fF tree less ck_sec's 25.6 fF route
and sec_delay's input (about 1 fF now). The scratch deck then reads ck_sec
0.3 / 0.2 / 0.2 ps after ck_sa at slow / typ / fast, so the two track over
corners again; alone, that moves s1 21 ps earlier at slow. Buffer A's pair
is 0.6/0.3 um into 2.6/1.3 um (it was 4/2 um into 2.5/1.3 um): a weak
first stage at fan-out about 4.3, which in the scratch deck puts s1 70.4 /
47.7 / 33.8 ps later than before at slow / typ / fast, counting the star's
copy. At slow the two margins that D_A trades (T_DC + P/2 - 2 D_B and
P/2 - T_DC - T_G) were 98.6 and -44.9 ps, so D_A had to move about 72 ps
for both to sit at about 27 ps. Scratch candidates at slow, s1 against the
old design (the first four with Cw_dm at 60 fF): 0.6/0.3 into 1.2/0.6
+31.5 ps; 0.5/0.25 into 2.0/1.0 +61; 0.5/0.25 into 2.5/1.3 +78.4; 0.4/0.2
into 2.4/1.2 +85.1 (T_DC + P/2 - 2 D_B would fall under 15); 0.6/0.3 into
2.8/1.4 +75.8 with Cw_dm 67 fF. At typ and fast the least margin was
D_B - max(T_G, T_DC), which a later D_A only widens, so slow sets the
size; at fast the least margin is now T_D - D_A (31.9 ps), and a D_A 17 ps
later there would leave it at 15.

**Runs (tdc bench, all blocks in transistors, routes as estimated).**
`signoff sim signoff/pll.toml tdc --corner CORNER -j 1 --out
build/work/sec/g7_CORNER`, 2026-12-22, slow 23:11-23:26, typ 23:11-23:26,
fast 23:11-23:35 UTC.

| figure (ps) | slow | typ | fast |
|---|---|---|---|
| D_A | 97.2-104.4 | 96.2-101.2 | 79.4-83.0 |
| D_B | 263.8-287.5 | 196.4-210.5 | 142.0-150.0 |
| T_D | 271.5-308.7 | 171.3-203.6 | 114.9-149.6 |
| T_G (bits, sampler window) | 176.7 (143.7, 33.0) | 95.9 (90.6, 5.3) | 79.0 (64.3, 14.7) |
| T_DC | 167.1-211.5 | 70.2-107.4 | 31.9-70.1 |
| T_D - D_A | 167.1 | 70.2 | 31.9 |
| D_B - max(T_G, T_DC) | 52.3 | 89.0 | 63.0 |
| T_DC + P/2 - 2 D_B | 27.6 | 77.7 | 154.6 |
| P/2 - T_DC - T_G | 28.4 | 213.3 | 267.5 |
| sec_margin (least of the four) | 27.63 | 70.16 | 31.92 |
| least margin at 1.26 GHz | 7.8 | 57.8 | 31.9 |
| code_errors | 0 | 0 | 0 |

Before (routes, old A and star's copy, run build/work/routes/tdc_*):
sec_margin -44.86 / 39.87 / 33.05 ps at slow / typ / fast.

**Left open.** At 1.26 GHz at slow the two last margins share P - 2
D_B - T_G - (T_DC's spread) = 16.4 ps (7.8 and 8.6), so no D_A gives 15 ps
to both; that waits for a shorter T_G or D_B (counter_t_g_slow). ref_buf's
block bench still loads ck_sa with the pre-floorplan star (eight arms of
20 ohm and 15 fF) and ck_sec with 20 ohm and 15 fF, so with the new copy
it reads ck_sec less ck_sa -12.46 / -8.56 / -5.89 ps at slow / typ / fast
(`signoff sim signoff/pll.toml blk_ref_buf --corner CORNER -j 1 --out
build/work/sec/rb_CORNER`, 2026-12-22 23:27-23:30 for slow and typ,
23:30-23:33 for fast) against the 5 ps between the two; on the floorplan's
loads the scratch deck reads 0.2-0.3 ps, but no sign-off bench prints the
skew on the routed loads yet (ref_buf_star_copy).
