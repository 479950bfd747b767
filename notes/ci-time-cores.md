# Sign-off run: more ngspice processes than cores

**What failed.** A sign-off run on a clean clone of 9b5cc55 with one to
three other processes on the machine ran 12-15 ngspice processes on 8
cores and failed: osc at slow passed its 45 minutes, 102 minutes in all,
571 CPU-minutes (the fourth round of the design review, R58). signoff's
pool (`signoff run -j`, the machine's cores by default) gives each bench
one slot; the model bench ran up to four decks at once in its slot, and
the agree and loop benches two.

**Cause.** The benches' own parallel decks were not counted against the
cores: eight slots plus the command benches' extra decks.

**Fix.** Slots and cores are counted together.

- `make signoff` runs `signoff run -j 6` (SIGNOFF_JOBS of CORES = 8): six
  benches at once, one slot each, one ngspice process in each slot.
- A command bench's further decks each take a core from a pool of
  CORES - SIGNOFF_JOBS = 2 (benches/cores.py): a lock on one of two files
  in build/cores, held while its deck runs. The first deck of a bench runs
  in its slot; a second waits until a pool core is free.
- So at most 6 + 2 = 8 ngspice processes run at once, whatever the
  benches' order. The plain-deck benches (osc, tdc, taps) run one process
  in their slot. The model bench asks for up to four decks at once (its
  mid-code stage) and three after it, the agree and loop benches four in
  their fit and then two (the transistor run beside the settling run):
  what the pool cannot give, they wait for.
- Run alone (`signoff sim`, no pool named), a bench runs at most four
  decks at once.
- The wait is a lock, not a limit by seconds: no figure depends on when a
  core frees.

The CPU of a run is unchanged by this; what moves is the wall time of the
command benches, which queue for pool cores rather than overload the
machine. Each bench's wall and CPU minutes are in the ci_time row of
signoff/pending until a clean-clone run records them.
