* cml2cmos: CML (vcc domain) to 1.2 V CMOS for counter bits 0 and 1
*
* inp/inn  CML pair from cml_div2: high = vcc, ~0.3 V a side.
* out      1.2 V CMOS, out = 1 while inp > inn. Sized for ~20 fF of load.
* Topology: two npn13G2 emitter followers shift the pair down one Vbe (cm
*   ~0.55 V at typ), so no LV gate sees the 1.5 V rail; a tail-less PMOS pair
*   (sources at vdd, Vsg ~0.65 V +- 0.14 V) compares them into an NMOS mirror,
*   so node y follows inp - inn. With no tail the comparison holds as the
*   follower level moves with Vbe over temperature: only the ratio of the two
*   PMOS currents decides y. A first inverter with a feedback resistor sits
*   at its own trip point and turns the current into a small swing at y;
*   a second inverter drives the load. Rise and fall paths are the same path.
*   (A self-biased complementary amplifier was tried first: four stacked
*   thresholds starve at 1.2 V; notes/cml2cmos-starved-amplifier.md.)
* Measured (blk_cml, bit crossing to out at vdd/2, 20 fF), typ / slow / fast:
*   delay rise 117.6 / 180.7 / 84.9 ps, fall 118.0 / 181.3 / 83.1 ps;
*   rise - fall -0.4 / -0.6 / +1.8 ps (budget 10 ps);
*   q1 instance - q0 instance -4.1 / -6.5 / -3.7 ps (budget 10 ps), with bit 0
*     loaded by cml_div2 #2's clock and bit 1 by cml_latch, and 20 fF on
*     each of q0 and q1: keep the CMOS loads of q0 and q1 equal.
*   The delay itself has no budget: the corrector takes it through D_A, so
*   sec_delay should replicate this cell.
*   Current: vcc 0.39 / 0.35 / 0.46 mA, vdd 0.52 / 0.30 / 0.81 mA each.
* LV MOS: the 1.2 V part spans 0..vdd only and the follower emitters
*   (<= 0.75 V) stay below vdd; largest two-terminal voltage seen 1.29 V
*   (output inverter, fast corner, vdd 1.26 V plus its edge overshoot).
.subckt cml2cmos vcc vdd vss inp inn out

* ---- level shift: one Vbe down ----
xqfp vcc inp ap vss npn13G2 Nx=1        ; follower at 0.2 mA: small base load on the divider
xqfn vcc inn an vss npn13G2 Nx=1
xrfp ap vss vss rppd w=0.5u l=5.2u      ; ~2.7 k sink: 0.2 mA at 0.55 V; with ~15 fF of PMOS gate, tau ~40 ps
xrfn an vss vss rppd w=0.5u l=5.2u

* ---- tail-less PMOS comparator into an NMOS mirror ----
* ap up -> p1 weaker -> mirror sinks less; an down -> p2 stronger: y rises
xp1 d1 ap vdd vdd sg13_lv_pmos w=8u l=0.13u   ; ~0.16 mA each at balance
xp2 y an vdd vdd sg13_lv_pmos w=8u l=0.13u
xn1 d1 d1 vss vss sg13_lv_nmos w=8u l=0.13u   ; mirror as strong as the pair: y rests near mid-rail
xn2 y d1 vss vss sg13_lv_nmos w=8u l=0.13u    ;   at balance, so rise and fall delays match

* ---- squaring: a feedback-biased inverter, then the output inverter ----
xn4 z y vss vss sg13_lv_nmos w=3u l=0.13u     ; P/N = 2: trip near mid-rail
xp4 z y vdd vdd sg13_lv_pmos w=6u l=0.13u
xrf z y vss rppd w=0.5u l=6u                  ; ~3.2 k: holds y at the trip point, so y never slews rail to
*                                               rail (25% less delay than a plain inverter; costs ~0.2 mA)
xn5 out z vss vss sg13_lv_nmos w=4u l=0.13u   ; drives ~20 fF (three sampler inputs, the tspc clock or a replica, wire)
xp5 out z vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends cml2cmos
