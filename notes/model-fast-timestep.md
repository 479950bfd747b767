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

**Cause, found later.** See the note on the HBT thermal node ("Counter front
end: 'timestep too small' is a NaN from the HBT thermal node"). The CML
blocks now hold their self-heating as a fixed rise; the ring's HBTs need the
same. With both (the ring's in a copy of the generated netlist only), the
bench run by hand at fast on the generated netlist (`benches/model/run.py
model`, SIGNOFF_* set as signoff sets them, build/work/fast/model_fast_ring,
18:07-18:30) ran every deck at 10 ps (tune0 411 s, tune1 457 s, isf 511 s,
supply 554 s, tune2 296 s, tune3 322 s, noise 80 s): bw_mhz 4.236-4.359,
peaking_db 2.01, lock_us 7.6, jitter_ps 4.17, ripple_pp_ps 12.7.
