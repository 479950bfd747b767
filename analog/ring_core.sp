* ring_core: 8-stage npn13G2 CML ring, 16 phases, fine steering and band caps
*
* Ports (docs/interfaces.md):
*   vcc vss      1.5 V HBT rail, ground
*   vbn          gate of the unit tail (sg13_lv_nmos w=10u l=1u = 100 uA)
*   ifine pfine  fine_dac sinks current here (I: 0..409.5 uA, P: 0..12.7 uA);
*                f rises with the current drawn; 1 unit on either moves f alike
*   band0..2     1.2 V logic, bit = 1 connects band cap (weights 1, 2, 4)
*   ph0..ph15    EF phase taps: ph[k] = stage k positive, ph[k+8] its negative
*   ckp ckn      separate EF tap pair on stage 0 (counter clock, same polarity
*                as ph0/ph8)
*   lp ln        separate EF tap pair on stage 6 (retiming latch: bit 1 changes
*                mid-way through the latch's closed half, blk_cml bench)
*
* Stage (ring_core_stage): a switching pair and a cross-coupled pair on the
* same rppd loads. Total stage current 600 uA is constant: 300 uA tail under
* the switching pair, 300 uA steered by an NMOS pair between the switching
* pair (gate vref) and the cross-coupled pair (gate vctl). The swing is fixed
* at I*RL; the cross-coupled share x (0..0.5) slows the stage (delay ~ 1/(1-2x)).
* Fine control: vctl = 0.70*vcc - 620 ohm*(Ifine + Pfine); more DAC current ->
* lower vctl -> less cross-coupled current -> faster. pfine is the vctl node
* itself (P path: 620 ohm x ~0.35 pF ~ 0.2 ns); ifine reaches vctl through a
* cascode, so the I-DAC's large output capacitance stays off the steering
* node. vref, vctl and the cascode gate are dividers on vcc (<= 0.76*vcc with
* the bias off; notes/ring_core-biasoff.md).
*
* Typ (tt, 1.5 V, 27 C), schematic with estimated wire caps, ideal DAC sinks;
* `signoff sim signoff/pll.toml blk_ring_core --corner typ`:
*   bands cover 0.706 GHz (logic band 0, code 0) to 1.400 GHz (band 7, 4095)
*   fine span 32.9-35.5 % of f(code 0); largest band step 6.9 %; adjacent
*   bands overlap by >= 75 % of a band's span
*   1.000 GHz: logic band 4 (band0 = band1 = 1, band2 = 0), I code ~1787,
*   P = 64 units; K = 78 kHz per I code there; one P unit = one I unit (1.0000)
*   K max/min <= 1.13 per band (1024-code steps), 1.16 in band 4 (512-code
*   steps); K changes <= 7.6 % from one 512-code window to the next
*   K_VDD +0.73 %/V; swing 301 mV; taps 0.56 V CM, 299 mV pp; 9.03 mA from vcc
*   taps cross within 0.3 % of a phase step of k/16 of a period
*   pins: pfine 0.79-1.05 V, ifine >= 0.66 V over the DAC range
* Drift (tt, ideal vbn, band 4, -40/27/125 C): code 1787 1.026/1.000/0.949
* GHz (7.7 %); fine span shrinks to 26 % at 125 C (K -26 %), so the top of
* the range falls to ~1.28 GHz at 125 C (slow: below). The fine-span rule
* (6.9 + 5 + 2 x 7.7 + 4 = 31.3 %) holds at 27 C by 1.6 % in band 7.
* Corners (same bench, --corner slow / fast), UNMET: slow covers 0.585-1.107
* GHz (misses 1.2 GHz; span 28-30 %), fast 0.864-1.748 GHz (misses 0.8 GHz;
* K_VDD +4.0 %/V; K changes 11 % between 512-code windows). The band plan was
* sized at typ; it needs ~2.8:1 (now 1.98:1) for the RC spread
* (notes/ring_core-corner-range.md). K_VDD cancels at typ only
* (notes/ring_core-kvdd.md). Not simulated: mismatch, noise.
* Stage delay 52-78 ps in 0.8-1.2 GHz holds by the 16-step period.

.subckt ring_core vcc vss vbn ifine pfine band0 band1 band2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ckp ckn lp ln

* ---------------- one delay stage, with its band caps and 4 EF taps -------
.subckt ring_core_stage vcc vss vbn vctl vref inp inn outp outn band0 band1 band2
+ tap tan tbp tbn
+ rl=1.67u wst=6u lst=0.5u cu_w=2.4u cf_w=6.5u
* loads: rppd 1u x 1.67u = 500 ohm; 600 uA x 500 = 300 mV swing
XRLp vcc outp vss rppd w=1u l={rl}
XRLn vcc outn vss rppd w=1u l={rl}
* switching pair, Nx=1: <= 0.6 mA, below the peak-fT density, least capacitance
XQsa outn inp es vss npn13G2 Nx=1
XQsb outp inn es vss npn13G2 Nx=1
* cross-coupled pair on the same loads (latch share x sets the delay)
XQxa outn outp ex vss npn13G2 Nx=1
XQxb outp outn ex vss npn13G2 Nx=1
* steering pair: w/l 6u/0.5u, Vov ~0.2 V at 150 uA each; keeps s >= 0.33 V
* for the tail and steers linearly over vctl - vref = -0.17..+0.09 V
XMsr es vref s vss sg13_lv_nmos w={wst} l={lst}
XMsc ex vctl s vss sg13_lv_nmos w={wst} l={lst}
* tails: 3 + 3 unit tails (contract unit; its current still grows ~20 % per
* volt of Vds, which is the ring's own supply pushing: notes/ring_core-kvdd.md)
XMta es vbn vss vss sg13_lv_nmos w=10u l=1u m=3
XMtc s vbn vss vss sg13_lv_nmos w=10u l=1u m=3
* band caps: MIM 2.4u x 2.4u (9 fF), x2, x4, to an NMOS switch to vss; switch
* w scales with the cap (same R*C, ~10 ps); off, the drain cap in series.
* 7 units = +42 % of the node's 150 fF: band steps 4.6-6.9 %
XCb0p outp b0p cap_cmim w={cu_w} l={cu_w}
XCb1p outp b1p cap_cmim w={cu_w} l={2*cu_w}
XCb2p outp b2p cap_cmim w={2*cu_w} l={2*cu_w}
XCb0n outn b0n cap_cmim w={cu_w} l={cu_w}
XCb1n outn b1n cap_cmim w={cu_w} l={2*cu_w}
XCb2n outn b2n cap_cmim w={2*cu_w} l={2*cu_w}
XMb0p b0p band0 vss vss sg13_lv_nmos w=2u l=0.13u
XMb1p b1p band1 vss vss sg13_lv_nmos w=4u l=0.13u
XMb2p b2p band2 vss vss sg13_lv_nmos w=8u l=0.13u
XMb0n b0n band0 vss vss sg13_lv_nmos w=2u l=0.13u
XMb1n b1n band1 vss vss sg13_lv_nmos w=4u l=0.13u
XMb2n b2n band2 vss vss sg13_lv_nmos w=8u l=0.13u
* fixed MIM 6.5u x 6.5u (64 fF): puts the fastest band at 1.05-1.40 GHz; the
* drawn parasitics will replace part of it
XCfp outp vss cap_cmim w={cf_w} l={cf_w}
XCfn outn vss cap_cmim w={cf_w} l={cf_w}
* EF taps, Nx=1 at one unit tail (100 uA): tap CM = 1.35 V - Vbe = 0.55 V
XQtap vcc outp tap vss npn13G2 Nx=1
XQtan vcc outn tan vss npn13G2 Nx=1
XQtbp vcc outp tbp vss npn13G2 Nx=1
XQtbn vcc outn tbn vss npn13G2 Nx=1
XMtap tap vbn vss vss sg13_lv_nmos w=10u l=1u
XMtan tan vbn vss vss sg13_lv_nmos w=10u l=1u
XMtbp tbp vbn vss vss sg13_lv_nmos w=10u l=1u
XMtbn tbn vbn vss vss sg13_lv_nmos w=10u l=1u
* wires (estimates until drawn)
* stage output: to next stage, 2 EFs, 3 band caps, ~120 um at 0.12 fF/um
Cwop outp vss 15f
Cwon outn vss 15f
* EF outputs to the block edge, ~50 um at 0.1 fF/um
Cwtap tap vss 5f
Cwtan tan vss 5f
Cwtbp tbp vss 5f
Cwtbn tbn vss 5f
.ends ring_core_stage

* ---------------- fine control: vctl (= pfine), vref, vcas ----------------
* vctl = a*vcc - Rth*Idac, a = 0.70, Rth = 620 ohm: the DAC range (422 uA)
* spans 0.26 V, the linear middle of the steering pair (fine span 33-35 %,
* K change <= 7.6 % per 512 codes at typ); vctl = 1.05 V at code 0 and 0.79 V
* at full scale (typ). A divider, not a pull-up, so that vctl, vref and vcas
* stay <= 0.76*vcc (1.2 V) with the bias off (LV gates <= 1.32 V always).
XRc1 vcc pfine vss rppd w=1u l=3.175u
XRc2 pfine vss vss rppd w=1u l=7.77u
* vref = a_r*vcc - Rth_r*Ir, Rth_r = 1.69 kohm, Ir ~ 40 uA (w=10u l=4u):
* vref = vctl(mid-scale) + 35 mV, where the steering gain peaks, so K falls
* alike at both ends. Supply pushing: the ring itself runs +3 %/V faster with
* vcc (tail output conductance: the unit tails grow ~20 %/V of Vds), and Ir
* grows too (~8.5 %/V at l = 4u); a_r = 0.682 < a = 0.70 makes vctl - vref
* rise 24 mV per V of vcc, which slows the ring by the same 3 %/V at typ
* (notes/ring_core-kvdd.md). vctl has no tail of its own.
XRr1 vcc vref vss rppd w=1u l=9.35u
XRr2 vref vss vss rppd w=1u l=20.33u
XMir vref vbn vss vss sg13_lv_nmos w=10u l=4u
* vref decoupling (resistor noise, steering-gate kicks): 0.5 pF MIM
XCref vref vss cap_cmim w=18u l=18u
* cascode for ifine: hides the I-DAC's output capacitance from vctl; gate at
* vcas = 0.76*vcc (1.14 V) holds the ifine pin >= 0.6 V at full scale
XMcas pfine vcas ifine vss sg13_lv_nmos w=40u l=0.5u
XRk1 vcc vcas vss rppd w=0.5u l=9.1u
XRk2 vcas vss vss rppd w=0.5u l=29.3u
* wires: vctl and vref run along the 8 stages, ~300 um at 0.1 fF/um
Cwctl pfine vss 30f
Cwref vref vss 30f

* ---------------- the ring: 8 non-inverting stages, one crossing ----------
Xs0 vcc vss vbn pfine vref o7n o7p o0p o0n band0 band1 band2 ph0 ph8  ckp ckn ring_core_stage
Xs1 vcc vss vbn pfine vref o0p o0n o1p o1n band0 band1 band2 ph1 ph9  d1p d1n ring_core_stage
Xs2 vcc vss vbn pfine vref o1p o1n o2p o2n band0 band1 band2 ph2 ph10 d2p d2n ring_core_stage
Xs3 vcc vss vbn pfine vref o2p o2n o3p o3n band0 band1 band2 ph3 ph11 d3p d3n ring_core_stage
Xs4 vcc vss vbn pfine vref o3p o3n o4p o4n band0 band1 band2 ph4 ph12 d4p d4n ring_core_stage
Xs5 vcc vss vbn pfine vref o4p o4n o5p o5n band0 band1 band2 ph5 ph13 d5p d5n ring_core_stage
Xs6 vcc vss vbn pfine vref o5p o5n o6p o6n band0 band1 band2 ph6 ph14 lp  ln  ring_core_stage
Xs7 vcc vss vbn pfine vref o6p o6n o7p o7n band0 band1 band2 ph7 ph15 d7p d7n ring_core_stage
* dummy tap loads: the route a real tap pair would drive (ckp/lp: ~50 um)
Cwd1p d1p vss 10f
Cwd1n d1n vss 10f
Cwd2p d2p vss 10f
Cwd2n d2n vss 10f
Cwd3p d3p vss 10f
Cwd3n d3n vss 10f
Cwd5p d5p vss 10f
Cwd5n d5n vss 10f
Cwd4p d4p vss 10f
Cwd4n d4n vss 10f
Cwd7p d7p vss 10f
Cwd7n d7n vss 10f
.ends ring_core
