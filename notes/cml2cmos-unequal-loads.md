# cml2cmos: the two instances see different CML edges

**What failed.** Bit 0 drives cml_div2 #2's AC-coupled clock input (~30-50 fF
through the coupling caps) and a cml2cmos; bit 1 drives only cml_latch's
HBT bases and a cml2cmos. With the first, slew-limited converter the q1
instance ran 20-25 ps ahead of the q0 instance (budget: within 10 ps).

**Cause.** A slower CML edge on bit 0 reaches the converter's threshold later.

**First fix, withdrawn.** A 30 fF MIM dummy on cml_latch's data inputs
matched the instances to 1.5 ps, but it slowed bit 1 itself: q0 -> q1 grew
from 18 ps to 37 ps, which the corrector's T_G pays for.

**Fix.** With the faster converter (feedback-biased first inverter,
notes/cml2cmos-starved-amplifier.md) the instances agree within
-4.1 / -6.5 / -3.7 ps (typ / slow / fast) with no dummy, and q0 -> q1 is
18.1 / 20.7 / 16.0 ps at 1 GHz (`signoff sim signoff/pll.toml blk_cml
--corner CORNER`, c2c_match_ps, q0q1_ps_1g0). The dummy is gone. The loop
must still give q0 and q1 equal CMOS loads (the bench has 20 fF on each).
