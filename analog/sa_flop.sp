.subckt sa_flop vdd vss clk inp inn q qb
* clock inverter, one per flop: its falling edge sets the sampling instant.
* Drives Mt1 (8u) + 2 resets, ~22 fF, in ~25 ps.
Mck_p  clkb clk  vdd  vdd sg13_lv_pmos w=3u   l=0.13u
Mck_n  clkb clk  vss  vss sg13_lv_nmos w=1.5u l=0.13u
* preamp
* tail: 8u, small drop at the ~150 uA the pair draws at the start
Mt1    tail clkb vdd  vdd sg13_lv_pmos w=8u   l=0.13u
* input pair: 10u x 0.2u (2 um^2): sigma(dVt) = sqrt(2)*2.2/1.41 = 2.2 mV,
* L = 0.2u keeps the fixed dL term small; ~70 uA a side at |Vgs| 0.55 V
Min1   dip  inp  tail vdd sg13_lv_pmos w=10u  l=0.2u
Min2   din  inn  tail vdd sg13_lv_pmos w=10u  l=0.2u
* resets: clear dip/din while clk is low (small: they load clkb)
Mr1    dip  clkb vss  vss sg13_lv_nmos w=0.5u l=0.13u
Mr2    din  clkb vss  vss sg13_lv_nmos w=0.5u l=0.13u
* latch
* latch tail, gated by the preamp outputs (parallel: symmetric loads on
* dip/din); off in reset, so no static current through the held outputs
Mt2a   lt   dip  vss  vss sg13_lv_nmos w=3u   l=0.13u
Mt2b   lt   din  vss  vss sg13_lv_nmos w=3u   l=0.13u
* release devices: hold outp/outn at vdd in reset; 4u, as strong as the
* latch, so that their current difference (the preamp's signal) outweighs
* the latch's own mismatch when it engages
Mc1    outp dip  vdd  vdd sg13_lv_pmos w=4u   l=0.13u
Mc2    outn din  vdd  vdd sg13_lv_pmos w=4u   l=0.13u
* cross-coupled inverters. NMOS 6u x 0.3u: its offset refers ~1:1 to the
* input, so it gets area (sigma(dVt) 4.1 mV a pair); PMOS 4u x 0.13u
Mlp1   outp outn vdd  vdd sg13_lv_pmos w=4u   l=0.13u
Mlp2   outn outp vdd  vdd sg13_lv_pmos w=4u   l=0.13u
Mln1   outp outn lt   vss sg13_lv_nmos w=6u   l=0.3u
Mln2   outn outp lt   vss sg13_lv_nmos w=6u   l=0.3u
* low-threshold buffers (below the latch's 0.6 V trip point)
Mbp1   rp   outp vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
Mbn1   rp   outp vss  vss sg13_lv_nmos w=1u   l=0.13u
Mbp2   sn   outn vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
Mbn2   sn   outn vss  vss sg13_lv_nmos w=1u   l=0.13u
* NOR SR latch: q = NOR(rp, qb), qb = NOR(sn, q); both low = hold
* input-gated PMOS at the vdd end (state-independent input load);
* 2.5u series PMOS and 0.6u NMOS drive ~5 fF
Mq_p1  q1   rp   vdd  vdd sg13_lv_pmos w=2.5u l=0.13u
Mq_p2  q    qb   q1   vdd sg13_lv_pmos w=2.5u l=0.13u
Mq_n1  q    rp   vss  vss sg13_lv_nmos w=0.6u l=0.13u
Mq_n2  q    qb   vss  vss sg13_lv_nmos w=0.6u l=0.13u
Mb_p1  qb1  sn   vdd  vdd sg13_lv_pmos w=2.5u l=0.13u
Mb_p2  qb   q    qb1  vdd sg13_lv_pmos w=2.5u l=0.13u
Mb_n1  qb   sn   vss  vss sg13_lv_nmos w=0.6u l=0.13u
Mb_n2  qb   q    vss  vss sg13_lv_nmos w=0.6u l=0.13u
.ends sa_flop
