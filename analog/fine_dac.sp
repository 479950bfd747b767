* fine_dac: fine control of the ring's frequency, two current DACs into the
* ring core's tail steering pins (sinks, NMOS unit cells to vss).
*
*   ifine  I-DAC  sinks code*Iu,      code = {i11..i0} = 0..4095  (i0 LSB)
*   pfine  P-DAC  sinks (p + 64)*Iu,  p = {p6..p0} two's complement -64..63
*   Iu = iref/100 = 100 nA;  iref = 10 uA sourced by bias into the iref pin.
*
* Unit cell: sg13_lv_nmos w=0.15u l=12u at 100 nA, moderate inversion
*   (Vgs 0.39 V typ, gm/Id 8.4 /V). Narrow and long: for a fixed current the
*   Pelgrom error falls as 1/L, the gate area (line capacitance) only as W*L.
*   sigma(dI/I) per unit ~ 8.4/V * 3.9 mV*um / sqrt(1.8 um^2) = 2.4 %
*   (kit delvto_mm); at the binary-to-unary carry 127 units switch:
*   sigma(DNL) ~ sqrt(127) * 2.4 % = 0.27 LSB. Estimate only: the benches
*   run without mismatch.
* Current steering: every cell always conducts, into its output or into vdd
*   (dump), one path at a time, so its drain never collapses. (On/off cells
*   went into triode when off and pulled their channel charge from the
*   shared gate line vb: a 3 % glitch with a 100 ns tail on every code
*   step. notes/fine_dac-line-kick.md.)
* I-DAC: 63 unary segments of 64 units in an 8 x 8 row/column matrix plus
*   6 binary cells (32..1 units). Decoding is done by the switches, not by a
*   gate per segment: segment (k, j) steers into r_k on column line C(j+1)
*   (XA) or into s_k on its complement (XE); row k routes r_k to ifine when
*   T(k) and C1 (row reached and r_k occupied), s_k when T(k+1) (row
*   complete), and each to vdd otherwise. So a segment sinks from ifine iff
*   T(k+1) + T(k).C(j+1). An empty row node left on ifine would charge from
*   it through a sub-threshold switch for > 10 ns: notes/fine_dac-row-nodes.md.
*   Logic: two 3-bit thermometer decoders with complements (19 gates each).
* P-DAC: 7 steered binary cells of the same unit (64..1 units); the 64-unit
*   cell takes ~p6 (offset binary): p = -64 sinks 0, p = +63 sinks 127 Iu.
* Switches: LV NMOS at minimum length with their gates at 1.2 V logic
*   levels; on, they are also the cells' cascodes (drains at vdd - Vgs,
*   ~0.5 V). They rely on the ring holding ifine/pfine at 0.5-1.25 V
*   (contract): at most 1.25 V across any switch then. A pin pulled above
*   1.32 V (ring rail up before the CMOS rail, say) needs HV row switches.
* Reference: XMR (100 units) takes iref under XMS, a replica of an on
*   switch (gate at vdd), so Iu = iref/100 at the cells' own drain level
*   whatever vdd; a source follower from vdd (XMH) drives the ~80 pF line vb
*   for it (a 10 uA diode alone would settle the line with tau ~1 us).
*   notes/fine_dac-reference.md.
* Loads on the logic: i11 (= T4) ~200 fF (two w=40u row switches), i8 ~30 fF,
*   others one gate or two.
*
* Simulated at typ (signoff sim signoff/pll.toml blk_fine_dac --corner typ,
*   pins at 0.9 V): Iu 99.9 nA; ifine 0 / 0.10 / 6.31 / 6.40 / 204.56 /
*   204.67 / 409.2 uA at codes 0 / 1 / 63 / 64 / 2047 / 2048 / 4095;
*   DNL -0.55 / +0.34 LSB, INL 0.94 LSB (all codes); pfine 0.10 / 6.40 /
*   12.75 uA at p = -63 / 0 / 63 (P DNL > -0.44 LSB); I 2047 -> 2048 settles
*   to 1 LSB in 2.4 ns, P -63 -> 63 in 0.58 ns; 0.72 %/V of ifine on vdd,
*   0.6 % from pin 0.5 V to 1.25 V; vdd current 0.31 mA (0.34 mA mean over
*   the steps); iref pin 0.71 V;
*   the line vb settles to 0.1 % 0.6 us after iref appears (hand run).
* Slow corner (--corner slow, run before the P switches were shortened):
*   Iu 99.9 nA, I 2047 -> 2048 in 2.9 ns, iref pin 0.75 V; P -63 -> 63 in
*   0.67 ns with the switches here (hand run of the bench's transient).
*   UNMET: DNL -1.59 / +2.84 LSB, INL 3.4 LSB at slow (row-boundary
*   steps growing with the number of full rows; cause not yet
*   isolated: notes/fine_dac-slow-corner.md). Fast corner not run.
*   Mismatch not simulated.
*
* Devices (MOS): 227 in the matrix (63 sources, 119 cell switches, 45 row
*   switches), 30 in the binary I cells, 35 in the P cells (each with the
*   inverter that makes its complement), 104 in the decoders, 5 in the
*   reference: 401. Complement outputs from the logic's flops (QN) would
*   save the 13 inverters (26 MOS).

* ---- small static CMOS gates of the thermometer decoders (1.2 V) ----
* NMOS w={0.3u*s}, PMOS w={0.6u*s} at minimum length; series stacks widened by
* their depth. Loads are 8-9 switch gates (~15 fF): edges well under 100 ps.
.subckt fd_inv a y vdd vss s=1
XP y a vdd vdd sg13_lv_pmos w={0.6u*s} l=0.13u
XN y a vss vss sg13_lv_nmos w={0.3u*s} l=0.13u
.ends fd_inv

.subckt fd_nand2 a b y vdd vss s=1
XPA y a vdd vdd sg13_lv_pmos w={0.6u*s} l=0.13u
XPB y b vdd vdd sg13_lv_pmos w={0.6u*s} l=0.13u
XNA y a m vss sg13_lv_nmos w={0.6u*s} l=0.13u
XNB m b vss vss sg13_lv_nmos w={0.6u*s} l=0.13u
.ends fd_nand2

.subckt fd_nor2 a b y vdd vss s=1
XPA m a vdd vdd sg13_lv_pmos w={1.2u*s} l=0.13u
XPB y b m vdd sg13_lv_pmos w={1.2u*s} l=0.13u
XNA y a vss vss sg13_lv_nmos w={0.3u*s} l=0.13u
XNB y b vss vss sg13_lv_nmos w={0.3u*s} l=0.13u
.ends fd_nor2

.subckt fd_nand3 a b c y vdd vss s=1
XPA y a vdd vdd sg13_lv_pmos w={0.6u*s} l=0.13u
XPB y b vdd vdd sg13_lv_pmos w={0.6u*s} l=0.13u
XPC y c vdd vdd sg13_lv_pmos w={0.6u*s} l=0.13u
XNA y a m1 vss sg13_lv_nmos w={0.9u*s} l=0.13u
XNB m1 b m2 vss sg13_lv_nmos w={0.9u*s} l=0.13u
XNC m2 c vss vss sg13_lv_nmos w={0.9u*s} l=0.13u
.ends fd_nand3

.subckt fd_nor3 a b c y vdd vss s=1
XPA m1 a vdd vdd sg13_lv_pmos w={1.8u*s} l=0.13u
XPB m2 b m1 vdd sg13_lv_pmos w={1.8u*s} l=0.13u
XPC y c m2 vdd sg13_lv_pmos w={1.8u*s} l=0.13u
XNA y a vss vss sg13_lv_nmos w={0.3u*s} l=0.13u
XNB y b vss vss sg13_lv_nmos w={0.3u*s} l=0.13u
XNC y c vss vss sg13_lv_nmos w={0.3u*s} l=0.13u
.ends fd_nor3

* y = !(a.b + c)
.subckt fd_aoi21 a b c y vdd vss s=1
XPA m a vdd vdd sg13_lv_pmos w={1.2u*s} l=0.13u
XPB m b vdd vdd sg13_lv_pmos w={1.2u*s} l=0.13u
XPC y c m vdd sg13_lv_pmos w={1.2u*s} l=0.13u
XNA y a n vss sg13_lv_nmos w={0.6u*s} l=0.13u
XNB n b vss vss sg13_lv_nmos w={0.6u*s} l=0.13u
XNC y c vss vss sg13_lv_nmos w={0.3u*s} l=0.13u
.ends fd_aoi21

* y = !((a + b).c)
.subckt fd_oai21 a b c y vdd vss s=1
XPA m a vdd vdd sg13_lv_pmos w={1.2u*s} l=0.13u
XPB y b m vdd sg13_lv_pmos w={1.2u*s} l=0.13u
XPC y c vdd vdd sg13_lv_pmos w={0.6u*s} l=0.13u
XNA y a n vss sg13_lv_nmos w={0.6u*s} l=0.13u
XNB y b n vss sg13_lv_nmos w={0.6u*s} l=0.13u
XNC n c vss vss sg13_lv_nmos w={0.6u*s} l=0.13u
.ends fd_oai21

* 3-bit binary to 7-line thermometer and its complement: y_k = ({x2 x1 x0} >= k).
* Built on the inverted inputs so that every line is one gate:
* y1 = x2+x1+x0 = nand3(~), y2 = x2+x1 = nand2(~), y3 = x2+x1.x0 = oai21,
* y4 = x2 (wired, outside), y5 = x2.(x1+x0) = aoi21, y6 = nor2(~), y7 = nor3(~);
* yNb by one inverter each, y4b = ~x2.
.subckt fd_therm3 x2 x1 x0 y1 y2 y3 y5 y6 y7 y1b y2b y3b y4b y5b y6b y7b vdd vss
XI2 x2 y4b vdd vss fd_inv s=8
XI1 x1 x1b vdd vss fd_inv s=2
XI0 x0 x0b vdd vss fd_inv s=2
XG1 y4b x1b x0b y1 vdd vss fd_nand3 s=8
XG2 y4b x1b y2 vdd vss fd_nand2 s=8
XG3 x1b x0b y4b y3 vdd vss fd_oai21 s=8
XG5 x1b x0b y4b y5 vdd vss fd_aoi21 s=8
XG6 y4b x1b y6 vdd vss fd_nor2 s=8
XG7 y4b x1b x0b y7 vdd vss fd_nor3 s=8
XB1 y1 y1b vdd vss fd_inv s=8
XB2 y2 y2b vdd vss fd_inv s=8
XB3 y3 y3b vdd vss fd_inv s=8
XB5 y5 y5b vdd vss fd_inv s=8
XB6 y6 y6b vdd vss fd_inv s=8
XB7 y7 y7b vdd vss fd_inv s=8
.ends fd_therm3

.subckt fine_dac vdd vss iref i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11
+ p0 p1 p2 p3 p4 p5 p6 ifine pfine

* ---- reference: iref (10 uA) sets vb through a follower-driven line ----
* XMR (100 units) carries iref below XMS, a replica of an on switch (gate at
* vdd, sized for 10 uA as w=0.3u is for 6.4 uA): XMR's drain sits where the
* cells' drains sit, so Iu = iref/100 at any vdd (the switches' gates are
* logic levels, so the cells' drains move with vdd; the loop follows).
* XMH, a source follower from vdd, drives the line's ~80 pF of gates from
* the pin, with XML (1000 units, 100 uA) as its load. Poles: the pin
* (integrator, gm(XMR) ~84 uS into XCP) and the line (gm(XMH) ~2.5 mS into
* 80 pF); XCP puts the crossover below the line's pole. A bare 10 uA diode
* would settle this line with tau ~1 us.
XMS iref vdd nr vss sg13_lv_nmos w=0.47u l=0.13u     ; replica switch
XMR nr vb vss vss sg13_lv_nmos w=0.15u l=12u m=100   ; the reference: 100 units = iref
XMH vdd iref vb vss sg13_lv_nmos w=40u l=0.3u        ; follower, Vgs 0.32 V at 100 uA: pin ~0.7 V (window 0.3-0.9 V)
XML vb vb vss vss sg13_lv_nmos w=0.15u l=12u m=1000  ; follower load, tracks the units
XCP vss iref vss vss sg13_lv_nmos w=20u l=20u        ; 6 pF MOS capacitor (pin ~0.7 V, inverted): loop compensation

* ---- thermometer decoders: rows t1..t7 from i11..i9, columns c1..c7 from i8..i6;
* the middle lines are the MSBs themselves: t4 = i11, c4 = i8; each line
* has its complement (..b) for the steering pairs ----
XDR i11 i10 i9 t1 t2 t3 t5 t6 t7 t1b t2b t3b i11b t5b t6b t7b vdd vss fd_therm3
XDC i8 i7 i6 c1 c2 c3 c5 c6 c7 c1b c2b c3b i8b c5b c6b c7b vdd vss fd_therm3
XU1 c1 c1n vdd vss fd_inv s=4                      ; c1 again, for the 8 row pairs (16 x w=40u/10u)
XU2 c1n c1r vdd vss fd_inv s=16

* ---- I-DAC unary matrix: 63 segments of 64 units (XC) in 8 rows x 8 columns.
* A segment steers into r_k (XA, column line C(j+1): the segments left of
* the column code) or into s_k (XE, on ~C(j+1)); column 7 is always on s_k.
* Row k: r_k -> XRI (T(k)) -> XRC (C1) -> ifine, or XRD (~T(k)) / XRE (~C1)
* -> vdd; s_k -> XSI (T(k+1)) -> ifine, or XSD (~T(k+1)) -> vdd.
* XA/XE (w=0.3u, Vgs ~0.7 V at 6.4 uA) are the cells' cascodes: the drain
* sits at vdd - Vgs ~0.5 V (Vdsat ~0.2 V). The on-path row switches are wide
* (w=40u: Vgs ~0.4 V at up to 51 uA) so that r_k/s_k stay ~0.3 V above the
* cell drains and XA/XE stay saturated (with w=10u they did not: segments
* spread 63.0-64.6 LSB along a row); the dump switches' level does not
* matter (w=10u).
* Layout: segments in a common-centroid walk; here in thermometer order.
* row 0
XRI0 q0 vdd r0 vss sg13_lv_nmos w=40u l=0.13u      ; row 0 is always reached: gate at vdd keeps its r-path like the others'
XRC0 ifine c1r q0 vss sg13_lv_nmos w=40u l=0.13u
XRE0 vdd c1n r0 vss sg13_lv_nmos w=10u l=0.13u
XSI0 ifine t1 s0 vss sg13_lv_nmos w=40u l=0.13u
XSD0 vdd t1b s0 vss sg13_lv_nmos w=10u l=0.13u
XC00 n00 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA00 r0 c1 n00 vss sg13_lv_nmos w=0.3u l=0.13u
XE00 s0 c1b n00 vss sg13_lv_nmos w=0.3u l=0.13u
XC01 n01 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA01 r0 c2 n01 vss sg13_lv_nmos w=0.3u l=0.13u
XE01 s0 c2b n01 vss sg13_lv_nmos w=0.3u l=0.13u
XC02 n02 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA02 r0 c3 n02 vss sg13_lv_nmos w=0.3u l=0.13u
XE02 s0 c3b n02 vss sg13_lv_nmos w=0.3u l=0.13u
XC03 n03 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA03 r0 i8 n03 vss sg13_lv_nmos w=0.3u l=0.13u
XE03 s0 i8b n03 vss sg13_lv_nmos w=0.3u l=0.13u
XC04 n04 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA04 r0 c5 n04 vss sg13_lv_nmos w=0.3u l=0.13u
XE04 s0 c5b n04 vss sg13_lv_nmos w=0.3u l=0.13u
XC05 n05 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA05 r0 c6 n05 vss sg13_lv_nmos w=0.3u l=0.13u
XE05 s0 c6b n05 vss sg13_lv_nmos w=0.3u l=0.13u
XC06 n06 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA06 r0 c7 n06 vss sg13_lv_nmos w=0.3u l=0.13u
XE06 s0 c7b n06 vss sg13_lv_nmos w=0.3u l=0.13u
XC07 n07 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XE07 s0 vdd n07 vss sg13_lv_nmos w=0.3u l=0.13u
* row 1
XRI1 q1 t1 r1 vss sg13_lv_nmos w=40u l=0.13u
XRC1 ifine c1r q1 vss sg13_lv_nmos w=40u l=0.13u
XRD1 vdd t1b r1 vss sg13_lv_nmos w=10u l=0.13u
XRE1 vdd c1n r1 vss sg13_lv_nmos w=10u l=0.13u
XSI1 ifine t2 s1 vss sg13_lv_nmos w=40u l=0.13u
XSD1 vdd t2b s1 vss sg13_lv_nmos w=10u l=0.13u
XC10 n10 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA10 r1 c1 n10 vss sg13_lv_nmos w=0.3u l=0.13u
XE10 s1 c1b n10 vss sg13_lv_nmos w=0.3u l=0.13u
XC11 n11 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA11 r1 c2 n11 vss sg13_lv_nmos w=0.3u l=0.13u
XE11 s1 c2b n11 vss sg13_lv_nmos w=0.3u l=0.13u
XC12 n12 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA12 r1 c3 n12 vss sg13_lv_nmos w=0.3u l=0.13u
XE12 s1 c3b n12 vss sg13_lv_nmos w=0.3u l=0.13u
XC13 n13 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA13 r1 i8 n13 vss sg13_lv_nmos w=0.3u l=0.13u
XE13 s1 i8b n13 vss sg13_lv_nmos w=0.3u l=0.13u
XC14 n14 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA14 r1 c5 n14 vss sg13_lv_nmos w=0.3u l=0.13u
XE14 s1 c5b n14 vss sg13_lv_nmos w=0.3u l=0.13u
XC15 n15 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA15 r1 c6 n15 vss sg13_lv_nmos w=0.3u l=0.13u
XE15 s1 c6b n15 vss sg13_lv_nmos w=0.3u l=0.13u
XC16 n16 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA16 r1 c7 n16 vss sg13_lv_nmos w=0.3u l=0.13u
XE16 s1 c7b n16 vss sg13_lv_nmos w=0.3u l=0.13u
XC17 n17 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XE17 s1 vdd n17 vss sg13_lv_nmos w=0.3u l=0.13u
* row 2
XRI2 q2 t2 r2 vss sg13_lv_nmos w=40u l=0.13u
XRC2 ifine c1r q2 vss sg13_lv_nmos w=40u l=0.13u
XRD2 vdd t2b r2 vss sg13_lv_nmos w=10u l=0.13u
XRE2 vdd c1n r2 vss sg13_lv_nmos w=10u l=0.13u
XSI2 ifine t3 s2 vss sg13_lv_nmos w=40u l=0.13u
XSD2 vdd t3b s2 vss sg13_lv_nmos w=10u l=0.13u
XC20 n20 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA20 r2 c1 n20 vss sg13_lv_nmos w=0.3u l=0.13u
XE20 s2 c1b n20 vss sg13_lv_nmos w=0.3u l=0.13u
XC21 n21 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA21 r2 c2 n21 vss sg13_lv_nmos w=0.3u l=0.13u
XE21 s2 c2b n21 vss sg13_lv_nmos w=0.3u l=0.13u
XC22 n22 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA22 r2 c3 n22 vss sg13_lv_nmos w=0.3u l=0.13u
XE22 s2 c3b n22 vss sg13_lv_nmos w=0.3u l=0.13u
XC23 n23 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA23 r2 i8 n23 vss sg13_lv_nmos w=0.3u l=0.13u
XE23 s2 i8b n23 vss sg13_lv_nmos w=0.3u l=0.13u
XC24 n24 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA24 r2 c5 n24 vss sg13_lv_nmos w=0.3u l=0.13u
XE24 s2 c5b n24 vss sg13_lv_nmos w=0.3u l=0.13u
XC25 n25 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA25 r2 c6 n25 vss sg13_lv_nmos w=0.3u l=0.13u
XE25 s2 c6b n25 vss sg13_lv_nmos w=0.3u l=0.13u
XC26 n26 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA26 r2 c7 n26 vss sg13_lv_nmos w=0.3u l=0.13u
XE26 s2 c7b n26 vss sg13_lv_nmos w=0.3u l=0.13u
XC27 n27 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XE27 s2 vdd n27 vss sg13_lv_nmos w=0.3u l=0.13u
* row 3
XRI3 q3 t3 r3 vss sg13_lv_nmos w=40u l=0.13u
XRC3 ifine c1r q3 vss sg13_lv_nmos w=40u l=0.13u
XRD3 vdd t3b r3 vss sg13_lv_nmos w=10u l=0.13u
XRE3 vdd c1n r3 vss sg13_lv_nmos w=10u l=0.13u
XSI3 ifine i11 s3 vss sg13_lv_nmos w=40u l=0.13u
XSD3 vdd i11b s3 vss sg13_lv_nmos w=10u l=0.13u
XC30 n30 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA30 r3 c1 n30 vss sg13_lv_nmos w=0.3u l=0.13u
XE30 s3 c1b n30 vss sg13_lv_nmos w=0.3u l=0.13u
XC31 n31 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA31 r3 c2 n31 vss sg13_lv_nmos w=0.3u l=0.13u
XE31 s3 c2b n31 vss sg13_lv_nmos w=0.3u l=0.13u
XC32 n32 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA32 r3 c3 n32 vss sg13_lv_nmos w=0.3u l=0.13u
XE32 s3 c3b n32 vss sg13_lv_nmos w=0.3u l=0.13u
XC33 n33 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA33 r3 i8 n33 vss sg13_lv_nmos w=0.3u l=0.13u
XE33 s3 i8b n33 vss sg13_lv_nmos w=0.3u l=0.13u
XC34 n34 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA34 r3 c5 n34 vss sg13_lv_nmos w=0.3u l=0.13u
XE34 s3 c5b n34 vss sg13_lv_nmos w=0.3u l=0.13u
XC35 n35 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA35 r3 c6 n35 vss sg13_lv_nmos w=0.3u l=0.13u
XE35 s3 c6b n35 vss sg13_lv_nmos w=0.3u l=0.13u
XC36 n36 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA36 r3 c7 n36 vss sg13_lv_nmos w=0.3u l=0.13u
XE36 s3 c7b n36 vss sg13_lv_nmos w=0.3u l=0.13u
XC37 n37 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XE37 s3 vdd n37 vss sg13_lv_nmos w=0.3u l=0.13u
* row 4
XRI4 q4 i11 r4 vss sg13_lv_nmos w=40u l=0.13u
XRC4 ifine c1r q4 vss sg13_lv_nmos w=40u l=0.13u
XRD4 vdd i11b r4 vss sg13_lv_nmos w=10u l=0.13u
XRE4 vdd c1n r4 vss sg13_lv_nmos w=10u l=0.13u
XSI4 ifine t5 s4 vss sg13_lv_nmos w=40u l=0.13u
XSD4 vdd t5b s4 vss sg13_lv_nmos w=10u l=0.13u
XC40 n40 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA40 r4 c1 n40 vss sg13_lv_nmos w=0.3u l=0.13u
XE40 s4 c1b n40 vss sg13_lv_nmos w=0.3u l=0.13u
XC41 n41 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA41 r4 c2 n41 vss sg13_lv_nmos w=0.3u l=0.13u
XE41 s4 c2b n41 vss sg13_lv_nmos w=0.3u l=0.13u
XC42 n42 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA42 r4 c3 n42 vss sg13_lv_nmos w=0.3u l=0.13u
XE42 s4 c3b n42 vss sg13_lv_nmos w=0.3u l=0.13u
XC43 n43 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA43 r4 i8 n43 vss sg13_lv_nmos w=0.3u l=0.13u
XE43 s4 i8b n43 vss sg13_lv_nmos w=0.3u l=0.13u
XC44 n44 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA44 r4 c5 n44 vss sg13_lv_nmos w=0.3u l=0.13u
XE44 s4 c5b n44 vss sg13_lv_nmos w=0.3u l=0.13u
XC45 n45 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA45 r4 c6 n45 vss sg13_lv_nmos w=0.3u l=0.13u
XE45 s4 c6b n45 vss sg13_lv_nmos w=0.3u l=0.13u
XC46 n46 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA46 r4 c7 n46 vss sg13_lv_nmos w=0.3u l=0.13u
XE46 s4 c7b n46 vss sg13_lv_nmos w=0.3u l=0.13u
XC47 n47 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XE47 s4 vdd n47 vss sg13_lv_nmos w=0.3u l=0.13u
* row 5
XRI5 q5 t5 r5 vss sg13_lv_nmos w=40u l=0.13u
XRC5 ifine c1r q5 vss sg13_lv_nmos w=40u l=0.13u
XRD5 vdd t5b r5 vss sg13_lv_nmos w=10u l=0.13u
XRE5 vdd c1n r5 vss sg13_lv_nmos w=10u l=0.13u
XSI5 ifine t6 s5 vss sg13_lv_nmos w=40u l=0.13u
XSD5 vdd t6b s5 vss sg13_lv_nmos w=10u l=0.13u
XC50 n50 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA50 r5 c1 n50 vss sg13_lv_nmos w=0.3u l=0.13u
XE50 s5 c1b n50 vss sg13_lv_nmos w=0.3u l=0.13u
XC51 n51 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA51 r5 c2 n51 vss sg13_lv_nmos w=0.3u l=0.13u
XE51 s5 c2b n51 vss sg13_lv_nmos w=0.3u l=0.13u
XC52 n52 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA52 r5 c3 n52 vss sg13_lv_nmos w=0.3u l=0.13u
XE52 s5 c3b n52 vss sg13_lv_nmos w=0.3u l=0.13u
XC53 n53 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA53 r5 i8 n53 vss sg13_lv_nmos w=0.3u l=0.13u
XE53 s5 i8b n53 vss sg13_lv_nmos w=0.3u l=0.13u
XC54 n54 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA54 r5 c5 n54 vss sg13_lv_nmos w=0.3u l=0.13u
XE54 s5 c5b n54 vss sg13_lv_nmos w=0.3u l=0.13u
XC55 n55 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA55 r5 c6 n55 vss sg13_lv_nmos w=0.3u l=0.13u
XE55 s5 c6b n55 vss sg13_lv_nmos w=0.3u l=0.13u
XC56 n56 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA56 r5 c7 n56 vss sg13_lv_nmos w=0.3u l=0.13u
XE56 s5 c7b n56 vss sg13_lv_nmos w=0.3u l=0.13u
XC57 n57 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XE57 s5 vdd n57 vss sg13_lv_nmos w=0.3u l=0.13u
* row 6
XRI6 q6 t6 r6 vss sg13_lv_nmos w=40u l=0.13u
XRC6 ifine c1r q6 vss sg13_lv_nmos w=40u l=0.13u
XRD6 vdd t6b r6 vss sg13_lv_nmos w=10u l=0.13u
XRE6 vdd c1n r6 vss sg13_lv_nmos w=10u l=0.13u
XSI6 ifine t7 s6 vss sg13_lv_nmos w=40u l=0.13u
XSD6 vdd t7b s6 vss sg13_lv_nmos w=10u l=0.13u
XC60 n60 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA60 r6 c1 n60 vss sg13_lv_nmos w=0.3u l=0.13u
XE60 s6 c1b n60 vss sg13_lv_nmos w=0.3u l=0.13u
XC61 n61 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA61 r6 c2 n61 vss sg13_lv_nmos w=0.3u l=0.13u
XE61 s6 c2b n61 vss sg13_lv_nmos w=0.3u l=0.13u
XC62 n62 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA62 r6 c3 n62 vss sg13_lv_nmos w=0.3u l=0.13u
XE62 s6 c3b n62 vss sg13_lv_nmos w=0.3u l=0.13u
XC63 n63 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA63 r6 i8 n63 vss sg13_lv_nmos w=0.3u l=0.13u
XE63 s6 i8b n63 vss sg13_lv_nmos w=0.3u l=0.13u
XC64 n64 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA64 r6 c5 n64 vss sg13_lv_nmos w=0.3u l=0.13u
XE64 s6 c5b n64 vss sg13_lv_nmos w=0.3u l=0.13u
XC65 n65 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA65 r6 c6 n65 vss sg13_lv_nmos w=0.3u l=0.13u
XE65 s6 c6b n65 vss sg13_lv_nmos w=0.3u l=0.13u
XC66 n66 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA66 r6 c7 n66 vss sg13_lv_nmos w=0.3u l=0.13u
XE66 s6 c7b n66 vss sg13_lv_nmos w=0.3u l=0.13u
XC67 n67 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XE67 s6 vdd n67 vss sg13_lv_nmos w=0.3u l=0.13u
* row 7
XRI7 q7 t7 r7 vss sg13_lv_nmos w=40u l=0.13u
XRC7 ifine c1r q7 vss sg13_lv_nmos w=40u l=0.13u
XRD7 vdd t7b r7 vss sg13_lv_nmos w=10u l=0.13u
XRE7 vdd c1n r7 vss sg13_lv_nmos w=10u l=0.13u
* s7 is vdd (row 7 is never complete)
XC70 n70 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA70 r7 c1 n70 vss sg13_lv_nmos w=0.3u l=0.13u
XE70 vdd c1b n70 vss sg13_lv_nmos w=0.3u l=0.13u
XC71 n71 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA71 r7 c2 n71 vss sg13_lv_nmos w=0.3u l=0.13u
XE71 vdd c2b n71 vss sg13_lv_nmos w=0.3u l=0.13u
XC72 n72 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA72 r7 c3 n72 vss sg13_lv_nmos w=0.3u l=0.13u
XE72 vdd c3b n72 vss sg13_lv_nmos w=0.3u l=0.13u
XC73 n73 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA73 r7 i8 n73 vss sg13_lv_nmos w=0.3u l=0.13u
XE73 vdd i8b n73 vss sg13_lv_nmos w=0.3u l=0.13u
XC74 n74 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA74 r7 c5 n74 vss sg13_lv_nmos w=0.3u l=0.13u
XE74 vdd c5b n74 vss sg13_lv_nmos w=0.3u l=0.13u
XC75 n75 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA75 r7 c6 n75 vss sg13_lv_nmos w=0.3u l=0.13u
XE75 vdd c6b n75 vss sg13_lv_nmos w=0.3u l=0.13u
XC76 n76 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XA76 r7 c7 n76 vss sg13_lv_nmos w=0.3u l=0.13u
XE76 vdd c7b n76 vss sg13_lv_nmos w=0.3u l=0.13u

* ---- I-DAC binary cells: i5..i0 (32..1 units), steered like the segments:
* XS into ifine on the bit, XF into vdd on its complement. The switch sets the
* cell's drain (vdd - Vgs); its length is chosen so that bits 5..3 sit at the
* segments' ~0.5 V (the kit's reverse short-channel effect makes a plain W/L
* scaling miss by 0.1-0.2 V); bits 2..0 stay at minimum length, their drains
* higher by < 0.2 V: < 0.1 LSB in all.
XI5 i5 i5b vdd vss fd_inv
XC5 nb5 vb vss vss sg13_lv_nmos w=0.15u l=12u m=32
XS5 ifine i5 nb5 vss sg13_lv_nmos w=0.15u l=1.2u
XF5 vdd i5b nb5 vss sg13_lv_nmos w=0.15u l=1.2u
XI4 i4 i4b vdd vss fd_inv
XC4 nb4 vb vss vss sg13_lv_nmos w=0.15u l=12u m=16
XS4 ifine i4 nb4 vss sg13_lv_nmos w=0.15u l=2.7u
XF4 vdd i4b nb4 vss sg13_lv_nmos w=0.15u l=2.7u
XI3 i3 i3b vdd vss fd_inv
XC3 nb3 vb vss vss sg13_lv_nmos w=0.15u l=12u m=8
XS3 ifine i3 nb3 vss sg13_lv_nmos w=0.15u l=6u
XF3 vdd i3b nb3 vss sg13_lv_nmos w=0.15u l=6u
XI2 i2 i2b vdd vss fd_inv
XC2 nb2 vb vss vss sg13_lv_nmos w=0.15u l=12u m=4
XS2 ifine i2 nb2 vss sg13_lv_nmos w=0.15u l=0.13u
XF2 vdd i2b nb2 vss sg13_lv_nmos w=0.15u l=0.13u
XI1 i1 i1b vdd vss fd_inv
XC1 nb1 vb vss vss sg13_lv_nmos w=0.15u l=12u m=2
XS1 ifine i1 nb1 vss sg13_lv_nmos w=0.15u l=0.13u
XF1 vdd i1b nb1 vss sg13_lv_nmos w=0.15u l=0.13u
XI0 i0 i0b vdd vss fd_inv
XC0 nb0 vb vss vss sg13_lv_nmos w=0.15u l=12u m=1
XS0 ifine i0 nb0 vss sg13_lv_nmos w=0.15u l=0.13u
XF0 vdd i0b nb0 vss sg13_lv_nmos w=0.15u l=0.13u

