# Block interfaces

The electrical contract between the blocks of the ADPLL, as the first cut
builds it. The architecture (block table and conventions) is the plan; this
page fixes what it leaves open: levels, polarities, currents and the unit
devices that the blocks share. A block that cannot meet a line here says so
in its header comment and in a note (notes/).

## Supplies and devices
- `vcc` = 1.5 V (HBT rail, `{vcc}` in decks), `vdd` = 1.2 V (CMOS rail,
  `{vdd}`), `vss` = 0 V. Every block file is a `.subckt` with the ports of
  the architecture's block table, in that order.
- Kit devices: `sg13_lv_nmos`, `sg13_lv_pmos`, `sg13_hv_nmos`,
  `sg13_hv_pmos` (d g s b; w, l, ng, m), `npn13G2` (c b e bn; Nx), `rppd`
  (1 2 bn; w, l, b), `cap_cmim` (PLUS MINUS; w, l).
- Low-voltage MOS are sized and biased to see at most 1.32 V across any two
  terminals, power-up and switch-off states included, except
  tspc_count's dynamic enable node (`e`, the output of its flop `Xfe`,
  with no keeper), which rises above vdd in operation when the gates it
  drives switch, so its devices see more than 1.32 V (pending
  tspc_count_lv_rating). No bench of the project scans the devices'
  terminal voltages. Where a node must swing further: `sg13_hv_*`, or an
  AC-coupled node with a DC path.
- Wire capacitance, until a block is drawn, is an explicit `C` element named
  `Cw*` with a comment giving the estimate (length and fF/um).

