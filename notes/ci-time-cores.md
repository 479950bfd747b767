# Sign-off run: more ngspice processes than cores, then benches waiting for cores

**What failed, first.** A sign-off run on a clean clone of 9b5cc55 with one
to three other processes on the machine ran 12-15 ngspice processes on 8
cores and failed: osc at slow passed its 45 minutes, 102 minutes in all,
571 CPU-minutes (the fourth round of the design review, R58). signoff's
pool (`signoff run -j`, the machine's cores by default) gives each bench
one slot; the model bench ran up to four decks at once in its slot, and
the agree and loop benches two.

**First fix.** `make signoff` ran `signoff run -j 6`, and a command bench's
further decks each took a core from a fixed pool of 8 - 6 = 2 (a lock on
one of two files in build/cores), so at most 8 ngspice processes ran.

**What failed, second.** A clean-clone run of 28d8d37 on an 8-core machine
ran 150 minutes and failed: the loop bench at typ passed its 45 minutes and
the agree bench at fast its 80, much of it waiting for one of the two pool
cores while other command benches held them; for the run's last hour two to
four ngspice processes ran on eight cores, since the slots that had ended
could not be used by the benches that were left (the fifth round of the
design review, R62).

**Cause.** A fixed pool of two serves every command bench at once while the
run is full, and stays at two when the run empties: the cores of ended runs
went unused, and a bench's wall time depended on the other benches.

**Fix.** `make signoff` runs `signoff run -j CORES` (the machine's cores),
one slot a bench. A command bench runs its first deck in its slot; a
further deck takes a core only when one is free: when the processes under
the nearest signoff process (its runs under way) and the extra decks of
its benches (locks on files in build/cores/PID) number fewer than its -j,
at three looks a second apart (not in the gap between two of signoff's
runs). Otherwise the deck waits for the bench's own slot. So a bench is
never slower than its decks one after another on one core, the machine
runs no more ngspice processes than cores, and when the run empties the
benches that are left take the free cores. The wait is for a lock, not a
limit by seconds: no figure depends on when a core frees. Run alone
(`signoff sim`, no pool named), a bench runs at most PLL_LONE_CORES decks
at once (4 unless set). Tests: tests/measure/test_cores.py.
