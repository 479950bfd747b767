* Behavioural stand-ins for the ADPLL's blocks, used only to close the loop
* before the transistor blocks existed (benches/behav/loop_behav.sp). Never
* cells, never in a sign-off bench. Same subcircuit names and ports as the
* blocks in analog/, so analog/pll_top.sp wires them unchanged.

* bias: a fixed tail bias and a 10 uA reference current
.subckt bias vcc vss en vbn iref
Vbn vbn vss 0.6
Iref vcc iref 10u
.ends bias

* fine_dac: ideal current sinks, I_u = 100 nA, p two's complement, offset 64
.subckt fine_dac vdd vss iref i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6 ifine pfine
Rref iref vss 60k
.param hb=0.6
Bi ifine vss I = 100n*( (v(i0)>hb) + 2*(v(i1)>hb) + 4*(v(i2)>hb) + 8*(v(i3)>hb)
+ + 16*(v(i4)>hb) + 32*(v(i5)>hb) + 64*(v(i6)>hb) + 128*(v(i7)>hb)
+ + 256*(v(i8)>hb) + 512*(v(i9)>hb) + 1024*(v(i10)>hb) + 2048*(v(i11)>hb) )
Bp pfine vss I = 100n*( (v(p0)>hb) + 2*(v(p1)>hb) + 4*(v(p2)>hb) + 8*(v(p3)>hb)
+ + 16*(v(p4)>hb) + 32*(v(p5)>hb) + 64*(1-(v(p6)>hb)) )
.ends fine_dac

* ring_core: a quadrature oscillator whose frequency follows the DAC current.
* f = fb(band) * (1 + kf*(Itot - 211.2u)); kf: 1e-4 of f per 100 nA unit.
.subckt ring_core vcc vss vbn ifine pfine band0 band1 band2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ckp ckn lp ln
.param f0=1.0e9 kf=1000 hb=0.6 vcm=0.55 amp=0.15
Vsi ifine nsi 0.9
Vsp pfine nsp 0.9
Vgi nsi vss 0
Vgp nsp vss 0
* frequency node (V = f / 1 GHz); band steps of 7% from band index 4 (pins 3)
Bf nf vss V = f0*(1 - 0.07*((v(band0)>hb) + 2*(v(band1)>hb) + 4*(v(band2)>hb) - 3))
+ *(1 - kf*(i(Vgi) + i(Vgp) + 211.2u)) / 1e9
Cfx nf vss 1f
* quadrature oscillator with amplitude control: x' = -w y + g x (1 - r2), y' = w x + g y (1 - r2)
Cx x vss 1n
Cy y vss 1n
Bx vss x I = 1n*( -6.2831853e9*v(nf)*v(y) + 2e8*v(x)*(1 - v(x)*v(x) - v(y)*v(y)) )
By vss y I = 1n*( 6.2831853e9*v(nf)*v(x) + 2e8*v(y)*(1 - v(x)*v(x) - v(y)*v(y)) )
* tap k lags tap 0 by k/16 of a period: sin(theta - 2 pi k / 16)
Bp0 ph0 vss V = vcm + amp*v(y)
Bp8 ph8 vss V = vcm - amp*v(y)
Bp1 ph1 vss V = vcm + amp*(v(y)*0.92388 - v(x)*0.38268)
Bp9 ph9 vss V = vcm - amp*(v(y)*0.92388 - v(x)*0.38268)
Bp2 ph2 vss V = vcm + amp*(v(y)*0.70711 - v(x)*0.70711)
Bp10 ph10 vss V = vcm - amp*(v(y)*0.70711 - v(x)*0.70711)
Bp3 ph3 vss V = vcm + amp*(v(y)*0.38268 - v(x)*0.92388)
Bp11 ph11 vss V = vcm - amp*(v(y)*0.38268 - v(x)*0.92388)
Bp4 ph4 vss V = vcm - amp*v(x)
Bp12 ph12 vss V = vcm + amp*v(x)
Bp5 ph5 vss V = vcm - amp*(v(y)*0.38268 + v(x)*0.92388)
Bp13 ph13 vss V = vcm + amp*(v(y)*0.38268 + v(x)*0.92388)
Bp6 ph6 vss V = vcm - amp*(v(y)*0.70711 + v(x)*0.70711)
Bp14 ph14 vss V = vcm + amp*(v(y)*0.70711 + v(x)*0.70711)
Bp7 ph7 vss V = vcm - amp*(v(y)*0.92388 + v(x)*0.38268)
Bp15 ph15 vss V = vcm + amp*(v(y)*0.92388 + v(x)*0.38268)
Bckp ckp vss V = vcm + amp*v(y)
Bckn ckn vss V = vcm - amp*v(y)
Blp lp vss V = vcm - amp*v(x)
Bln ln vss V = vcm + amp*v(x)
.ends ring_core

