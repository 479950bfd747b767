# bias: start-up dead lock, then a slow start

**What failed.** (1) With XM2's cascode gate taken from a PMOS copy, the
start-up device injected into XM1's diode only: XK2's gate stayed at 0 V,
XM2 could not conduct and the core stayed in its zero-current state (a DC
sweep of vcc from 1.45 V found the dead state: pg = vcc, tail 5 nA;
/tmp/bias/op3.sp). (2) Once fixed, the tail took 2.3 us after en to come
within 1 % (bench figure settle_en_1pct_ns = 2299, budget 1 us).

**Cause.** (1) A start-up must start every loop that the core needs, and
the cascode's bias came from the core it was to start. (2) The injector
pulled the mirror gate pg (~6 pF of HV PMOS gates) with a 0.5 um device,
and the cascode gate pc (another ~6 pF) could only follow through the
25 kohm RC: ~150 ns per time constant, several of them while the core's
own current was still small.

**Fix.** The injector XSI (w=4u) pulls pg into XM1's gate node, so the PMOS
side (and through it XK2's gate) and the NMOS side start together; XSJ does
the same for pc; the cascode devices are short (l=0.5u, w halved), so pc
carries ~1.5 pF; the bleed XSB is ~2 uA so that st falls in ~10 ns, and
XSS (~5 uA when running) holds st high against it. Result: within 1 % in
0.64 us (typ), 0.67 us (slow), 0.52 us (fast) after en, within 0.1 % in
0.81 / 0.86 / 0.68 us; from a vcc ramp (3-4 us) with en high, within 1 %
0.33 us after the rail is up (`signoff sim signoff/pll.toml blk_bias`).
