.subckt pll_top vcc vdd vddr vss refin en
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6 band0 band1 band2
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7
+ c1_0 c1_1 c1_2 c1_3 c1_4 c2_0 c2_1 c2_2 c2_3 c2_4 c3_0 c3_1 c3_2 c3_3 c3_4
+ ck_watch ck_upd fsp fsn
* bias and fine control
xbias vcc vss en vbn iref bias
xdac vdd vss iref i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6
+ ifine pfine fine_dac
* the ring: 16 phases, counter tap pair ckp/ckn, latch tap pair lp/ln
xring vcc vss vbn ifine pfine band0 band1 band2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ckp ckn lp ln ring_core
* counter: two CML dividers (bits 0, 1), their CMOS converters, three bits
* clocked by bit 0 and enabled by bit 1
xdiv0 vcc vss vbn ckp ckn b0p b0n cml_div2
xdiv1 vcc vss vbn b0n b0p b1p b1n cml_div2
xc2c0 vcc vdd vss b0p b0n q0 cml2cmos
xc2c1 vcc vdd vss b1p b1n q1 cml2cmos
xcnt vdd vss q0 q1 q2 q3 q4 ck_watch tspc_count
* reference path: SA clocks, the corrector's clock, the logic's clock
xref vddr vss refin ck_sa ck_sec ck_upd ref_buf
xsec vddr vss ck_sec s1 s2 s3 sec_delay
* phase sampling: flop j compares ph[j] with ph[j+8]
xsa0 vddr vss ck_sa ph0 ph8 sa0 sab0 sa_flop
xsa1 vddr vss ck_sa ph1 ph9 sa1 sab1 sa_flop
xsa2 vddr vss ck_sa ph2 ph10 sa2 sab2 sa_flop
xsa3 vddr vss ck_sa ph3 ph11 sa3 sab3 sa_flop
xsa4 vddr vss ck_sa ph4 ph12 sa4 sab4 sa_flop
xsa5 vddr vss ck_sa ph5 ph13 sa5 sab5 sa_flop
xsa6 vddr vss ck_sa ph6 ph14 sa6 sab6 sa_flop
xsa7 vddr vss ck_sa ph7 ph15 sa7 sab7 sa_flop
* counter samples C1..C3 for the sampling-error corrector
xcs1 vdd vss s1 q0 q1 q2 q3 q4 c1_0 c1_1 c1_2 c1_3 c1_4 cnt_sampler
xcs2 vdd vss s2 q0 q1 q2 q3 q4 c2_0 c2_1 c2_2 c2_3 c2_4 cnt_sampler
xcs3 vdd vss s3 q0 q1 q2 q3 q4 c3_0 c3_1 c3_2 c3_3 c3_4 cnt_sampler
* the 250 MHz sample clock: bit 1 retimed on the ring's tap pair, then buffered
xlat vcc vss vbn b1p b1n lp ln fl_p fl_n cml_latch
xbuf vcc vss vbn fl_p fl_n fsp fsn cml_buf
.ends pll_top
