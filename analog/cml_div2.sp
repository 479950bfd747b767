.subckt cml_div2 vcc vss vbn ckp ckn qp qn

* hbts: self-heating as its mean rise at typ (dtemp, K); the kit's thermal
* node drives newton to nan at -40 c when a latch flips inside one step

* clock coupling and gate bias (shared by both latches)
xcp ckp gp cap_cmim w=11u l=11u        ; ~180 fF: 5x the ~36 fF of the two switch gates on gp, keeps ~83% of the swing
xcn ckn gn cap_cmim w=11u l=11u        ;   (the ring's counter tap sees ~30 fF through it)
xrbp gp vgb vss rhigh w=0.5u l=18u     ; ~48 k: RC ~9 ns against 0.4-2.5 ns clock periods (droop < 10%)
xrbn gn vgb vss rhigh w=0.5u l=18u
xrg1 vcc vgb vss rhigh w=0.5u l=7.7u   ; divider 21 k / 39 k: vgb ~0.97 V puts the tail node near 0.3 V
xrg2 vgb vss vss rhigh w=0.5u l=14.3u  ;   (tail Vds >= 0.25 V, switch Vds ~0.25 V under the emitters at ~0.55 V)

* master latch: tracks while ckp is low (gate gn), holds while ckp is high
* data = slave output inverted (dp <- qn, dn <- qp): the toggle
xrm1 vcc mn vss rppd w=2u l=3.1u       ; ~430 ohm x 0.7 mA = 0.3 V a side: fully steers the next pair (12 Vt)
xrm2 vcc mp vss rppd w=2u l=3.1u
xqm1 mn qn emt vss npn13G2 Nx=1 selft=0 dtemp=0.8 ; track pair; Nx=1: 0.7 mA is near its fT peak, least Ccs
xqm2 mp qp emt vss npn13G2 Nx=1 selft=0 dtemp=0.8
xqm3 mn mp emh vss npn13G2 Nx=1 selft=0 dtemp=1.6 ; hold (cross-coupled) pair, loop gain gm R ~ 6 at balance
xqm4 mp mn emh vss npn13G2 Nx=1 selft=0 dtemp=1.6
xmm1 emt gn tm vss sg13_lv_nmos w=6u l=0.13u    ; track switch: half the hold switch (race-free at balance)
xmm2 emh gp tm vss sg13_lv_nmos w=12u l=0.13u   ; hold switch
xmm3 tm vbn vss vss sg13_lv_nmos w=10u l=1u m=7 ; tail: 7 units = 700 uA

* slave latch: tracks while ckp is high (gate gp): output moves on ckp rising
xrs1 vcc qn vss rppd w=2u l=3.1u
xrs2 vcc qp vss rppd w=2u l=3.1u
xqs1 qn mp est vss npn13G2 Nx=1 selft=0 dtemp=0.8
xqs2 qp mn est vss npn13G2 Nx=1 selft=0 dtemp=0.8
xqs3 qn qp esh vss npn13G2 Nx=1 selft=0 dtemp=1.6
xqs4 qp qn esh vss npn13G2 Nx=1 selft=0 dtemp=1.6
xms1 est gp ts vss sg13_lv_nmos w=6u l=0.13u
xms2 esh gn ts vss sg13_lv_nmos w=12u l=0.13u
xms3 ts vbn vss vss sg13_lv_nmos w=10u l=1u m=7

.ends cml_div2
