# ring_core: steering node under 0.3 V at 1.425 V and -40 C

**What failed.** The osc bench's headroom run (band 0, code 2048, vcc 1.425 V,
-40 C, the corner's own process) reads the steering node (xs0.s, the tail
under the steering pair) at 0.300 V at tt and 0.282 V at ss (`signoff sim signoff/pll.toml osc
--corner typ` and `--corner slow`, runs started 12:14), where the design review's R36 asks 0.3 V.
The switching pair's emitters sit at 0.396-0.400 V, so the steering pair
runs with about 0.1 V across it.

**Cause.** vref and vctl are dividers on vcc (0.682 and 0.70 of it), so they
fall with the rail, while the steering pair's gate-source voltage grows
cold (threshold about -0.8 mV/K). The tails now carry 2.4 units each
(smaller than before), which raised the node by about 30 mV, not enough.

**First fix considered.** Take vref from a replica: a steering-size NMOS diode at
half the steered current over a resistor set for 0.35 V, so that the node
follows the device and not the rail, with vctl referred to vref through the
DAC's drop; or widen the steering pair to 10 um, which buys about 40 mV but
raises the steering gain and so the local change of K at the ends of the
code. Neither was simulated in time.

**Seen since.** In the ring of attempt 9 of the supply-pushing note (vref
at vctl's ratio, 0.70 of vcc; osc bench runs started 2026-12-20 17:23,
`--out build/work/kvdd/osc_t1`, `osc_s1`, `osc_f1`) the node read 0.304 V
at tt and 0.314 V at ff (1.425 V, -40 C); the ss reading was lost, since
the bench's window (1.2 probe units, about 1.5 periods at -40 C) held only
one rising crossing. The ring taken (attempt 12: vref at 0.70 of vcc, a
latch sink, unit-length tails; `--out build/work/kvdd/osc_t2`, `osc_s2`,
started 18:23) reads 0.304 V at tt and 0.289 V at ss: still short at ss.

**Fix.** vctl and vref sit at 0.75 of vcc (from 0.70), which lifts the
steering node by about 50 mV at every code, with a stronger latch sink to
hold the supply pushing (notes/ring_core-recentre.md). The osc bench now
reads the node at 1.425 V and -40 C over codes 0 and 4095 and p = -63 and
+63, in band 0, with the SA flops clocked by the real ck_sa. Runs
`signoff sim signoff/pll.toml osc --corner typ|slow|fast -j 1 --out
build/work/osc/d_typ|d_slow|d_fast`, started 2026-12-21 16:26:

| corner's process | code 0, p -63 | code 0, p +63 | code 4095, p -63 | code 4095, p +63 | least emitter (V) |
|---|---|---|---|---|---|
| tt | 0.372 | 0.371 | 0.323 | 0.321 | 0.415 |
| ss | 0.364 | 0.363 | 0.311 | 0.309 | 0.419 |
| ff | 0.371 | 0.371 | 0.328 | 0.326 | 0.408 |

The node is lowest at full code with p = +63, as the design review found;
it clears 0.3 V by 9 mV at ss. The steering pair is then left with about
0.11 V and runs in triode at that point, which still steers but is why the
supply pushing moved with the gate ratio.

Sign-off rehearsal R8 (`bash .ci/run` on a clean clone of e7a7207,
2026-12-22 00:17-01:43) printed the same least values, steer_cold_v 0.321 /
0.309 / 0.326 V at typ / slow / fast, with Vbc at 1.425 V and 125 C 0.270 /
0.252 / 0.295 V and the ring's current 7.46 / 6.35 / 9.25 mA.
