# ring_core: supply gain read from each supply's own operating point, and not cut by design

**What failed.** The osc bench read K_VDD -0.27 / +0.18 / +0.30 %/V at
typ / slow / fast where the model bench's supply decks read -1.67 / -3.96 /
+1.68 %/V (the design review's R60). The bench stepped the rail with `alter`
while its .ic on the ring's outputs stayed at the corner's {vcc}, and read
one period 7 ns in, while the bias still recovered from that start; three
readings of one point spanned 0.41 %.

**Bench fix** (benches/osc.sp, benches/osc_post.py). The rail is
`Vcc vcc 0 {vcc+dvcc}` and the ring's .ic is written from the same
{vcc+dvcc}; `alterparam dvcc` and `reset` re-evaluate both (checked on a
one-node deck: the .ic followed dvcc in each of three runs). Each supply
thus starts from its own operating point. The figure is read at the N = 10
lock code: the band nearest 1 GHz at code 2048, and the I code where that
band runs at 1.000 GHz, interpolated between the sweep's own points in that
band; five periods after 15 ns, with the reference running. The headroom
runs at 1.425 V now move the rail and the .ic together in the same way.
The bench prints kvdd_band and kvdd_icode beside osc.kvdd_pct_per_v.

**Before** (the re-centred ring as it stood, `signoff sim signoff/pll.toml
osc --corner typ|slow -j 1 --out build/work/kvdd/osc_before_typ|osc_before_slow`,
2026-12-22 21:09-21:20; the headroom part of those runs stopped on an
undeclared vector, fixed in the next commit): K_VDD -2.18 %/V at typ (band 4,
I code 2264) and -4.62 %/V at slow (band 6, I code 1955). The model bench
read -1.67 and -3.96 %/V there at its own lock code + 256 (band 4, code
2648 + 256 at typ), 0.51 and 0.66 %/V from the bench.

**With a self-heating table per corner** (taken back since,
notes/ring_core-selfheat-corner.md; the same ring otherwise;
`signoff sim signoff/pll.toml osc --corner typ|slow|fast -j 1 --out
build/work/osc/f_typ|f_slow|f_fast`, 2026-12-22 22:10:41-22:28:02): K_VDD
-2.16 / -4.61 / +0.72 %/V at typ / slow / fast (band 4, code 2264; band 6,
code 1951; band 2, code 2422). At slow the model bench's supply decks sit
at band 6, code 2151 (its lock code + 256); the osc circuit there reads
-4.50 %/V (scratch deck below, 22:34-22:38), so the code explains 0.11 %/V
of any difference at slow. The model bench at slow on this ring
(`PLL_LONE_CORES=2 signoff sim signoff/pll.toml model --corner slow -j 1
--out build/work/model/f_slow`, 22:24-22:42) ran its pushing decks and
then stopped on its noise deck (no operating point); its own reading of
push_hi and push_lo (the last 4 ns of each, `model.fit.window_freq`)
gives static K_VDD -4.59 %/V: the two benches agree within 0.02 %/V at
slow. At typ and fast the model was not run again (its runs of
2026-12-21 read -1.67 and +1.68 %/V, 0.51 and 0.95 %/V from this bench's
-2.18 and +0.73 on the ring as kept); at fast the difference is not yet
explained.

**The ring as kept** (the typ self-heating rise at every corner;
`signoff sim signoff/pll.toml osc --corner typ|slow|fast -j 1 --out
build/work/osc/g_typ|g_slow|g_fast`, 2026-12-22 from 22:45:59): K_VDD
-2.18 / -4.62 / +0.73 %/V at typ / slow / fast (band 4, code 2264; band 6,
code 1955; band 2, code 2422). The
model's pushing decks of the run above, copied with this ring's rise (the
decks only, scratch, 2026-12-22 22:58-23:01), read -4.61 %/V at slow at band 6, code 2151, within 0.01 %/V of the bench.

**Cause of the ring's pushing** (scratch decks: the osc deck's whole
circuit with a candidate ring, one band and code, vcc +-50 mV each from its
own operating point, five periods after 15 ns; slow, band 6, code 2048;
`build/work/scratch/mk.py`, 2026-12-22 21:11-21:47):

| ring | K_VDD (%/V) | what it shows |
|---|---|---|
| as drawn (vctl, vref at 0.75 vcc; latch sink 0.5 x 32 um) | -4.55 | the bench's figure |
| divider tops on a fixed node, sink kept | +2.68 | |
| divider tops fixed, both tails on ideal cascodes, no sink | +14.9 | the steering pair's drains move 100 mV per 100 mV against its fixed source: its split follows the drains (the switching side sits in triode, 0.22 V across it) |
| vctl and vref a fixed drop below vcc (rppd from vcc, vbn-mirror sinks), no sink | +5.34 | every stage node follows vcc; attempt 1 below |
| same, ideal 220 uA tails | +2.04 | the tails' drain-induced pushing is about 3.3 %/V of it |
| same tails as drawn, the core pairs fed by ideal currents (no steering pair) | +0.59 | the bipolar core and its loads; +0.23 with the HBT substrate moved with the rail |

The remaining 2 %/V with ideal tails come from the steering pair (its
body effect: the source lags vref by about 11 mV per 100 mV, and so its
drains gain 13 mV) and from vctl - vref, which falls 1.3 mV per 100 mV
(the DAC's output or the two mirror sinks under drops of 0.33 V; not
split further; 0.063 % of f per mV at this code, so about 0.8 %/V). On
the fixed-drop ring with both tails under cascodes gated at 0.72 V (+5.87
%/V; those cascodes sit near triode, so the figure is not the ideal
tails'), neither the loads' body terminal on vcc (+5.87), the SA flops
removed (+6.53) nor the taps' tails on cascodes (+6.10) moved it much, nor
did the steering pair's body tied to its source (+6.25, though its source
then follows vref within 2 mV per 100 mV).

**Attempts to cut it by design** (scratch as above, slow, band 6, code 2048):

1. vctl and vref as fixed drops below vcc (vctl: rppd 1 x 2.17 um, about
   600 ohm, and a 550 uA sink on vbn, w=85u l=2u; vref: rppd 1 x 9.75 um and
   a 130 uA sink, w=20u l=2u), latch sink removed: +5.34 %/V. The ring runs
   18 % faster at the same code without the sink.
2. Attempt 1 with an lv cascode (w=12u l=0.3u, gate 0.62 V) on the switching
   tail: +4.67 %/V; its source holds at 0.147-0.151 V.
3. Attempt 2 with a cascode on the steered tail too (w=40u l=0.3u, gate
   0.50 V; its source 0.156-0.161 V, the steering node 0.37 V at 1.375 V):
   +4.69 %/V. At 0.15 V the tails sit at the edge of saturation, so the
   cascodes leave them most of their pushing (ideal tails: +2.04).

None reaches 1.5 %/V at slow, and each moves the whole tuning range up
(no latch sink), which the range and headroom rows would have to be run
again for. The ring stays as drawn (the re-centred ring, which holds every
other row), its K_VDD pending (model_kvdd).

**What would remove it.** The tails need about 0.3 V of drain (tail and
cascode both saturated, hot) where the steering node has 0.33 V at slow,
and the steering pair itself needs either its own well (source and body
tied) or gates that move with its source. A tail reference that carries
the same drain-induced pushing as the tails (a replica tail whose drain
sits at vcc - Vbe) would hold the current without headroom; not simulated.
