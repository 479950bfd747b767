# Model: the reference path's jitter was its noise over the jitter band only

**What failed.** The model bench at slow printed ref_path_ps_rms 0.0015 and
jitter_lin_ref_ps 0.0004-0.0005 at every corner (`signoff sim
signoff/pll.toml model --corner slow`, run of 2026-12-22 16:32-16:45,
ref_in_noise_uv_rms 43.5, ref_in_slew_v_per_ns 28.3). That is 1.5 fs for
an edge through ref_buf's two inverters, where the thermal noise of a
CMOS stage of this size gives tens of fs. Before the design review's R49
the model printed 0.41 ps, but that figure was an assumed 20 mV of
supply noise times the delay per mV, not device noise.

**Cause.** The units were right: ngspice's totals are rms volts (a 1 pF
node on 500 ohm gives onoise_total 64.3 uV, exactly sqrt(kT/C)), and the
slope was in V/s. The slip was the band. ref_buf's noise was taken as
its input-referred density at ck_sa's DC trip point, integrated over
10 kHz to 50 MHz, and divided by the reference's slope. An edge samples
the noise of each node over that node's whole band, once a reference
period, so all of it folds into 0 to 50 MHz; the jitter band applies to
the sequence of edge errors, which the model already integrates through
the loop's H. The density over the jitter band alone kept only a few
percent of it. Referring the chain's noise to the input through its DC
gain (228 at the trip point, with a pole near 50 MHz) also assumes an
input slow enough for the chain to follow, which a 40 ps edge is not.

**Fix.** ck_sa's edge error is now the sum in power of three parts, each
read at ck_sa's trip point in the noise deck:

| part | noise | divided by |
|---|---|---|
| refin | v(refin) over 10 kHz to 200 GHz (the reference's source resistance on ref_buf's input, about kT/C) | refin's slope |
| n1 | the input inverter's own white current density at 1 GHz into n1, integrated while n1 slews half the swing (sigma_q^2 = S_i t / 2, t = vdd / (2 slope)) | C(n1) times n1's slope |
| ck_sa | the same for ck_sa's driver | C(ck_sa) times ck_sa's slope |

Each node's capacitance comes from the test current's transimpedance at
10 GHz, and each slope from the supply deck's waves after the reference
rises (n1 is now written there). tests/measure/test_model_ref_path.py
holds each part to a hand figure (kT/C on 33 fF over a 40 ps edge:
14.3 fs; 1e-22 A^2/Hz into 100 fF at 20 V/ns: 19.4 fs) and the loop's
integral of white edge noise through a one-pole H to its arctangent.

**Scratch check at slow** (the noise deck's operating point with the
sections above, build/work/scratch_ref, 2026-12-22 21:18-21:20): v(refin)
0.406 mV rms (kT/C of 33 fF at 125 C), n1 7.9 pA/rtHz on 124 fF, ck_sa
9.3 pA/rtHz on 76 fF; with ck_sa's slope of 17 V/ns from the last
sign-off run's supply deck and n1's assumed at 10-25 V/ns, 34-47 fs.

**Run.** `PLL_LONE_CORES=1 signoff sim signoff/pll.toml model --corner
slow -j 1 --out build/work/model_slow_ref`, 2026-12-22 21:26-21:52 UTC,
commit fe63581:

| figure | value |
|---|---|
| ref_in_noise_uv_rms (v(refin), whole band) | 406.0 |
| ref_in / n1 / cksa slew, V/ns | 28.3 / 18.0 / 17.0 |
| ref_n1 / ref_cksa noise, pA/rtHz | 7.91 / 9.35 |
| ref_n1 / ref_cksa cap, fF | 123.9 / 75.7 |
| ref_path_in / n1 / cksa, fs rms | 14.3 / 14.1 / 29.7 |
| ref_path_ps_rms | 0.0358 (was 0.0015) |
| jitter_lin_ref_ps | 0.0126 (was 0.0004-0.0005) |
| jitter_lin_quant / ring / dac, ps | 6.355 / 5.740 / 1.216 |
| jitter_lin_ps, jitter_ps | 8.650, 8.650 |
| jitter_edge_ps (quantiser alone 3.489) | 5.156 |

The reference path now reads 36 fs an edge and 13 fs after the loop,
against the architecture's 1 ps for the reference, and jitter_ps is
unchanged to the printed digit, since the part adds in power.
