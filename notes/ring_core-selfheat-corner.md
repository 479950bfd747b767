# ring_core: the HBTs' fixed self-heating rise per corner

**What failed.** The ring's HBTs carry their self-heating as a fixed rise
(`selft=0 dtemp=T`, since the kit's thermal node gives NaN in these decks:
notes/hbt-self-heating-newton.md), and T was the typ value at every corner
(switching pair 1.7 K, cross-coupled pair 0.4 K, taps 1.0 K), where it
should follow each corner's current (the design review's R41).

**Fix.** T = rth x P: the kit's thermal resistance at Nx = 1
(rth = 3.26e3 x (4/Nx)^0.9 K/W in sg13g2_hbt_mod.lib, 11.35 kK/W) times the
device's mean power at the corner. The netlist knows its corner only by
{vcc}, so the powers stand in a table keyed on it (1.425 / 1.5 / 1.575 V
for slow / typ / fast) beside the devices. The osc bench now reads stage
3's mean HBT power at the N = 10 lock point in its supply runs (the mean of
the two supplies) and prints it with its rise (`hbt_sw_uw`,
`hbt_sw_rise_k` and the same for `cr` and `tap`).

**First table, not kept.** A first table (switching pair 88 / 116 / 151 uW,
cross-coupled 41 / 56 / 73 uW at slow / typ / fast) came from scratch decks
whose `alterparam` lines for band and code stood before the first analysis
with no `reset`, so they ran at the deck's defaults, band 0 and code 0,
where the steering pair gives the cross-coupled pair about half the steered
current. At the lock point the osc runs of that table (`signoff sim
signoff/pll.toml osc --corner typ|slow|fast -j 1 --out
build/work/osc/e_typ|e_slow|e_fast`, 2026-12-22 21:52-22:10, fast stopped
after its supply runs) read 135 / 103 / 172 uW and 39 / 27 / 56 uW: the table
now holds these (rises 1.5 / 1.2 / 2.0 K and 0.4 / 0.3 / 0.6 K at typ / slow
/ fast).

**Still open.** The four emitter-follower taps of each stage keep 1.0 K at
every corner (their lines belong to the taps' sizing for routed loads);
the osc runs read them at 59 / 45 / 80 uW, a rise of 0.67 / 0.51 / 0.91 K
at typ / slow / fast. The drift runs at -40 and 125 C keep the corner's
rise; the power there was not read.
