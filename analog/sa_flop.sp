* sa_flop: phase-sampling flop of the ADPLL's phase-to-digital converter (x8)
*
* Ports: vdd vss clk inp inn q qb (vdd: the reference path's 1.2 V branch)
* On the rising edge of clk: q = 1 if inp > inn, held until the next rising
* edge; qb is its complement (1.2 V CMOS, a few fF each).
*
* Topology: a double-tail dynamic comparator (PMOS-input preamp, separate
* cross-coupled latch) instead of the planned single-stack StrongARM, then a
* skewed buffer pair and a NOR SR latch. Why (notes/sa_flop-topology.md):
* the taps sit at 0.4-0.7 V, so the PMOS pair has only 0.5-0.75 V of |Vgs|;
* a StrongARM on that pair integrated over ~150 ps (sampling instant moved
* 46 ps between tap common modes 0.45 and 0.65 V) and its latch, fed through
* the weak pair, regenerated with tau ~ 31 ps.
*
* Operation
* - clk low: clkb high; the preamp tail is off, dip/din held at vss; outp/outn
*   held at vdd by Mc1/Mc2 (gates on dip/din); the latch tail is off.
* - clk rises: clkb falls (the sampling edge), the preamp integrates: the
*   side with the lower input voltage charges its node faster (inp > inn ->
*   din leads). Mc2 lets go of outn first.
* - The latch tail is gated by dip and din in parallel, so the latch engages
*   only once the preamp has ~0.4 V on its nodes, i.e. after the signal has
*   grown; with a clocked tail the latch sat at its trip point from the
*   clock edge and resolved its own mismatch (offset sigma ~ 20 mV,
*   notes/sa_flop-offset.md).
* - outn falls -> sn rises -> SR latch sets q. While the decision is pending
*   the latch outputs sit near their 0.6 V trip point, so the buffers have a
*   low threshold (~0.45 V: PMOS 0.5u against NMOS 1u) and the SR latch is
*   not disturbed. SR input PMOS sit at the vdd end: their gate load does not
*   depend on the stored state, which keeps the memory offset below 0.5 mV.
*
* Offset (input-referred, sigma): by sensitivity to a 10 mV gate shift on
* one device of each pair, the input pair refers 1:1, latch NMOS 1.17, latch
* PMOS 0.23, Mc 0.21, the rest < 0.01. With the kit's Pelgrom terms (lv NMOS
* 3.9 mV*um, lv PMOS 2.2 mV*um, plus its fixed 2 nm dL / 4 nm dW, which is why
* the latch NMOS and the inputs are not minimum length): ~6 mV estimated;
* 24 mismatch samples at typ (mos_tt_mismatch, seeds 1..24): sigma 6.4 mV.
*
* Measured (benches/blocks/sa_flop.sp; typ / slow / fast; docs/sa_flop.md):
*   clk->q 1 mV 665 / 979 / 448 ps, 10 mV 599 / 879 / 403 ps
*   tau (fit 10 uV..10 mV) 28.9 / 43.4 / 19.6 ps       UNMET at typ and slow
*   aperture (direction, swing) 0.76 / 6.6 / 1.0 ps   UNMET at slow
*   sampling instant 129 ps after clk at tap CM 0.55 V; 91 ps at 0.45 V,
*   184 ps at 0.65 V (typ): common to the 8 flops, but it moves the SA
*   instant against the counter samples (sec_delay) with the tap CM
*   offset sigma 6.4 mV (24 mismatch samples, typ); memory < 0.01 mV
*   MTBF with the logic reading 4 ns after clk: 1e42 s typ, 1e23 s slow
*   275 fJ a decision (typ); tap kick 28 mV common, 0.8 mV differential
* Unmet: tau <= 25 ps (typ 29, slow 43), aperture <= 5 ps at slow, clk->q
* at slow ~1 ns (notes/sa_flop-slow-corner.md).
* 27 devices; clk input ~12 fF (the clock inverter only).
.subckt sa_flop vdd vss clk inp inn q qb
* clock inverter, one per flop: its falling edge sets the sampling instant.
* Drives Mt1 (8u) + 2 resets, ~22 fF, in ~25 ps.
Mck_p  clkb clk  vdd  vdd sg13_lv_pmos w=3u   l=0.13u
Mck_n  clkb clk  vss  vss sg13_lv_nmos w=1.5u l=0.13u
* ---- preamp ----
* tail: 8u, small drop at the ~150 uA the pair draws at the start
Mt1    tail clkb vdd  vdd sg13_lv_pmos w=8u   l=0.13u
* input pair: 10u x 0.2u (2 um^2): sigma(dVt) = sqrt(2)*2.2/1.41 = 2.2 mV,
* L = 0.2u keeps the fixed dL term small; ~70 uA a side at |Vgs| 0.55 V
Min1   dip  inp  tail vdd sg13_lv_pmos w=10u  l=0.2u
Min2   din  inn  tail vdd sg13_lv_pmos w=10u  l=0.2u
* resets: clear dip/din while clk is low (small: they load clkb)
Mr1    dip  clkb vss  vss sg13_lv_nmos w=0.5u l=0.13u
Mr2    din  clkb vss  vss sg13_lv_nmos w=0.5u l=0.13u
* ---- latch ----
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
* ---- low-threshold buffers (below the latch's 0.6 V trip point) ----
Mbp1   rp   outp vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
Mbn1   rp   outp vss  vss sg13_lv_nmos w=1u   l=0.13u
Mbp2   sn   outn vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
Mbn2   sn   outn vss  vss sg13_lv_nmos w=1u   l=0.13u
* ---- NOR SR latch: q = NOR(rp, qb), qb = NOR(sn, q); both low = hold ----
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
