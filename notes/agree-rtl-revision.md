# agree: 20 % from a logic revision the model does not follow

**What failed.** A short agree run at typ (2026-12-20, 11:03-11:14; the
cells and presets of the loop deck: band 4, I code 1813, KP 115, KI 7; a
10 LSB reference lead) built pll_ctrl from the landed RTL while the model
followed the revised loop filter. Transistors read e = 21, 19, 19, 17, 15,
13, 13, 11 after the step, the model 21, 19, 17, 15, 13, 11, 9, 7:
step_error_pct = 20.0, the difference growing edge by edge.

**Cause.** The landed loop_filter freezes I while p saturates (R9), so the
transistor loop slewed on p = +63 alone (measured +4475 ppm for the p step,
about 0.8 LSB an edge) with i held at 1813. The model clips the integrand
at +-15 and keeps integrating (R25), so its I rose by about 6.6 codes an
edge and it slewed faster.

**Fix.** None in the bench: it builds pll_ctrl from rtl/*.sv as it stands,
so the logic and the model are compared at one revision. The run above
used a copy of the landed logic taken for a scratch run; runs from 11:15
on use the tree's logic.
