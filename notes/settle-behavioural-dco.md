# Settling run: timestep too small, then 23 s a reference edge

**What failed.** The settling run (benches/settle) first modelled the DCO as
a phase integrator: a 1 pF capacitor charged by a current proportional to
the fitted frequency, with the taps as sines of its voltage. Scratch runs at
typ on 2026-12-20 (11:59-12:40) stopped with "timestep too small" at 270,
305 and 325 ns, each time on the CML buffer's output transistor. The phase
node grew by a volt a cycle, so that reltol allowed a third of a cycle of
Newton error at 300 ns. The DCO then became an XSPICE d_osc at 16 f,
divided by a twisted ring of eight flops into the 16 taps, with the
dividers as d_tff toggles behind bridges. That run still stopped with
"timestep too small" on the buffer's output transistor at 168 ns (13:53),
and it took 31 s a reference edge on a lightly loaded machine and 60 s with
fifteen runs on its eight cores.

**Causes.** The stop was the NaN from the HBT thermal node (the note on the
HBT thermal node): with every HBT at a fixed temperature rise the same deck
ran 77.5 ns through at typ (2026-12-20, 22:34:50-22:37:55, 184.8 s,
10,267 time points, 34,025 iterations, 23 s a reference edge). The time was
set by three things:
- Every tap edge of the d_osc, the flops and the bridges was an event with
  its breakpoint, 32 or more a nanosecond: the deck took 132 time points a
  nanosecond, against 64 with the taps as smooth functions of time.
- The logic's bridges lower ngspice's truncation tolerance (trtol) from 7 to
  1 for the whole deck.
- The deck still carried the bias cell, the latch and the buffer, whose
  outputs drive only behavioural blocks or the IP's output.

