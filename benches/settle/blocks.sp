* behavioural DCO (ring core and fine DAC) and dividers for the settling run;
* the other blocks stay transistors. Parameters come from the fit at the
* corner (benches/settle/settle.py writes them).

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
* DAC currents sensed at the pins, in codes
Vsi ifine nsi 0.9
Vgi nsi vss 0
Vsp pfine nsp 0.9
Vgp nsp vss 0
Bci ci vss V = -i(Vgi)/100n
Bcp cp vss V = -i(Vgp)/100n - 64
* the DACs' settling as first-order lags
Rci ci cil 1k
Cci cil vss {dco_tau_i/1k}
Rcp cp cpl 1k
Ccp cpl vss {dco_tau_p/1k}
* control: 8192 per band index (0 slowest, band = 7 - index) plus the code
Bctl ctl vss V = 8192*(7 - ((v(band0)>hb) + 2*(v(band1)>hb) + 4*(v(band2)>hb)))
+ + v(cil) + dco_p_per_i*v(cpl)
* an oscillator at 16 f keeps its phase exactly; a twisted ring of eight
* flops divides it into the 16 taps, ph[k] lagging ph0 by k/16 of a period
Aosc ctl clk16 dco_osc
.model dco_osc d_osc(cntl_array=[{dco_cntl}] freq_array=[{dco_freq}] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-13 fall_delay=1e-13)
Aj0 q7b clk16 null null q0 q0b dco_ff
Aj1 q0 clk16 null null q1 q1b dco_ff
Aj2 q1 clk16 null null q2 q2b dco_ff
Aj3 q2 clk16 null null q3 q3b dco_ff
Aj4 q3 clk16 null null q4 q4b dco_ff
Aj5 q4 clk16 null null q5 q5b dco_ff
Aj6 q5 clk16 null null q6 q6b dco_ff
Aj7 q6 clk16 null null q7 q7b dco_ff
.model dco_ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-13 fall_delay=1e-13)
Ataps [q0 q1 q2 q3 q4 q5 q6 q7] [t0 t1 t2 t3 t4 t5 t6 t7] dco_tap
.model dco_tap dac_bridge(out_low={dco_vcm - dco_amp} out_high={dco_vcm + dco_amp}
+ t_rise={dco_edge} t_fall={dco_edge})
* complements follow without events of their own; each tap leaves through
* about an emitter follower's output resistance
Bt8 t8 vss V = 2*dco_vcm - v(t0)
Bt9 t9 vss V = 2*dco_vcm - v(t1)
Bt10 t10 vss V = 2*dco_vcm - v(t2)
Bt11 t11 vss V = 2*dco_vcm - v(t3)
Bt12 t12 vss V = 2*dco_vcm - v(t4)
Bt13 t13 vss V = 2*dco_vcm - v(t5)
Bt14 t14 vss V = 2*dco_vcm - v(t6)
Bt15 t15 vss V = 2*dco_vcm - v(t7)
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

* toggles on each rising crossing of ckp over ckn after the fitted delay;
* CML levels below vcc, edges rounded by a first-order lag
.subckt cml_div2 vcc vss vbn ckp ckn qp qn
Bc c vss V = 0.6 + 0.6*tanh(50*(v(ckp) - v(ckn)))
Aad [c] [dc] div_in
Aone one div_one
Atf one dc null null dq dqb div_tff
Ada [dq] [q1] div_out
Rq q1 q2 1k
Cq q2 vss {div_edge/2.2/1k}
Bp op vss V = vcc - div_swing*(1 - v(q2))
Bn on vss V = vcc - div_swing*v(q2)
* about a CML stage's load resistance
Rop op qp 300
Ron on qn 300
.model div_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model div_one d_pullup
.model div_tff d_tff(clk_delay={div_delay} set_delay={div_delay} reset_delay={div_delay} ic=0 rise_delay=1p fall_delay=1p)
.model div_out dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.ends cml_div2
