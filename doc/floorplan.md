# Floorplan and routes between blocks (datasheet)

The IP's blocks as a chip team would place them before the ring is drawn,
and every route between them with its length. The routes lie in no block's
cell, so `analog/pll_top.sp` carries each as an estimated capacitance
(subcircuits `pll_routes_taps` and `pll_routes`), and every deck built on
pll_top (tdc, loop, agree, the settling run) sees them; the taps bench
instances the same two subcircuits from pll_top's file, so the numbers have
one copy.

![floorplan](floorplan.png)

Drawn by `python3 doc/plots/floorplan.py` (matplotlib), which also checks
that pll_top.sp carries each net's drawn length and that each outline holds
its estimate; it exits 1 otherwise.

## Outlines

Each outline is the sum of the kit PCells' bounding boxes over the block's
devices, drawn by the kit's own PCell library (SG13_dev, one finger a device,
sized as the netlist sizes it; `doc/plots/floorplan_areas.py` in KLayout
writes `doc/plots/floorplan_areas.txt`), times a fill factor for wiring,
guard rings and wells: 2.0 for the HBT, MIM and resistor blocks, 2.5 for the
small CMOS blocks, where wiring dominates, 1.6 for the DAC's regular array.
The logic has no layout yet: 949 flops (the clock-tree count of the tdc
bench) of the kit's scan flop with set and reset (16.8 x 3.78 um), as much
again of gates, at 70 % utilisation, until the flow's area_um2 replaces it.

| block | devices | PCell sum (um2) | fill | outline (um) |
|---|---|---|---|---|
| ring_core | 285 | 8074 | 2.0 | 328 x 50 (8 stages at 36 um, 40 um strip) |
| sa_flop (x8) | 27 each | 123 each | 2.5 | 30 x 12 each, at the stage pitch |
| cml_div2 (x2) | 36 | 1051 | 2.0 | 44 x 48 |
| counter group: cml2cmos x2, tspc_count, cnt_sampler x3 | 13, 70, 65 | 180, 122, 95 | 2.5 | 44 x 44 |
| sec_delay | 52 | 168 | 2.5 | 28 x 16 |
| ref_buf | 48 | 565 | 2.5 | 44 x 32 |
| cml_latch | 20 | 750 | 2.0 | 36 x 42 |
| cml_buf | 35 | 733 | 2.0 | 36 x 42 |
| bias | 74 | 7046 | 2.0 | 120 x 118 |
| fine_dac | 5726 | 37135 | 1.6 | 240 x 248 |
| pll_ctrl | - | - | - | 410 x 420 (172,000 um2 estimated) |

The IP is about 660 x 690 um (0.46 mm2), two thirds of it the logic and the DAC.

## Placement

- The ring lies in one row, its stages interleaved (s0 s7 s1 s6 s2 s5 s3 s4
  from the left), so that every stage-to-stage wire spans one or two
  pitches and the crossing back to stage 0 is no longer than the others.
