.subckt fine_dac vdd vss iref i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11
+ p0 p1 p2 p3 p4 p5 p6 ifine pfine

* reference: iref sets vb through a follower, since a 10 uA diode alone
* would settle the ~80 pF line in microseconds
XMS iref vdd xr vss sg13_lv_nmos w=1.56u l=0.13u     ; replica switch
XKR xr vcb nr vss sg13_lv_nmos w=1.56u l=0.5u         ; replica cascode, the cells' density
XMR nr vb vss vss sg13_lv_nmos w=0.15u l=12u m=100   ; the reference: 100 units = iref
XMH vdd iref vb vss sg13_lv_nmos w=40u l=0.3u        ; follower at 100 uA: pin one vgs above vb
XML vb vb vss vss sg13_lv_nmos w=0.15u l=12u m=1000  ; follower load, tracks the units
XCP vss iref vss vss sg13_lv_nmos w=20u l=20u        ; ~6 pF: the loop's dominant pole

* cascode gate: a denser replica cascode over ~0.2-0.3 V of resistor, so
* every unit's drain sits a little above sb at any corner
XRB1 vdd vcb vss rhigh w=0.5u l=14.7u                 ; ~40 k: ~10 uA
XKB vcb vcb sb vss sg13_lv_nmos w=0.47u l=0.5u        ; 2-3x the cascodes' density: drains above sb
XRB2 sb vss vss rhigh w=0.5u l=8.8u                   ; ~24 k
XCB vss vcb vss vss sg13_lv_nmos w=10u l=10u          ; ~0.8 pF against switching kicks

* thermometer decoders: rows from i11..i9, columns from i8..i6
XDR i11 i10 i9 t1 t2 t3 t5 t6 t7 t1b t2b t3b i11b t5b t6b t7b vdd vss fd_therm3
XDC i8 i7 i6 c1 c2 c3 c5 c6 c7 c1b c2b c3b i8b c5b c6b c7b vdd vss fd_therm3
XU1 c1 c1n vdd vss fd_inv s=4                      ; c1 again, for the 16 row switches
XU2 c1n c1r vdd vss fd_inv s=16

