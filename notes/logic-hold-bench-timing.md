# logic bench: holdover timed from the wrong instant

**What failed.** The design review (R52) found the bench's stop-low
timing reading short of the true delay, so the listed holdover miss
understated it. The old case set ck_upd to the stop level at the start of
a period and subtracted a whole period from the time holdover rose; the
first missing edge comes UPD_PS (4 ns) into that period, and a stop high
raised ck_upd at the period's start, an extra early edge.

**Cause.** The stop was written against the period's start, not against
the reference edge that goes missing.

**Fix.** A stop is now the last edge itself: a normal pulse (stop low) or
a rising edge that stays high (stop high), and the delay is counted from
UPD_PS of the next period, the first missing edge, in 100 ps steps. The
return is placed a whole number of periods after the last edge plus a
chosen delay.
