* supplies: vcc for the HBT blocks, vdd for the logic-side CMOS, vddr for the
* reference branch (ref_buf, SA flops, corrector delays), all ideal here
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
* bias on from the start: the ring is kicked at 0.1 ns, before the logic's
* first output
Ven en 0 {vdd}
* 100 MHz reference, 20 ps edges, first rising edge at 2 ns, through a kit
* resistor; from edge ref_edge on (counted from 0) every edge comes ref_step
* later (parameters of the including deck)
Vref1 refa 0 pulse(0 {vdd} 2n 20p 20p 4.98n 10n {ref_edge})
Vref2 refb refa pulse(0 {vdd} {2n + ref_edge*10n + ref_step} 20p 20p 4.98n 10n)
XRref refb refin 0 rppd w=2u l=0.5u                   ; ~100 ohm: the reference's driver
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
* logic outputs to 1.2 V levels with 50 ps edges, into the kit's buffers
* that drive the code pins as the synthesised logic's output cells do
adac [o_i11 o_i10 o_i9 o_i8 o_i7 o_i6 o_i5 o_i4 o_i3 o_i2 o_i1 o_i0 o_p6
+ o_p5 o_p4 o_p3 o_p2 o_p1 o_p0 o_band2 o_band1 o_band0 o_bias_en
+ o_locked o_holdover]
+ [i11_l i10_l i9_l i8_l i7_l i6_l i5_l i4_l i3_l i2_l i1_l i0_l p6_l p5_l p4_l p3_l
+ p2_l p1_l p0_l band2_l band1_l band0_l bias_en locked holdover] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xdi0 i0 i0_l vdd 0 sg13g2_buf_1
xdi1 i1 i1_l vdd 0 sg13g2_buf_1
xdi2 i2 i2_l vdd 0 sg13g2_buf_1
xdi3 i3 i3_l vdd 0 sg13g2_buf_1
xdi4 i4 i4_l vdd 0 sg13g2_buf_1
xdi5 i5 i5_l vdd 0 sg13g2_buf_1
xdi6 i6 i6_l vdd 0 sg13g2_buf_1
xdi7 i7 i7_l vdd 0 sg13g2_buf_1
xdi8 i8 i8_l vdd 0 sg13g2_buf_1
xdi9 i9 i9_l vdd 0 sg13g2_buf_1
xdi10 i10 i10_l vdd 0 sg13g2_buf_1
xdi11 i11 i11_l vdd 0 sg13g2_buf_1
xdp0 p0 p0_l vdd 0 sg13g2_buf_1
xdp1 p1 p1_l vdd 0 sg13g2_buf_1
xdp2 p2 p2_l vdd 0 sg13g2_buf_1
xdp3 p3 p3_l vdd 0 sg13g2_buf_1
xdp4 p4 p4_l vdd 0 sg13g2_buf_1
xdp5 p5 p5_l vdd 0 sg13g2_buf_1
xdp6 p6 p6_l vdd 0 sg13g2_buf_1
xdb0 band0 band0_l vdd 0 sg13g2_buf_4               ; 16 switch gates of 3 um, ~80 fF
xdb1 band1 band1_l vdd 0 sg13g2_buf_8               ; 16 of 6 um, ~170 fF
xdb2 band2 band2_l vdd 0 sg13g2_buf_16              ; 16 of 12 um, ~330 fF

* the logic's inputs: one kit cell input on each pin that pll_ctrl reads,
* the clock tree's root buffer on ck_upd
xlupd lupd ck_upd vdd 0 sg13g2_buf_16
xlw lw ck_watch vdd 0 sg13g2_buf_1
xlsa0 lsa0 sa0 vdd 0 sg13g2_buf_1
xlsa1 lsa1 sa1 vdd 0 sg13g2_buf_1
xlsa2 lsa2 sa2 vdd 0 sg13g2_buf_1
xlsa3 lsa3 sa3 vdd 0 sg13g2_buf_1
xlsa4 lsa4 sa4 vdd 0 sg13g2_buf_1
xlsa5 lsa5 sa5 vdd 0 sg13g2_buf_1
xlsa6 lsa6 sa6 vdd 0 sg13g2_buf_1
xlsa7 lsa7 sa7 vdd 0 sg13g2_buf_1
xlc10 lc10 c1_0 vdd 0 sg13g2_buf_1
xlc11 lc11 c1_1 vdd 0 sg13g2_buf_1
xlc12 lc12 c1_2 vdd 0 sg13g2_buf_1
xlc13 lc13 c1_3 vdd 0 sg13g2_buf_1
xlc14 lc14 c1_4 vdd 0 sg13g2_buf_1
xlc20 lc20 c2_0 vdd 0 sg13g2_buf_1
xlc21 lc21 c2_1 vdd 0 sg13g2_buf_1
xlc22 lc22 c2_2 vdd 0 sg13g2_buf_1
xlc23 lc23 c2_3 vdd 0 sg13g2_buf_1
xlc24 lc24 c2_4 vdd 0 sg13g2_buf_1
xlc30 lc30 c3_0 vdd 0 sg13g2_buf_1
xlc31 lc31 c3_1 vdd 0 sg13g2_buf_1
xlc32 lc32 c3_2 vdd 0 sg13g2_buf_1
xlc33 lc33 c3_3 vdd 0 sg13g2_buf_1
xlc34 lc34 c3_4 vdd 0 sg13g2_buf_1
