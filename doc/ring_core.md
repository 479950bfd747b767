# ring_core, bias and cml_div2 (datasheet)

The ring core is an eight-stage differential npn13G2 CML ring. Each stage
has a switching pair and a cross-coupled pair on the same rppd loads
(about 500 ohm); an NMOS steering pair shares 220 uA between the
cross-coupled pair and the switching pair's own 220 uA tail, so the stage
current is constant and the delay follows the cross-coupled share. A
small rppd sink on each latch tail draws current in proportion to vcc
against the tails' own supply pushing; that offset does not follow the
corners, and the ring misses the plan's 1.5 %/V of supply gain at typ and
slow (section Supply gain). vctl and vref are dividers at 0.75
of vcc, which keeps the steering node at 0.3 V or more at 1.425 V and
-40 C. The
fine_dac's current pulls the steering gate vctl below vref, which lowers
the cross-coupled share and raises the frequency. Three binary MIM band
capacitors (unit about 15 fF) hang on every output through NMOS switches, beside
a fixed 35 fF MIM a side kept as the extraction reserve. Each stage drives
four emitter-follower taps: the 16 phase taps, the counter pair (stage 0),
the latch pair (stage 6), and dummies loaded like a divider input. Sources:
`analog/ring_core.sp`, `analog/bias.sp`, `analog/cml_div2.sp`.

The bias has two constant-gm cores. The one with an rppd resistor gives the
fine_dac's iref, which rises with absolute temperature and so holds the
delay at a fixed code; the one with an rsil resistor gives the tail
reference vbn, flat over temperature, which holds the swing. At the slow
process and -40 C the bias cell starts later than the sequencer's 1 us
wait (T_BIAS), so the ring checks find no ring and power-up ends in the
ring error (err_ring) without lock. No bench of the project runs that
crossing: the bias benches run typ, slow at 125 C and fast at -40 C
(pending crossings).

## Ports

| port | ring_core | bias | cml_div2 |
|---|---|---|---|
| vcc, vss | 1.5 V rail, ground | same | same |
| vbn | unit-tail gate (in) | unit-tail gate (out), 100 uA at typ | in |
| iref | | 10 uA into fine_dac at typ, ptat | |
| en | | 1.2 V logic, 1 = on | |
| ifine, pfine | fine_dac sinks; f rises with the current | | |
| band0..2 | 1.2 V logic, 1 adds the band cap; logic band b drives 7 - b | | |
| ph0..ph15 | ph[k] stage k positive, ph[k+8] negative | | |
| ckp, ckn / lp, ln | counter pair (stage 0) / latch pair (stage 6) | | clock ckp, ckn |
| qp, qn | | | output, toggles on ckp rising |

## Figures

Schematic with estimated wire capacitance, on the real bias and fine_dac;
the reference (100 ps edges through about 100 ohm) into the real ref_buf,
whose ck_sa clocks the SA flops on the 16 taps; both dividers with their
cml2cmos on the counter pair, cml_latch and cml_buf (into 200 fF of MIM a
side) on the latch pair; code pins from the kit's standard-cell buffers;
five fine codes a band (0, 1024, 2048, 3072, 4095). The reference is held
low through the band and code sweep, the drift and the p runs, whose
half-period windows would read the SA flops' kick as a frequency error,
and runs in the supply and headroom runs. The supply and headroom runs
move the rail and the ring's .ic together, so each starts from its own
operating point. Command:
`signoff sim signoff/pll.toml osc --corner CORNER -j 1 --out build/work/osc/g_CORNER`,
runs of 2026-12-22 started 22:45:59 (last done 23:04:34), on the ring of commit ba4016f.
The tuning curves are in `doc/ring_core_tuning.png`
(`benches/blocks/ring_core_plot.py` on the same three logs).

