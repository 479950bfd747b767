# sec_delay: the third sample's margin, counted per data polarity

**What failed.** The tdc bench took one aperture per sampler, the midpoint
between the latest data edge taken and the earliest missed over both
polarities, and added the width of that window to T_G alone. T_DC + P/2 -
2 D_B was then read from the first bit's raw crossing to that averaged
instant. A sampler deck at slow with the data from kit buffers took a
rising bit until 21.6 ps before its clock and a falling bit until 70.1 ps
before it, so after an even count just under half a turn, where only bit 0
rises at the next change and the rule takes C3 whenever C3 = C1 + 1, C3
came within 2-14 ps of taking the next count, against 15. The bench had
read 27.63 ps at slow.

**Cause.** Two parts.

- 2 D_B at slow (555-564 ps) was too long against T_DC + P/2. Each B
  buffer carried a second cell input on its middle node, about 25 ps of
  D_B at slow, taken when T_DC's window was wider.
- The samplers' capture boundary depends on the data's polarity and on
  the flop's last output. A scratch deck (one sampler flop at slow, its
  clock a copy of the tdc run's own `s3` edge, its data copies of the run's
  `q0` and `q2` edges, stepped 2 ps at a time, with a preset clock edge
  before each step that leaves the flop at the bit's old or new level; not
  kept) read the boundary as below. The keeper holds the output node
  against the third stage while the second stage is still deciding, so a
  rising bit after a 1 is taken about 32 ps later. The walk at four ring
  periods an edge left each sampler's last sample of bit 0 at the old
  level, the easy case for C3. The kit-buffer deck's -21.6 ps is the other
  level with sharp edges.

| flop (slow) | rising q0, last output old / new | falling q0, old / new | rising q2, new |
|---|---|---|---|
| as built (keeper 0.15/0.5 um) | -91 / -59 ps | -83 / -81 ps | -65 ps |
| keeper at l = 1.5 um | -89 / -69 ps | -81 / -79 ps | -73 ps |
| keeper gated off while the clock is high (local inverted clock) | -87 / -73 ps | -81 / -79 ps | -79 ps |
| no keeper | -87 / -77 ps | -79 / -77 ps | -83 ps |

**Fix.**

- tdc_post.py reads each polarity's boundary from the samplers' own
  samples and times each count change as the samplers see it, every bit
  on the boundary of its own polarity, and prints the third sample's
  distance to the next count change. The walk spaces its edges five ring
  periods apart, so each sampler's last sample of bit 0 holds the other
  level, which is the harder case for C3 and C1. On the design as it
  stood this bench reads 14.12 ps at slow (T_DC + P/2 - 2 D_B) and 14.81 ps
  at fast (T_D - D_A), both under 15 (run old5).
- The B buffers' middle loads are removed: D_B is 250-261 ps at slow, and
  T_DC + P/2 - 2 D_B there is 69.0 ps (run b3).
- The keeper stays. Without it the output node floats while the clock is
  low, up to 5 ns in the loop at 125 C, and the gated keeper still leaves
  14 ps.

**What is left.** At fast T_D - D_A reads 15.15 ps in b3, at the limit.
There C1 must miss a rising bit 0 after a 1, which the samplers take until
only a few ps before their clock. Three shorter buffers A were run (c1,
c2, d1 below). Each took 8-13 ps off D_A at fast, but the late end of the
rising bracket moved with it (-7.5, 0.0, +1.6 and +6.1 ps from the clock
in b3, c1, c2 and d1), so the margin read 15.04, 18.68 and 13.78 ps, while
at slow the two margins that a shorter A costs fell to 22-35 ps. b3's
buffer A stays. The samplers' shift with their last output is listed in
signoff/pending (cnt_sampler_history).

**Runs (tdc bench).** Each `signoff sim signoff/pll.toml tdc --corner
CORNER -j 1 --out build/work/i27/NAME_CORNER`, 2026-12-23 (old5, c2 and d2
from worktrees of the same tree with only buffer A or B changed, their
folders under the worktree's build/work). sec_margin in ps; code errors
were 0 in every run.

| run, time | buffer A's second inverter; B middle loads; reading, walk | typ | slow | fast |
|---|---|---|---|---|
| base, 12:55-13:16 | 2.6/1.3 um; full; old reading, four periods | 70.16 | 27.63 | 31.92 |
| base, the same waveforms | 2.6/1.3; full; per polarity, four periods | 70.75 | 19.19 | 33.32 |
| old5, 14:14-14:40 | 2.6/1.3; full; per polarity, five periods | 60.21 | 14.12 | 14.81 |
| b1, 13:24-13:45 | 2.6/1.3; none; per polarity, four periods | 69.48 | 38.45 | 37.52 |
| b3, 13:56-14:22 (kept) | 2.6/1.3; none; per polarity, five periods | 53.65 | 46.09 | 15.15 |
| c1, 14:23-14:50 | 2.0/1.0; none; per polarity, five periods | 53.99 | 35.21 | 15.04 |
| c2, 14:23-14:50 | 1.6/0.8; none; per polarity, five periods | not run | 22.33 | 18.68 |
| d1, 14:57-15:25 | 1.6/0.8; half (0.8/0.4 um); per polarity, five periods | 64.99 | 26.80 | 13.78 |
| d2, 14:57-15:24 | 1.6/0.8; full; per polarity, five periods | 72.55 | 34.96 | stopped: timestep too small at 169.6 ns (the fast stop of the note on the tdc deck at fast) |

In b3 the margins at slow are 165.9 / 46.1 / 69.0 / 65.5 ps and the least
at 1.26 GHz 45.66 ps (7.8 ps before, with the old reading).
