# ring_core: range misses 1.2 GHz at the slow corner (open)

**What failed.** `signoff sim signoff/pll.toml blk_ring_core --corner slow`
(ss, wcs res/cap/hbt, 1.425 V, 125 C): bands cover 0.585 to 1.107 GHz, so
f_high misses the 1.2 GHz of row 1 (and the 1.32 GHz schematic target), and
the fine span falls to 28.0-29.6 %, under the 31 % that the fine-span rule
asks with the typ band step and drift. Typ covers 0.706 to 1.400 GHz. The
fast corner (ff, bcs, 1.575 V, -40 C) covers 0.864 to 1.748 GHz, so f_low
misses the 0.8 GHz of row 1 there.

**Cause.** The ring is an RC ring: its period follows rppd (wcs) times the
MIM and junction capacitance (wcs), plus slower HBTs and 125 C. Slow runs
21 % below typ over the whole plan; the band plan was sized at typ alone
(0.72-1.32 GHz with its margin), with no room for process spread. The
steering pair also loses gain hot (mobility), which shrinks the span.

**Fix (planned, not done).** Size the plan for the spread, not for typ: slow
runs 0.79x and fast 1.22-1.25x typ, so typ must reach about 1.67 GHz at band
7 and 0.59 GHz at band 0 to keep the 10 % margin (2.8:1 overall; 1.52 and
0.66 GHz, 2.3:1, for the bare 0.8-1.2 GHz); the present plan is 1.98:1. That needs a smaller fixed MIM (~64 -> ~30 fF), a larger band unit
(step ~13-15 %), and a fine span near 40 % with the steering linearised (a
degeneration resistor between split steering tails) so that local K stays
within +-5 % (fast already reads 11 % K change between 512-code windows).
The band step then grows to ~13 %, so the fine-span rule needs ~37 % at
every corner, which the present steering does not give hot (28 % at slow).
Alternatively the lead may trade the 10 % schematic margin, or the spread
could be narrowed (less of the delay in rppd x MIM).
