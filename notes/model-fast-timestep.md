# Model decks: "timestep too small" at fast with a 10 ps step

**What failed.** At fast, the first tuning deck stopped at 4.7 ns with
"Timestep too small ... trouble with xpll.xring.xs0.xqsa" (`signoff sim
signoff/pll.toml model --corner fast -j 1 --out build/work/model/fast1`,
2026-12-20, 13:00-13:07). The same decks ran at typ and slow with a
10 ps maximum step.

**Cause.** Not found; it is the failure the loop and osc decks met where
the ring's counter tap pair drives the first divider (their notes), now at
a 10 ps step because the fast corner's edges are shorter.

**Fix.** A deck that stops this way runs again at a 7 ps maximum step
(its log stays as NAME.step_failed.log), and every later deck of the run
starts at 7 ps. This is not enough: in the run `fast2` (13:08-13:27)
the band 4-7 deck then ran (517 s), but the band 0-3 deck stopped again at
2.1 ns at 7 ps, on the same transistor, so the fast corner has no model
figures yet. Not tried yet: a shorter step still (5 ps, as the loop deck
found for its start), or the deck's start from a lead in another band.
