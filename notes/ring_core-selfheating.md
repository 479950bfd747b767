# ring_core bench: self-heating transient after the .ic start

**What failed.** The tap-phase check read ph4 0.04 of a step early and ph12
0.03 late (`phase_err_max_pct_step = 4.08`, run of 07:03), the same in every
run, and supply pushing measured 4-9 ns after start read +0.97 %/V where a
30 ns run read +0.70 %/V at the same point.

**Cause.** npn13G2 carries self-heating (VBIC, rth 11 kK/W and cth 0.43 pJ/K
at Nx=1: tau ~ 5 ns). The .ic start freezes half the HBTs on and half off, so
the operating point heats one device of each pair by ~2.4 K and the other by
~0.6 K. The asymmetry decays over several tau, i.e. over the first 10-20
periods, and skews rising against falling crossings and the frequency.

**Fix.** The phase check, the snapshot and the K_VDD runs measure after 20-30
periods (30-40 ns runs at 10 ps); the phase error dropped to 0.29 % of a step.
The band x code table still measures at 2-5 ns (cost); its frequencies read
~0.03 % off steady state, a few I codes. The loop bench should set the
thermal nodes in its .ic too (x<inst>.xs<k>.xq*.t, values in the report).
