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
pair and cml_latch on the latch pair; five fine codes a band (0, 1024,
2048, 3072, 4095). Command:
`signoff sim signoff/pll.toml osc --corner CORNER -j 1 --out build/work/osc/RUN`,
runs of 2026-12-21: typ3 (05:21-05:41), slow1 (05:41-06:02), fast4
(05:19-05:47).

| figure | typ | slow | fast | limit or budget |
|---|---|---|---|---|
| f_low_ghz, band 0 code 0 | 0.563 | 0.457 | 0.696 | <= 0.8 |
| f_high_ghz, band 7 code 4095 | 1.538 | 1.227 | 1.850 | >= 1.2 |
| overlap_pct, least inside 0.8-1.2 GHz | 51.0 | 53.1 | 55.9 | >= 5 |
| fine span, least band (%) | 32.51 | 33.30 | 28.11 | |
| largest band step at code 2048 (%) | 14.37 | 13.85 | 14.61 | |
| drift at code 2048, -40..125 C, worst band (%) | 3.50 | 4.53 | 3.06 | |
| fine-span rule margin (%) | +2.14 | +1.38 | -1.61 | >= 0 |
| K_VDD, band nearest 1 GHz, vcc +-50 mV (%/V) | -0.24 (band 5) | +1.18 (band 6) | +0.16 (band 3) | <= 1.5 |
| P unit over I code at that band (I over 1024-3072) | 1.009 | 1.028 | 1.011 | 1 |
| K max/min over the 1024-code steps | 1.22 | 1.61 | 1.35 | |
| swing at code 2048 (mV) | 329-385 | 293-354 | 387-449 | 250-400 |
| Vbc at the corner, largest (V) | 0.335 | 0.300 | 0.389 | |
| steering node at the corner (V) | 0.360 | 0.291 | 0.414 | |
| steering node, 1.425 V, -40 C (V) | 0.304 | 0.289 | 0.313 | >= 0.3 |
| Vbc, 1.425 V, 125 C (V) | 0.316 | 0.296 | 0.344 | <= 0.3 |
| ring current (mA) | 8.72 | 7.35 | 10.87 | <= 10 |
| f rising over every code step | yes | yes | yes | yes |

The largest swing at each corner is band 7's, whose reading runs into the
next code step (notes/ring_core-osc-code-cut.md). The earlier 17-code
sweep read K max/min 3.6 at typ and f falling at slow and fast; both came
from the DAC's settling after steps that join empty row nodes, not from the
ring (same note). Local K over 512 codes is not read by five codes a band.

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

The loop and agree benches take their presets from the model bench's fit
at the corner (band search and lock code as the logic sets them), not from
this sweep (notes/ci-time-shared-fit.md).

## Not met or not simulated

- Fine-span rule at fast: margin -1.61 % (osc run fast4 above).
- Steering node at 1.425 V and -40 C: 0.289 V at ss against 0.3 V
  (notes/ring_core-headroom-cold.md); Vbc at 1.425 V and 125 C is 0.316 V
  at tt and 0.344 V at ff (osc runs above).
- Ring current at fast: 10.87 mA against 10 mA.
- Mismatch, noise and the drawn ring are not simulated.
