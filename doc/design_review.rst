Second review of the plan
=========================

Cases found by reading the plan and the specification (the second review);
each was checked against the design as it stands, by the shortest run that
shows it. Status words: *fixed* (changed and shown by a test), *not built
yet* (the part does not exist; its rule is written into its description on
the pending list), *open* (listed in signoff/pending). The first review's
findings R1-R16 have their own table, the project's review table.

1. A change of N while locked freezes the loop
----------------------------------------------

*Held for the plan.* Going from N = 10 to N = 12 makes every edge 32 LSB off
the expected advance, over the 16 LSB plausibility bound: two such edges
enter holdover, holdover holds the old frequency, the 16 good edges needed to
leave never come, and lock detection is frozen, so the chip reports locked
at 1.0 GHz. No sequencer transition reacts to a write of N.

Rule for the parts not built yet (sequencer, register block, lock
detection, holdover): any write that changes N clears locked and holdover
and restarts the sequencer at band search from band 0. The logic bench gets
N changes of 1 to 4, both ways, when the sequencer lands.

*Status: not built yet* (signoff/pending: sequencer, regs).

2. One missing reference edge loses lock
----------------------------------------

*Held for the plan.* A missing pulse makes the next edge implausible (the
phase advanced 32N LSB against 16N expected), so neither path updates; the
edge after it is plausible again, holdover is never entered and R is never
reloaded, so R - Phi_u stays 16N behind, e saturates, p rails, I freezes and
lock is lost after 8 edges.

Fix in pdc_decode: after an implausible edge, the next plausible edge
re-aligns R := Phi_u before e is formed, as on entry to closed loop.
Cases with one missing edge, two missing edges in a row and two separated
missing edges are in the logic bench (tests/logic).

*Status: fixed* (logic bench; see the run named in the README's table).

3. The proportional path's gain is never measured
-------------------------------------------------

*Held for the plan.* The loop gain alpha is set from the I-DAC's gain K, but
kp acts through the P-DAC; the plan ties the two gains by no budget, and a
P code that moves the ring 30% more than an I code gives alpha = 0.234 and
about 5.2 MHz of bandwidth while a model built on K still reads 4.0 MHz.

In the first cut both DACs sink from the ring core's one steering node with
the same unit cell, so one P unit and one I unit move the same current into
the same node. The ring core's block bench measured both at typ (ideal DAC
sinks at the 1 GHz point): 127 P units move the ring 10.0096 MHz and 127 I
units 10.0095 MHz, a ratio of 1.0000; the fine DAC's own bench gives one P
unit 100.4 nA (p = -63 to 63) and one I unit 99.9 nA at typ. The case does
not arise at typ in this design; at the corners and under mismatch it is not
yet measured.

Rule for the parts not built yet: gain_norm also measures the frequency at
p = +63 and -63 and sets kp from that P gain; the osc bench prints the P
gain at every corner and the model is fitted to it.

*Status: not built yet* (gain_norm, osc bench, model on the pending list).

4. The converter bench may never sample a carry into the upper counter bits
---------------------------------------------------------------------------

*Held for the plan.* At 1.2 GHz and 100 MHz the walked edges are 12 + 1/64
ring cycles apart, so the count advances by 12 per edge and its value
modulo 4 stays the same through the walk: bits 2 to 4 change only on a
3 -> 0 carry of the low two bits, which three of the four starting counts
never put near a sampling instant. code_errors = 0 would then say nothing
about the slowest, widest transition.

Rule for the tdc bench (not built yet): start the counter so that the
walked crossing is a 3 -> 0 carry of the low two bits, including 31 -> 0,
and fail the bench when no such carry was sampled within the corrector's
window.

*Status: not built yet* (signoff/pending: tdc rows).
