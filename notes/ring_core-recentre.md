# ring_core: re-centred for the slow top band, the swing window and 10 mA at fast

**What failed.** The ring of the corners work reached 1.227 GHz at slow
(band 7, code 4095), 2.2 % above 1.2 GHz, before any drawing slowdown;
its swing spread from 0.29 V at slow to 0.39 V at fast, so every Vbc at
1.425 V and 125 C reached 0.344 V at ff, and the ring drew 10.87 mA at fast
(sign-off rehearsal R6, the design review's R39 and R41). The steering node
at 1.425 V and -40 C read 0.289 V at ss at code 2048, and 0.2545 V in a DC
operating point at code 4095 with p = +63 (scratch op deck, ss, 15:37).

**Cause.** The swing window is narrow for what process does to the tail:
the tail reference comes from rsil (about +-14 % over the corners) and the
loads are rppd (+-10 %), so at 125 C the swing at ff is 1.19 times the swing
at ss (scratch frequency deck, band 0, code 2048). 0.25 V at ss and 0.30 V
at ff leave 1.2. The range at slow was bought with a large R x C, and the
steering node sat one gate-source drop under a gate at 0.70 of vcc.

**Attempts** (scratch decks of the ring with the real bias and fine_dac but
no loads, `build/work/scratch.toml` benches x_op, x_f and x_v*, 2026-12-21
15:37-16:25; K_VDD from f at vcc +-50 mV, band 4, code 2048, typ; this deck
reads about 0.8 %/V below the osc bench for the same ring):

| ring | K_VDD typ (%/V) | slow top (GHz) | steering node, ss, 1.425 V, -40 C (V) | note |
|---|---|---|---|---|
| as before | -1.07 | | 0.2545 (DC) | |
| loads 1.78 um, tails 22 um, taps 7 um, gate ratio 0.75 | +3.59 | 1.295 | 0.309 (DC), 0.313 (osc) | osc: K_VDD +3.79 / +3.38 at typ / slow |
| gate ratio back to 0.70, steering pair 12 um | +7.07 | | 0.334 (DC) | |
| gate ratio 0.70, steering pair 20 um | | | 0.368 (DC) | |
| ratio 0.75, vref's ratio 0.7477 | +2.86 | | | 0.37 %/V per 0.2 um of vref's divider |
| ratio 0.75, latch sink 32 um | -0.08 | 3 % slower | | |
| ratio 0.75, latch sink 22 um | -5.8 | | | |
| ratio 0.75, sink 32 um, loads 1.66 um, tails 22.8 um, unit 3.18 um | -0.06 | 1.314 | | fast bottom 0.738 GHz; swing 0.253 V ss, 0.301 V ff hot |

The steering pair in the last column of the table above sits in triode at
-40 C (0.1 V across it), where its split leans on the two drains, so K_VDD
moves with the gate ratio far more than the ratio itself says. The latch
sink (an rppd from each latch tail to ground) takes latch current per volt
of vcc against the tails' own pushing, as in the supply-pushing note.

**Fix.** Loads 1.66 um (about 500 ohm), tails 22.6 um (2.2 units), the
emitter-follower taps at 7 um (0.7 unit), the band unit 3.18 um square,
vctl and vref at 0.75 of vcc, the latch sink 0.5 x 32 um. The osc runs at
the three corners (`--out build/work/osc/d_typ|d_slow|d_fast`, started
16:26) are in the ring core's datasheet: 1.296 GHz at slow, 0.737 GHz at
fast, K_VDD -0.27 / +0.18 / +0.30 %/V, Vbc hot 0.270 / 0.252 / 0.295 V,
9.25 mA at fast, the steering node cold 0.321 / 0.309 / 0.326 V.

**Left over.** The fine-span rule now misses at every corner (margin
-0.77 / -0.86 / -4.33 % at typ / slow / fast, against +2.14 / +1.38 /
-1.61 % before): the worst drift grew to 4.1 / 5.3 / 3.3 % (cold faster in
the upper bands, as the stronger sink did in attempt 11 of the
supply-pushing note) and the largest band step to 14.9-15.1 %, while the
least span fell at fast to 26.3 %. The swing still
spreads 1.19:1 over process: a tail from a replica of the load resistor
needs a reference that is flat over temperature and process, which the
bias cell does not have (its two cores give Ut/rppd and Ut/rsil); that
part of the design review's R41 stays open.
