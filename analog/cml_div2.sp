* cml_div2: CML master-slave divide-by-2 for counter bits 0 and 1 (vcc = 1.5 V)
*
* ckp/ckn  clock: the ring's EF tap pair (cm 0.4-0.7 V) for #1, or the CML
*          bit 0 (cm ~1.35 V) for #2; AC-coupled here, so any common mode works.
* qp/qn    CML outputs, high = vcc, ~0.3 V a side. qp toggles just after each
*          rising crossing of ckp over ckn. Divider #2 (bit 1 toggles when
*          bit 0 falls) takes ckp <- bit-0 qn, ckn <- bit-0 qp.
* Topology: 1.5 V holds one HBT pair over a switch and a tail, not two HBT
*   pairs. Each latch: npn13G2 track and hold pairs on rppd loads, steered by
*   an NMOS clock pair whose gates are AC-coupled (MIM) and biased through
*   rhigh from a divider (vgb ~0.65 vcc), over a long-channel tail of 7 vbn
*   units. The hold switch is twice the track switch: at clock balance both
*   latches hold, so a slow (sine) clock cannot race through the loop.
* Start-up: no reset (either phase counts). The clock coupling settles with
*   RC ~9 ns; bit 0 starts at a full level, so #2 sees a decaying offset for
*   the first ~30 ns after power-up.
* Measured (benches/blocks/cml.sp, bench blk_cml; ideal sine taps 300 mV pp,
*   cm 0.55 V), typ / slow / fast:
*   toggles at every swept clock up to 8.5 GHz (top of the sweep; budget
*     2.7 GHz), and down to 0.4 GHz with a 250 mV pp sine (scratch sweep);
*   ckp crossing to bit 0 (CML) 48.8 / 49.4 / 47.1 ps at 1 GHz (sine clock:
*     this part scales with the clock's slope, steeper ring edges shorten it);
*   bit 0 falling to bit 1 (CML, #2 loaded by cml_latch and a cml2cmos)
*     22.4 / 27.5 / 18.9 ps;
*   current 1.36 / 1.29 / 1.40 mA (budget 1.5 mA).
.subckt cml_div2 vcc vss vbn ckp ckn qp qn

* ---- clock coupling and gate bias (shared by both latches) ----
xcp ckp gp cap_cmim w=11u l=11u        ; ~180 fF: 5x the ~36 fF of the two switch gates on gp, keeps ~83% of the swing
xcn ckn gn cap_cmim w=11u l=11u        ;   (the ring's counter tap sees ~30 fF through it)
xrbp gp vgb vss rhigh w=0.5u l=18u     ; ~48 k: RC ~9 ns against 0.4-2.5 ns clock periods (droop < 10%)
xrbn gn vgb vss rhigh w=0.5u l=18u
xrg1 vcc vgb vss rhigh w=0.5u l=7.7u   ; divider 21 k / 39 k: vgb ~0.97 V puts the tail node near 0.3 V
xrg2 vgb vss vss rhigh w=0.5u l=14.3u  ;   (tail Vds >= 0.25 V, switch Vds ~0.25 V under the emitters at ~0.55 V)

* ---- master latch: tracks while ckp is low (gate gn), holds while ckp is high ----
* data = slave output inverted (dp <- qn, dn <- qp): the toggle
xrm1 vcc mn vss rppd w=2u l=3.1u       ; ~430 ohm x 0.7 mA = 0.3 V a side: fully steers the next pair (12 Vt)
xrm2 vcc mp vss rppd w=2u l=3.1u
xqm1 mn qn emt vss npn13G2 Nx=1        ; track pair; Nx=1: 0.7 mA is near its fT peak, least Ccs
xqm2 mp qp emt vss npn13G2 Nx=1
xqm3 mn mp emh vss npn13G2 Nx=1        ; hold (cross-coupled) pair, loop gain gm R ~ 6 at balance
xqm4 mp mn emh vss npn13G2 Nx=1
xmm1 emt gn tm vss sg13_lv_nmos w=6u l=0.13u    ; track switch: half the hold switch (race-free at balance)
xmm2 emh gp tm vss sg13_lv_nmos w=12u l=0.13u   ; hold switch
xmm3 tm vbn vss vss sg13_lv_nmos w=10u l=1u m=7 ; tail: 7 units = 700 uA

* ---- slave latch: tracks while ckp is high (gate gp): output moves on ckp rising ----
xrs1 vcc qn vss rppd w=2u l=3.1u
xrs2 vcc qp vss rppd w=2u l=3.1u
xqs1 qn mp est vss npn13G2 Nx=1
xqs2 qp mn est vss npn13G2 Nx=1
xqs3 qn qp esh vss npn13G2 Nx=1
xqs4 qp qn esh vss npn13G2 Nx=1
xms1 est gp ts vss sg13_lv_nmos w=6u l=0.13u
xms2 esh gn ts vss sg13_lv_nmos w=12u l=0.13u
xms3 ts vbn vss vss sg13_lv_nmos w=10u l=1u m=7

.ends cml_div2
