* cml_latch: CML latch that retimes counter bit 1 on the ring's tap pair l (vcc = 1.5 V)
*
* dp/dn    CML bit 1 from cml_div2 #2 (high = vcc, ~0.3 V a side).
* ckp/ckn  the ring's latch tap pair lp/ln (EF levels, cm 0.4-0.7 V), AC-coupled.
* qp/qn    CML to cml_buf: transparent while ckp > ckn, holds while ckp < ckn.
*          The opening edge (ckp rising over ckn) launches fs, so fs carries
*          the ring's phase, not the counter's delay.
* Tap: lp/ln from ring stage 6, lp in ph6's polarity (lp rises 6/16 of a
*   period after the counter clock ckp). The latch then closes 2/16 of a
*   period before the counter edge and opens 6/16 after it; bit 1 changes
*   71 ps (typ), 77 ps (slow), 66 ps (fast) after the counter edge, inside
*   the closed half with >= 165 ps to either edge at 0.8-1.2 GHz.
* Topology: one latch of cml_div2 (npn13G2 track and hold pairs over an AC-
*   coupled NMOS clock pair and a long-channel tail of 6 vbn units), with
*   equal clock switches: data never moves near the clock edge here, and
*   equal switches make the opening instant the tap's own crossing.
* Data load: two HBT bases only. Bit 1 (this latch and a cml2cmos) is lighter
*   than bit 0 (cml_div2 #2's clock and a cml2cmos); the two cml2cmos still
*   agree within 10 ps, and a light bit 1 keeps q0 -> q1 short, so no dummy
*   (notes/cml2cmos-unequal-loads.md).
* Measured (blk_cml, ideal sine taps 300 mV pp), typ / slow / fast:
*   bit-1 change to the next opening edge 396 / 393 / 400 ps at 0.8 GHz,
*     304 / 298 / 309 ps at 1.0 GHz, 243 / 236 / 249 ps at 1.2 GHz (>= 100);
*   last closing edge to the bit-1 change 229 / 232 / 225 ps at 0.8 GHz,
*     196 / 202 / 191 ps at 1.0 GHz, 174 / 181 / 168 ps at 1.2 GHz;
*   opening edge to fs crossing (latch + cml_buf) +2.4 / +4.9 / -2.3 ps at
*     1 GHz (the latch flips as its clock pair balances; -7 / +18 ps for 250 /
*     400 mV pp taps at slow); its vcc sensitivity, latch and buffer together,
*     0.008 / 0.002 / 0.014 ps/mV (budget 0.25 ps/mV each);
*   current 0.61 / 0.59 / 0.63 mA.
.subckt cml_latch vcc vss vbn dp dn ckp ckn qp qn

* ---- clock coupling and gate bias ----
xcp ckp gp cap_cmim w=12u l=12u        ; ~215 fF: 5x the ~40 fF of one switch gate, keeps ~85% of the tap swing
xcn ckn gn cap_cmim w=12u l=12u
xrbp gp vgb vss rhigh w=0.5u l=18u     ; ~48 k: RC ~10 ns against a 0.8-1.25 ns tap period
xrbn gn vgb vss rhigh w=0.5u l=18u
xrg1 vcc vgb vss rhigh w=0.5u l=7.7u   ; divider 21 k / 39 k: vgb ~0.97 V, tail node ~0.3 V
xrg2 vgb vss vss rhigh w=0.5u l=14.3u

* ---- latch ----
xr1 vcc qn vss rppd w=2u l=3.6u        ; ~500 ohm x 0.6 mA = 0.3 V a side: fully steers cml_buf's first pair
xr2 vcc qp vss rppd w=2u l=3.6u
xq1 qn dp et vss npn13G2 Nx=1          ; track pair: qp follows dp while open
xq2 qp dn et vss npn13G2 Nx=1
xq3 qn qp eh vss npn13G2 Nx=1          ; hold pair, loop gain gm R ~ 6 at balance
xq4 qp qn eh vss npn13G2 Nx=1
xm1 et gp tl vss sg13_lv_nmos w=16u l=0.13u   ; clock pair, ~40 uA/um at full steer: fully steered by ~0.2 V
xm2 eh gn tl vss sg13_lv_nmos w=16u l=0.13u
xm3 tl vbn vss vss sg13_lv_nmos w=10u l=1u m=6 ; tail: 6 units = 600 uA
.ends cml_latch
