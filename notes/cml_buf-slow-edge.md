# cml_buf: first cut over its current and edge budgets

**What failed.** The first buffer (0.7 mA pre-driver on ~400 ohm, 2.2 mA
Nx=2 output pair on ~110 ohm) drew 3.04 mA with a 61.4 ps 10-90 % rise into
200 fF at typ (budget 3 mA, 60 ps), and a resized cut still took 64 ps at
slow (`signoff sim signoff/pll.toml blk_cml --corner typ`; scratch
/tmp/cml/bufexp.sh at slow).

**Cause.** At slow the rppd loads are ~10 % higher (wcs), and the Nx=2
output pair adds collector capacitance to the 200 fF. The tail units each
carry ~104 uA rather than 100 uA, so 29 units were over 3 mA.

**Fix.** Pre-driver 0.4 mA (4 units) on ~700 ohm, output pair Nx=1 at
2.3 mA (23 units) on ~100 ohm: 10-90 % 48.1 / 57.8 / 42.1 ps, current
2.77 / 2.71 / 2.86 mA, swing 233 / 252 / 219 mV a side (typ / slow / fast,
buf_tr_ps, i_buf_ma, fs_swing_mv).
