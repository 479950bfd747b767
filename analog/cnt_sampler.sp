.subckt cnt_sampler vdd vss clk d0 d1 d2 d3 d4 q0 q1 q2 q3 q4
Xf0 vdd vss clk d0 q0 cnt_sampler_ff
Xf1 vdd vss clk d1 q1 cnt_sampler_ff
Xf2 vdd vss clk d2 q2 cnt_sampler_ff
Xf3 vdd vss clk d3 q3 cnt_sampler_ff
Xf4 vdd vss clk d4 q4 cnt_sampler_ff
.ends cnt_sampler

* positive-edge TSPC flop (Yuan-Svensson, 9T) + output inverter + keeper
.subckt cnt_sampler_ff vdd vss ck d q
* stage 1 (p-latch): strong 1.5u P stack lets a falling d set x up late;
XM1 a d vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XM2 x ck a vdd sg13_lv_pmos w=1.5u l=0.13u
* weak N (0.15/0.2): a rising d pulls x down as fast as a falling one
* lifts it, on the tap's slow edge, at slow and at typ
XM3 x d vss vss sg13_lv_nmos w=0.15u l=0.2u
* stage 2: fast 1.5u N stack decides y quickly (short hold window)
XM4 y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM5 y x b vss sg13_lv_nmos w=1.5u l=0.13u
XM6 b ck vss vss sg13_lv_nmos w=1.5u l=0.13u
* stage 3 and output inverter: only drive the logic and a bridge (few fF)
XM7 o y vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM8 o ck e vss sg13_lv_nmos w=0.5u l=0.13u
XM9 e y vss vss sg13_lv_nmos w=0.5u l=0.13u
XM10 q o vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM11 q o vss vss sg13_lv_nmos w=0.3u l=0.13u
* keeper: holds o while clk is low (o floats then); 0.15/0.5 loses to stage 3
XMk1 o q vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMk2 o q vss vss sg13_lv_nmos w=0.15u l=0.5u
.ends cnt_sampler_ff
