# logic: a register write right after reset was lost

**What failed.** With the reset released through two pclk flops (R54,
R57), the sequence cases that write N on the first pclk edge after rst_n
rises locked at N = 10 instead of the written N.

**Cause.** The register block stays in reset for two more pclk edges, so
the write fell into its reset.

**Fix.** The register port takes writes from the third pclk edge after
rst_n rises, and the loop acts from the third ck_upd edge (doc/interfaces.md).
The cases wait three pclk edges before the first write. The co-simulated
loop decks see their first closed-loop edge two reference edges later
than before; their wrapper logs from the logic's own released reset.
