.subckt tspc_count vdd vss clk en q2 q3 q4 q3o
* clocked-cmos flops in place of tspc: three tspc attempts were slower
* than these at slow (see the design note on the tspc attempts)
* bits 2-4 count on bit 0's falling edge, the edge on which bit 1 changes,
* enabled by bit 1 taken half a bit-0 period earlier: they change with
* bits 0 and 1, not a divider and a converter after them

* local clock inverter: 3 slave n (2.4u) + 3 master p (0.5u) + the enable flop; fan-out ~1
XMcp ckb clk vdd vdd sg13_lv_pmos w=4u l=0.13u
XMcn ckb clk vss vss sg13_lv_nmos w=2u l=0.13u

* enable: bit 1 on bit 0's rising edge, steady through the falling edge
Xfe vdd vss ckb clk en e tspc_count_ff
XMiep eb e vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMien eb e vss vss sg13_lv_nmos w=0.3u l=0.13u

* complements for the next-state muxes, minimum size (load on q)
XMi2p q2b q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMi2n q2b q2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi3p q3b q3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMi3n q3b q3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi4p q4b q4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMi4n q4b q4 vss vss sg13_lv_nmos w=0.15u l=0.13u

* bit 2: e ? q2b : q2
XMx2a d2 eb q2 vss sg13_lv_nmos w=0.3u l=0.13u
XMx2b d2 e q2 vdd sg13_lv_pmos w=0.3u l=0.13u
XMx2c d2 e q2b vss sg13_lv_nmos w=0.3u l=0.13u
XMx2d d2 eb q2b vdd sg13_lv_pmos w=0.3u l=0.13u
Xf2 vdd vss clk ckb d2 q2 tspc_count_ff

* bit 3: e q2 ? q3b : q3
XMs3ap s3b e vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMs3bp s3b q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMs3an s3b e n3 vss sg13_lv_nmos w=0.3u l=0.13u
XMs3bn n3 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMs3ip s3 s3b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMs3in s3 s3b vss vss sg13_lv_nmos w=0.15u l=0.13u
XMx3a d3 s3b q3 vss sg13_lv_nmos w=0.3u l=0.13u
XMx3b d3 s3 q3 vdd sg13_lv_pmos w=0.3u l=0.13u
XMx3c d3 s3 q3b vss sg13_lv_nmos w=0.3u l=0.13u
XMx3d d3 s3b q3b vdd sg13_lv_pmos w=0.3u l=0.13u
Xf3 vdd vss clk ckb d3 q3 tspc_count_ff

* bit 4: e q2 q3 ? q4b : q4
XMnap cb e vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMnbp cb q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMncp cb q3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMnan cb e nx vss sg13_lv_nmos w=0.45u l=0.13u
XMnbn nx q2 ny vss sg13_lv_nmos w=0.45u l=0.13u
XMncn ny q3 vss vss sg13_lv_nmos w=0.45u l=0.13u
XMcip c cb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMcin c cb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMx4a d4 cb q4 vss sg13_lv_nmos w=0.3u l=0.13u
XMx4b d4 c q4 vdd sg13_lv_pmos w=0.3u l=0.13u
XMx4c d4 c q4b vss sg13_lv_nmos w=0.3u l=0.13u
XMx4d d4 cb q4b vdd sg13_lv_pmos w=0.3u l=0.13u
Xf4 vdd vss clk ckb d4 q4 tspc_count_ff

* bit 3 for the logic's watch clock, off q3b: the clock tree stays off the counted bit
XMo1p q3o q3b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMo1n q3o q3b vss vss sg13_lv_nmos w=1u l=0.13u

* route to the three samplers: ~30 um at 0.15 fF/um
Cw2 q2 vss 5f
Cw3 q3 vss 5f
Cw4 q4 vss 5f
.ends tspc_count

* negative-edge flop, o = d: master open while ck = 1, slave while ck = 0;
* the master's n side closes at once at the falling edge and its p side one
* inverter later, and a rising m can only turn the slave's pull-up off
.subckt tspc_count_ff vdd vss ck ckb d o
* master: half a period to settle
XM1 a d vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM2 m ckb a vdd sg13_lv_pmos w=0.5u l=0.13u
XM3 m ck b vss sg13_lv_nmos w=0.3u l=0.13u
XM4 b d vss vss sg13_lv_nmos w=0.3u l=0.13u
* slave: q rises straight from clk, falls one inverter later; the weaker
* p stack absorbs that inverter
XM5 e m vdd vdd sg13_lv_pmos w=3u l=0.13u
XM6 o ck e vdd sg13_lv_pmos w=3u l=0.13u
XM7 o ckb f vss sg13_lv_nmos w=2.4u l=0.13u
XM8 f m vss vss sg13_lv_nmos w=2.4u l=0.13u
.ends tspc_count_ff
