* cml_buf: two-stage CML driver of the 250 MHz sample clock fs (vcc = 1.5 V)
*
* inp/inn    CML from cml_latch (high = vcc, ~0.3 V a side).
* outp/outn  CML into 200 fF a side: high = vcc, ~0.23 V a side at typ
*            (0.22-0.25 V over corners); outp follows inp.
* Topology: a small npn13G2 pair (0.4 mA) drives a large one (2.3 mA) whose
*   ~100 ohm loads set the output time constant with 200 fF + ~25 fF of its
*   own: 2.2 RC ~ 50 ps. Loads return to vcc and tails are long-channel, so
*   rail ripple moves the common mode, not the crossing.
* Measured (blk_cml): 10-90 % 48 ps typ, 58 ps slow, 42 ps fast into 200 fF;
*   2.77 mA typ, 2.86 mA fast (budget 3 mA, 60 ps).
.subckt cml_buf vcc vss vbn inp inn outp outn

* ---- stage 1: pre-driver ----
xr1 vcc an vss rppd w=2u l=5.4u        ; ~700 ohm x 0.4 mA = 0.28 V: fully steers stage 2 (> 8 Vt)
xr2 vcc ap vss rppd w=2u l=5.4u
xq1 an inp e1 vss npn13G2 Nx=1         ; 0.4 mA: light load on the latch
xq2 ap inn e1 vss npn13G2 Nx=1
xm1 e1 vbn vss vss sg13_lv_nmos w=10u l=1u m=4   ; 4 units = 0.4 mA

* ---- stage 2: output driver ----
xr3 vcc outn vss rppd w=6u l=2u        ; ~100 ohm with heads x 2.3 mA = 0.23 V into 200 fF
xr4 vcc outp vss rppd w=6u l=2u
xq3 outn ap e2 vss npn13G2 Nx=1        ; 2.3 mA in one emitter: near the fT peak, least Ccs on the output
xq4 outp an e2 vss npn13G2 Nx=1        ;   (Nx=2 measured 3 ps slower at slow: more collector capacitance)
xm2 e2 vbn vss vss sg13_lv_nmos w=10u l=1u m=23  ; 23 units = 2.3 mA
.ends cml_buf
