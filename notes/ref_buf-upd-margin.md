# ref_buf: ck_upd's ramp had no margin at slow, and none at 40 % duty

**What failed.** The first ck_upd stage charged an RC ramp while refin was
high and reset it when refin fell, so the Schmitt trigger had to trip within
the reference's high time. At slow (ss, 1.14 V, 125 C) the ramp passed the
trip level by 16 mV before refin fell (typ 113 mV, fast 232 mV;
`signoff sim signoff/pll.toml blk_ref_buf --corner slow`, upd_margin_mv),
and at a reference duty of 40 % refin falls at 4 ns, before ck_upd is due:
ck_upd would be lost.

**Cause.** A delay of ~4 ns (5 ns at slow) timed from an edge that may come
4 ns after the start leaves no room for the RC, threshold and corner spread.

**Fix.** The ramp now charges from vdd through the rppd all the time and is
emptied by a one-shot (a NOR of refin's complement and refin three slow
stages later, ~0.4 ns) on every rising edge of refin. It therefore has the
whole period at any duty, reaches ~0.85-0.9 vdd before the next reset, and
ck_upd falls a few hundred ps after the next reference edge instead of after
refin falls. The bench runs duties 40, 50 and 60 % and prints the ramp's
excess over the Schmitt's upper trip, the ramp's floor during the reset, the
one-shot's height over vdd/2 and the count of periods without exactly one
ck_upd edge (benches/blocks/ref_buf.sp).
