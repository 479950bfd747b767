* supplies: vcc for the HBT blocks, vdd for the logic-side CMOS, vddr for the
* reference branch (ref_buf, SA flops, corrector delays), all ideal here
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
* bias on from the start: the ring is kicked at 0.1 ns, before the logic's
* first output
Ven en 0 {vdd}
* 100 MHz reference, 20 ps edges, first rising edge at 2 ns, through 50 ohm;
* from edge ref_edge on (counted from 0) every edge comes ref_step later
* (parameters of the including deck)
Vref1 refa 0 pulse(0 {vdd} 2n 20p 20p 4.98n 10n {ref_edge})
Vref2 refb refa pulse(0 {vdd} {2n + ref_edge*10n + ref_step} 20p 20p 4.98n 10n)
Rref refb refin 50
* the logic's reset, released at 15 ns, once the ring runs from its initial state
Vrst rst 0 pwl(0 0 15n 0 15.02n {vdd})

* the ADPLL: every block in transistors (the cells of signoff/pll.toml)
Xpll vcc vdd vddr 0 refin en
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6 band0 band1 band2
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7
+ c1_0 c1_1 c1_2 c1_3 c1_4 c2_0 c2_1 c2_2 c2_3 c2_4 c3_0 c3_1 c3_2 c3_3 c3_4
+ ck_watch ck_upd fsp fsn pll_top
* the sample clock's load: 200 fF a side
Cfsp fsp 0 200f
Cfsn fsn 0 200f

* pll_ctrl, co-simulated in Icarus through d_cosim (benches/loop_ctrl.sv).
* Inputs are settled levels when ck_upd rises (the SA flops and counter
* samplers settle within 1 ns of the reference edge; ck_upd comes ~4 ns
* later), so the bridges' time-step quantisation does not touch the data.
aadc [ck_upd rst ck_watch sa7 sa6 sa5 sa4 sa3 sa2 sa1 sa0 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_4 c2_3 c2_2 c2_1 c2_0 c3_4 c3_3 c3_2 c3_1 c3_0]
+ [dck drst dwatch dsa7 dsa6 dsa5 dsa4 dsa3 dsa2 dsa1 dsa0 dc1_4 dc1_3 dc1_2
+ dc1_1 dc1_0 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0 dc3_4 dc3_3 dc3_2 dc3_1
+ dc3_0] adcb
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
actrl [dck drst dwatch dsa7 dsa6 dsa5 dsa4 dsa3 dsa2 dsa1 dsa0 dc1_4 dc1_3 dc1_2
+ dc1_1 dc1_0 dc2_4 dc2_3 dc2_2 dc2_1 dc2_0 dc3_4 dc3_3 dc3_2 dc3_1
+ dc3_0]
+ [o_i11 o_i10 o_i9 o_i8 o_i7 o_i6 o_i5 o_i4 o_i3 o_i2 o_i1 o_i0 o_p6
+ o_p5 o_p4 o_p3 o_p2 o_p1 o_p0 o_band2 o_band1 o_band0 o_bias_en
+ o_locked o_holdover] null ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["pll_ctrl.vvp"] delay=10p
* logic outputs to 1.2 V levels with 50 ps edges (the output drivers of the
* synthesised logic)
adac [o_i11 o_i10 o_i9 o_i8 o_i7 o_i6 o_i5 o_i4 o_i3 o_i2 o_i1 o_i0 o_p6
+ o_p5 o_p4 o_p3 o_p2 o_p1 o_p0 o_band2 o_band1 o_band0 o_bias_en
+ o_locked o_holdover]
+ [i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0 p6 p5 p4 p3 p2 p1 p0 band2 band1
+ band0 bias_en locked holdover] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