| figure | typ | slow | fast | limit or budget |
|---|---|---|---|---|
| f_low_ghz, band 0 code 0 | 0.594 | 0.477 | 0.737 | <= 0.8 (<= 0.76 at fast before drawing) |
| f_high_ghz, band 7 code 4095 | 1.624 | 1.296 | 1.949 | >= 1.2 (>= 1.26 at slow before drawing) |
| overlap_pct, least inside 0.8-1.2 GHz | 54.7 | 51.3 | 50.5 | >= 5 |
| fine span, least band (%) | 31.28 | 33.09 | 26.14 |  |
| largest band step at code 2048 (%) | 14.86 | 14.31 | 14.81 |  |
| drift at code 2048, -40..125 C, worst band (%) | 4.09 | 5.32 | 3.28 |  |
| fine-span rule margin (%) | -0.76 | -0.86 | -4.22 | >= 0 |
| K_VDD at the N = 10 lock code, vcc +-50 mV (%/V) | -2.18 | -4.62 | +0.73 | <= 1.5 |
| band and I code of that reading | 4, 2264 | 6, 1955 | 2, 2422 |  |
| P unit over I code at the band nearest 1 GHz (I over 1024-3072) | 1.017 | 1.004 | 1.000 | 1 |
| K max/min over the 1024-code steps | 1.26 | 1.47 | 1.55 | <= 2 |
| swing at code 2048 (mV) | 281-302 | 250-254 | 326-376 | 250-400 |
| steering node at the corner, least (V) | 0.419 | 0.349 | 0.470 |  |
| steering node, 1.425 V, -40 C, least of codes 0 and 4095 and p = +-63 (V) | 0.319 | 0.309 | 0.322 | >= 0.3 |
| switching tail node at the same points, least (V) | 0.413 | 0.419 | 0.404 |  |
| Vbc, 1.425 V, 125 C (V) | 0.2728 | 0.2516 | 0.3003 | <= 0.3 |
| ring current (mA) | 7.46 | 6.35 | 9.25 | <= 10 |
| f rising over every code step | yes | yes | yes | yes |
| bench time (minutes, one thread, shared machine) | 12.0 | 12.5 | 18.6 | under 22.5 |

The headroom runs now start from an operating point at 1.425 V (the rail
and the ring's .ic moved together, where they read 0.295 V at fast before);
the hot Vbc at fast reads 0.3003 V there, 1.5-3.1 probe units after the
start. On the ring with the per-corner self-heating table the same
reading was 0.3004 V and a scratch deck of the same circuit read 0.2995 V
at 15-20 ns: the ring sits at 0.3 V at ff with no margin
(osc_swing_window, ring_core_swing_replica in the pending list). The
steering node is lowest at full code with p = +63 at every corner
(notes/ring_core-headroom-cold.md). The drift is cold-fast in the upper
bands, as a stronger latch sink made it in attempt 11 of the
supply-pushing note (notes/ring_core-kvdd.md), and the fine-span rule
misses at every corner by the margins above (notes/ring_core-recentre.md).

## Supply gain

K_VDD is read at the N = 10 lock code: the band nearest 1 GHz at code
2048, and the I code where that band runs at 1.000 GHz between the sweep's
own points in it; vcc 50 mV below and above the corner's own value, each
run from its own operating point (the rail and the ring's .ic moved
together), five periods after 15 ns with the reference running.

| K_VDD (%/V) | typ | slow | fast |
|---|---|---|---|
| osc bench, N = 10 lock code (runs above) | -2.18 | -4.62 | +0.73 |
| model bench's pushing decks, static, its lock code + 256 | not run | -4.61 (band 6, code 2151) | not run |
| the plan's budget | 1.5 | 1.5 | 1.5 |

At slow the model bench's own pushing decks (push_hi and push_lo of the
model run `PLL_LONE_CORES=2 signoff sim signoff/pll.toml model --corner
slow -j 1 --out build/work/model/f_slow`, 2026-12-22 22:24-22:42, copied
with this ring's self-heating rise and run again as they stand, 22:58-23:01;
read as the bench reads them, over the last 4 ns of each with
`model.fit.window_freq`) give -4.61 %/V: the two benches agree within
0.01 %/V at slow. That model run itself was on the per-corner self-heating
table (section Self-heating) and stopped at its noise deck. At typ and
fast the model was not run on this ring since the bench's change; the
model runs of 2026-12-21 22:03-22:59 read -1.67 and +1.68 %/V there, 0.51
and 0.95 %/V from this bench, where at slow they read -3.96 against
-4.61 now from the same ring; why is not looked into (the model bench's
decks were reworked since), and those corners were not run again.

