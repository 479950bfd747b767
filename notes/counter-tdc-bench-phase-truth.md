# tdc bench: the code error at fast was the truth's phase

**What failed.** The sign-off rehearsal on a clean clone (tdc at fast,
2026-12-20 19:09-20:01 UTC) printed code_errors 1 at fast, with sec_margin
38.35 ps. The error was walk edge 36 (counted from 0), decoded at
159.874 ns, with the SA decision 95.75 ps after ck_sa, at 157.641 ns:
- SA flops: d0 high, d1 to d7 low, so phase code 0.
- Counter: 16 after the stage-0 crossing 70 ps before the decision (no
  miscount in the run). Samplers c1, c2, c3 = 15, 16, 16; with the phase
  under half a turn the corrector read c2 and c3, so Phi = 256.
- Truth: 257.32, the count and 1.32 LSB into the period, with the phase
  interpolated over the whole period (846.8 ps) between stage-0 crossings.
  That is 0.32 LSB past code 0, beyond the quarter LSB the script allows.

**Cause.** The truth, not the converter. Tap 1 crossed zero 0.7 ps after
the decision instant, 70.7 ps after the stage-0 crossing, against 52.9 ps
for an even sixteenth of that period. The ring's own phase at the decision
was 0.99 LSB, on the boundary between codes 0 and 1, so code 0 is right.

The SA flops kick the ring at their clock edges. Read from the tap
crossings of the 64 edges at fast, the crossings 75-100 ps after the
rising ck_sa edge are 16-19 ps late. The ring then stays 8-11 ps
behind, and the falling edge gives 6-7 ps back. The SA flops decide inside
that dent at fast (96 ps after the edge) and later at typ (140 ps) and slow
(212 ps). A phase interpolated over the whole period spreads the dent over
the period, so it runs up to 0.33 LSB ahead of the taps at the decision at
fast (0.18 LSB at typ, 0.11 LSB at slow). One edge that sat just past a
boundary therefore counted as an error. The SA decisions agree with the
taps' signs at one fixed instant (2 of 512 disagree at fast, none at typ
and slow), so the converter reads the ring as it is.

The kick comes from the SA flops' clocked input pairs. Scratch copies of
the fast deck (band 4, code 2877, 25 ns, the walk's reference from 14 ns)
show the same thing. With the flops clocked, the ring lags +9.1 to +9.5 ps
after each rising edge (15-21 ps at the crossing 75-105 ps after it) and
-7.3 to -7.6 ps at each falling edge. With the eight flops' clock pins on
vss, still on the taps in reset, the lag is under 0.3 ps.

**Fix.** benches/tdc_post.py reads the ring's phase at the decision from
the 16 tap crossings of its own period (boundary k is tap k mod 8 rising,
or falling for k of 8 and more), interpolated within the LSB that holds the
instant. A run fails when a tap crosses other than once in that period or
the crossings are out of order. The script prints phase_off_period_lsb
(the largest gap between the two readings) and decode_off_lsb (how far the
worst decoded Phi lies outside its exact code). Its test with a ring kicked
18 ps at the decision, on the deck's walk of 1.75 periods, gives 6 code
errors with the old reading and none with the new one.

**Runs.**

| run | corner | code_errors | decode_off_lsb | phase_off_period_lsb | sec_margin_ps |
|---|---|---|---|---|---|
| rehearsal, new script on its files | typ | 0 | -0.009 | 0.184 | 56.87 |
| rehearsal, new script on its files | slow | 0 | -0.001 | 0.106 | 46.40 |
| rehearsal, new script on its files | fast | 0 | 0.046 | 0.333 | 38.35 |
| `signoff sim signoff/pll.toml tdc --corner fast -j 1 --out build/work/tdc/fast1`, 2026-12-20 22:29-23:06 UTC | fast | 0 | 0.046 | 0.333 | 38.35 |
| `... --corner typ ... --out build/work/tdc/typ1`, 23:07-23:30 | typ | 0 | -0.009 | 0.184 | 56.87 |
| `... --corner slow ... --out build/work/tdc/slow1`, 23:30-23:55 | slow | 0 | -0.001 | 0.106 | 46.40 |

The fast1 run's decoder log is the rehearsal's, edge for edge.

**Still open.** The kick is a square phase step of about 7-9 ps at the
reference rate, which the loop (4 MHz) passes to the output. From the steps
alone that is a reference spur of about -34 to -37 dBc at a 50 % reference
duty, against the stretch row's -35 dBc. This is arithmetic on the steps
and was not simulated. The sa_flop datasheet gives the flop's tap kick (28 mV
common, 0.8 mV differential at typ through 200 ohm).
