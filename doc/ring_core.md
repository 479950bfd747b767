# ring_core, bias and cml_div2 (datasheet)

The ring core is an eight-stage differential npn13G2 CML ring. Each stage
has a switching pair and a cross-coupled pair on the same rppd loads
(about 500 ohm); an NMOS steering pair shares 220 uA between the
cross-coupled pair and the switching pair's own 220 uA tail, so the stage
current is constant and the delay follows the cross-coupled share. A
small rppd sink on each latch tail draws current in proportion to vcc and
offsets the tails' own supply pushing. vctl and vref are dividers at 0.75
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
reference vbn, flat over temperature, which holds the swing.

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
and runs in the supply and headroom runs. Command:
`signoff sim signoff/pll.toml osc --corner CORNER -j 1 --out build/work/osc/d_CORNER`,
runs of 2026-12-21 started 16:26 (typ and slow done 16:45, fast 16:53).
The tuning curves are in `doc/ring_core_tuning.png`
(`benches/blocks/ring_core_plot.py` on the same three logs).

| figure | typ | slow | fast | limit or budget |
|---|---|---|---|---|
| f_low_ghz, band 0 code 0 | 0.594 | 0.477 | 0.737 | <= 0.8 (<= 0.76 at fast before drawing) |
| f_high_ghz, band 7 code 4095 | 1.624 | 1.296 | 1.946 | >= 1.2 (>= 1.26 at slow before drawing) |
| overlap_pct, least inside 0.8-1.2 GHz | 54.7 | 51.3 | 51.0 | >= 5 |
| fine span, least band (%) | 31.28 | 33.09 | 26.29 | |
| largest band step at code 2048 (%) | 14.86 | 14.31 | 15.06 | |
| drift at code 2048, -40..125 C, worst band (%) | 4.10 | 5.32 | 3.28 | |
| fine-span rule margin (%) | -0.77 | -0.86 | -4.33 | >= 0 |
| K_VDD, band nearest 1 GHz, vcc +-50 mV (%/V) | -0.27 | +0.18 | +0.30 | <= 1.5 |
| P unit over I code at that band (I over 1024-3072) | 1.017 | 1.004 | 0.999 | 1 |
| K max/min over the 1024-code steps | 1.26 | 1.47 | 1.54 | <= 2 |
| swing at code 2048 (mV) | 281-302 | 250-254 | 326-375 | 250-400 |
| steering node at the corner, least (V) | 0.419 | 0.349 | 0.470 | |
| steering node, 1.425 V, -40 C, least of codes 0 and 4095 and p = +-63 (V) | 0.321 | 0.309 | 0.326 | >= 0.3 |
| switching tail node at the same points, least (V) | 0.415 | 0.419 | 0.408 | |
| Vbc, 1.425 V, 125 C (V) | 0.270 | 0.252 | 0.295 | <= 0.3 |
| ring current (mA) | 7.46 | 6.35 | 9.25 | <= 10 |
| f rising over every code step | yes | yes | yes | yes |
| bench time (minutes, one thread, shared machine) | 18.8 | 19.3 | 27.2 | under 22.5 |

The steering node is lowest at full code with p = +63 at every corner
(notes/ring_core-headroom-cold.md). The drift is now cold-fast in the upper
bands, as a stronger latch sink made it in attempt 11 of the
supply-pushing note (notes/ring_core-kvdd.md), and the fine-span rule
misses at every corner by the margins above (notes/ring_core-recentre.md).

## Loop presets

The loop and agree benches take their presets from the model bench's fit
at the corner (band search and lock code as the logic sets them), not from
this sweep (notes/ci-time-shared-fit.md).

## Not met or not simulated

- Fine-span rule: margin -0.77 / -0.86 / -4.33 % at typ / slow / fast
  (osc runs above); the drift and the band step both grew with the
  re-centring.
- The swing spreads 1.19:1 over process at 125 C; the tail does not yet
  come from a replica of the load resistor.
- The HBTs' self-heating rise is the typ value at every corner.
- The osc bench at fast takes 27.2 minutes, over half its 45.
- Mismatch, noise and the drawn ring are not simulated here.