* unary matrix: 63 segments of 64 units, each a source, its cascode and a
* steering pair. A segment sinks from ifine when its row is complete, or when
* its row is reached and its column is below the column code. An empty row
* node is dumped to vdd, never left on ifine (it would charge from the pin
* through a sub-threshold switch for tens of ns).
* row 0
XRI0 q0 vdd r0 vss sg13_lv_nmos w=40u l=0.13u      ; row 0 always reached: same path as the others
XRC0 ifine c1r q0 vss sg13_lv_nmos w=40u l=0.13u
XRE0 vdd c1n r0 vss sg13_lv_nmos w=10u l=0.13u
XSI0 ifine t1 s0 vss sg13_lv_nmos w=40u l=0.13u
XSD0 vdd t1b s0 vss sg13_lv_nmos w=10u l=0.13u
XC00 n00 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64   ; unit: long and narrow, matching per area
XK00 m00 vcb n00 vss sg13_lv_nmos w=1u l=0.5u       ; cascode: the unit's drain ignores the row nodes
XA00 r0 c1 m00 vss sg13_lv_nmos w=1u l=0.13u        ; steering pair: wide, leaves the cascode 0.2 V
XE00 s0 c1b m00 vss sg13_lv_nmos w=1u l=0.13u
XC01 n01 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK01 m01 vcb n01 vss sg13_lv_nmos w=1u l=0.5u
XA01 r0 c2 m01 vss sg13_lv_nmos w=1u l=0.13u
XE01 s0 c2b m01 vss sg13_lv_nmos w=1u l=0.13u
XC02 n02 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK02 m02 vcb n02 vss sg13_lv_nmos w=1u l=0.5u
XA02 r0 c3 m02 vss sg13_lv_nmos w=1u l=0.13u
XE02 s0 c3b m02 vss sg13_lv_nmos w=1u l=0.13u
XC03 n03 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK03 m03 vcb n03 vss sg13_lv_nmos w=1u l=0.5u
XA03 r0 i8 m03 vss sg13_lv_nmos w=1u l=0.13u
XE03 s0 i8b m03 vss sg13_lv_nmos w=1u l=0.13u
XC04 n04 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK04 m04 vcb n04 vss sg13_lv_nmos w=1u l=0.5u
XA04 r0 c5 m04 vss sg13_lv_nmos w=1u l=0.13u
XE04 s0 c5b m04 vss sg13_lv_nmos w=1u l=0.13u
XC05 n05 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK05 m05 vcb n05 vss sg13_lv_nmos w=1u l=0.5u
XA05 r0 c6 m05 vss sg13_lv_nmos w=1u l=0.13u
XE05 s0 c6b m05 vss sg13_lv_nmos w=1u l=0.13u
XC06 n06 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK06 m06 vcb n06 vss sg13_lv_nmos w=1u l=0.5u
XA06 r0 c7 m06 vss sg13_lv_nmos w=1u l=0.13u
XE06 s0 c7b m06 vss sg13_lv_nmos w=1u l=0.13u
XC07 n07 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK07 m07 vcb n07 vss sg13_lv_nmos w=1u l=0.5u
XE07 s0 vdd m07 vss sg13_lv_nmos w=1u l=0.13u
* row 1
XRI1 q1 t1 r1 vss sg13_lv_nmos w=40u l=0.13u
XRC1 ifine c1r q1 vss sg13_lv_nmos w=40u l=0.13u
XRD1 vdd t1b r1 vss sg13_lv_nmos w=10u l=0.13u
XRE1 vdd c1n r1 vss sg13_lv_nmos w=10u l=0.13u
XSI1 ifine t2 s1 vss sg13_lv_nmos w=40u l=0.13u
XSD1 vdd t2b s1 vss sg13_lv_nmos w=10u l=0.13u
XC10 n10 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK10 m10 vcb n10 vss sg13_lv_nmos w=1u l=0.5u
XA10 r1 c1 m10 vss sg13_lv_nmos w=1u l=0.13u
XE10 s1 c1b m10 vss sg13_lv_nmos w=1u l=0.13u
XC11 n11 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK11 m11 vcb n11 vss sg13_lv_nmos w=1u l=0.5u
XA11 r1 c2 m11 vss sg13_lv_nmos w=1u l=0.13u
XE11 s1 c2b m11 vss sg13_lv_nmos w=1u l=0.13u
XC12 n12 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK12 m12 vcb n12 vss sg13_lv_nmos w=1u l=0.5u
XA12 r1 c3 m12 vss sg13_lv_nmos w=1u l=0.13u
XE12 s1 c3b m12 vss sg13_lv_nmos w=1u l=0.13u
XC13 n13 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK13 m13 vcb n13 vss sg13_lv_nmos w=1u l=0.5u
XA13 r1 i8 m13 vss sg13_lv_nmos w=1u l=0.13u
XE13 s1 i8b m13 vss sg13_lv_nmos w=1u l=0.13u
XC14 n14 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK14 m14 vcb n14 vss sg13_lv_nmos w=1u l=0.5u
XA14 r1 c5 m14 vss sg13_lv_nmos w=1u l=0.13u
XE14 s1 c5b m14 vss sg13_lv_nmos w=1u l=0.13u
XC15 n15 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK15 m15 vcb n15 vss sg13_lv_nmos w=1u l=0.5u
XA15 r1 c6 m15 vss sg13_lv_nmos w=1u l=0.13u
XE15 s1 c6b m15 vss sg13_lv_nmos w=1u l=0.13u
XC16 n16 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK16 m16 vcb n16 vss sg13_lv_nmos w=1u l=0.5u
XA16 r1 c7 m16 vss sg13_lv_nmos w=1u l=0.13u
XE16 s1 c7b m16 vss sg13_lv_nmos w=1u l=0.13u
XC17 n17 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK17 m17 vcb n17 vss sg13_lv_nmos w=1u l=0.5u
XE17 s1 vdd m17 vss sg13_lv_nmos w=1u l=0.13u
* row 2
XRI2 q2 t2 r2 vss sg13_lv_nmos w=40u l=0.13u
XRC2 ifine c1r q2 vss sg13_lv_nmos w=40u l=0.13u
XRD2 vdd t2b r2 vss sg13_lv_nmos w=10u l=0.13u
XRE2 vdd c1n r2 vss sg13_lv_nmos w=10u l=0.13u
XSI2 ifine t3 s2 vss sg13_lv_nmos w=40u l=0.13u
XSD2 vdd t3b s2 vss sg13_lv_nmos w=10u l=0.13u
XC20 n20 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK20 m20 vcb n20 vss sg13_lv_nmos w=1u l=0.5u
XA20 r2 c1 m20 vss sg13_lv_nmos w=1u l=0.13u
XE20 s2 c1b m20 vss sg13_lv_nmos w=1u l=0.13u
XC21 n21 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK21 m21 vcb n21 vss sg13_lv_nmos w=1u l=0.5u
XA21 r2 c2 m21 vss sg13_lv_nmos w=1u l=0.13u
XE21 s2 c2b m21 vss sg13_lv_nmos w=1u l=0.13u
XC22 n22 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK22 m22 vcb n22 vss sg13_lv_nmos w=1u l=0.5u
XA22 r2 c3 m22 vss sg13_lv_nmos w=1u l=0.13u
XE22 s2 c3b m22 vss sg13_lv_nmos w=1u l=0.13u
XC23 n23 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK23 m23 vcb n23 vss sg13_lv_nmos w=1u l=0.5u
XA23 r2 i8 m23 vss sg13_lv_nmos w=1u l=0.13u
XE23 s2 i8b m23 vss sg13_lv_nmos w=1u l=0.13u
XC24 n24 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK24 m24 vcb n24 vss sg13_lv_nmos w=1u l=0.5u
XA24 r2 c5 m24 vss sg13_lv_nmos w=1u l=0.13u
XE24 s2 c5b m24 vss sg13_lv_nmos w=1u l=0.13u
XC25 n25 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK25 m25 vcb n25 vss sg13_lv_nmos w=1u l=0.5u
XA25 r2 c6 m25 vss sg13_lv_nmos w=1u l=0.13u
XE25 s2 c6b m25 vss sg13_lv_nmos w=1u l=0.13u
XC26 n26 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK26 m26 vcb n26 vss sg13_lv_nmos w=1u l=0.5u
XA26 r2 c7 m26 vss sg13_lv_nmos w=1u l=0.13u
XE26 s2 c7b m26 vss sg13_lv_nmos w=1u l=0.13u
XC27 n27 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK27 m27 vcb n27 vss sg13_lv_nmos w=1u l=0.5u
XE27 s2 vdd m27 vss sg13_lv_nmos w=1u l=0.13u
* row 3
XRI3 q3 t3 r3 vss sg13_lv_nmos w=40u l=0.13u
XRC3 ifine c1r q3 vss sg13_lv_nmos w=40u l=0.13u
XRD3 vdd t3b r3 vss sg13_lv_nmos w=10u l=0.13u
XRE3 vdd c1n r3 vss sg13_lv_nmos w=10u l=0.13u
XSI3 ifine i11 s3 vss sg13_lv_nmos w=40u l=0.13u
XSD3 vdd i11b s3 vss sg13_lv_nmos w=10u l=0.13u
XC30 n30 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK30 m30 vcb n30 vss sg13_lv_nmos w=1u l=0.5u
XA30 r3 c1 m30 vss sg13_lv_nmos w=1u l=0.13u
XE30 s3 c1b m30 vss sg13_lv_nmos w=1u l=0.13u
XC31 n31 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK31 m31 vcb n31 vss sg13_lv_nmos w=1u l=0.5u
XA31 r3 c2 m31 vss sg13_lv_nmos w=1u l=0.13u
XE31 s3 c2b m31 vss sg13_lv_nmos w=1u l=0.13u
XC32 n32 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK32 m32 vcb n32 vss sg13_lv_nmos w=1u l=0.5u
XA32 r3 c3 m32 vss sg13_lv_nmos w=1u l=0.13u
XE32 s3 c3b m32 vss sg13_lv_nmos w=1u l=0.13u
XC33 n33 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK33 m33 vcb n33 vss sg13_lv_nmos w=1u l=0.5u
XA33 r3 i8 m33 vss sg13_lv_nmos w=1u l=0.13u
XE33 s3 i8b m33 vss sg13_lv_nmos w=1u l=0.13u
XC34 n34 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK34 m34 vcb n34 vss sg13_lv_nmos w=1u l=0.5u
XA34 r3 c5 m34 vss sg13_lv_nmos w=1u l=0.13u
XE34 s3 c5b m34 vss sg13_lv_nmos w=1u l=0.13u
XC35 n35 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK35 m35 vcb n35 vss sg13_lv_nmos w=1u l=0.5u
XA35 r3 c6 m35 vss sg13_lv_nmos w=1u l=0.13u
XE35 s3 c6b m35 vss sg13_lv_nmos w=1u l=0.13u
XC36 n36 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK36 m36 vcb n36 vss sg13_lv_nmos w=1u l=0.5u
XA36 r3 c7 m36 vss sg13_lv_nmos w=1u l=0.13u
XE36 s3 c7b m36 vss sg13_lv_nmos w=1u l=0.13u
XC37 n37 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK37 m37 vcb n37 vss sg13_lv_nmos w=1u l=0.5u
XE37 s3 vdd m37 vss sg13_lv_nmos w=1u l=0.13u
* row 4
XRI4 q4 i11 r4 vss sg13_lv_nmos w=40u l=0.13u
XRC4 ifine c1r q4 vss sg13_lv_nmos w=40u l=0.13u
XRD4 vdd i11b r4 vss sg13_lv_nmos w=10u l=0.13u
XRE4 vdd c1n r4 vss sg13_lv_nmos w=10u l=0.13u
XSI4 ifine t5 s4 vss sg13_lv_nmos w=40u l=0.13u
XSD4 vdd t5b s4 vss sg13_lv_nmos w=10u l=0.13u
XC40 n40 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK40 m40 vcb n40 vss sg13_lv_nmos w=1u l=0.5u
XA40 r4 c1 m40 vss sg13_lv_nmos w=1u l=0.13u
XE40 s4 c1b m40 vss sg13_lv_nmos w=1u l=0.13u
XC41 n41 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK41 m41 vcb n41 vss sg13_lv_nmos w=1u l=0.5u
XA41 r4 c2 m41 vss sg13_lv_nmos w=1u l=0.13u
XE41 s4 c2b m41 vss sg13_lv_nmos w=1u l=0.13u
XC42 n42 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK42 m42 vcb n42 vss sg13_lv_nmos w=1u l=0.5u
XA42 r4 c3 m42 vss sg13_lv_nmos w=1u l=0.13u
XE42 s4 c3b m42 vss sg13_lv_nmos w=1u l=0.13u
XC43 n43 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK43 m43 vcb n43 vss sg13_lv_nmos w=1u l=0.5u
XA43 r4 i8 m43 vss sg13_lv_nmos w=1u l=0.13u
XE43 s4 i8b m43 vss sg13_lv_nmos w=1u l=0.13u
XC44 n44 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK44 m44 vcb n44 vss sg13_lv_nmos w=1u l=0.5u
XA44 r4 c5 m44 vss sg13_lv_nmos w=1u l=0.13u
XE44 s4 c5b m44 vss sg13_lv_nmos w=1u l=0.13u
XC45 n45 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK45 m45 vcb n45 vss sg13_lv_nmos w=1u l=0.5u
XA45 r4 c6 m45 vss sg13_lv_nmos w=1u l=0.13u
XE45 s4 c6b m45 vss sg13_lv_nmos w=1u l=0.13u
XC46 n46 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK46 m46 vcb n46 vss sg13_lv_nmos w=1u l=0.5u
XA46 r4 c7 m46 vss sg13_lv_nmos w=1u l=0.13u
XE46 s4 c7b m46 vss sg13_lv_nmos w=1u l=0.13u
XC47 n47 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK47 m47 vcb n47 vss sg13_lv_nmos w=1u l=0.5u
XE47 s4 vdd m47 vss sg13_lv_nmos w=1u l=0.13u
* row 5
XRI5 q5 t5 r5 vss sg13_lv_nmos w=40u l=0.13u
XRC5 ifine c1r q5 vss sg13_lv_nmos w=40u l=0.13u
XRD5 vdd t5b r5 vss sg13_lv_nmos w=10u l=0.13u
XRE5 vdd c1n r5 vss sg13_lv_nmos w=10u l=0.13u
XSI5 ifine t6 s5 vss sg13_lv_nmos w=40u l=0.13u
XSD5 vdd t6b s5 vss sg13_lv_nmos w=10u l=0.13u
XC50 n50 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK50 m50 vcb n50 vss sg13_lv_nmos w=1u l=0.5u
XA50 r5 c1 m50 vss sg13_lv_nmos w=1u l=0.13u
XE50 s5 c1b m50 vss sg13_lv_nmos w=1u l=0.13u
XC51 n51 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK51 m51 vcb n51 vss sg13_lv_nmos w=1u l=0.5u
XA51 r5 c2 m51 vss sg13_lv_nmos w=1u l=0.13u
XE51 s5 c2b m51 vss sg13_lv_nmos w=1u l=0.13u
XC52 n52 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK52 m52 vcb n52 vss sg13_lv_nmos w=1u l=0.5u
XA52 r5 c3 m52 vss sg13_lv_nmos w=1u l=0.13u
XE52 s5 c3b m52 vss sg13_lv_nmos w=1u l=0.13u
XC53 n53 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK53 m53 vcb n53 vss sg13_lv_nmos w=1u l=0.5u
XA53 r5 i8 m53 vss sg13_lv_nmos w=1u l=0.13u
XE53 s5 i8b m53 vss sg13_lv_nmos w=1u l=0.13u
XC54 n54 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK54 m54 vcb n54 vss sg13_lv_nmos w=1u l=0.5u
XA54 r5 c5 m54 vss sg13_lv_nmos w=1u l=0.13u
XE54 s5 c5b m54 vss sg13_lv_nmos w=1u l=0.13u
XC55 n55 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK55 m55 vcb n55 vss sg13_lv_nmos w=1u l=0.5u
XA55 r5 c6 m55 vss sg13_lv_nmos w=1u l=0.13u
XE55 s5 c6b m55 vss sg13_lv_nmos w=1u l=0.13u
XC56 n56 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK56 m56 vcb n56 vss sg13_lv_nmos w=1u l=0.5u
XA56 r5 c7 m56 vss sg13_lv_nmos w=1u l=0.13u
XE56 s5 c7b m56 vss sg13_lv_nmos w=1u l=0.13u
XC57 n57 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK57 m57 vcb n57 vss sg13_lv_nmos w=1u l=0.5u
XE57 s5 vdd m57 vss sg13_lv_nmos w=1u l=0.13u
* row 6
XRI6 q6 t6 r6 vss sg13_lv_nmos w=40u l=0.13u
XRC6 ifine c1r q6 vss sg13_lv_nmos w=40u l=0.13u
XRD6 vdd t6b r6 vss sg13_lv_nmos w=10u l=0.13u
XRE6 vdd c1n r6 vss sg13_lv_nmos w=10u l=0.13u
XSI6 ifine t7 s6 vss sg13_lv_nmos w=40u l=0.13u
XSD6 vdd t7b s6 vss sg13_lv_nmos w=10u l=0.13u
XC60 n60 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK60 m60 vcb n60 vss sg13_lv_nmos w=1u l=0.5u
XA60 r6 c1 m60 vss sg13_lv_nmos w=1u l=0.13u
XE60 s6 c1b m60 vss sg13_lv_nmos w=1u l=0.13u
XC61 n61 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK61 m61 vcb n61 vss sg13_lv_nmos w=1u l=0.5u
XA61 r6 c2 m61 vss sg13_lv_nmos w=1u l=0.13u
XE61 s6 c2b m61 vss sg13_lv_nmos w=1u l=0.13u
XC62 n62 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK62 m62 vcb n62 vss sg13_lv_nmos w=1u l=0.5u
XA62 r6 c3 m62 vss sg13_lv_nmos w=1u l=0.13u
XE62 s6 c3b m62 vss sg13_lv_nmos w=1u l=0.13u
XC63 n63 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK63 m63 vcb n63 vss sg13_lv_nmos w=1u l=0.5u
XA63 r6 i8 m63 vss sg13_lv_nmos w=1u l=0.13u
XE63 s6 i8b m63 vss sg13_lv_nmos w=1u l=0.13u
XC64 n64 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK64 m64 vcb n64 vss sg13_lv_nmos w=1u l=0.5u
XA64 r6 c5 m64 vss sg13_lv_nmos w=1u l=0.13u
XE64 s6 c5b m64 vss sg13_lv_nmos w=1u l=0.13u
XC65 n65 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK65 m65 vcb n65 vss sg13_lv_nmos w=1u l=0.5u
XA65 r6 c6 m65 vss sg13_lv_nmos w=1u l=0.13u
XE65 s6 c6b m65 vss sg13_lv_nmos w=1u l=0.13u
XC66 n66 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK66 m66 vcb n66 vss sg13_lv_nmos w=1u l=0.5u
XA66 r6 c7 m66 vss sg13_lv_nmos w=1u l=0.13u
XE66 s6 c7b m66 vss sg13_lv_nmos w=1u l=0.13u
XC67 n67 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK67 m67 vcb n67 vss sg13_lv_nmos w=1u l=0.5u
XE67 s6 vdd m67 vss sg13_lv_nmos w=1u l=0.13u
* row 7
XRI7 q7 t7 r7 vss sg13_lv_nmos w=40u l=0.13u
XRC7 ifine c1r q7 vss sg13_lv_nmos w=40u l=0.13u
XRD7 vdd t7b r7 vss sg13_lv_nmos w=10u l=0.13u
XRE7 vdd c1n r7 vss sg13_lv_nmos w=10u l=0.13u
* s7 is vdd (row 7 is never complete)
XC70 n70 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK70 m70 vcb n70 vss sg13_lv_nmos w=1u l=0.5u
XA70 r7 c1 m70 vss sg13_lv_nmos w=1u l=0.13u
XE70 vdd c1b m70 vss sg13_lv_nmos w=1u l=0.13u
XC71 n71 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK71 m71 vcb n71 vss sg13_lv_nmos w=1u l=0.5u
XA71 r7 c2 m71 vss sg13_lv_nmos w=1u l=0.13u
XE71 vdd c2b m71 vss sg13_lv_nmos w=1u l=0.13u
XC72 n72 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK72 m72 vcb n72 vss sg13_lv_nmos w=1u l=0.5u
XA72 r7 c3 m72 vss sg13_lv_nmos w=1u l=0.13u
XE72 vdd c3b m72 vss sg13_lv_nmos w=1u l=0.13u
XC73 n73 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK73 m73 vcb n73 vss sg13_lv_nmos w=1u l=0.5u
XA73 r7 i8 m73 vss sg13_lv_nmos w=1u l=0.13u
XE73 vdd i8b m73 vss sg13_lv_nmos w=1u l=0.13u
XC74 n74 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK74 m74 vcb n74 vss sg13_lv_nmos w=1u l=0.5u
XA74 r7 c5 m74 vss sg13_lv_nmos w=1u l=0.13u
XE74 vdd c5b m74 vss sg13_lv_nmos w=1u l=0.13u
XC75 n75 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK75 m75 vcb n75 vss sg13_lv_nmos w=1u l=0.5u
XA75 r7 c6 m75 vss sg13_lv_nmos w=1u l=0.13u
XE75 vdd c6b m75 vss sg13_lv_nmos w=1u l=0.13u
XC76 n76 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XK76 m76 vcb n76 vss sg13_lv_nmos w=1u l=0.5u
XA76 r7 c7 m76 vss sg13_lv_nmos w=1u l=0.13u
XE76 vdd c7b m76 vss sg13_lv_nmos w=1u l=0.13u

