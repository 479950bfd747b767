# ring_core: supply pushing from tail output conductance

**What failed.** The first control network (vctl and vref each a divider of
ratio 0.78 on vcc, one unit tail on each node, Rth 750 ohm and 2.24 kohm)
gave `k_vdd_pct_per_v = -3.08` in `blk_ring_core` at typ, twice the
1.5 %/V budget (R11). After the first fix (below) the same bench gave
+0.82 %/V, and +2.67 %/V once the fine span was cut to 35 % (Rth 620 ohm).

**Cause.** The unit tail (w=10u l=1u) at vbn is not stiff in this kit: its
current rises about 21 uA per volt of Vds (20 %/V); at l=4u about 8.5 %/V.
1. Network: the tails' drains sit on vctl and vref, which move 0.7-0.78 V per
   volt of vcc. vref must sit ~0.1-0.16 V further below its divider than vctl
   (to balance the steering pair near mid code), so the two Rth*I drops grew
   differently: vctl - vref moved +21 mV/V (DC sweep of the network), i.e.
   -26 MHz/V at a steering gain of about 1.2 GHz/V. A cascode on the vref
   tail with its gate on a vcc divider did not help (+26 mV/V): its gate moves
   with vcc too.
2. Ring: with vctl - vref held, the ring runs about +3 %/V faster with vcc
   (measured late in a 30 ns run, after the self-heating settles: 0.99875 to
   1.00206 GHz for 1.45 to 1.55 V, band 3, code 2344). The tails under the
   switching pair (drain 1 V/V) and the steering pair (0.7 V/V) grow by
   different shares, which lowers the cross-coupled share x.

**Fix.** No tail on vctl (vctl = 0.70*vcc - 620*Idac); the vref tail long
(w=10u l=4u, ~40 uA); and the vref divider ratio set to 0.682 (< 0.70) so that
vctl - vref rises +24 mV per volt of vcc (DC sweep: +23.7 mV/V), slowing the
ring by as much as it pushes itself at typ. The bench figure is in the
ring_core header.

**Still open.** The two terms come from different devices (the ring's tails
against a resistor ratio), so they cancel at typ only: the same bench reads
+0.59 %/V at slow and +4.03 %/V at fast (both around 1.5 V; the bench steps
vcc to 1.45/1.55 V at every corner), so fast fails the 1.5 %/V budget.
A fix that tracks: stiffer tails (cascodes on a vcc-independent gate), so
that neither term is there to cancel. The real fine_dac adds its own term: the ifine pin sits at
vcas - Vgs and moves 0.76 V per volt of vcc, so a DAC whose current grows
g %/V with its Vds pushes f by about +0.1*g %/V at mid code. The DAC cells
should be cascoded or stiff enough that this stays under about 0.3 %/V.
