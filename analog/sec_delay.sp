* sec_delay: buffers A and B of the sampling-error corrector (1.2 V CMOS,
* on the clean vdd branch with ref_buf). in = ck_sec; s1 = in + D_A,
* s2 = s1 + D_B, s3 = s2 + D_B (rising edges), each driving one cnt_sampler
* (5 flop clocks, ~20 um of gate) plus ~10 fF of route.
*
* Built from replicas of the counter path (R2): each delay cell is the
* counter flop's clock inverter followed by its slave stage (a 2-high P stack
* and a 2-high N stack, one device of each stack held on), sized as the
* counter scaled down, so the CMOS part of T_G and D_B move together with
* process, voltage and temperature. The three taps are identical 2-inverter
* buffers, so D_B is the delay of two cells and D_A is one tap.
*
* D_A: one A cell. The corrector measures D_A from the SA flops' decision
* instant, which lies ~129 ps after ck_sa at typ (blk_sa_flop); the sampler
* samples ~86 ps before its clock crossing. With no A cell, C1 was taken
* ~77 ps BEFORE the SA decision in the whole loop (loop deck at typ, run of
* 2026-12-20 08:1x: ck_sa 95 ps, s1 233 ps after the reference edge), a
* negative D_A that left D_B - max(T_G, T_DC) below zero with the measured
* T_D = 152 ps (ckp crossing to q0, loop deck) and T_G ~133 ps (q0 -> q2
* 103 ps plus the sampler's 30 ps window). One cell (~92 ps) puts D_A near
* T_D - T_G as the reference paper (Section IV) advises. The count of A
* cells follows round((T_D - T_G + 77 ps) / 92 ps) at typ.
* Block figures (benches/blocks/counter.sp, before the A cell): in->s1
* 93.5 ps; sampler aperture at -86 ps; D_B 185.0 ps (s1->s2), 182.8 ps
* (s2->s3); in->s3 -0.71 ps/mV of vdd (D_A -0.05, D_B -0.36 ps/mV);
* 40.7 uA at 100 MHz with three samplers on s1..s3.
* Margins: the tdc bench that measures them is not built yet. Estimated at
* typ from the loop deck's edges with one A cell (D_A 15-60 ps): T_D - D_A
* >= 92, D_B - max(T_G, T_DC) >= 51, T_DC + P/2 - 2 D_B >= 133,
* P/2 - T_DC - T_G >= 143 ps. Slow/fast NOT yet simulated.
.subckt sec_delay vdd vss in s1 s2 s3
* ---- A: one cell (see the header: the SA flops decide ~129 ps after ck_sa)
XA1 vdd vss in a sec_delay_cell
* ---- B1: two cells, s1 -> s2
XB1 vdd vss a b11 sec_delay_cell
XB2 vdd vss b11 b1 sec_delay_cell
* ---- B2: two cells, s2 -> s3
XB3 vdd vss b1 b21 sec_delay_cell
XB4 vdd vss b21 b2 sec_delay_cell
* dummy: gives node b2 the same load as in and b1 (a next cell's inverter)
XMdp x2 b2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMdn x2 b2 vss vss sg13_lv_nmos w=0.8u l=0.13u
* ---- taps
XT1 vdd vss a s1 sec_delay_tap
XT2 vdd vss b1 s2 sec_delay_tap
XT3 vdd vss b2 s3 sec_delay_tap
.ends sec_delay

* non-inverting delay cell, ~92 ps typ: replica of the counter's clock
* inverter (ckb) and slave stage, at 0.4-0.6x the counter's widths
.subckt sec_delay_cell vdd vss in out
XM1 k in vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XM2 k in vss vss sg13_lv_nmos w=0.8u l=0.13u
* slave replica: the device on the clock side is held on (gate at vss / vdd)
XM3 e vss vdd vdd sg13_lv_pmos w=3u l=0.13u
XM4 out k e vdd sg13_lv_pmos w=3u l=0.13u
XM5 out vdd f vss sg13_lv_nmos w=1.2u l=0.13u
XM6 f k vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends sec_delay_cell

* tap buffer: 2 inverters, fan-out ~3.5 each into one sampler's 5 clocks
.subckt sec_delay_tap vdd vss in out
XM1 t1 in vdd vdd sg13_lv_pmos w=2u l=0.13u
XM2 t1 in vss vss sg13_lv_nmos w=1u l=0.13u
XM3 out t1 vdd vdd sg13_lv_pmos w=7u l=0.13u
XM4 out t1 vss vss sg13_lv_nmos w=3.5u l=0.13u
.ends sec_delay_tap
