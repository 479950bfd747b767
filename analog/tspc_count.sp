* tspc_count: bits 2..4 of the ADPLL ring-cycle counter (1.2 V CMOS, vdd).
* A 3-bit SYNCHRONOUS binary count {q4 q3 q2} that advances on each FALLING
* edge of clk (= q1 from cml2cmos). No reset: all 8 states are legal counts,
* so any power-up state simply counts on.
*
* Flops: clocked-CMOS (C2MOS) master-slave, single input clock, one local
* clock inverter shared by the three bits. First cut was TSPC as planned; it
* gave 170-180 ps on one output polarity plus output glitches (see
* notes/tspc_count-tspc-too-slow.md). Here each output moves through ONE
* stacked stage after the clock edge: q rises via the P stack gated by clk
* itself, q falls via the N stack gated by ckb (one inverter later); the
* P stack is sized to be that much slower, so rise and fall clk->q match.
* Next-state logic runs off the critical path (it has a whole clk period).
*
* Typ (tt, 1.2 V, 27 C; each q loaded by 3 samplers + 5 fF route; clk from a
* 6u/3u inverter standing in for cml2cmos), benches/blocks/counter.sp:
*   clk->q 57.8-69.6 ps over every bit and polarity (max 69.6, target 70);
*   spread between the bits of one transition 6.3 ps (011->100: q4 rising
*   vs q2, q3 falling), 1.4 ps (111->000); counts correctly to 2 GHz clk
*   (fails at 3 GHz), q1 needs <= 0.55 GHz; counts on from an arbitrary
*   state; 19.5 uA at 300 MHz clk. Slow and fast corners NOT yet simulated.
* Input load on clk: ~16 um of gate (inverter 6 um, slaves' P 9 um, masters' N).
* Slave outputs are dynamic while clk is high (<= 4 ns at the slowest band):
* leakage droop is far below a logic threshold in that time.
.subckt tspc_count vdd vss clk q2 q3 q4
* local clock inverter: drives 3 slave N (2.4u) + 3 master P (0.5u) = 8.7 um;
* 4u/2u keeps it near fan-out 1 so ckb trails clk by ~20 ps only
XMcp ckb clk vdd vdd sg13_lv_pmos w=4u l=0.13u
XMcn ckb clk vss vss sg13_lv_nmos w=2u l=0.13u
* complements of the count for the next-state muxes (off the critical path,
* minimum size to keep the load on q small)
XMi2p q2b q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMi2n q2b q2 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi3p q3b q3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMi3n q3b q3 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMi4p q4b q4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMi4n q4b q4 vss vss sg13_lv_nmos w=0.15u l=0.13u
* bit 2 toggles: d2 = q2b
Xf2 vdd vss clk ckb q2b q2 tspc_count_ff
* bit 3: d3 = q3 xor q2 = q2 ? q3b : q3 (transmission-gate mux, min size)
XMx3a d3 q2b q3 vss sg13_lv_nmos w=0.3u l=0.13u
XMx3b d3 q2 q3 vdd sg13_lv_pmos w=0.3u l=0.13u
XMx3c d3 q2 q3b vss sg13_lv_nmos w=0.3u l=0.13u
XMx3d d3 q2b q3b vdd sg13_lv_pmos w=0.3u l=0.13u
Xf3 vdd vss clk ckb d3 q3 tspc_count_ff
* bit 4: d4 = q4 xor (q2 q3) = c ? q4b : q4, cb = nand(q2, q3), c = not cb
XMnap cb q2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMnbp cb q3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMnan cb q2 nx vss sg13_lv_nmos w=0.3u l=0.13u
XMnbn nx q3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMcip c cb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMcin c cb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMx4a d4 cb q4 vss sg13_lv_nmos w=0.3u l=0.13u
XMx4b d4 c q4 vdd sg13_lv_pmos w=0.3u l=0.13u
XMx4c d4 c q4b vss sg13_lv_nmos w=0.3u l=0.13u
XMx4d d4 cb q4b vdd sg13_lv_pmos w=0.3u l=0.13u
Xf4 vdd vss clk ckb d4 q4 tspc_count_ff
* route from each bit to the three samplers and the logic: ~30 um at 0.15 fF/um
Cw2 q2 vss 5f
Cw3 q3 vss 5f
Cw4 q4 vss 5f
.ends tspc_count

* Negative-edge clocked-CMOS flop, o = d. Master open while ck = 1, slave
* open while ck = 0. Race-free at both edges: at the falling edge the master's
* N side closes at once and its P side one inverter later, and a rising m can
* only turn the slave's pull-up off; mirror argument at the rising edge.
.subckt tspc_count_ff vdd vss ck ckb d o
* master: small, it has half a period to settle; 0.3u N keeps clk load low
XM1 a d vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM2 m ckb a vdd sg13_lv_pmos w=0.5u l=0.13u
XM3 m ck b vss sg13_lv_nmos w=0.3u l=0.13u
XM4 b d vss vss sg13_lv_nmos w=0.3u l=0.13u
* slave: 3u P stack (q rise, straight from clk) vs 2.4u N stack (q fall,
* after ckb): the P stack's ~2x weaker drive absorbs the inverter delay
XM5 e m vdd vdd sg13_lv_pmos w=3u l=0.13u
XM6 o ck e vdd sg13_lv_pmos w=3u l=0.13u
XM7 o ckb f vss sg13_lv_nmos w=2.4u l=0.13u
XM8 f m vss vss sg13_lv_nmos w=2.4u l=0.13u
.ends tspc_count_ff
