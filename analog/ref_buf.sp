* ref_buf: reference path of the ADPLL (1.2 V CMOS, own decoupled vdd branch)
*
* Ports: vdd vss refin ck_sa ck_sec ck_upd
* refin: 1.2 V CMOS, 100 MHz, 20 ps edges; ~45 fF of input load.
* ck_sa:  rises with refin; drives the 8 sa_flop clocks (star, ~12 fF each
*         plus ~15 fF of wire an arm, ~220 fF in all).
* ck_sec: rises with refin; drives sec_delay's input (one small gate). Its
*         driver is a copy of ck_sa's and carries a dummy load equal to the
*         8 flop clock inputs and 7 star arms, so the two track over corners
*         and vdd (skew <= 5 ps).
* ck_upd: rises ~4 ns after refin (window 3-5.5 ns), the logic's clock; it
*         falls ~0.5 ns after refin falls (high 0.7-2.2 ns, see below).
*
* Delay path refin -> ck_sa is two inverters (116 ps at typ): d(delay)/d(vdd)
* of a CMOS stage is ~0.8 of its delay per volt, so the path is kept to two
* stages for R13 (0.1 ps/mV: met at typ, not at slow). Assumed supply: the branch of the reference
* path (ref_buf, 8 sa_flop, sec_delay) fed through ~1 ohm from the 1.2 V
* rail with >= 20 pF of local MIM decoupling (bench: benches/blocks/ref_buf.sp).
*
* ck_upd: refin's complement (n1) drives a skewed stage that charges a MIM
* capacitor through an rppd resistor (RC ~ 4.2 ns: resistor and MIM corners
* only, no MOS current in the timing) and discharges it fast through an
* NMOS; a Schmitt trigger regenerates the slow ramp (no double edge from
* noise on the ramp), and three tapered inverters drive the output. The
* rising delay is RC*ln(vdd/(vdd - VT+)) + ~0.1 ns; the ramp is reset when
* refin falls, so ck_upd falls ~0.5 ns after refin does. The ramp must cross VT+ before refin
* falls (5 ns): the margin is printed by the bench (upd_margin_mv).
*
* Measured (benches/blocks/ref_buf.sp; typ / slow / fast; docs/ref_buf.md):
*   refin -> ck_sa 116 / 157 / 91 ps; ck_sec - ck_sa 1.0 / 1.4 / 0.8 ps;
*   SA star skew 0 ps in schematic (identical arms; set by the drawn star)
*   d(t_sa)/d(vdd) -0.100 / -0.169 / -0.057 ps/mV      UNMET at slow
*   (to the flops' sampling edge, flop clock inverter included:
*   -0.21 / -0.34 / -0.13 ps/mV)
*   ck_sa 10-90 % rise / fall 110 / 58 ps (typ)
*   refin -> ck_upd 4.00 / 4.97 / 3.13 ns, high for 1.5 / 0.7 / 2.2 ns;
*   ramp margin at the Schmitt trip 113 / 16 / 232 mV  (slow: thin,
*   notes/ref_buf-upd-margin.md); ck_upd edges 48 / 43 ps (typ)
*   supply current 149 uA (typ)
* 22 MOS + one rppd + two MIM (and one wire estimate).
.subckt ref_buf vdd vss refin ck_sa ck_sec ck_upd
* ---- input inverter: ~45 fF on refin; drives the two 48u drivers (~170 fF)
* at a fan-out of ~4
Mi_p   n1    refin vdd vdd sg13_lv_pmos w=16u l=0.13u
Mi_n   n1    refin vss vss sg13_lv_nmos w=8u  l=0.13u
* ---- ck_sa driver: ~220 fF (8 flop clocks + star wire), fan-out ~2.5 ----
Msa_p  ck_sa  n1  vdd vdd sg13_lv_pmos w=32u l=0.13u
Msa_n  ck_sa  n1  vss vss sg13_lv_nmos w=16u l=0.13u
* ---- ck_sec driver: a copy of the ck_sa driver ----
Msc_p  ck_sec n1  vdd vdd sg13_lv_pmos w=32u l=0.13u
Msc_n  ck_sec n1  vss vss sg13_lv_nmos w=16u l=0.13u
* dummy load on ck_sec = ck_sa's load less sec_delay's input and one arm:
* 8 replicas of the sa_flop clock inverter (3u/1.5u each, with their own
* output load, ~22 fF each: Miller included) and 7 arms of star wire: a
* dummy route of ~700 um of the star's metal (0.15 fF/um), an estimate like
* the star's own Cw until drawn, so that the two track over corners
Mdm_p  ckd    ck_sec vdd vdd sg13_lv_pmos w=3u  l=0.13u m=8
Mdm_n  ckd    ck_sec vss vss sg13_lv_nmos w=1.5u l=0.13u m=8
Cdm_o  ckd    vss cap_cmim w=11u  l=11u
Cw_dm  ck_sec vss 105f
* ---- ck_upd: ~4 ns after refin rises ----
* skewed stage: PMOS switch into the rppd (charges r through R), NMOS resets
* r quickly when refin is low. PMOS 2u: its on-resistance (~1 kohm) is a
* small part of R.
Mu_p   ua    n1   vdd vdd sg13_lv_pmos w=2u  l=0.13u
Ru     ua    r    vss rppd w=0.5u l=36u b=0
Mu_n   r     n1   vss vss sg13_lv_nmos w=2u  l=0.13u
* 200 fF MIM: large against the Schmitt's ~6 fF input, so RC (~4.2 ns with
* the ~21 kohm rppd, 72 squares) sets the delay
Cu     r     vss  cap_cmim w=11.5u l=11.5u
* Schmitt trigger (inverting): VT+ ~0.72 V (NMOS stack 2u against the
* 0.5u feedback NMOS; sets the delay with RC), VT- ~0.5 V; the feedback
* gives one clean edge from the slow ramp
Ms_p1  sp    r    vdd vdd sg13_lv_pmos w=1u  l=0.13u
Ms_p2  s     r    sp  vdd sg13_lv_pmos w=1u  l=0.13u
Ms_n2  s     r    sn  vss sg13_lv_nmos w=2u  l=0.13u
Ms_n1  sn    r    vss vss sg13_lv_nmos w=2u  l=0.13u
Ms_pf  sp    s    vss vdd sg13_lv_pmos w=0.3u l=0.13u
Ms_nf  sn    s    vdd vss sg13_lv_nmos w=0.5u l=0.13u
* three tapered inverters: the Schmitt's output edge is slow (~100 ps),
* these restore a ~20 ps edge into the logic's clock input (~20 fF)
Mo1_p  o1    s    vdd vdd sg13_lv_pmos w=1u  l=0.13u
Mo1_n  o1    s    vss vss sg13_lv_nmos w=0.5u l=0.13u
Mo2_p  o2    o1   vdd vdd sg13_lv_pmos w=2u  l=0.13u
Mo2_n  o2    o1   vss vss sg13_lv_nmos w=1u  l=0.13u
Mo3_p  ck_upd o2  vdd vdd sg13_lv_pmos w=6u  l=0.13u
Mo3_n  ck_upd o2  vss vss sg13_lv_nmos w=3u  l=0.13u
.ends ref_buf
