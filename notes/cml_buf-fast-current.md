# cml_buf: 3.34 mA at fast, over its 3 mA

**What failed.** With the real bias cell, the buffer drew 2.25 / 2.65 /
3.34 mA at slow / typ / fast (`signoff sim signoff/pll.toml blk_cml --corner
CORNER -j 1 --out build/work/taps/cml_CORNER...`, i_buf_ma), against 3 mA.
The first cut's figures (2.77 / 2.71 / 2.86 mA) came from an ideal 100 uA
bias.

**Cause.** The buffer's 23 tail units follow vbn, and the bias cell now
gives its unit tail about a quarter more current at fast than at typ.

**Fix (not yet run).** 20 units instead of 23: 2.89 mA at fast in an
operating point of the same deck (scratch deck build/work/taps/s9/op20.sp).
The output swing falls with the current (about 220 mV a side at fast,
about 180 mV at slow) while the output RC stays, but the edge at slow was
already 59.1 ps against 60 ps, so the change needs the bench at every
corner before it is taken.