* cml_div2: toggles on each rising crossing of ckp over ckn, 30 ps delay
.subckt cml_div2 vcc vss vbn ckp ckn qp qn
Bc c vss V = 0.6 + 0.6*tanh(50*(v(ckp)-v(ckn)))
Aad [c] [dc] adcb
Aone one pu
.model pu d_pullup
Atf one dc null null dq dqb tff
Ada [dq dqb] [qp qn] dacb
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model tff d_tff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=1.2 out_high=1.5 t_rise=20p t_fall=20p)
.ends cml_div2

* cml2cmos: q = 1 when inp > inn, 40 ps
.subckt cml2cmos vcc vdd vss inp inn out
Bo o1 vss V = 0.6 + 0.6*tanh(40*(v(inp)-v(inn)))
Ro o1 out 400
Co out vss 0.1p
.ends cml2cmos

* tspc_count: 3-bit count advancing on each falling edge of clk, 60 ps
.subckt tspc_count vdd vss clk q2 q3 q4
Aad [clk] [dc] adcb
Ainv dc dcb inv1
.model inv1 d_inverter(rise_delay=1p fall_delay=1p)
Aone one pu
.model pu d_pullup
At2 one dcb null null d2 d2b tffc
At3 d2 dcb null null d3 d3b tffc
At4 d34 dcb null null d4 d4b tffc
Aand [d2 d3] d34 and2
.model and2 d_and(rise_delay=1p fall_delay=1p)
.model tffc d_tff(clk_delay=60p set_delay=60p reset_delay=60p ic=0 rise_delay=1p fall_delay=1p)
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
Ada [d2 d3 d4] [q2 q3 q4] dacv
.model dacv dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends tspc_count

* ref_buf: ck_sa and ck_sec 50 ps after refin, ck_upd 4 ns after it
.subckt ref_buf vdd vss refin ck_sa ck_sec ck_upd
Aad [refin] [dr] adcb
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
Ab1 dr dsa b50
Ab2 dr dup b4n
.model b50 d_buffer(rise_delay=50p fall_delay=50p)
.model b4n d_buffer(rise_delay=4n fall_delay=4n)
Ada [dsa dsa dup] [ck_sa ck_sec ck_upd] dacv
.model dacv dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends ref_buf

* sec_delay: D_A = 60 ps, D_B = 170 ps
.subckt sec_delay vdd vss in s1 s2 s3
Aad [in] [di] adcb
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
Ab1 di d1 ba
Ab2 d1 d2 bb
Ab3 d2 d3 bb
.model ba d_buffer(rise_delay=60p fall_delay=60p)
.model bb d_buffer(rise_delay=170p fall_delay=170p)
Ada [d1 d2 d3] [s1 s2 s3] dacv
.model dacv dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends sec_delay

* cnt_sampler: five positive-edge flops
.subckt cnt_sampler vdd vss clk d0 d1 d2 d3 d4 q0 q1 q2 q3 q4
Aad [clk d0 d1 d2 d3 d4] [dc e0 e1 e2 e3 e4] adcb
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
Af0 e0 dc null null f0 null dff
Af1 e1 dc null null f1 null dff
Af2 e2 dc null null f2 null dff
Af3 e3 dc null null f3 null dff
Af4 e4 dc null null f4 null dff
.model dff d_dff(clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=1p fall_delay=1p)
Ada [f0 f1 f2 f3 f4] [q0 q1 q2 q3 q4] dacv
.model dacv dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends cnt_sampler

* sa_flop: q = (inp > inn) at the rising clock edge
.subckt sa_flop vdd vss clk inp inn q qb
Bcmp c vss V = 0.6 + 0.6*tanh(2000*(v(inp)-v(inn)))
Aad [clk c] [dc dd] adcb
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
Af dd dc null null f fb dff
.model dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p ic=0 rise_delay=1p fall_delay=1p)
Ada [f fb] [q qb] dacv
.model dacv dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.ends sa_flop

* cml_latch and cml_buf: pass-through at CML levels
.subckt cml_latch vcc vss vbn dp dn ckp ckn qp qn
Bp qp vss V = 1.35 + 0.15*tanh(20*(v(dp)-v(dn)))
Bn qn vss V = 1.35 - 0.15*tanh(20*(v(dp)-v(dn)))
.ends cml_latch
.subckt cml_buf vcc vss vbn inp inn outp outn
Bp outp vss V = 1.35 + 0.15*tanh(20*(v(inp)-v(inn)))
Bn outn vss V = 1.35 - 0.15*tanh(20*(v(inp)-v(inn)))
.ends cml_buf
