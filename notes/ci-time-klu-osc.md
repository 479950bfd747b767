# osc bench: KLU loses operating points at 125 C

**What failed.** With `option klu` before each transient, the osc bench at
fast lost its hot drift run: "Transient op failed, timestep too small" at
125 C after dynamic gmin, true gmin and source stepping failed
(`signoff sim signoff/pll.toml osc --corner fast -j 1 --out
build/work/osc/fast_klu`, 2026-12-22 06:57-07:13). Every other figure of that
run equalled the Sparse run's to six digits.

**Cause.** On KLU the kit's PSP noise nodes (#NOI) read singular in every
operating point, and gmin stepping then fails in some states. Operating
points only, 40 ps transients after each of the deck's operating points
(hand copies opk_slow, opk_typ of 07:17-07:27): on KLU the p run at +63 at
slow failed, and the supply run at -50 mV at typ came through only by the
transient op. A 1 pS shunt on every node (`rshunt=1e12`) saved the fast drift
run (fast run `fast_kr`, 07:28-07:45, every figure within 0.52 % of Sparse,
k_ratio_max the largest move), but at slow the sweep and the p run at +63
still failed (`slow_kr`, 07:30-07:38).

**Fix.** The deck stays on Sparse; its control block ends with `rusage all`.

**KLU pair** (fast, the deck as signoff generated it in `fast_old`, with its
start-up file; a copy cut to the probe and the sweep's first eight windows,
hand runs s_sparse5 and s_klu5, 06:48-06:53, build/work/osc/hand):

| | Sparse | KLU |
|---|---|---|
| total elapsed | 188.0 s | 148.0 s |
| total analysis (sweep part) | 124.1 s | 93.2 s |
| transient analysis | 110.6 s | 83.9 s |
| time points | 2982 | 2982 |
| f_b0..7_c0 (GHz) | 0.736913 ... 1.54102 | equal to six digits |

Device evaluation is 85 % of the transient on either solver, so KLU saves
about a quarter of the transient at best.

**Time at fast, CPU of the ngspice process, `--out build/work/osc/RUN`
(-j 1, PLL_LONE_CORES=1, 2026-12-22):** Sparse, 5 ps (`fast_old`,
06:46-07:06): 1198 s, 20.0 minutes, under the bench's half of 22.5;
KLU 5 ps (`fast_klu`, drift run lost): 985 s; KLU 10 ps (`fast_klu10`, drift
run lost): 856 s, but the p gain read 2.9 % low (59.3 against 61.1 kHz) and
K_VDD 0.19 against 0.30 %/V, so the cold corner keeps 5 ps; KLU with shunts
(`fast_kr`): 1031 s.

**Still open.** No run of the deck's final text (Sparse with `rusage all`,
which simulates as `fast_old`) was completed; typ and slow were not rerun.
Every transient of the deck feeds a printed figure (probe: tp; sweep:
frequencies, swing, Vbc, steering, ring current, divider; drift; supply;
p; five headroom runs), so none was cut.
