# fine_dac: unit current 11 % low and 27 %/V on vdd

**What failed.** The first reference (10 uA diode, x10 NMOS copy, PMOS
mirror on vdd, 1000-unit line diode) gave Iu = 89 nA, not 100 nA, and
ifine moved 26.7 %/V with vdd (`signoff sim signoff/pll.toml blk_fine_dac
--corner typ`: unit_na = 88.9, ifine_vdd_pct_per_v = 26.7).

**Cause.** The PMOS mirror (w=10u l=2u at 100 uA) needed 1.02 V of Vsg,
which left the x10 NMOS copy at Vds = 0.18 V, in triode; and the cells'
drains sit at vdd - Vgs(switch) because the switches' gates are logic
levels, so every cell's Vds followed vdd 1:1 (VA of the unit ~13 V).

**Fix.** The line is set by a loop instead: XMR (100 units) takes iref
under XMS, a replica of an on switch (gate at vdd), so XMR's drain sits
where the cells' drains sit at any vdd; a source follower from vdd (XMH,
100 uA into 1000 units) drives the 80 pF line, with a 6 pF MOS capacitor
on the pin for the loop's phase margin. Result: Iu = 99.9 nA, 0.7 %/V on
vdd, pin at 0.71 V.
