# routes: the taps' fall with the routed load; the tails stay at 0.7 unit

**What failed.** With the floorplan's tap routes (24 um, 4.3 fF on each of
ph0..ph15, ckp/ckn and lp/ln, `analog/pll_top.sp`), the taps' least 20-80 %
fall slew at the SA flops' inputs dropped by 2.7-3.7 %, where the design
review's R63 asks the tap tails to be sized for the routed load. Nominal
taps decks (no mismatch, `--samples 0`), least fall / rise slew of the 16
taps in V/ns and step_error_pct:

| corner | unrouted | routed, 0.7 unit | routed, 0.9 unit |
|---|---|---|---|
| typ | 1.668 / 1.449, 0.366 % | 1.621 / 1.443, 0.491 % | |
| slow | 1.148 / 1.045, 0.267 % | 1.117 / 1.043, 0.346 % | 1.154 / 1.052, 0.344 % |
| fast | 2.472 / 2.017, 0.435 % | 2.380 / 2.012, 0.592 % | |

Runs (`signoff sim signoff/pll.toml taps --corner C --samples 0 -j 1 --out
build/work/routes/NAME`, 2026-12-22): unrouted base_typ0, base_slow0
(21:22-21:24, taps.sp before the routes), base_fast0 (21:34-21:35, the
route subcircuits with cw=0); routed r1_typ0, r1_slow0 (21:27), r1_fast0
(21:33-21:34); 0.9 unit t9_slow0 (21:28, XMtap and XMtan at w=9u, a scratch
edit not kept).

**Cause.** The tail discharges the emitter's load on a falling edge, so
the route's 4.3 fF slows it; but the fall is set mostly by the stage
output's own edge, which the emitter follows: 29 % more tail current
(0.9 unit) raised the fall at slow by only 3.3 %. The rise, which the tail
does not set, moved by under 0.4 %.

**Fix.** The tails stay at 0.7 unit. At every corner the routed fall is
still 7-18 % faster than the rise, so a flop's differential input crosses at
the slope of its rising side, which the routes leave alone; phase_step moves
by 0.08-0.16 % of a step in the nominal decks. Restoring the fall at slow
would take about 0.87 unit, 0.27 mA more at typ and about 0.33 mA at fast,
where the ring draws 9.25 mA of its 10 (doc/ring_core.md). The 30-sample
figure at typ is in doc/floorplan.md.