**Fix.** The behavioural DCO keeps its phase beyond f_c t as a 1 pF
capacitor charged by 1 pA a hertz of frequency error, so the node stays
within a few volts (a few thousandths of a cycle of reltol). The taps are
tanh of the sine of f_c time plus that phase, with the fitted common mode,
amplitude and edge, and the dividers are the same function of the phase at
a half and a quarter of its rate, with the fitted delay, swing and edge.
Nothing in the DCO or the dividers is an event. The bias, latch and buffer
are left out: their outputs feed only the behavioural blocks or the IP's
output, and their loads are in the fit. The run sets `xtrtol=7`, ngspice's
own truncation tolerance, and a 50 ps maximum step. The start is the
review's (R29): I 48 codes above lock, the reference 4 LSB late from the
edge after entry, 96 edges after it. In the model (its typ fit of 12:24)
that start settles in about 80 edges, against 94 for a 4 LSB lead with I
above lock, 82 for a 4 LSB lead with I below, and 96 for a 10 LSB lead
with I below (the agree bench's step).

Each change, measured on the first 7 reference edges (77.5 ns) at typ,
2026-12-20, with other designers' runs on the machine (load 4 to 7):

| deck | wall | time points | iterations | e over the edges |
|---|---|---|---|---|
| d_osc and bridges, 25 ps, trtol 1 (22:34:50) | 184.8 s | 10,267 | 34,025 | 1 7 5 3 1 1 -1 |
| phase-function taps and dividers (22:39:18) | 94.2 s | 5,000 | 17,897 | 1 7 5 3 3 1 -1 |
| the same less latch and buffer (22:43:06) | 81.1 s | 4,979 | 17,613 | 1 7 5 3 3 1 -1 |
| phase functions, trtol 7 (22:43:06) | 60.5 s | 3,478 | 12,953 | 1 7 5 3 1 1 -1 |
| phase functions, trtol 7, 50 ps (22:44:54) | 41.6 s | 2,168 | 9,609 | 1 7 5 3 1 1 -1 |
| phase functions, trtol 7, 100 ps (22:45:50) | 50.5 s | 1,719 | 8,700 | 1 7 5 3 1 1 -1 |

The first row started from another phase of the ring, so its e differs.
With trtol 7 the counter tap pair's crossings stayed within 0.3 ps of the
trtol 1 run up to the fifth edge, where a sample lay that close to an SA
decision and e took the other value. On the run as it now stands (bias,
latch and buffer left out, 10 edges from the review's start), trtol 7 with
50 ps kept every crossing within 0.73 ps of trtol 1 with 25 ps over 107
cycles and gave the same e on nine edges of ten; the tenth read -7 for -5
(runs of 22:55:10 and 22:57:12, 3.9 and 10.5 s an edge). A 100 ps step
saved 9 % beside 50 ps, moved the crossings by up to 11 ps and a decision
on the sixth edge, so 50 ps stays.

**Runs through.** `signoff sim signoff/pll.toml loop_settle --corner C -j 1`,
2026-12-20; the settling run (98 reference edges) runs beside the ten
transistor edges after the fit:

| corner (out folder, start) | fit | settling run | transistor edges | locked, e_first | I at the start, in the judged 32 | e within +-1 from |
|---|---|---|---|---|---|---|
| typ (build/work/settle/typ2, 23:11) | 5.6 min | 6.5 min, 4.0 s an edge | 8.9 min | 1, 9 | 2880, 2832-2833 | edge 34 |
| slow (build/work/settle/slow1, 23:26) | 6.3 min | 7.9 min, 4.9 s an edge | 10.9 min | 1, 9 | 2595, 2547-2549 | edge 33 |
| fast (build/work/settle/fast1, 23:44) | 9.3 min | 8.5 min, 5.2 s an edge | 15.6 min | 1, 9 | 1696, 1647-1648 | edge 21 |

After settling, e stays within +-1 in a limit cycle and the integral creeps
by a code every 15 to 20 edges, so i_move over the judged 32 edges is 1 at
typ and fast and 2, the most allowed, at slow. The whole bench took 14.5,
17.1 and 24.9 minutes; the ten transistor edges, not the settling run, set
its length after the fit.

The agree bench with the settling run (`signoff sim signoff/pll.toml
agree_settle --corner typ -j 1`, out build/work/settle/agree_typ1,
00:09-00:35 on 2026-12-21) started 48 codes below the model's lock code
(band 5, 1385) with its 10 LSB lead: locked = 1 (e_first 23, i_move 1), the
settling run 8.2 minutes after its own fit of 6.9 minutes, against 10.7
minutes for the ten transistor edges, so that path set the bench's 25.9
minutes. Its p stayed at +63 for eight edges and the sequencer then set R
to the sampled phase (R25), so the 10 LSB error left by realignment, not by
the loop; the loop bench's 4 LSB lag keeps p off its rail after the fourth
edge.

**Still open.** The DACs' settling (1.8 and 0.6 ns) is the model bench's
at typ, used at every corner by the loop bench's settling run.

**Where it runs now.** The bench loop_settle became the loop bench, and the
agree bench runs its settling run by default, from the review's start (a 4
LSB lag, 48 codes off lock) rather than its own 10 LSB lead:
`signoff sim signoff/pll.toml agree --corner typ -j 1 --out
build/work/s3/agree_sub_typ` (2026-12-21, 00:37-01:08, with eight other
runs on the machine) gave locked = 1, e_first 9, i_move 1, the settling
run 9.5 minutes, step_error_pct 10; at slow (`--out
build/work/s3/agree_sub_slow`, 00:37-01:05) locked = 1, e_first 7, i_move
1, 8.0 minutes, step_error_pct 10; at fast (`--out
build/work/s3/agree_sub_fast`, 00:37-01:19) locked = 1, e_first 9, i_move 1,
10.3 minutes, step_error_pct 10. The loop bench at typ (`--out
build/work/s3/loop_sub_typ`, 00:48-01:06): locked = 1, e_first 9, power_mw
27.26, spur_dbc -46.1.
