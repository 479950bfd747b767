# ring_core: the HBTs' fixed self-heating rise per corner, built and taken back

**What failed.** The ring's HBTs carry their self-heating as a fixed rise
(`selft=0 dtemp=T`, since the kit's thermal node gives NaN in these decks:
notes/hbt-self-heating-newton.md), and T was the typ value at every corner
(switching pair 1.7 K, cross-coupled pair 0.4 K, taps 1.0 K), where it
should follow each corner's current (the design review's R41).

**Tried.** T = rth x P: the kit's thermal resistance at Nx = 1
(rth = 3.26e3 x (4/Nx)^0.9 K/W in sg13g2_hbt_mod.lib, 11.35 kK/W) times the
device's mean power at the corner. The netlist knows its corner only by
{vcc}, so the powers stood in a table keyed on it (1.425 / 1.5 / 1.575 V
for slow / typ / fast) beside the devices. The osc bench now reads stage
3's mean HBT power at the N = 10 lock point in its supply runs (the mean of
the two supplies) and prints it with its rise (`hbt_sw_uw`,
`hbt_sw_rise_k` and the same for `cr` and `tap`).

A first table (switching pair 88 / 116 / 151 uW, cross-coupled 41 / 56 /
73 uW at slow / typ / fast) came from scratch decks whose `alterparam`
lines for band and code stood before the first analysis with no `reset`,
so they ran at the deck's defaults, band 0 and code 0, where the steering
pair gives the cross-coupled pair about half the steered current. At the
lock point the osc runs of that table (`signoff sim signoff/pll.toml osc
--corner typ|slow|fast -j 1 --out build/work/osc/e_typ|e_slow|e_fast`,
2026-12-22 21:52-22:10, fast stopped after its supply runs) read 135 / 103
/ 172 uW and 39 / 27 / 56 uW, a rise of 1.5 / 1.2 / 2.0 K and 0.4 / 0.3 /
0.6 K at typ / slow / fast; the second table held these, and the osc runs
on it (`--out build/work/osc/f_typ|f_slow|f_fast`, 22:10:41-22:28:02) read
them again within 0.5 %. K_VDD moved by less than 0.1 %/V (-2.16 / -4.61 /
+0.72 %/V), the hot Vbc at fast from 0.295 to 0.300 V, all of it the
headroom runs' new start at 1.425 V (the ring as kept reads 0.3003 V there).

**What failed.** With that table the model bench at slow
(`PLL_LONE_CORES=2 signoff sim signoff/pll.toml model --corner slow -j 1
--out build/work/model/f_slow`, 22:24-22:42) ran every deck but its noise
deck, which found no operating point (gmin, true gmin and source stepping
failed, then the transient operating point); that deck has no other lead.
The same deck with the switching and cross-coupled pairs back at 1.7 and
0.4 K (a copy of the run's deck, scratch, 22:43-22:46) converged by dynamic
gmin stepping. The ring's balanced operating point in the whole IP is that
fragile (the pending row ring_core_op); the table goes back to the typ
rise at every corner until the model's decks find their operating point
from more than one start.

**Still open.** The per-corner rise, read by the osc bench at every run;
the four emitter-follower taps of each stage (their lines belong to the
taps' sizing for routed loads) read 59 / 45 / 80 uW, a rise of 0.67 / 0.51
/ 0.91 K at typ / slow / fast, against their 1.0 K.
