# ring_core, bias and cml_div2 (datasheet)

The ring core is an eight-stage differential npn13G2 CML ring. Each stage
has a switching pair and a cross-coupled pair on the same rppd loads
(about 580 ohm); an NMOS steering pair shares 240 uA between the
cross-coupled pair and the switching pair's own 240 uA tail, so the stage
current is constant and the delay follows the cross-coupled share. The
fine_dac's current pulls the steering gate vctl below vref, which lowers
the cross-coupled share and raises the frequency. Three binary MIM band
capacitors (unit 14 fF) hang on every output through NMOS switches, beside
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

Schematic with estimated wire capacitance, on the real bias and fine_dac,
SA flops on the 16 taps (clock held low), both dividers on the counter
pair and cml_latch on the latch pair. Command:
`signoff sim signoff/pll.toml osc --corner CORNER -j 1 --out build/work/ring/RUN`.
Typ and slow come from the runs started 2026-12-20 18:23 (`--out
build/work/kvdd/osc_t2`, `osc_s2`, done 18:53 and 18:58). The fast column is
the ring before its latch sink and vref ratio: the run of 12:48 (`osc_f7`,
stopped on "timestep too small") and the sweep of `osc_f8` (started 12:58);
the present ring was not run on the osc bench at fast. Its scratch deck
(the osc deck's pieces at one band and two supplies, `build/work/kvdd/s`)
reads at fast, band 3: K_VDD +0.14 %/V, drift 2.3 % (band 0) and 3.2 %
(band 7), ring current about 10.8 mA, and at 1.425 V the steering node
0.312 V at -40 C and Vbc 0.345 V at 125 C.

| figure | typ | slow | fast (earlier ring) | limit or budget |
|---|---|---|---|---|
| f_low_ghz, band 0 code 0 | 0.563 | 0.457 | 0.695 | <= 0.8 |
| f_high_ghz, band 7 code 4095 | 1.538 | 1.229 | 1.864 | >= 1.2 |
| overlap_pct, least inside 0.8-1.2 GHz | 50.8 | 53.1 | 57.8 | >= 5 |
| fine span, least band (%) | 32.28 | 33.62 | 29.17 | |
| largest band step at code 2048 (%) | 14.39 | 13.84 | 14.51 | |
| drift at code 2048, -40..125 C, worst band (%) | 3.54 | 4.58 | - | |
| fine-span rule margin (%) | +1.82 | +1.62 | - | >= 0 |
| K_VDD, band nearest 1 GHz, vcc +-50 mV (%/V) | -0.23 (band 5) | +1.22 (band 6) | - | <= 1.5 |
| P unit over I code at that band | 0.989 | 1.020 | - | 1 |
| swing (mV) | 334-382 | 296-298 | 369-394 | 250-400 |
| Vbc at the corner, largest (V) | 0.333 | 0.297 | - | |
| steering node at the corner (V) | 0.358 | 0.291 | 0.402 | |
| steering node, 1.425 V, -40 C (V) | 0.304 | 0.289 | - | >= 0.3 |
| Vbc, 1.425 V, 125 C (V) | 0.316 | 0.296 | - | <= 0.3 |
| ring current (mA) | 8.73 | 7.36 | 10.65 | <= 10 |
| monotonic in code | yes | no | - | yes |

The slow run reads f falling with code somewhere in the sweep (least K
-52.7 kHz a code); local K over 512 codes is not met at either corner (K
max/min 3.5 at typ). The latch sink adds about 20 uA a stage, which is why
the swing and Vbc hot rose by about 5 % from the earlier ring (0.301 V at tt
then).

Bias (`signoff sim signoff/pll.toml blk_bias --corner CORNER`, 12:49):

| figure | typ | slow | fast | budget |
|---|---|---|---|---|
| unit tail at Vds 0.6 V (uA) | 98.9 | 84.0 | 123.4 | |
| iref (uA) | 10.02 | 12.65 | 8.61 | |
| tail on vcc, +-50 mV (%/V) | 0.15 | -0.18 | 0.09 | <= 0.5 |
| within 1 % after en (us) | 0.66 | 0.66 | 0.46 | <= 1 |
| supply current (mA) | 0.162 | 0.152 | 0.188 | <= 0.5 |

cml_div2 pair on tap-like edges (280 mV trapezoids through a stage's load
and node capacitance, then an EF tap; the real bias; bits 0 and 1 loaded by
their cml2cmos and the latch), `signoff sim signoff/pll.toml blk_div2
--corner CORNER`, 12:58-13:02: both bits divide up to 2.75 GHz at typ and
slow and to 3.5 GHz (the top of the sweep) at fast, against 1.2 x f_high
= 1.88, 1.51 and 2.24 GHz.

## Loop presets

From the sweeps above, band nearest mid-code, I code interpolated
linearly, K per I code there (from the runs named above):

| N | typ band / I code / K (kHz) | slow | fast |
|---|---|---|---|
| 8 | 2 / 2138 / 72.0 | 4 / 2195 / 62.8 | 0 / 2046 / 74.7 |
| 9 | 3 / 2494 / 73.3 | 5 / 2374 / 72.2 | 1 / 2594 / 87.6 |
| 10 | 4 / 2628 / 75.7 | 6 / 2254 / 76.4 | 3 / 1609 / 67.6 |
| 11 | 5 / 2466 / 86.5 | 7 / 1833 / 91.1 | 4 / 1596 / 75.7 |
| 12 | 6 / 2067 / 93.8 | 7 / 3046 / 73.3 | 4 / 2831 / 85.7 |

## Not met or not simulated

- K_VDD at fast on the osc bench (scratch +0.14 %/V); typ and slow meet
  1.5 %/V (notes/ring_core-kvdd.md, attempt 12).
- Steering node at 1.425 V and -40 C: 0.289 V at ss against 0.3 V
  (notes/ring_core-headroom-cold.md); Vbc at 1.425 V and 125 C is 0.316 V
  at tt and 0.345 V at ff (scratch).
- Ring current at fast against 10 mA: 10.65 mA (earlier ring), about
  10.8 mA with the sink (scratch).
- Mismatch, noise and the drawn ring are not simulated.
