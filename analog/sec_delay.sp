.subckt sec_delay vdd vss in s1 s2 s3
* a: a slow pair and one cell after the sa flops' sampling instant, ahead
* of the counter's first change; the pair sets D_A between
* T_DC + P/2 - 2 D_B and P/2 - T_DC - T_G with ck_sa and the counter routed
XA0p ai in vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; small: ck_sec's load stays the star's copy
XA0n ai in vss vss sg13_lv_nmos w=0.3u l=0.13u
XA1p aj ai vdd vdd sg13_lv_pmos w=2.6u l=0.13u      ; fan-out ~4.3 on a weak stage: +70 ps at slow
XA1n aj ai vss vss sg13_lv_nmos w=1.3u l=0.13u
XA1 vdd vss aj a sec_delay_cell
* b1: two cells, s1 -> s2
XB1 vdd vss a b11 sec_delay_cell
XB2 vdd vss b11 b1 sec_delay_cell
* b2: two cells, s2 -> s3
XB3 vdd vss b1 b21 sec_delay_cell
XB4 vdd vss b21 b2 sec_delay_cell
* dummy: b2 sees the next-cell load that a and b1 see
XMdp x2 b2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XMdn x2 b2 vss vss sg13_lv_nmos w=0.8u l=0.13u
* taps
XT1 vdd vss a s1 sec_delay_tap
XT2 vdd vss b1 s2 sec_delay_tap
XT3 vdd vss b2 s3 sec_delay_tap
.ends sec_delay

* non-inverting cell, ~92 ps typ: the counter flop's clock inverter and
* slave stage at 0.4-0.6 of its widths, so that it scales as the counter
.subckt sec_delay_cell vdd vss in out
XM1 k in vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XM2 k in vss vss sg13_lv_nmos w=0.8u l=0.13u
* slave replica, clock-side devices held on
XM3 e vss vdd vdd sg13_lv_pmos w=3u l=0.13u
XM4 out k e vdd sg13_lv_pmos w=3u l=0.13u
XM5 out vdd f vss sg13_lv_nmos w=1.2u l=0.13u
XM6 f k vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends sec_delay_cell

* tap: two inverters, fan-out ~3.5 each, into one sampler's five clocks
.subckt sec_delay_tap vdd vss in out
XM1 t1 in vdd vdd sg13_lv_pmos w=2u l=0.13u
XM2 t1 in vss vss sg13_lv_nmos w=1u l=0.13u
XM3 out t1 vdd vdd sg13_lv_pmos w=7u l=0.13u
XM4 out t1 vss vss sg13_lv_nmos w=3.5u l=0.13u
.ends sec_delay_tap
