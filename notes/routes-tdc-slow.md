# routes: the corrector's margins at slow fail with the routes

**What failed.** With the floorplan's routes in pll_top.sp, the tdc bench
at slow gives sec_margin -44.86 ps against 15 (`signoff sim
signoff/pll.toml tdc --corner slow -j 1 --out build/work/routes/tdc_slow`,
2026-12-22 21:42-21:58); code_errors stays 0. The same deck with every
route at zero (both route instances at cw=0, a scratch edit not kept;
`--out build/work/routes/tdc_slow_bare`, 22:00-22:18) gives 31.0 ps, the
figure of the clean-clone run R9, so the routes alone move it. Parts at slow
(bare, then routed), ps:

| part | bare | routed |
|---|---|---|
| SA decision after ck_sa's crossing | 251 | 270 |
| T_D (stage-0 crossing to the first bit) | 241.5-286.6 | 271.7-307.7 |
| T_G (bits 144.4 / 143.4, sampler window 19.6 / 32.4) | 164.0 | 175.8 |
| D_A | 66.6-72.5 | 21.9-28.5 |
| D_B | 271.6-280.1 | 265.9-291.3 |
| T_DC | 169.0-220.0 | 243.3-285.7 |
| T_D - D_A | 169.0 | 243.3 |
| D_B - max(T_G, T_DC) | 51.6 | -19.8 |
| T_DC + P/2 - 2 D_B | 31.0 | 98.6 |
| P/2 - T_DC - T_G | 32.6 | -44.9 |
| least margin at 1.26 GHz | 11.2 | -64.7 |

At fast the routed deck holds 33.05 ps (`--out build/work/routes/tdc_fast`,
21:42-22:11; R9 41.4).

**Cause.** T_DC grows by 66-74 ps: D_A falls by 44 ps and T_D rises by
21-30 ps. D_A falls because ck_sa now carries its H-tree (518 um, 93 fF),
which the SA flops' clock inverters see as a slower edge (the decision comes
19 ps later after ck_sa's crossing), while ck_sec carried its copy of the
star's load inside ref_buf before (the dummy's 105 fF and eight clock
inverters) and gains only its own 142 um (25.6 fF): the corrector's buffer A
was sized with an unloaded ck_sa. T_D rises with the counter's own routes
(b0 60 um on the first divider's 430 ohm outputs, b1 192 um, the bits'
25 um). The split, from the same deck with only ck_sa's and ck_sec's
routes at zero (`--out build/work/routes/tdc_slow_noclk`, 22:13-22:27,
scratch edit not kept): T_D 271.8-307.6 ps and D_A 70.1-76.5 ps, so the
counter's and taps' routes give the whole rise of T_D and the clock routes
the whole fall of D_A, the SA decision's 19 ps and most of the sampler
window's growth (16.8 to 32.4 ps); sec_margin 18.99 ps there (P/2 - T_DC -
T_G), -0.85 ps at 1.26 GHz.

**Fix (not in the routes' files).** The corrector's delays are the
sec_delay block's and ref_buf's. With these parts, D_A at 94-100 ps at slow
(about 72 ps more) would bring T_DC to 172-214 ps and the four margins at
1.2 GHz to about 172 / 52 / 27 / 27 ps. ref_buf's copy of the star on
ck_sec (Cw_dm, 105 fF for about 700 um) would also drop to about 60 fF, so
that ck_sec's load (with its own 25.6 fF and sec_delay's input) equals
ck_sa's routed 93 fF and the two track over corners; buffer A is then sized
for that D_A. At 1.26 GHz the two last margins share P - 2 D_B - T_G -
(T_DC's spread) = 14 ps with the routes (24 ps bare), so that figure waits
for a shorter T_G or D_B (pending counter_t_g_slow). The routes stay as
estimated: taking them out would hide the failure, not fix it. sec_margin
stays in signoff/pending (pll:spec:sec_margin) until the corrector is
re-centred on the routed IP.
