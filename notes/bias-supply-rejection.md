# bias: unit tail current moved with vcc (32 %/V, then 1.5 %/V)

**What failed.** The first constant-gm core (beta multiplier, cascoded HV
PMOS mirrors) moved the unit tail current by 32 %/V of vcc at typ
(`dc vcc 1.4 1.6`, hand deck on `analog/bias.sp`, /tmp/bias/op2.sp; budget
0.5 %/V). With an HV NMOS cascode on XM2 biased from a replica stack it
still moved 1.5 %/V (`signoff sim signoff/pll.toml blk_bias --corner typ`,
tail_vcc_pct_per_v = 1.55).

**Cause.** In a beta multiplier the PMOS copies are not the weak point once
cascoded: XM2 is. Its drain sits one PMOS Vsg below vcc and follows it,
and a small change in XM2's current at a fixed gate is multiplied by the
loop (I0 solves Vgs1 = Vgs2 + I0 RS). A plain cascode still let XM2's drain
move 5 mV over the +-5 % range; with XM2 at the knee of weak inversion
(Vds ~0.1-0.2 V) that alone was 1.5 %/V. Every attempt to give the cascode
more headroom at 1.425 V (slow) took it from the PMOS cascodes or from
XM2, because the HV NMOS cascode needs ~0.85 V of Vgs at ss/125 C.

**Fix.** A regulated cascode: XK2 is an LV NMOS whose gate is driven by
XKB (common source, gate on XM2's drain, fed 5 uA by a cascoded copy), so
XM2's drain is held at Vgs(XKB) ~0.3 V with a gain of ~100; XH2, an HV
NMOS with its gate at vcc, guards XK2's drain when the core is off. The
core runs in weak inversion (XM1/XM2 w=16u l=2u, RS ~5 kohm, I0 RS ~60 mV)
to free headroom, and the cascode bias drop is 0.2 V (RC 20 kohm).
Result (slope over vcc +-50 mV): 0.15 %/V typ, -0.11 %/V slow, 0.15 %/V
fast (`signoff sim signoff/pll.toml blk_bias --corner typ|slow|fast`).
