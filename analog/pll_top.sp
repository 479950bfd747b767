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
* routes between the blocks (doc/floorplan.md)
xrtap vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ckp ckn lp ln pll_routes_taps
xrnet vss vbn iref ifine pfine band0 band1 band2
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6
+ ck_sa ck_sec ck_upd s1 s2 s3 b0p b0n b1p b1n q0 q1 q2 q3 q4 ck_watch
+ c1_0 c1_1 c1_2 c1_3 c1_4 c2_0 c2_1 c2_2 c2_3 c2_4 c3_0 c3_1 c3_2 c3_3 c3_4
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 fl_p fl_n fsp fsn pll_routes
.ends pll_top

* the ring's tap routes, which lie in no block: each tap drops straight from
* its stage to the flop under it (flops at the stage pitch), the counter and
* latch pairs straight up into the divider and the latch, so all 20 are one
* length. Metal3, 0.4 um, shields both sides at 0.42 um: 0.094 fF/um to
* substrate (the kit's tech LEF, area 0.012 fF/um2, edge 0.0448 fF/um) and
* 2 x 0.042 to the shields (the kit's ITF: 0.49 um thick, er 4.1): 0.18 fF/um.
* Wire resistance (0.26 ohm/um) is left out: under 7 ohm here
.subckt pll_routes_taps vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11
+ ph12 ph13 ph14 ph15 ckp ckn lp ln cw=0.18f
Cph0 ph0 vss {24*cw}      ; stage edge to the flop's pair: 4 in the ring, 8 gap, 6 in the flop, 6 jog
Cph1 ph1 vss {24*cw}
Cph2 ph2 vss {24*cw}
Cph3 ph3 vss {24*cw}
Cph4 ph4 vss {24*cw}
Cph5 ph5 vss {24*cw}
Cph6 ph6 vss {24*cw}
Cph7 ph7 vss {24*cw}
Cph8 ph8 vss {24*cw}
Cph9 ph9 vss {24*cw}
Cph10 ph10 vss {24*cw}
Cph11 ph11 vss {24*cw}
Cph12 ph12 vss {24*cw}
Cph13 ph13 vss {24*cw}
Cph14 ph14 vss {24*cw}
Cph15 ph15 vss {24*cw}
Cckp ckp vss {24*cw}      ; stage 0 up into the divider above it, as the taps
Cckn ckn vss {24*cw}
Clp lp vss {24*cw}        ; stage 6 up into the latch above it
Cln ln vss {24*cw}
.ends pll_routes_taps

* the other routes between blocks, at the same 0.18 fF/um (Metal3 or Metal4,
* shielded where they pass the ring); lengths from the floorplan's waypoints;
* wire resistance left out (the longest signal route, b1, 50 ohm)
.subckt pll_routes vss vbn iref ifine pfine band0 band1 band2
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6
+ ck_sa ck_sec ck_upd s1 s2 s3 b0p b0n b1p b1n q0 q1 q2 q3 q4 ck_watch
+ c1_0 c1_1 c1_2 c1_3 c1_4 c2_0 c2_1 c2_2 c2_3 c2_4 c3_0 c3_1 c3_2 c3_3 c3_4
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 fl_p fl_n fsp fsn cw=0.18f
* bias and fine control
Cvbn vbn vss {470*cw}     ; bias to the ring's strip, then along the top to the latch, buffer and dividers
Ciref iref vss {20*cw}    ; bias to the dac below it
Cifine ifine vss {24*cw}  ; dac to the ring's strip beside it
Cpfine pfine vss {24*cw}
Cband0 band0 vss {90*cw}  ; logic up to the ring's strip
Cband1 band1 vss {90*cw}
Cband2 band2 vss {90*cw}
Ci0 i0 vss {40*cw}        ; logic to the dac beside it
Ci1 i1 vss {40*cw}
Ci2 i2 vss {40*cw}
Ci3 i3 vss {40*cw}
Ci4 i4 vss {40*cw}
Ci5 i5 vss {40*cw}
Ci6 i6 vss {40*cw}
Ci7 i7 vss {40*cw}
Ci8 i8 vss {40*cw}
Ci9 i9 vss {40*cw}
Ci10 i10 vss {40*cw}
Ci11 i11 vss {40*cw}
Cp0 p0 vss {40*cw}
Cp1 p1 vss {40*cw}
Cp2 p2 vss {40*cw}
Cp3 p3 vss {40*cw}
Cp4 p4 vss {40*cw}
Cp5 p5 vss {40*cw}
Cp6 p6 vss {40*cw}
* reference path: ck_sa's h-tree, every flop 142 um from ref_buf; ck_sec as
* long as an arm, so it reaches sec_delay when ck_sa reaches the flops
Cck_sa ck_sa vss {518*cw} ; trunk 6, arms 2 x 72, 4 x 36, 8 x 18, drops 8 x 10
Cck_sec ck_sec vss {142*cw}
Cck_upd ck_upd vss {20*cw} ; ref_buf down to the logic's clock root
Cs1 s1 vss {24*cw}        ; sec_delay up into the samplers, one length
Cs2 s2 vss {24*cw}
Cs3 s3 vss {24*cw}
* counter: dividers above stage 0 and beside it, converters, bits and samplers in one group
Cb0p b0p vss {60*cw}      ; first divider to the second and to its converter
Cb0n b0n vss {60*cw}
Cb1p b1p vss {192*cw}     ; second divider to its converter and along the ring's top to the latch
Cb1n b1n vss {192*cw}
Cq0 q0 vss {25*cw}        ; inside the counter group, the five bits one length
Cq1 q1 vss {25*cw}
Cq2 q2 vss {25*cw}
Cq3 q3 vss {25*cw}
Cq4 q4 vss {25*cw}
Cck_watch ck_watch vss {90*cw} ; counter group down to the logic
Cc1_0 c1_0 vss {90*cw}
Cc1_1 c1_1 vss {90*cw}
Cc1_2 c1_2 vss {90*cw}
Cc1_3 c1_3 vss {90*cw}
Cc1_4 c1_4 vss {90*cw}
Cc2_0 c2_0 vss {90*cw}
Cc2_1 c2_1 vss {90*cw}
Cc2_2 c2_2 vss {90*cw}
Cc2_3 c2_3 vss {90*cw}
Cc2_4 c2_4 vss {90*cw}
Cc3_0 c3_0 vss {90*cw}
Cc3_1 c3_1 vss {90*cw}
Cc3_2 c3_2 vss {90*cw}
Cc3_3 c3_3 vss {90*cw}
Cc3_4 c3_4 vss {90*cw}
Csa0 sa0 vss {70*cw}      ; flops down past ref_buf into the logic
Csa1 sa1 vss {70*cw}
Csa2 sa2 vss {70*cw}
Csa3 sa3 vss {70*cw}
Csa4 sa4 vss {70*cw}
Csa5 sa5 vss {70*cw}
Csa6 sa6 vss {70*cw}
Csa7 sa7 vss {70*cw}
* sample clock: latch to the buffer beside it, buffer up to the ip's edge
Cfl_p fl_p vss {20*cw}
Cfl_n fl_n vss {20*cw}
Cfsp fsp vss {90*cw}
Cfsn fsn vss {90*cw}
.ends pll_routes
