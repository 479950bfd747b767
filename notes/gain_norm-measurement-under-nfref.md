# gain_norm: the counter ran at up to 1.22 GHz while K was measured

**What failed.** At N = 12, gain_norm measured K at preset ± 256 codes, so
its upper pair ran the ring 256 codes above N f_ref: 1.222 GHz with the
slow corner's K of 87 kHz a code, and up to 1.26 GHz by the design
review's R32 estimate. The corrector's least margin at 1.26 GHz, from the
parts of the tdc run at slow (build/work/tdc/c_slow, 2026-12-21
17:26-17:44), is 9.2 ps (T_DC + P/2 - 2 D_B) against 15. A count error
there moves the measured K: dsi sums dphi over 32 periods, so a wrong
count inside the window telescopes away, but one at either end of a
window moves dsi by 16 LSB, which is 7 % of dsi = 228 at 87 kHz a code.

**Choice.** Three ways were open: widen the margin at 1.26 GHz in
sec_delay and the counter, show that count errors there move K by at most
3 %, or keep the measurement at or below 1.2 GHz. The first trades
against the other three margins at every corner and needs a tdc run at
each. The second rests on an error rate that a positive but short margin
does not bound once extraction and mismatch move the edges, and one end
error already exceeds 3 %. The third removes the operating point instead
of arguing about it, and the logic bench can show it exactly, so it was
taken.

**Fix.** Every I pair ends at or below the code that runs at N f_ref:

| pass | pair (codes) |
|---|---|
| first, band search counted mid-code at or under 256 N | 1536, 2048 |
| first, mid-code counted over 256 N | 0, 512 |
| each further pass | top 32 codes and a quarter of the last distance under the last preset |

Passes repeat until the preset lies within 224 codes above the pair's top
(or 256 under it), four at most. A preset past the code range fails only
after the last pass, so a K that bends across the band no longer gives a
false fail. The P pair stays at the preset ± 63, so the highest frequency
is N f_ref plus the P step. The model's K for kp and ki
(`loop.gain_norm_k`) follows the same pairs.

**Runs (logic bench).** The case gain_norm.measurement_under_n_fref at
N = 12 uses K 0.0139 LSB a code a period (87 kHz a code) and a P gain of
0.0141, K straight and bent by ±25 % across the band, and lock codes from
548 to 3948. `LOGIC_ONLY=gain_norm python3 tests/logic/run.py`,
2026-12-22 21:39 UTC, and the same case on a copy with the previous
gain_norm.sv, 21:40 UTC:

| logic | highest frequency during gain_norm | edges to done |
|---|---|---|
| before (pairs at 2048 ± 256, then preset ± 256) | 1.2056-1.2350 GHz for lock codes 2048-3948 (1.2222 GHz on the straight ring from mid-code up), up to 1.3641 GHz at code 548; no result with K bent up and lock code 3948 | 281-377 |
| after | 1.2050-1.2062 GHz (N f_ref, the 5.4 MHz P step and at most 0.6 MHz of preset error where K bends) | 281-569 |

The case fails on the previous logic (all 24 rings) and passes on the new.
The whole logic bench passes, 261 cases (`python3 tests/logic/run.py`,
21:56-21:58 UTC), `make lint` is clean, and the two planted bugs in
gain_norm are caught by the same cases as before (`python3
tests/logic/planted.py ki_rounded_down hop_scaling_removed`, 21:58-22:01
UTC).

**Margin.** The highest frequency is N f_ref plus the P step, at most
1.2137 GHz at the P-gain clamp (dsp 255, 198 kHz a unit), plus 0.1 % of
preset error, so the tdc bench now reads the corrector's margins at
1.215 GHz as well as at 1.2 GHz (sec_margin_at_1g215_ps). `PLL_LONE_CORES=1
signoff sim signoff/pll.toml tdc --corner slow -j 1 --out
build/work/tdc_slow_norm`, 2026-12-22 21:53-22:09 UTC, commit 3dfc8eb:
sec_margin_ps 31.0 (T_DC + P/2 - 2 D_B), sec_margin_at_1g215_ps 25.9,
T_G 164.0 ps (bits 144.4, samplers 19.6), code_errors 0. Against the
same margin at 1.26 GHz (9.2 ps in the run of 2026-12-21), every margin
at slow now holds 15 ps wherever gain_norm runs the counter. The tdc
bench was not re-run at typ and fast for this change.

**Cost.** Up to two more pairs: normalisation takes up to 569 edges
(5.7 us) against 377 before.
