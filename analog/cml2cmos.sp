.subckt cml2cmos vcc vdd vss inp inn out

* hbts: self-heating as its mean rise at typ (dtemp, K); the kit's thermal
* node drives newton to nan at -40 c when a latch flips inside one step

* level shift: one Vbe down
xqfp vcc inp ap vss npn13G2 Nx=1 selft=0 dtemp=2.1 ; follower at 0.2 mA: small base load on the divider
xqfn vcc inn an vss npn13G2 Nx=1 selft=0 dtemp=2.1
xrfp ap vss vss rppd w=0.5u l=5.2u      ; ~2.7 k sink: 0.2 mA at 0.55 V; with ~15 fF of PMOS gate, tau ~40 ps
xrfn an vss vss rppd w=0.5u l=5.2u

* tail-less PMOS comparator into an NMOS mirror
* ap up -> p1 weaker -> mirror sinks less; an down -> p2 stronger: y rises
xp1 d1 ap vdd vdd sg13_lv_pmos w=8u l=0.13u   ; ~0.16 mA each at balance
xp2 y an vdd vdd sg13_lv_pmos w=8u l=0.13u
xn1 d1 d1 vss vss sg13_lv_nmos w=8u l=0.13u   ; mirror as strong as the pair: y rests near mid-rail
xn2 y d1 vss vss sg13_lv_nmos w=8u l=0.13u    ;   at balance, so rise and fall delays match

* squaring: a feedback-biased inverter, then the output inverter
xn4 z y vss vss sg13_lv_nmos w=3u l=0.13u     ; P/N = 2: trip near mid-rail
xp4 z y vdd vdd sg13_lv_pmos w=6u l=0.13u
xrf z y vss rppd w=0.5u l=6u                  ; ~3.2 k: holds y at the trip point, so y never slews rail to
*                                               rail (25% less delay than a plain inverter; costs ~0.2 mA)
xn5 out z vss vss sg13_lv_nmos w=4u l=0.13u   ; drives ~20 fF (three sampler inputs, the tspc clock or a replica, wire)
xp5 out z vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends cml2cmos
