# blk_cml: the divider sweep's window was too short at fast

**What failed.** The first fast-corner run of blk_cml stopped with "the
measure tb found nothing": the 2.7 GHz point ran 6 ns and looked for the 9th
crossing of bit 0 after 3 ns, which needs 9 clock periods (3.3 ns).

**Cause.** A fixed stop time for a swept frequency; the typ and slow runs
passed only because their first crossing fell earlier.

**Fix.** Each sweep point runs to 3 ns + 12 clock periods. All three corners
then run clean (no error in run.log) with div2_fmax_ghz = 8.5.
