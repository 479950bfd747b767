# ref_buf: ck_upd ramp has little margin at the slow corner (open)

**What failed.** The first ck_upd stage never fired: the Schmitt trigger's
upper threshold was ~0.85 V (NMOS stack 0.5u against a 0.3u feedback NMOS)
and the RC ramp reached only 0.84 V before refin fell. After the Schmitt's
NMOS stack went to 2u and its feedback to 0.5u, ck_upd rises 4.00 ns after
refin at typ (3.13 ns fast, 4.97 ns slow), but at slow the ramp passes the
trip level by only 16 mV before refin falls and resets it (113 mV at typ).

**Cause.** The ramp is an RC charge reset by refin's falling edge, so it has
5 ns; the delay spread over corners (0.78 to 1.24 of typ: rppd, MIM and the
Schmitt threshold's process and temperature shift) pushes the slow delay
against that 5 ns.

**Fix (to do).** Reset the ramp with a short pulse after refin rises instead
of with refin's falling edge, so that it has the whole 10 ns period, and keep
the typ delay at 4 ns; or bring the typ delay to ~3.8 ns, which leaves the
fast corner at ~3.0 ns, the window's lower edge.

**Run.** `signoff sim signoff/pll.toml blk_ref_buf --corner slow`
(upd_margin_mv).
