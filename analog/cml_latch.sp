.subckt cml_latch vcc vss vbn dp dn ckp ckn qp qn

* hbts: self-heating as its mean rise at typ (dtemp, K); the kit's thermal
* node drives newton to nan at -40 c when a latch flips inside one step

* clock: the ring's latch tap pair, ac-coupled
xcp ckp gp cap_cmim w=12u l=12u        ; ~215 fF: 5x the ~40 fF of one switch gate, keeps ~85% of the tap swing
xcn ckn gn cap_cmim w=12u l=12u
xrbp gp vgb vss rhigh w=0.5u l=18u     ; ~48 k: RC ~10 ns against a 0.8-1.25 ns tap period
xrbn gn vgb vss rhigh w=0.5u l=18u
xrg1 vcc vgb vss rhigh w=0.5u l=7.7u   ; divider 21 k / 39 k: vgb ~0.97 V, tail node ~0.3 V
xrg2 vgb vss vss rhigh w=0.5u l=14.3u

* latch: transparent while ckp > ckn
xr1 vcc qn vss rppd w=2u l=3.6u        ; ~500 ohm x 0.6 mA = 0.3 V a side: fully steers cml_buf's first pair
xr2 vcc qp vss rppd w=2u l=3.6u
xq1 qn dp et vss npn13G2 Nx=1 selft=0 dtemp=0.9 ; track pair: qp follows dp while open
xq2 qp dn et vss npn13G2 Nx=1 selft=0 dtemp=0.9
xq3 qn qp eh vss npn13G2 Nx=1 selft=0 dtemp=0.9 ; hold pair, loop gain gm R ~ 6 at balance
xq4 qp qn eh vss npn13G2 Nx=1 selft=0 dtemp=0.9
xm1 et gp tl vss sg13_lv_nmos w=16u l=0.13u   ; clock pair, ~40 uA/um at full steer: fully steered by ~0.2 V
xm2 eh gn tl vss sg13_lv_nmos w=16u l=0.13u
xm3 tl vbn vss vss sg13_lv_nmos w=10u l=1u m=6 ; tail: 6 units = 600 uA
.ends cml_latch