* binary cells: i5..i0, 32..1 units
XI5 i5 i5b vdd vss fd_inv
XC5 nb5 vb vss vss sg13_lv_nmos w=0.15u l=12u m=32
XK5 mb5 vcb nb5 vss sg13_lv_nmos w=0.5u l=0.5u
XS5 ifine i5 mb5 vss sg13_lv_nmos w=0.5u l=0.13u
XF5 vdd i5b mb5 vss sg13_lv_nmos w=0.5u l=0.13u
XI4 i4 i4b vdd vss fd_inv
XC4 nb4 vb vss vss sg13_lv_nmos w=0.15u l=12u m=16
XK4 mb4 vcb nb4 vss sg13_lv_nmos w=0.25u l=0.5u
XS4 ifine i4 mb4 vss sg13_lv_nmos w=0.25u l=0.13u
XF4 vdd i4b mb4 vss sg13_lv_nmos w=0.25u l=0.13u
XI3 i3 i3b vdd vss fd_inv
XC3 nb3 vb vss vss sg13_lv_nmos w=0.15u l=12u m=8
XK3 mb3 vcb nb3 vss sg13_lv_nmos w=0.15u l=0.6u
XS3 ifine i3 mb3 vss sg13_lv_nmos w=0.15u l=0.13u
XF3 vdd i3b mb3 vss sg13_lv_nmos w=0.15u l=0.13u
XI2 i2 i2b vdd vss fd_inv
XC2 nb2 vb vss vss sg13_lv_nmos w=0.15u l=12u m=4
XK2 mb2 vcb nb2 vss sg13_lv_nmos w=0.15u l=1.2u
XS2 ifine i2 mb2 vss sg13_lv_nmos w=0.15u l=0.13u
XF2 vdd i2b mb2 vss sg13_lv_nmos w=0.15u l=0.13u
XI1 i1 i1b vdd vss fd_inv
XC1 nb1 vb vss vss sg13_lv_nmos w=0.15u l=12u m=2
XK1 mb1 vcb nb1 vss sg13_lv_nmos w=0.15u l=2.4u
XS1 ifine i1 mb1 vss sg13_lv_nmos w=0.15u l=0.13u
XF1 vdd i1b mb1 vss sg13_lv_nmos w=0.15u l=0.13u
XI0 i0 i0b vdd vss fd_inv
XC0 nb0 vb vss vss sg13_lv_nmos w=0.15u l=12u m=1
XK0 mb0 vcb nb0 vss sg13_lv_nmos w=0.15u l=4.8u
XS0 ifine i0 mb0 vss sg13_lv_nmos w=0.15u l=0.13u
XF0 vdd i0b mb0 vss sg13_lv_nmos w=0.15u l=0.13u

