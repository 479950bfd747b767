taps: the ring core's 16 phase steps with their real loads, one mismatch sample
* the routes between the blocks: pll_top's own route subcircuits
.include $ROOT/analog/pll_top.sp
.param fband0=1 fband1=1 fband2=0
* a 10 na shunt at 1 v on every node for the operating point: without it 7 of
* 30 samples at fast found none, at 1 gohm 2; it moves f by +0.4 % at fast
* (notes/taps-operating-point.md)
.option rshunt=1e8

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
Ven en 0 {vdd}

* codes: band 4 and I mid-scale (about 1 GHz), p = 0, each pin from a kit
* standard-cell buffer, as the logic's output drives it
Vb0 band0d 0 {fband0*vdd}
Vb1 band1d 0 {fband1*vdd}
Vb2 band2d 0 {fband2*vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
xdb0 band0 band0d vdd 0 sg13g2_buf_4             ; 16 switch gates of 3 um, ~80 fF
xdb1 band1 band1d vdd 0 sg13g2_buf_8             ; 16 of 6 um, ~170 fF
xdb2 band2 band2d vdd 0 sg13g2_buf_16            ; 16 of 12 um, ~330 fF
xdi0 i0 lo vdd 0 sg13g2_buf_1
xdi1 i1 lo vdd 0 sg13g2_buf_1
xdi2 i2 lo vdd 0 sg13g2_buf_1
xdi3 i3 lo vdd 0 sg13g2_buf_1
xdi4 i4 lo vdd 0 sg13g2_buf_1
xdi5 i5 lo vdd 0 sg13g2_buf_1
xdi6 i6 lo vdd 0 sg13g2_buf_1
xdi7 i7 lo vdd 0 sg13g2_buf_1
xdi8 i8 lo vdd 0 sg13g2_buf_1
xdi9 i9 lo vdd 0 sg13g2_buf_1
xdi10 i10 lo vdd 0 sg13g2_buf_1
xdi11 i11 hi vdd 0 sg13g2_buf_1
xdp0 p0 lo vdd 0 sg13g2_buf_1
xdp1 p1 lo vdd 0 sg13g2_buf_1
xdp2 p2 lo vdd 0 sg13g2_buf_1
xdp3 p3 lo vdd 0 sg13g2_buf_1
xdp4 p4 lo vdd 0 sg13g2_buf_1
xdp5 p5 lo vdd 0 sg13g2_buf_1
xdp6 p6 lo vdd 0 sg13g2_buf_1

* bias and fine control
xbias vcc 0 en vbn iref bias
xdac vdd 0 iref i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6
+ ifine pfine fine_dac

* the ring
xring vcc 0 vbn ifine pfine band0 band1 band2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ckp ckn lp ln ring_core

* reference: held low, so that ck_sa is low and the flops load the taps as
* they do for the 5 ns before each sampling edge; ~100 ohm of driver
Vref refs 0 0
xrref refs refin 0 rppd w=2u l=0.7u
xref vddr 0 refin ck_sa ck_sec ck_upd ref_buf
xsec vddr 0 ck_sec s1 s2 s3 sec_delay
xlupd nc_upd ck_upd vdd 0 sg13g2_buf_16     ; root buffer of the logic's clock tree

* SA flops on the taps: flop j compares ph[j] with ph[j+8]
xsa0 vddr 0 ck_sa ph0 ph8 sa0 sab0 sa_flop
xsa1 vddr 0 ck_sa ph1 ph9 sa1 sab1 sa_flop
xsa2 vddr 0 ck_sa ph2 ph10 sa2 sab2 sa_flop
xsa3 vddr 0 ck_sa ph3 ph11 sa3 sab3 sa_flop
xsa4 vddr 0 ck_sa ph4 ph12 sa4 sab4 sa_flop
xsa5 vddr 0 ck_sa ph5 ph13 sa5 sab5 sa_flop
xsa6 vddr 0 ck_sa ph6 ph14 sa6 sab6 sa_flop
xsa7 vddr 0 ck_sa ph7 ph15 sa7 sab7 sa_flop

* counter pair: the first divider, its converters and the second divider
xdiv0 vcc 0 vbn ckp ckn b0p b0n cml_div2
xdiv1 vcc 0 vbn b0n b0p b1p b1n cml_div2
xc2c0 vcc vdd 0 b0p b0n q0 cml2cmos
xc2c1 vcc vdd 0 b1p b1n q1 cml2cmos
xcnt vdd 0 q0 q1 q2 q3 q4 ck_watch tspc_count
xcs1 vdd 0 s1 q0 q1 q2 q3 q4 c1_0 c1_1 c1_2 c1_3 c1_4 cnt_sampler
xcs2 vdd 0 s2 q0 q1 q2 q3 q4 c2_0 c2_1 c2_2 c2_3 c2_4 cnt_sampler
xcs3 vdd 0 s3 q0 q1 q2 q3 q4 c3_0 c3_1 c3_2 c3_3 c3_4 cnt_sampler

* latch pair: the latch and the sample-clock buffer into 200 fF a side
xlat vcc 0 vbn b1p b1n lp ln fl_p fl_n cml_latch
xbuf vcc 0 vbn fl_p fl_n fsp fsn cml_buf
XCfsp fsp 0 cap_cmim w=11.4u l=11.4u                  ; ~200 fF: the converter's clock input
XCfsn fsn 0 cap_cmim w=11.4u l=11.4u

* the routes between the blocks, as pll_top carries them
xrtap 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ckp ckn lp ln pll_routes_taps
xrnet 0 vbn iref ifine pfine band0 band1 band2
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6
+ ck_sa ck_sec ck_upd s1 s2 s3 b0p b0n b1p b1n q0 q1 q2 q3 q4 ck_watch
+ c1_0 c1_1 c1_2 c1_3 c1_4 c2_0 c2_1 c2_2 c2_3 c2_4 c3_0 c3_1 c3_2 c3_3 c3_4
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 fl_p fl_n fsp fsn pll_routes

* start: the ring from a frozen wave (stages 0-3 one way, 4-7 the other),
* let go at t = 0; the dividers and the latch each set to one side, since
* their clocks are ac-coupled and in dc both switches of every latch sit at
* vgb, half open, where newton found no operating point in 3 of 30 samples
* (notes/taps-operating-point.md)
.ic v(xring.o0p)={vcc} v(xring.o0n)={vcc-0.28} v(xring.o1p)={vcc} v(xring.o1n)={vcc-0.28}
.ic v(xring.o2p)={vcc} v(xring.o2n)={vcc-0.28} v(xring.o3p)={vcc} v(xring.o3n)={vcc-0.28}
.ic v(xring.o4p)={vcc-0.28} v(xring.o4n)={vcc} v(xring.o5p)={vcc-0.28} v(xring.o5n)={vcc}
.ic v(xring.o6p)={vcc-0.28} v(xring.o6n)={vcc} v(xring.o7p)={vcc-0.28} v(xring.o7n)={vcc}
.ic v(xdiv0.mp)={vcc} v(xdiv0.mn)={vcc-0.3} v(b0p)={vcc} v(b0n)={vcc-0.3}
.ic v(xdiv1.mp)={vcc} v(xdiv1.mn)={vcc-0.3} v(b1p)={vcc} v(b1n)={vcc-0.3}
.ic v(fl_p)={vcc} v(fl_n)={vcc-0.3}

* two periods from phase 0 (0.75 ns typ, 0.95 ns slow) to 0.76 GHz
.control
set num_threads=1
* klu: the same time points as sparse 1.3 in less time (the ci-time note)
option klu
tran 2p 3.6n 0 10p
linearize
let d0 = v(ph0) - v(ph8)
let d1 = v(ph1) - v(ph9)
let d2 = v(ph2) - v(ph10)
let d3 = v(ph3) - v(ph11)
let d4 = v(ph4) - v(ph12)
let d5 = v(ph5) - v(ph13)
let d6 = v(ph6) - v(ph14)
let d7 = v(ph7) - v(ph15)
set wr_singlescale
set wr_vecnames
wrdata taps.txt d0 d1 d2 d3 d4 d5 d6 d7
* single-ended taps at the flops' inputs, for their edges' slew
wrdata taps_se.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
rusage all
.endc
.end
