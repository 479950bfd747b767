# Block design benches on KLU

The block benches under benches/blocks are design benches: no row reads
them and the sign-off run does not start them. Five of them ran their
transients on Sparse. Each was run at typ on both solvers, side by side
(`signoff sim signoff/pll.toml BENCH --corner typ`, PLL_LONE_CORES=1, KLU
from the work tree in build/work/klu_BENCH, Sparse from a worktree of
d615fcb in /tmp/wtb/build/work/sp_BENCH, 2026-12-22 from 18:50):

| bench | figures, KLU against Sparse | wall time | taken |
|---|---|---|---|
| blk_div2 (cml_div2.sp) | all 7 equal (div2_fmax_ghz 2.75) | 51 s | yes |
| blk_cml (cml.sp) | all 30 equal | 320 s against 354 s | yes |
| blk_bias (bias.sp) | 15 of 17 equal; settle_en_1pct_ns 601 against 661 ns and settle_en_0p1pct_ns 759 against 819 | 5 s | no |
| blk_counter (counter.sp) | all 59 of its logged figures equal | 612 s against 601 s | yes |
| blk_fine_dac (fine_dac.sp) | not run: a 4096-code sweep, over 30 minutes | | no |

Counter and cml were compared on every `name = value` line of their logs, div2 on its printed figures.

bias: the two enable-settling times differ by exactly 60 ns, 30 of the
deck's 2 ns maximum steps, which looks like the two solvers' time points
falling on different sides of the settling band; not looked into, so the
deck stays on Sparse. fine_dac stays on Sparse until it is run on both.
