# ring_core: range missed 1.2 GHz at slow and 0.8 GHz at fast

**What failed.** The first ring (`signoff sim signoff/pll.toml blk_ring_core`,
ideal bias) covered 0.706-1.400 GHz at typ, 0.585-1.107 GHz at slow and
0.864-1.748 GHz at fast: the slow corner missed 1.2 GHz and the fast corner
missed 0.8 GHz (the design review, R17).

**Cause.** The band plan was sized at typ (1.98:1 over all bands and codes)
with a 64 fF fixed MIM a side. The ring is an RC ring, so slow runs about
0.8x and fast about 1.22x typ over the whole plan; the review's budget asks
2.63:1 at typ, (1 + 7u/C_least) x (fine ratio), to keep both corners inside
with margin (R35).

**Fix.** The fixed MIM is the 35 fF extraction reserve (4.8 um square), the
band unit grew from 9 to 14 fF (3.1 um square, about 0.15 of the least node
capacitance) with its switches scaled to keep the same R x C, and the loads
went from 500 to about 580 ohm at 480 uA a stage (from 600 uA), which slows
the ring as a whole so that the top band lands near 1.6 GHz. A scratch run of
the ring alone on an ideal 100 uA tail at typ gave 0.571 GHz (band 0, code 0)
to 1.575 GHz (band 7, full code), 2.76:1, and 0.55-1.24 GHz at slow. The
osc bench's figures at the three corners are in the ring core's datasheet.
