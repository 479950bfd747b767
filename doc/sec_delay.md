# sec_delay and cnt_sampler: sampling-error corrector (datasheet)

The five-bit counter runs on the ring and is read asynchronously, so it is
sampled three times after each reference edge and the corrector's rule
picks one sample. `sec_delay` takes `ck_sec`, which follows `ck_sa` over
corners (the ref_buf page), and gives the three sampler clocks `s1`, `s2`
and `s3`. Each clocks one `cnt_sampler`, five TSPC flops on the count bits
`q0..q4`, giving C1, C2 and C3. The rule is in `pdc_decode`: a phase of
half a turn or more takes C1, otherwise C3 if C3 = C1 + 1, otherwise C2 if
C2 = C3, otherwise C1. Both blocks sit on the reference branch of the
1.2 V rail. Sources: `analog/sec_delay.sp`, `analog/cnt_sampler.sp`.

Buffer A is a weak inverter pair (0.6/0.3 um into 2.6/1.3 um) and one
delay cell, and each B buffer is two delay cells. The delay cell is a copy
of the counter flop's clock inverter and slave stage at 0.4 to 0.6 of its
widths, so that D_A and D_B scale with the counter's delays over corners.
Each output drives its sampler's five clocks through a two-inverter tap,
and a dummy input on the last node gives it the same next-cell load as the
others.

The sampler flop is a positive-edge TSPC flop with an output inverter and
a weak keeper that holds its output node while the clock is low. Its
first stage has a strong PMOS stack and a weak NMOS (0.15/0.2 um), so that
both data polarities settle on the tap's slow edge.

## Ports

| port | sec_delay | cnt_sampler |
|---|---|---|
| vdd, vss | reference branch of the 1.2 V rail | 1.2 V rail |
| in | `ck_sec` from ref_buf | |
| s1, s2, s3 | sampler clocks, rising D_A, D_A + D_B, D_A + 2 D_B after the SA decision | |
| clk | | `s1`, `s2` or `s3` |
| d0..d4 | | count bits `q0..q4` |
| q0..q4 | | C1, C2 or C3 to pll_ctrl, 1.2 V CMOS |

## Timing

The four margins are those of the specification, at P = 1/1.2 GHz, each
at the worst combination of its parts over the walk: T_D - D_A,
D_B - max(T_G, T_DC), T_DC + P/2 - 2 D_B and P/2 - T_DC - T_G, with
T_DC = T_D - D_A. The tdc bench reads every part from the transistors.

- D_A is the time from the SA flops' decision instant to the mid-rail
  crossing of `s1`, and D_B the time from `s1` to `s2` and from `s2` to
  `s3`.
- T_D and T_G are the counter's change as the samplers see it. A sampler
  takes a changed bit if the bit crosses mid-rail before the sampler's
  clock plus a boundary that depends on the bit's polarity. The bench reads
  each polarity's boundary from the samplers' own samples. T_D runs from
  the stage-0 crossing to the first clock instant at which a sampler may
  take a changed bit (the later end of each boundary's bracket), and T_G
  from there to the instant from which the samplers take every changed bit
  (the earlier end).
- The bench also prints the third sample's least distance to the next
  count change over the walk's edges under half a turn, moved to the half
  turn (`c3_to_next_count_ps`). It bounds T_DC + P/2 - 2 D_B from above.

The samplers' boundary also depends on the flop's last output. At slow, a
rising bit after a 1 is taken until about 59 ps before the clock, and
after a 0 only until about 91 ps before it, while a falling bit moves by
2 ps (a scratch deck of one flop, notes/sec_delay-third-sample-margin.md).
Most of the difference comes from the keeper, which holds the output node
against the third stage while the second stage is still deciding. The tdc bench
therefore spaces its reference edges five ring periods apart, so that each
sampler's last sample of bit 0 holds the other level. That is the harder
case for C3, which must miss a rising bit 0 after an even count, and for
C1, which must take a whole change at half a turn.

## Figures

Schematic with the routes between blocks estimated (doc/floorplan.md).
Bench `benches/tdc.sp`: the whole `pll_top` with the ring trimmed open-loop
to 1.2 GHz, the reference through about 100 ohm of kit resistor with
100 ps edges, 64 reference edges five ring periods apart walked over
1.75 ring periods. Run with `signoff sim signoff/pll.toml tdc --corner
CORNER -j 1 --out build/work/i27/b3_CORNER` on 2026-12-23 (13:56-14:11 at
slow and typ, 13:56-14:22 at fast).

| figure (ps) | typ | slow | fast |
|---|---|---|---|
| SA decision after ck_sa | 175.2 | 273.0 | 119.0 |
| rising bit taken before the clock, bracket | 51.2-21.8 | 82.2-65.0 | 12.5-7.5 |
| falling bit taken before the clock, bracket | 46.0-38.7 | 81.1-80.1 | 30.6-29.6 |
| T_D, bits (crossing to the first bit at mid-rail) | 172.4-202.9 | 270.5-304.4 | 115.7-150.4 |
| T_D, as the samplers see it | 195.3-237.8 | 342.1-374.4 | 124.4-176.5 |
| T_G, bits | 91.4 | 145.7 | 64.5 |
| T_G, as the samplers see it | 100.2 | 146.8 | 65.4 |
| D_A | 138.0-141.6 | 170.0-176.2 | 105.7-109.2 |
| D_B | 178.5-187.9 | 250.5-260.7 | 129.0-133.9 |
| T_DC | 53.7-99.8 | 165.9-204.4 | 15.2-70.8 |
| T_D - D_A | 53.7 | 165.9 | 15.2 |
| D_B - max(T_G, T_DC) | 78.4 | 46.1 | 58.1 |
| T_DC + P/2 - 2 D_B | 103.8 | 69.0 | 167.2 |
| P/2 - T_DC - T_G | 216.7 | 65.5 | 280.4 |
| sec_margin, the least of the four (at least 15) | 53.65 | 46.09 | 15.15 |
| the least at 1.26 GHz, gain_norm's highest ring frequency | 53.65 | 45.66 | 15.15 |
| third sample to the next count change, at half a turn | 112.9 | 85.3 | 172.5 |
| code errors over 64 edges | 0 | 0 | 0 |

At fast the least margin, T_D - D_A, is 0.15 ps over the limit. There C1
must miss the next change when the phase is just under a turn, and after
a 1 the samplers take a rising bit that crosses mid-rail until only about
7.5 ps before their clock. Shorter buffers A did not widen it in the bench, since the
bracket's late end moved with them (signoff/pending cnt_sampler_history).
At typ the rising bracket is wide (21.8 to 51.2 ps before the clock)
because the walk meets rising bits after both levels of the flop's last
output. The architecture's 15 ps for the samplers' setup and hold is
counted in T_G here, with both polarities and their brackets; the shift
with the last output is not within it.
