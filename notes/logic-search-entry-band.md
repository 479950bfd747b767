# logic: the ring ran one period in a stale band when a search began

**What failed.** After a lost lock at band 3, the logic bench saw the
search drive band 7 for one reference period before it tried bands 2
to 4 (R4 asks for the current band and its neighbours only).

**Cause.** On entry to the search state the DAC mux already selected
band_search's band output, while band_search only loaded its first band
one edge later (its start is a registered pulse): for that edge the
output still held the last band of the previous search. gain_norm's codes
had the same one-edge lag on entry.

**Fix.** The sequencer selects band_search's and gain_norm's outputs only
while they are busy, and loads its own open-loop codes (the first band to
search, mid-scale, p = 0) on every entry to the search.
