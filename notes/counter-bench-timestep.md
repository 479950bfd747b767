# blk_counter bench: "timestep too small" at 18.44 ns

**What failed.** The first full bench run stopped at 18.44 ns with "Timestep
too small ... trouble with node vdrv#branch". Every measure after that point
failed.

**Cause.** The periods of the pulse sources were rounded inconsistently: q0
had period 1.6667n with a 0.803n width, and q1 had 3.333n. After about ten
periods the breakpoints of two sources landed a few attoseconds apart.

**Fix.** Give the periods exact halves: 1.66667n with width 0.80333n, and
3.33333n with width 1.63667n. The same 32 ns run then completed. Later decks
also keep every pulse's edges, width and period consistent.