* ---- P-DAC: offset binary, 64 units on ~p6, then p5..p0 (32..1 units),
* the same steered cells, all switches at minimum length: the long switches
* that level the I-DAC's binary drains settle in ~2 ns at slow, too slow for
* the P path (1 ns); P's own linearity does not need them ----
XJ6 p6 p6b vdd vss fd_inv
XPC6 np6 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XPS6 pfine p6b np6 vss sg13_lv_nmos w=0.3u l=0.13u
XPF6 vdd p6 np6 vss sg13_lv_nmos w=0.3u l=0.13u
XJ5 p5 p5b vdd vss fd_inv
XPC5 np5 vb vss vss sg13_lv_nmos w=0.15u l=12u m=32
XPS5 pfine p5 np5 vss sg13_lv_nmos w=0.15u l=0.13u
XPF5 vdd p5b np5 vss sg13_lv_nmos w=0.15u l=0.13u
XJ4 p4 p4b vdd vss fd_inv
XPC4 np4 vb vss vss sg13_lv_nmos w=0.15u l=12u m=16
XPS4 pfine p4 np4 vss sg13_lv_nmos w=0.15u l=0.13u
XPF4 vdd p4b np4 vss sg13_lv_nmos w=0.15u l=0.13u
XJ3 p3 p3b vdd vss fd_inv
XPC3 np3 vb vss vss sg13_lv_nmos w=0.15u l=12u m=8
XPS3 pfine p3 np3 vss sg13_lv_nmos w=0.15u l=0.13u
XPF3 vdd p3b np3 vss sg13_lv_nmos w=0.15u l=0.13u
XJ2 p2 p2b vdd vss fd_inv
XPC2 np2 vb vss vss sg13_lv_nmos w=0.15u l=12u m=4
XPS2 pfine p2 np2 vss sg13_lv_nmos w=0.15u l=0.13u
XPF2 vdd p2b np2 vss sg13_lv_nmos w=0.15u l=0.13u
XJ1 p1 p1b vdd vss fd_inv
XPC1 np1 vb vss vss sg13_lv_nmos w=0.15u l=12u m=2
XPS1 pfine p1 np1 vss sg13_lv_nmos w=0.15u l=0.13u
XPF1 vdd p1b np1 vss sg13_lv_nmos w=0.15u l=0.13u
XJ0 p0 p0b vdd vss fd_inv
XPC0 np0 vb vss vss sg13_lv_nmos w=0.15u l=12u m=1
XPS0 pfine p0 np0 vss sg13_lv_nmos w=0.15u l=0.13u
XPF0 vdd p0b np0 vss sg13_lv_nmos w=0.15u l=0.13u
.ends fine_dac
