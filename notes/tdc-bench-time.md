# tdc bench: 52 minutes at fast

**What failed.** The tdc bench took 30 / 25 / 52 minutes at typ / slow /
fast in sign-off rehearsal R3 (one thread each, eight jobs on eight cores,
2026-12-21 01:15-02:07), whose sign-off run took 88 minutes against the
specification's 60.

**Where the time goes.** `rusage all` after each trim step, in copies of
R3's generated decks run to the end of the trim (34 ns;
build/work/tdc/prof_typ and prof_fast, 2026-12-21 04:33-04:40):

| | typ | fast |
|---|---|---|
| wall, 0-34 ns | 250 s | 413 s |
| operating point | 1,177 iterations | 3,093 (dynamic gmin stepping, ~47 s) |
| timepoints (rejected) | 3,556 (54) | 3,950 (292) |
| transient iterations | 14,915 | 24,325 |
| iterations a timepoint | 4.2 | 6.2 |
| load time per iteration | 12.3 ms | 12.6 ms |

Device evaluation is 86 % of the analysis time, factor 9 %, solve 2 %. R3's
own waves hold 27,185 accepted points at typ and 28,957 at fast: the step
count differs by 6.5 %, the Newton iterations a point by 1.5 times. The
cold HBTs take more iterations a point, which no option tried here changed.
The rejected points come from the A devices (the decoder's d_cosim and its
bridges): ngspice then lowers trtol from 7 to 1 ("Reducing trtol to 1 for
xspice 'A' devices"), and over the walk only 62 % of the steps at fast (80 %
at typ) reach the 10 ps maximum.

**Tried**, the first 12 and 20 ns of the fast deck (build/work/tdc/var_*,
04:37-04:48), each against the unchanged deck:
- `set xtrtol=7` (the analog part keeps trtol 7): 8 rejected points to
  12 ns against 133; 13,448 iterations to 20 ns against 14,921 (-10 %).
- `.option klu` with it: the operating point fails, no timepoint, as in the
  loop deck (the note on the loop deck's speed).
- `.option abstol=1e-10 vntol=1e-5` with xtrtol: 13,241 iterations to
  20 ns (-1.5 % against xtrtol alone). Run beside xtrtol alone at the same
  load (var_tolabs2 and var_xtr7b, 06:10-06:14): 229 against 239 s, 11.8
  against 11.9 ms of load time an iteration; not worth a changed answer.
- `.option reltol=2e-3` with xtrtol: more iterations to 12 ns (8,971 against
  8,459); dropped.

Whole runs (`signoff sim signoff/pll.toml tdc --corner C -j 1 --out
build/work/tdc/RUN`, seven to ten jobs on the machine):
- Reference edge every 2 periods + 1.75/64 (high 0.6 of it), with xtrtol
  and the saved nodes (B_fast, 04:48-05:09, 20.9 minutes): code_errors 0,
  but sec_margin 30.33 ps against 38.35, smp_window 18.75 ps against 13.04,
  d_a 1.7 ps later: half the counter samples near each data edge give
  another window. Not kept.
- xtrtol and the saved nodes (A_fast 04:48-05:25, 36.8 minutes; A_typ
  05:09-05:36, 26.9 minutes): 13 % fewer accepted points in the walk at fast
  (21,808 against 25,091), 96 % of its steps at 10 ps. code_errors 0 and
  T_D, T_G's bits and the SA instant within 0.75 ps, but the trim read
  1.6407 GHz for 1.64044 at fast and set code 2873 for 2877, and the
  margins built on the samplers' aperture moved by up to 5 ps
  (margin_td_da 50.5 for 54.09 ps, margin_p_tdc_tg 254.2 for 249.3 ps at
  fast; margin_tdc_db 128.2 for 131.3 ps at typ, with the same code). The
  aperture is the midpoint between the latest data edge still taken and the
  earliest missed, over 12-14 ps: a walk that moves by a few ps moves it by
  several; at fast each sampler's bounds from the two runs overlap. Not kept, since
  the margins do not repeat to 1 ps.
- Only the 28 node voltages that the deck and its post read are saved, of
  5,810 unknowns (S_fast 05:26-06:09, 43.3 minutes; S_typ 05:37-06:06, 29.1
  minutes; S_slow 06:15-06:43, 27.7 minutes): post.log and tdc.log
  byte-equal to R3's at all three corners; the
  run holds about 110 MB in the trim, where it held 219 MB at 20 ns and
  grew by some 5 MB a simulated ns.

**Fix.** The deck saves 28 node voltages instead of all 5,810 unknowns (the
run's memory stays near 110 MB, where it grew past 1 GB), and sets
`xtrtol=7`: the analog steps take the same truncation-error control as
every other bench, while the decoder's bridges and d_cosim read levels that
have settled long before refin falls. In the runs above this took fast from
43.3 to 36.8 minutes. T_D, the counter bits' part of T_G and the SA instant
moved by at most 0.75 ps. The margins built on the samplers' aperture moved
by 2-5 ps: sec_margin 40.2 against 38.4 ps at fast and 57.3 against 56.9 at
typ. The aperture is the midpoint of a 12-14 ps gap between the latest data
edge still taken and the earliest missed, and each sampler's bounds from
both runs overlap, so these moves lie within the walk's own resolution.
code_errors stayed 0. The slow corner with xtrtol was not run before the
sign-off run.

**In rehearsal R5** (clean clone of cb1ba67, 2026-12-21 07:22-08:25) the
slow corner, first run with xtrtol, read sec_margin 59.6 ps against 46.4 in
R4 (without it). T_D, T_G's bits and the SA instant moved by at most 0.3
ps; the sampler window read 5.0 ps against 11.0, the aperture -67.5 against
-76.0 ps, and with them T_G 177.8 against 183.7 and T_DC at most 179.3
against 186.6, so that P/2 - T_DC - T_G rose by 13 ps. These figures come
from the taken/missed bounds of the walk, 12-14 ps apart, as at fast. The
least margin over the corners stays at fast (40.2 ps).
