# sa_flop: double-tail latch resolved its own mismatch (offset sigma ~20 mV)

**What failed.** The first double-tail version clocked the latch tail with
clk and used small release devices (Mc 0.4u). Nominal runs looked good (tau
25 ps, balance point 0.0 mV), but with the kit's mismatch models
(mos_tt_mismatch, 6 seeds) the input-referred offset was -35..+6 mV, and with
Mc 4u it was still -56..+17 mV.

**Cause.** With a clocked tail the latch engaged at the clock edge: its
outputs dropped to the trip point within 30 ps and began to regenerate on
their own device mismatch while the preamp had built no signal yet. A 10 mV
gate shift on one latch NMOS moved the balance point by 11.8 mV: the preamp
gain, referred to the latch, was below 1.

**Fix.** Gate the latch tail by the preamp outputs (two NMOS in parallel, gates
dip and din: symmetric loads), so the latch engages only when the preamp nodes
pass ~0.4 V; release devices as strong as the latch (Mc 4u); latch NMOS and
input pair longer than minimum (6u x 0.3u, 10u x 0.2u) because the kit's
fixed 2 nm dL and 4 nm dW terms dominate at L = 0.13u. A series (dip AND din)
tail was tried first and loaded dip and din unequally: 5 mV systematic offset.

**Run.** By hand: a bisection deck on the balance point under
mos_tt_mismatch, seeds 1..24 (`.option seed=N`), the flop unchanged from
analog/sa_flop.sp: sigma 6.4 mV, mean -0.6 mV (the clocked-tail version with
Mc 0.4u: sigma ~20 mV on 6 seeds; Mc 4u with a Di-gated tail and a 3u x
0.13u latch NMOS: 10.2 mV on 24 seeds).