The ring's pushing comes from its NMOS tails and steering pair, not from
the bipolar core: fed by ideal currents with no steering pair, the core
and its loads push +0.6 %/V at slow; with every stage node referred to
vcc (vctl and vref a fixed drop below the rail) and no latch sink, the
tails' drain-induced pushing is about 3.3 %/V and the steering pair and
vctl - vref about 1.4 %/V more (+5.3 %/V in all; scratch decks of the osc
circuit, notes/ring_core-supply-gain.md). Three designs of that kind
(the fixed drops, then a cascode on the switching tail, then cascodes on
both tails) read +5.3, +4.7 and +4.7 %/V at slow: the cascodes' sources sit
at 0.15 V, where the tails are at the edge of saturation, and the
steering node has only 0.33 V. The ring stays as drawn, with its
cancellation, since it holds every other row; the supply gain is pending.

## Self-heating

The HBTs carry their self-heating as a fixed rise (dtemp), since the kit's
thermal node gives NaN in these decks (notes/hbt-self-heating-newton.md):
1.7 K on the switching pair, 0.4 K on the cross-coupled pair and 1.0 K on
the taps at every corner, the typ values of an earlier ring. The osc bench
reads stage 3's mean HBT power at the N = 10 lock point (the mean of its
two supply runs) and prints it with its rise at the kit's thermal
resistance at Nx = 1 (3.26e3 x 4^0.9 = 11.35 kK/W; `hbt_*_uw`,
`hbt_*_rise_k`):

| stage 3 at the lock point (runs above) | typ | slow | fast |
|---|---|---|---|
| switching pair, mean power a device (uW) | 135 | 102 | 171 |
| its rise at that power (K); the netlist has 1.7 | 1.54 | 1.16 | 1.95 |
| cross-coupled pair (uW) | 39 | 27 | 56 |
| its rise at that power (K); the netlist has 0.4 | 0.45 | 0.31 | 0.64 |
| emitter-follower taps (uW) | 59 | 45 | 80 |
| their rise at that power (K); the netlist has 1.0 | 0.67 | 0.51 | 0.91 |

A table of these rises keyed on the corner's vcc was built and run (osc
runs `--out build/work/osc/f_CORNER`, 2026-12-22 22:10:41-22:28:02: K_VDD
-2.16 / -4.61 / +0.72 %/V, every other figure within a few tenths of a
percent of the runs above), but with it the model bench's noise deck at
slow found no operating point, where the typ rise lets it converge; the
netlist keeps the typ rise (notes/ring_core-selfheat-corner.md).

## Loop presets

The loop and agree benches take their presets from the model bench's fit
at the corner (band search and lock code as the logic sets them), not from
this sweep (notes/ci-time-shared-fit.md).

## Not met or not simulated

- Fine-span rule: margin -0.73 / -0.62 / -4.36 % at typ / slow / fast
  (osc runs above); the drift and the band step both grew with the
  re-centring.
- The swing spreads 1.19:1 over process at 125 C; the tail does not yet
  come from a replica of the load resistor.
- Supply gain: K_VDD -2.18 / -4.62 / +0.73 %/V at typ / slow /
  fast against 1.5 (section Supply gain).
- The HBTs' self-heating rise is the typ value at every corner (section Self-heating).
- Mismatch, noise and the drawn ring are not simulated here.