## Bias: `vbn`, `iref`
- `vbn` is the gate voltage of the long-channel NMOS tail unit. The unit
  tail is `sg13_lv_nmos w=10u l=1u` with source and bulk at `vss`; at `vbn`
  it sinks about 100 uA at typ with Vds between 0.25 V and 1.0 V (it still
  grows about 20 % per volt of Vds in this kit: blocks that need vcc
  rejection hold their tails' Vds). Blocks on `vcc` build their tails as
  `m` of these units (or scale w at l = 1u). `vbn` comes from a constant-gm
  core on an rsil resistor and is flat over temperature; the unit carries
  98.9 / 84.0 / 123.4 uA at typ / slow / fast (blk_bias).
- `iref` is a current sourced by `bias` into `fine_dac`'s `iref` pin:
  10 uA at typ, from a second constant-gm core on an rppd resistor, so it
  rises with temperature and holds the ring's delay; the pin sits between
  0.3 V and 0.9 V (0.82 V at slow).
- `en` (bias) is a 1.2 V logic input: 1 = on.

## Fine control: `ifine`, `pfine`
- `fine_dac` sinks current from the ring core's `ifine` and `pfine` pins
  (NMOS unit cells to `vss`). Unit current I_u = 100 nA (= iref/100).
- I-DAC: `ifine` sinks code·I_u, code = {i11..i0} in 0..4095 (i0 the LSB):
  0 to 409.5 uA. 6 unary MSBs (63 segments of 64 units) and 6 binary LSBs.
- P-DAC: p = {p6..p0} is two's complement (p6 the sign), -64..63; `pfine`
  sinks (p + 64)·I_u, 0 to 12.7 uA, the same unit cell as the I-DAC.
- The ring core holds `ifine` and `pfine` between 0.5 V and 1.25 V at every
  code, and its frequency rises monotonically with the current drawn from
  either pin; one unit from `pfine` moves it as one unit from `ifine` does.
- DAC logic inputs are 1.2 V CMOS levels; 1 = on.

## Ring core
- `ph[k]`, k = 0..7: emitter-follower tap of stage k's positive output;
  `ph[k+8]`: of its negative output. `ph[k]` crosses `ph[k+8]` upwards k/16
  of a period after `ph[0]` crosses `ph[8]` upwards. Tap common mode
  0.4-0.7 V, at least 250 mV peak-to-peak on each side.
- `ckp`/`ckn`: a separate EF tap pair on stage 0, same polarity as
  `ph0`/`ph8` (`ckp` rises as `ph0` does): the counter clock.
- `lp`/`ln`: a separate EF tap pair on the stage that the latch needs
  (named in ring_core's header).
- `band0..band2`: 1.2 V logic; bit k = 1 connects band capacitor k (weights
  1, 2, 4) on every stage output: more capacitors, lower frequency. The
  band index b of the logic (0 = slowest) drives `band = 7 - b`.

## Counter
- Count C = {q4 q3 q2 q1 q0} counts rising crossings of `ckp` over `ckn`.
- `cml_div2` #1, clocked by `ckp`/`ckn`, gives bit 0 (CML); `cml_div2` #2,
  clocked by bit 0, gives bit 1 (CML), toggling when bit 0 falls.
- `cml2cmos` turns bits 0 and 1 into 1.2 V CMOS `q0`, `q1`.
- `tspc_count` (ports `vdd vss clk en q2 q3 q4 q3o`): q2..q4 are a 3-bit
  synchronous binary count that advances on each falling edge of `clk`
  (= `q0`) while `en` (= `q1`, registered on the rising edge of `q0`) is
  high; `q3o` is a buffered copy of q3, brought out of `pll_top` as
  `ck_watch` for the logic's `ref_watch`, so that the counted bit carries
  only the samplers. The flops are clocked-CMOS
  master-slave, not TSPC: four TSPC attempts were slower at slow
  (notes/tspc_count-tspc-attempts.md); the block keeps its name. Its
  `clk` is about 16 um of gate; each count bit carries about 5 um of
  sampler gate plus a 5 fF route inside the block.
- `cnt_sampler` (x3, C1..C3): 5 positive-edge TSPC flops, clock `s1`,
  `s2`, `s3` from `sec_delay`; data `q0..q4`.

## Reference path and phase sampling
- `refin`: 1.2 V CMOS, 100 MHz. `ref_buf` gives `ck_sa` (to the 8 SA
  flops), `ck_sec` (to `sec_delay`), both rising with `refin`, and `ck_upd`,
  rising about 5.8 ns after `refin` rises at slow (the logic's clock; see
  the timing of the p path below).
- `sa_flop`: on the rising edge of `clk`, `q` = 1 if `inp` > `inn`, held
  until the next rising edge; `qb` its complement; 1.2 V CMOS outputs. Flop
  j has `inp` = `ph[j]`, `inn` = `ph[j+8]`, giving `sa[j]`.
- `sec_delay`: `s1` = `in` delayed by buffer A, `s2` = `s1` + D_B, `s3` =
  `s2` + D_B (rising edges). D_A, from the SA flops' decision instant to
  `s1`, and D_B are on the sec_delay page with the corrector's margins.
- CML levels: high = `vcc`, about 0.3 V a side; the sample clock `fs`
  about 0.23 V a side. The SA flop's clock input is about 12 fF; `ck_upd`
  rises 4.80 / 5.90 / 3.79 ns after `refin` at typ / slow / fast (the
  ref_buf page; 5.73 ns at slow with vdd 50 mV high) and stays high until
  0.3-0.6 ns after the next reference edge; the logic uses only its rising
  edge.

## Output
- `cml_latch` retimes CML bit 1 (from `cml_div2` #2) on `lp`/`ln`;
  `cml_buf` drives the 250 MHz sample clock `fs` into 200 fF a side.

## Logic (pll_ctrl)
Three clock domains meet in pll_ctrl: `ck_upd` (the loop), `pclk` (the
registers) and `ck_watch` (the reference watch).

| port | dir | width | meaning |
|---|---|---|---|
| `ck_upd` | in | 1 | loop clock, about 5.8 ns after each reference edge at slow; only its rising edge is used |
| `rst_n` | in | 1 | asynchronous reset, active low; released in each domain through two flops of that domain |
| `ck_watch` | in | 1 | counter bit 3, buffered (`q3`): the reference watch's clock |
| `sa` | in | 8 | SA flop outputs, valid 2.6 ns after the reference edge at slow (the flow's input delay) |
| `c1`, `c2`, `c3` | in | 5 each | counter samples of the corrector |
| `pclk`, `pwrite`, `paddr`, `pwdata` | in | 1, 1, 4, 16 | register port, sampled on the rising edge of `pclk` |
| `prdata` | out | 16 | read data, registered on `pclk` |
| `i`, `p`, `band` | out | 12, 7, 3 | DAC codes (`p` two's complement, `band` = 7 - band index), 1.2 V levels |
| `bias_en`, `locked`, `holdover` | out | 1 each | bias cell enable and status |

- Every output is known from the first nanosecond of reset. The loop acts
  from the third `ck_upd` edge after `rst_n` rises, and the registers take
  writes from the third `pclk` edge.
- Timing of the p path (the design review's R61). `sa[7:0]` and
  `c1..c3[4:0]` are valid 2.6 ns after the reference edge at slow: the SA
  flops decide most inputs within 1.2 ns, but one flop sits at its own
  crossing at every locked edge, and 2.6 ns is the time the sa_flop page
  gives them to resolve when it prints the p register's MTBF at slow. The
  counter samples are valid well before that. The logic then has 3.2 ns
  from `sa` and `c1..c3` to the p register on `ck_upd` at reference
  + 5.8 ns. The flow's constraints take these figures from here: at its
  slow corner `create_clock -period 10 [get_ports ck_upd]` and, against
  the `ck_upd` edge before the one that registers p,
  `set_input_delay -max 6.8` (10 - 5.8 + 2.6 ns) on `sa` and `c1..c3`,
  which leaves the 3.2 ns; `set_input_delay -min 4.2` (10 - 5.9 + 0.15 ns,
  `sa` changes no sooner than `ck_sa`, 0.15 ns after the reference edge
  at slow and 0.09 ns at fast, where the same sum is 6.3 ns). At fast
  `ck_upd` comes at 3.8 ns and the logic is faster in step.
- Only `p` and the `aligned` choice of its table depend on this edge's
  `sa` and `c1..c3`. The integral adds the error of edge k at edge k+1 from
  a registered flag of edge k, so nothing of its adder or accumulator is on
  the input path.
- Holdover is set asynchronously from the `ck_watch` domain when five
  samples of the reference's Gray count in a row are equal while locked:
  within 2.85 q4 periods of the first missing reference edge at every N,
  never on four missing edges in a row (six at N = 8 and 9). The raw
  flag selects the held I code (a snapshot taken every 8 edges, 8 to 15
  edges old) and p = 0 at the DAC inputs and does nothing else. Every
  `ck_upd` use of it goes through two `ck_upd` flops. The loop resumes,
  with R := Phi_u and I := the held code, after 16 good edges.
- Status words reach `pclk` by a four-phase handshake, so any `pclk`
  serves. The status bits (locked, holdover and the error bits) pass two
  `pclk` flops each.
- Band search and gain normalisation are clocked through the kit's clock
  gate (`sg13g2_slgcp_1`) only while they work, and the holdover snapshot
  one edge in 8. The holdover flag is the kit's scan flop with set and
  reset (`sg13g2_sdfbbp_1`, scan held off). In simulation both are
  behavioural models of the same function (`clock_gate`,
  `set_reset_flop`); synthesis (`SYNTHESIS` defined) places the cells.

## Registers (pll_ctrl, on pclk)
Sixteen 16-bit registers, `paddr` 4 bits, `prdata` registered on `pclk`.

| addr | name | access | contents |
|---|---|---|---|
| 0 | ctrl | rw | bit 0 enable, bit 1 manual, bit 2 gain override, bit 3 clear counts |
| 1 | n | rw | N, 8 to 12 |
| 2 | band | rw | manual band index |
| 3 | i | rw | manual I code |
| 4 | p | rw | manual P code |
| 5 | kp | rw | kp override (u5.4) |
| 6 | ki | rw | ki override (u5.4) |
| 8 | status | r | state[11:8], err_acq, err_band, err_ring, holdover, locked |
| 9 | k_meas | r | measured I gain count |
| 10 | p_meas | r | measured P gain count |
| 11 | codes | r | band and I code in use |
| 12 | kp_used | r | kp in use |
| 13 | ki_used | r | ki in use |
| 14 | events1 | r | holdover entries, bubble events |
| 15 | events2 | r | band hops, lock losses |
