# logic bench: the locked phase sweep never moved the phase it meant to

**What failed.** The design review (R56) found that the 10^4-period sweep
of the reference phase at each N showed the reference watch a single
phase of the ring's counter: a planted watch that samples the reference
level passed at some N.

**Cause.** In lock the ring's phase at each reference edge is pinned to
R, which advances by exactly 16 N an edge; stepping the reference's
period moves the ring with it, so the reference's phase against the
counter's bits stays where the entry put it (R := Phi_u).

**Fix.** The phase is set at entry: the lock is entered from 16 counter
starts a sixteenth of a q4 period apart, each followed by 600 locked
periods with the reference period wandering. The case checks that the
phases seen cover the q4 period with no gap over an eighth of it. The
holdover latency case sets its phases the same way.