* P-DAC: offset binary, 64 units on ~p6, then 32..1 units
XJ6 p6 p6b vdd vss fd_inv
XPC6 np6 vb vss vss sg13_lv_nmos w=0.15u l=12u m=64
XKP6 mp6 vcb np6 vss sg13_lv_nmos w=1u l=0.5u
XPS6 pfine p6b mp6 vss sg13_lv_nmos w=1u l=0.13u
XPF6 vdd p6 mp6 vss sg13_lv_nmos w=1u l=0.13u
XJ5 p5 p5b vdd vss fd_inv
XPC5 np5 vb vss vss sg13_lv_nmos w=0.15u l=12u m=32
XKP5 mp5 vcb np5 vss sg13_lv_nmos w=0.5u l=0.5u
XPS5 pfine p5 mp5 vss sg13_lv_nmos w=0.5u l=0.13u
XPF5 vdd p5b mp5 vss sg13_lv_nmos w=0.5u l=0.13u
XJ4 p4 p4b vdd vss fd_inv
XPC4 np4 vb vss vss sg13_lv_nmos w=0.15u l=12u m=16
XKP4 mp4 vcb np4 vss sg13_lv_nmos w=0.25u l=0.5u
XPS4 pfine p4 mp4 vss sg13_lv_nmos w=0.25u l=0.13u
XPF4 vdd p4b mp4 vss sg13_lv_nmos w=0.25u l=0.13u
XJ3 p3 p3b vdd vss fd_inv
XPC3 np3 vb vss vss sg13_lv_nmos w=0.15u l=12u m=8
XKP3 mp3 vcb np3 vss sg13_lv_nmos w=0.15u l=0.6u
XPS3 pfine p3 mp3 vss sg13_lv_nmos w=0.15u l=0.13u
XPF3 vdd p3b mp3 vss sg13_lv_nmos w=0.15u l=0.13u
XJ2 p2 p2b vdd vss fd_inv
XPC2 np2 vb vss vss sg13_lv_nmos w=0.15u l=12u m=4
XKP2 mp2 vcb np2 vss sg13_lv_nmos w=0.15u l=1.2u
XPS2 pfine p2 mp2 vss sg13_lv_nmos w=0.15u l=0.13u
XPF2 vdd p2b mp2 vss sg13_lv_nmos w=0.15u l=0.13u
XJ1 p1 p1b vdd vss fd_inv
XPC1 np1 vb vss vss sg13_lv_nmos w=0.15u l=12u m=2
XKP1 mp1 vcb np1 vss sg13_lv_nmos w=0.15u l=2.4u
XPS1 pfine p1 mp1 vss sg13_lv_nmos w=0.15u l=0.13u
XPF1 vdd p1b mp1 vss sg13_lv_nmos w=0.15u l=0.13u
XJ0 p0 p0b vdd vss fd_inv
XPC0 np0 vb vss vss sg13_lv_nmos w=0.15u l=12u m=1
XKP0 mp0 vcb np0 vss sg13_lv_nmos w=0.15u l=4.8u
XPS0 pfine p0 mp0 vss sg13_lv_nmos w=0.15u l=0.13u
XPF0 vdd p0b mp0 vss sg13_lv_nmos w=0.15u l=0.13u
.ends fine_dac

* decoder gates: stacks widened by their depth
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

