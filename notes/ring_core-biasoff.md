# ring_core: LV gates at vcc with the bias off

**What failed.** The first cut pulled vctl and vref up with bare resistors
from vcc and set them with unit tails (vctl = vcc - Rc*(I0 + Idac)). Found on
review of the states, before any run: with the bias disabled (vbn = 0, no DAC
current) no current flows in those resistors, so vctl, vref and the ifine
cascode gate sit at vcc = 1.575 V (fast). The steering-pair gates, the
cascode and the I0 tail would then see 1.5-1.6 V gate-to-bulk or
drain-to-source, over the 1.32 V limit of the LV devices.

**Cause.** A pull-up alone has no DC path that holds a node below vcc when
its sink is off.

**Fix.** Every control node is a divider to vss: vctl = 0.72*vcc - Rth*Idac,
vref = 0.734*vcc - Rth_r*Ir, vcas = 0.76*vcc. With the bias off they sit at
<= 0.76*vcc = 1.20 V at 1.575 V. The ring outputs go to vcc, but they only
reach HBTs, MIM caps (switch side AC-coupled, DC path through the switch) and
the EF bases. The same change made vctl - vref track vcc by ratio (see
ring_core-kvdd.md).
