* the dco's phase beyond dco_fc*time, which the dividers read too
.global dco_th

.subckt fine_dac vdd vss iref i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6 ifine pfine
.param hb={vdd/2}
Rref iref vss 60k
Bi ifine vss I = 100n*((v(i0)>hb) + 2*(v(i1)>hb) + 4*(v(i2)>hb) + 8*(v(i3)>hb)
+ + 16*(v(i4)>hb) + 32*(v(i5)>hb) + 64*(v(i6)>hb) + 128*(v(i7)>hb)
+ + 256*(v(i8)>hb) + 512*(v(i9)>hb) + 1024*(v(i10)>hb) + 2048*(v(i11)>hb))
Bp pfine vss I = 100n*((v(p0)>hb) + 2*(v(p1)>hb) + 4*(v(p2)>hb) + 8*(v(p3)>hb)
+ + 16*(v(p4)>hb) + 32*(v(p5)>hb) + 64*(1 - (v(p6)>hb)))
.ends fine_dac

.subckt ring_core vcc vss vbn ifine pfine band0 band1 band2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ckp ckn lp ln
.param hb={vdd/2}
.param tw={6.283185307179586} kt={1/tanh(dco_g)}

* dac currents sensed at the pins, in codes
Vsi ifine nsi 0.9
Vgi nsi vss 0
Vsp pfine nsp 0.9
Vgp nsp vss 0
Bci ci vss V = -i(Vgi)/100n
Bcp cp vss V = -i(Vgp)/100n - 64

* dac settling
Rci ci cil 1k
Cci cil vss {dco_tau_i/1k}
Rcp cp cpl 1k
Ccp cpl vss {dco_tau_p/1k}

* control: 8192 a band index (0 slowest, band = 7 - index) plus the code
Bctl ctl vss V = 8192*(7 - ((v(band0)>hb) + 2*(v(band1)>hb) + 4*(v(band2)>hb)))
+ + v(cil) + dco_p_per_i*v(cpl)

* dco_th in cycles: a volt a cycle stays within a few volts, where reltol
* keeps it to a few thousandths of a cycle
Bth vss dco_th I = 1p*(pwl(v(ctl), @DCO_TABLE@) - dco_fc)
Cth dco_th vss 1p

* taps: ph[k] lags ph0 by k/16 of a cycle; a tanh of the sine gives the
* fitted edge with no breakpoint
Bt0 t0 vss V = dco_vcm + dco_amp*kt*tanh(dco_g*sin(tw*(dco_fc*time + v(dco_th))))
Bt1 t1 vss V = dco_vcm + dco_amp*kt*tanh(dco_g*sin(tw*(dco_fc*time + v(dco_th) - 1/16)))
Bt2 t2 vss V = dco_vcm + dco_amp*kt*tanh(dco_g*sin(tw*(dco_fc*time + v(dco_th) - 2/16)))
Bt3 t3 vss V = dco_vcm + dco_amp*kt*tanh(dco_g*sin(tw*(dco_fc*time + v(dco_th) - 3/16)))
Bt4 t4 vss V = dco_vcm + dco_amp*kt*tanh(dco_g*sin(tw*(dco_fc*time + v(dco_th) - 4/16)))
Bt5 t5 vss V = dco_vcm + dco_amp*kt*tanh(dco_g*sin(tw*(dco_fc*time + v(dco_th) - 5/16)))
Bt6 t6 vss V = dco_vcm + dco_amp*kt*tanh(dco_g*sin(tw*(dco_fc*time + v(dco_th) - 6/16)))
Bt7 t7 vss V = dco_vcm + dco_amp*kt*tanh(dco_g*sin(tw*(dco_fc*time + v(dco_th) - 7/16)))
Bt8 t8 vss V = 2*dco_vcm - v(t0)
Bt9 t9 vss V = 2*dco_vcm - v(t1)
Bt10 t10 vss V = 2*dco_vcm - v(t2)
Bt11 t11 vss V = 2*dco_vcm - v(t3)
Bt12 t12 vss V = 2*dco_vcm - v(t4)
Bt13 t13 vss V = 2*dco_vcm - v(t5)
Bt14 t14 vss V = 2*dco_vcm - v(t6)
Bt15 t15 vss V = 2*dco_vcm - v(t7)

* an emitter follower's output resistance
R0 t0 ph0 150
R1 t1 ph1 150
R2 t2 ph2 150
R3 t3 ph3 150
R4 t4 ph4 150
R5 t5 ph5 150
R6 t6 ph6 150
R7 t7 ph7 150
R8 t8 ph8 150
R9 t9 ph9 150
R10 t10 ph10 150
R11 t11 ph11 150
R12 t12 ph12 150
R13 t13 ph13 150
R14 t14 ph14 150
R15 t15 ph15 150
Rckp t0 ckp 150
Rckn t8 ckn 150
Rlp t6 lp 150
Rln t14 ln 150
.ends ring_core

* stage 0 toggles div_delay after each rising crossing of ckp over ckn,
* stage 1 after each falling one of stage 0; the output is a function of
* the ring's phase, so it has no breakpoint either
.subckt cml_div2 vcc vss vbn ckp ckn qp qn stage=0
.param kd={1/tanh(div_g)} lag={dco_fc*div_delay}
.param offset={stage == 0 ? lag : 2*lag + 1} ratio={stage == 0 ? 2 : 4}
Bx x vss V = kd*tanh(div_g*sin(6.283185307179586/ratio*(dco_fc*time + v(dco_th) - offset)))
Bp op vss V = v(vcc) - div_swing*(1 - v(x))/2
Bn on vss V = v(vcc) - div_swing*(1 + v(x))/2

* a cml stage's load resistance
Rop op qp 300
Ron on qn 300
.ends cml_div2
