# Agree bench at slow: 30 % from the tuning table's gap at the lock code

**What failed.** The sign-off run on 5b18314 printed step_error_pct = 30 at
slow (the row allows 20); the rehearsal on 504fb46 had printed 20 there
with the same benches. Run again alone (`signoff sim signoff/pll.toml agree
--corner slow -j 1 --out build/work/s3/agree_slow`, 2026-12-20,
22:27-22:46) it gave 30 once more. After the step the transistor loop
brought e down by 2 half-LSBs every edge (21, 19, 17, ... 7, 3), the model
by about 1.4 (21, 19, 19, 17, 15, 13, 11, 11, ...): the ring ran about
0.14 % faster at the preset code than the model thought.

**Cause.** Two.
1. The model's tuning table held, in the N = 10 band at slow, points at
   codes 154, 666, 1792, 2304, 3430 and 3942; the lock code (2540) lies
   1126 codes between two of them, where local K is not even monotonic at
   slow. The interpolated frequency there was 0.14 % below the supply
   deck's settled reading at that very code (997.33 against 998.72 MHz),
   and the preset, the start's frequency error and K all came from it.
2. The comparison was not repeatable: the fit's decks started from the
   operating point of whichever earlier deck had ended last, so two runs
   of one commit could read their tuning points from different histories.

**Fix.** The supply deck already reads the ring, settled, at the lock
code and 256 codes above it; those two points now join the tuning table
before the presets, K and the gains are taken (the bench prints the
table's error there as lock_code_table_error_pct: -0.19 % in the run
below). The decks' leads are fixed for each batch: converged operating
points of earlier batches, nearest band and code first, never the order
in which decks ended; a deck's time step is fixed when its batch starts.

**Result.** `signoff sim signoff/pll.toml agree --corner slow -j 1 --out
build/work/s3/agree_slow2` (22:46-23:03): preset 2550 (was 2583), kp 129,
transistor e 21, 21, 19, 19, 15, 13, 11, 9, 7 against the model's within
one quantum: step_error_pct = 10.