- The SA flops sit under the ring at the stage pitch, flop j under stage j:
  each stage's phase pair drops straight into its flop. All 16 tap routes
  are one shape (4 um in the ring, the 8 um gap, 6 um into the flop, a 6 um
  jog to the flop's input pair), so they match without meanders.
- The first divider sits above stage 0 and the latch above stage 6; their
  tap pairs rise into them in the same shape as the phase taps, so all 20
  tap routes are 24 um. The dummy taps of the other stages copy a divider
  input through its coupling capacitor (ring_core's own dummies).
- ref_buf sits under the middle of the flop row and feeds ck_sa through an
  H-tree in the channel under the flops: every flop is 142 um from ref_buf.
  ck_sec runs 142 um to sec_delay, so it reaches the corrector's delays when
  ck_sa reaches the flops.
- The counter (converters, the three upper bits and the three samplers) is
  one group at the ring's left end, beside the dividers, so the five bits
  are one length (25 um) to the samplers; sec_delay sits under it, 24 um
  from the samplers.
- fine_dac and bias sit at the ring's right end, where its strip holds the
  control inputs (ifine's cascode, pfine, vref) and the band pins; vbn runs
  from the bias along the ring's top to the latch, buffer and dividers.
- The logic sits under the analog core, next to the DAC's code pins.

## Routes

Every route is Metal3 (or Metal4, whose figure is lower), 0.4 um wide, with
grounded shields on both sides at 0.42 um where it passes the ring or a
clock: 0.094 fF/um to the substrate from the kit's tech LEF
(`libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`: Metal3 area 1.20e-5 pF/um2,
edge 4.48e-5 pF/um) and 2 x 0.042 fF/um to the shields (parallel plates of
the kit's ITF, `libs.tech/parasitics/itf/sg13g2_typ.itf`: Metal3 0.49 um
thick in oxide of er 4.1): 0.18 fF/um. OpenROAD-flow-scripts' platform for
the kit uses 0.183 fF/um for Metal3 from its correlation with extracted
designs. Wire resistance (Metal3 0.103 ohm/sq in the LEF, 0.26 ohm/um at
0.4 um) is left out: 6 ohm on a tap route, 37 ohm on a ck_sa path, 50 ohm
on b1.

| nets | from, to | length (um) | C each (fF) |
|---|---|---|---|
| ph0..ph15 | ring taps to the SA flops' pairs | 24 | 4.3 |
| ckp, ckn | stage 0 to the first divider | 24 | 4.3 |
| lp, ln | stage 6 to the latch | 24 | 4.3 |
| ck_sa | ref_buf's H-tree to 8 flop clocks (142 um a path) | 518 | 93.2 |
| ck_sec | ref_buf to sec_delay | 142 | 25.6 |
| ck_upd | ref_buf to the logic's clock root | 20 | 3.6 |
| s1, s2, s3 | sec_delay to the samplers | 24 | 4.3 |
| b0p, b0n | first divider to the second and to converter 0 | 60 | 10.8 |
| b1p, b1n | second divider to converter 1 and to the latch | 192 | 34.6 |
| q0..q4 | converters and upper bits to the samplers | 25 | 4.5 |
| c1_0..c3_4, ck_watch | samplers and q3 to the logic | 90 | 16.2 |
| sa0..sa7 | SA flops to the logic | 70 | 12.6 |
| fl_p, fl_n | latch to cml_buf | 20 | 3.6 |
| fsp, fsn | cml_buf to the IP's edge | 90 | 16.2 |
| vbn | bias to the ring's strip, latch, buffer, dividers | 470 | 84.6 |
| iref | bias to fine_dac | 20 | 3.6 |
| ifine, pfine | fine_dac to the ring's strip | 24 | 4.3 |
| band0..band2 | logic to the ring's strip | 90 | 16.2 |
| i0..i11, p0..p6 | logic to fine_dac | 40 | 7.2 |

The ring's own wires (15 fF an output, 5 fF a tap, 30 fF on vctl and vref)
stay in `analog/ring_core.sp` until the ring is drawn; its extraction then
replaces them, and these routes stay in pll_top.sp.

## Figures with the routes

Runs of 2026-12-22 on the schematic (the ring's in-cell wire estimates
kept), each `signoff sim signoff/pll.toml BENCH --corner CORNER -j J --out
build/work/routes/NAME` from this tree:

| bench, corner | run (NAME, time) | with the routes | before the routes |
|---|---|---|---|
| taps, typ, 30 samples | taps_typ, 21:35-21:42 (-j 2) | phase_step 12.26 % (sample 17), fall slew 1.525-1.718 V/ns, rise 1.357-1.526 V/ns | 12.2 % (clean-clone run R9) |
| taps, slow, 30 samples | taps_slow, 22:27-22:43 (-j 1) | phase_step 16.32 % (sample 17), fall slew 1.054-1.177 V/ns, rise 0.990-1.092 V/ns | 16.4 % (taps runs of 2026-12-22 00:02-00:15) |
| taps, fast, 30 samples | taps_fast, 22:35-22:56 (-j 1) | 27 of 30 samples ran (three lost their operating point on KLU, notes/routes-taps-fast-op.md): phase_step 9.40 % at most | 9.5 % (taps runs of 2026-12-22 00:02-00:15) |
| tdc, slow | tdc_slow, 21:42-21:58 | code_errors 0, sec_margin -44.86 ps | 31.0 ps (tdc_slow_bare, 22:00-22:18: this tree, every route at zero) |
| tdc, fast | tdc_fast, 21:42-22:11 | code_errors 0, sec_margin 33.05 ps | 41.4 ps (R9) |
| tdc, typ | tdc_typ, 22:19-22:33 | code_errors 0, sec_margin 39.87 ps | 79.1 ps (R9) |

The four margins at slow with the routes (T_D - D_A, D_B - max(T_G, T_DC),
T_DC + P/2 - 2 D_B, P/2 - T_DC - T_G at P = 1/1.2 GHz): 243.3 / -19.8 /
98.6 / -44.9 ps; at 1.26 GHz (the same less 19.8 ps for the last two) the
least is -64.7 ps, and T_DC + P/2 - 2 D_B there is 78.8 ps. ck_sa's H-tree
takes 44 ps off D_A and the counter's routes add 21-30 ps to T_D; the
corrector's buffer A and ref_buf's copy of the star on ck_sec were sized
with ck_sa unrouted (notes/routes-tdc-slow.md). At typ the margins are 118.8 / 39.9 / 132.6 /
156.6 ps, at fast 66.9 / 33.1 / 190.7 / 235.8 ps. The taps' tails stay at
0.7 unit (notes/routes-tap-tails.md).

Buffer A and ref_buf's star copy on ck_sec were then re-sized for the
routes (buffer A's pair 0.6/0.3 um into 2.6/1.3 um, the star copy at
67 fF, notes/sec_delay-routed-recentre.md); the corrector's margins on the
routed IP are on the sec_delay page.
