# ring_core bench: control vectors lost after each tran

**What failed.** The first `blk_ring_core` deck kept the band x code table
and loop counters in vectors made after an `op`; every `tran` makes a new
current plot, so from the second run on `codes[j]`, `fb[...]` and `b` were
"not available" and all figures after the first were blank (run log of the
first typ run).

**Cause.** `let` makes a vector in the current plot; analyses switch plots.

**Fix.** `setplot const` before the table is made, and every persistent
scalar declared there once; measures stay in the tran plot and are used
at once. Also: `{$&var}` (braces) to build names such as f_b{$&b}_c{$&cc};
`$var""p` does not work in ngspice 45.
