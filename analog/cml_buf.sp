.subckt cml_buf vcc vss vbn inp inn outp outn

* hbts: self-heating as its mean rise at typ (dtemp, K); the kit's thermal
* node drives newton to nan at -40 c when a latch flips inside one step

* pre-driver
xr1 vcc an vss rppd w=2u l=5.4u        ; ~700 ohm x 0.4 mA = 0.28 V: fully steers stage 2 (> 8 Vt)
xr2 vcc ap vss rppd w=2u l=5.4u
xq1 an inp e1 vss npn13G2 Nx=1 selft=0 dtemp=1.2 ; 0.4 mA: light load on the latch
xq2 ap inn e1 vss npn13G2 Nx=1 selft=0 dtemp=1.2
xm1 e1 vbn vss vss sg13_lv_nmos w=10u l=1u m=4   ; 4 units = 0.4 mA

* output stage into 200 fF a side
xr3 vcc outn vss rppd w=6u l=2u        ; ~100 ohm with heads x 2.3 mA = 0.23 V into 200 fF
xr4 vcc outp vss rppd w=6u l=2u
xq3 outn ap e2 vss npn13G2 Nx=1 selft=0 dtemp=9 ; 2.3 mA in one emitter: near the fT peak, least Ccs on the output
xq4 outp an e2 vss npn13G2 Nx=1 selft=0 dtemp=9 ;   (Nx=2 measured 3 ps slower at slow: more collector capacitance)
xm2 e2 vbn vss vss sg13_lv_nmos w=10u l=1u m=23  ; 23 units = 2.3 mA
.ends cml_buf
