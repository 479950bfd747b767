.subckt ring_core vcc vss vbn ifine pfine band0 band1 band2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ckp ckn lp ln

* one stage: switching and cross-coupled pairs on the same loads, band caps, 4 ef taps
* hbts: self-heating as its mean rise at typ (dtemp, K), as in the cml blocks
.subckt ring_core_stage vcc vss vbn vctl vref inp inn outp outn band0 band1 band2
+ tap tan tbp tbn
+ rl=1.66u wst=6u lst=0.5u wt=22.6u cu_w=3.18u cf_w=4.8u
XRLp vcc outp vss rppd w=1u l={rl}                    ; ~500 ohm: swing 0.25-0.30 V hot over process, the top band at 1.26 GHz slow
XRLn vcc outn vss rppd w=1u l={rl}
XQsa outn inp es vss npn13G2 Nx=1 selft=0 dtemp=1.7   ; nx=1: least capacitance at 0.5 mA
XQsb outp inn es vss npn13G2 Nx=1 selft=0 dtemp=1.7
XQxa outn outp ex vss npn13G2 Nx=1 selft=0 dtemp=0.4  ; latch share sets the delay
XQxb outp outn ex vss npn13G2 Nx=1 selft=0 dtemp=0.4
XMsr es vref s vss sg13_lv_nmos w={wst} l={lst}       ; steering pair
XMsc ex vctl s vss sg13_lv_nmos w={wst} l={lst}
XMta es vbn vss vss sg13_lv_nmos w={wt} l=1u          ; 2.2 units: 220 uA, with the sink's ~30 uA the swing
XMtc s vbn vss vss sg13_lv_nmos w={wt} l=1u           ; 220 uA steered
XRx ex vss vss rppd w=0.5u l=32u                      ; latch sink: offsets the tails' pushing at the 0.75 gate ratio

* band caps: unit ~0.16 of the least node capacitance, switches scaled with the cap
XCb0p outp b0p cap_cmim w={cu_w} l={cu_w}
XCb1p outp b1p cap_cmim w={cu_w} l={2*cu_w}
XCb2p outp b2p cap_cmim w={2*cu_w} l={2*cu_w}
XCb0n outn b0n cap_cmim w={cu_w} l={cu_w}
XCb1n outn b1n cap_cmim w={cu_w} l={2*cu_w}
XCb2n outn b2n cap_cmim w={2*cu_w} l={2*cu_w}
XMb0p b0p band0 vss vss sg13_lv_nmos w=3u l=0.13u
XMb1p b1p band1 vss vss sg13_lv_nmos w=6u l=0.13u
XMb2p b2p band2 vss vss sg13_lv_nmos w=12u l=0.13u
XMb0n b0n band0 vss vss sg13_lv_nmos w=3u l=0.13u
XMb1n b1n band1 vss vss sg13_lv_nmos w=6u l=0.13u
XMb2n b2n band2 vss vss sg13_lv_nmos w=12u l=0.13u

* extraction reserve, ~35 fF a side
XCfp outp vss cap_cmim w={cf_w} l={cf_w}
XCfn outn vss cap_cmim w={cf_w} l={cf_w}

* ef taps, one unit tail each
XQtap vcc outp tap vss npn13G2 Nx=1 selft=0 dtemp=1.0
XQtan vcc outn tan vss npn13G2 Nx=1 selft=0 dtemp=1.0
XQtbp vcc outp tbp vss npn13G2 Nx=1 selft=0 dtemp=1.0
XQtbn vcc outn tbn vss npn13G2 Nx=1 selft=0 dtemp=1.0
XMtap tap vbn vss vss sg13_lv_nmos w=7u l=1u           ; 0.7 unit: keeps the ring under 10 mA at fast
XMtan tan vbn vss vss sg13_lv_nmos w=7u l=1u
XMtbp tbp vbn vss vss sg13_lv_nmos w=7u l=1u
XMtbn tbn vbn vss vss sg13_lv_nmos w=7u l=1u

* wires: output ~120 um at 0.12 fF/um, ef outputs ~50 um at 0.1 fF/um
Cwop outp vss 15f
Cwon outn vss 15f
Cwtap tap vss 5f
Cwtan tan vss 5f
Cwtbp tbp vss 5f
Cwtbn tbn vss 5f
.ends ring_core_stage

* vctl = 0.75 vcc - 600 ohm x (ifine + pfine); a divider, so lv gates stay under 0.76 vcc with the bias off.
* The ratio sets the steering node: at 0.75 it holds 0.3 V at 1.425 V and -40 C
XRc1 vcc pfine vss rppd w=1u l=2.95u
XRc2 pfine vss vss rppd w=1u l=9.2u

* vref: vctl's ratio, so vcc leaves the steering alone
XRr1 vcc vref vss rppd w=1u l=8.2u
XRr2 vref vss vss rppd w=1u l=24.6u
XMir vref vbn vss vss sg13_lv_nmos w=10u l=4u
XCref vref vss cap_cmim w=18u l=18u                   ; ~0.5 pF: steering-gate kicks

* ifine cascode: keeps the dac's capacitance off vctl
XMcas pfine vcas ifine vss sg13_lv_nmos w=40u l=0.5u
XRk1 vcc vcas vss rppd w=0.5u l=9.1u
XRk2 vcas vss vss rppd w=0.5u l=29.3u

* wires: ~300 um along the stages at 0.1 fF/um
Cwctl pfine vss 30f
Cwref vref vss 30f

* eight non-inverting stages and one crossing
Xs0 vcc vss vbn pfine vref o7n o7p o0p o0n band0 band1 band2 ph0 ph8  ckp ckn ring_core_stage
Xs1 vcc vss vbn pfine vref o0p o0n o1p o1n band0 band1 band2 ph1 ph9  d1p d1n ring_core_stage
Xs2 vcc vss vbn pfine vref o1p o1n o2p o2n band0 band1 band2 ph2 ph10 d2p d2n ring_core_stage
Xs3 vcc vss vbn pfine vref o2p o2n o3p o3n band0 band1 band2 ph3 ph11 d3p d3n ring_core_stage
Xs4 vcc vss vbn pfine vref o3p o3n o4p o4n band0 band1 band2 ph4 ph12 d4p d4n ring_core_stage
Xs5 vcc vss vbn pfine vref o4p o4n o5p o5n band0 band1 band2 ph5 ph13 d5p d5n ring_core_stage
Xs6 vcc vss vbn pfine vref o5p o5n o6p o6n band0 band1 band2 ph6 ph14 lp  ln  ring_core_stage
Xs7 vcc vss vbn pfine vref o6p o6n o7p o7n band0 band1 band2 ph7 ph15 d7p d7n ring_core_stage

* dummy tap loads: a divider or latch input through its coupling cap and ~50 um of route
XCd1p d1p vss cap_cmim w=4.6u l=4.6u
XCd1n d1n vss cap_cmim w=4.6u l=4.6u
XCd2p d2p vss cap_cmim w=4.6u l=4.6u
XCd2n d2n vss cap_cmim w=4.6u l=4.6u
XCd3p d3p vss cap_cmim w=4.6u l=4.6u
XCd3n d3n vss cap_cmim w=4.6u l=4.6u
XCd4p d4p vss cap_cmim w=4.6u l=4.6u
XCd4n d4n vss cap_cmim w=4.6u l=4.6u
XCd5p d5p vss cap_cmim w=4.6u l=4.6u
XCd5n d5n vss cap_cmim w=4.6u l=4.6u
XCd7p d7p vss cap_cmim w=4.6u l=4.6u
XCd7n d7n vss cap_cmim w=4.6u l=4.6u
.ends ring_core
