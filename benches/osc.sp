osc: ring_core tuning, drift, supply and p gain on the real bias, fine_dac and loads

.param tw0=1 tdw0=1 tc=3n tb=0.25n tp=1.5n dm=0 ci=0 ib0=1 ib1=1 ib2=1

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* ring current
Vmr vcc vccr 0

xbias vcc 0 en vbn iref bias
xdac vdd 0 iref i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6 ifine pfine fine_dac
xring vccr 0 vbn ifine pfine band0 band1 band2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ckp ckn lp ln ring_core

* sa flops on the taps, clock held low: their precharge load
xsa0 vdd 0 0 ph0 ph8 sa0 sab0 sa_flop
xsa1 vdd 0 0 ph1 ph9 sa1 sab1 sa_flop
xsa2 vdd 0 0 ph2 ph10 sa2 sab2 sa_flop
xsa3 vdd 0 0 ph3 ph11 sa3 sab3 sa_flop
xsa4 vdd 0 0 ph4 ph12 sa4 sab4 sa_flop
xsa5 vdd 0 0 ph5 ph13 sa5 sab5 sa_flop
xsa6 vdd 0 0 ph6 ph14 sa6 sab6 sa_flop
xsa7 vdd 0 0 ph7 ph15 sa7 sab7 sa_flop

* counter tap pair into the first divider, latch tap pair into the latch
xdiv0 vcc 0 vbn ckp ckn b0p b0n cml_div2
xdiv1 vcc 0 vbn b0n b0p b1p b1n cml_div2
xlat vcc 0 vbn b1p b1n lp ln flp fln cml_latch

* temperature as a node, read by the control block
Btemp tnode 0 v = temper
Rtemp tnode 0 1meg

* p = 0
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
Vp4 p4 0 0
Vp5 p5 0 0
Vp6 p6 0 0

* sweep (dm = 0, ci = 0): from code 0 in band 0 (pins 7 - b), each code held while the
* bands step 0 to 7, codes 0, 256 ... 3840, 4095; the dac settles once a code, for
* (1 + 768/code) tc, since a row node's charge leaves through the code's own current;
* a band change settles in tb. drift (dm = 1, ci = 1): code 2048, band 0 until tdw0,
* then bands 1 to 7
Vi0 i0 0 pwl(0 0
+ {tw0+24.955*tc+113*tb+61.9951*tp} 0 {tw0+24.955*tc+113*tb+61.9951*tp+30p} {vdd}
+ )
Vi1 i1 0 pwl(0 0
+ {tw0+24.955*tc+113*tb+61.9951*tp} 0 {tw0+24.955*tc+113*tb+61.9951*tp+30p} {vdd}
+ )
Vi2 i2 0 pwl(0 0
+ {tw0+24.955*tc+113*tb+61.9951*tp} 0 {tw0+24.955*tc+113*tb+61.9951*tp+30p} {vdd}
+ )
Vi3 i3 0 pwl(0 0
+ {tw0+24.955*tc+113*tb+61.9951*tp} 0 {tw0+24.955*tc+113*tb+61.9951*tp+30p} {vdd}
+ )
Vi4 i4 0 pwl(0 0
+ {tw0+24.955*tc+113*tb+61.9951*tp} 0 {tw0+24.955*tc+113*tb+61.9951*tp+30p} {vdd}
+ )
Vi5 i5 0 pwl(0 0
+ {tw0+24.955*tc+113*tb+61.9951*tp} 0 {tw0+24.955*tc+113*tb+61.9951*tp+30p} {vdd}
+ )
Vi6 i6 0 pwl(0 0
+ {tw0+24.955*tc+113*tb+61.9951*tp} 0 {tw0+24.955*tc+113*tb+61.9951*tp+30p} {vdd}
+ )
Vi7 i7 0 pwl(0 0
+ {tw0+24.955*tc+113*tb+61.9951*tp} 0 {tw0+24.955*tc+113*tb+61.9951*tp+30p} {vdd}
+ )
Vi8 i8 0 pwl(0 0
+ {tw0+0*tc+8*tb+4.3108*tp} 0 {tw0+0*tc+8*tb+4.3108*tp+30p} {vdd}
+ {tw0+4.0*tc+15*tb+8.5553*tp} {vdd} {tw0+4.0*tc+15*tb+8.5553*tp+30p} 0
+ {tw0+6.5*tc+22*tb+12.7354*tp} 0 {tw0+6.5*tc+22*tb+12.7354*tp+30p} {vdd}
+ {tw0+8.5*tc+29*tb+16.8532*tp} {vdd} {tw0+8.5*tc+29*tb+16.8532*tp+30p} 0
+ {tw0+10.25*tc+36*tb+20.9104*tp} 0 {tw0+10.25*tc+36*tb+20.9104*tp+30p} {vdd}
+ {tw0+11.85*tc+43*tb+24.9087*tp} {vdd} {tw0+11.85*tc+43*tb+24.9087*tp+30p} 0
+ {tw0+13.35*tc+50*tb+28.8499*tp} 0 {tw0+13.35*tc+50*tb+28.8499*tp+30p} {vdd}
+ {tw0+14.779*tc+57*tb+32.7356*tp} {vdd} {tw0+14.779*tc+57*tb+32.7356*tp+30p} 0
+ {tw0+16.154*tc+64*tb+36.5674*tp} 0 {tw0+16.154*tc+64*tb+36.5674*tp+30p} {vdd}
+ {tw0+17.487*tc+71*tb+40.3466*tp} {vdd} {tw0+17.487*tc+71*tb+40.3466*tp+30p} 0
+ {tw0+18.787*tc+78*tb+44.0747*tp} 0 {tw0+18.787*tc+78*tb+44.0747*tp+30p} {vdd}
+ {tw0+20.06*tc+85*tb+47.7532*tp} {vdd} {tw0+20.06*tc+85*tb+47.7532*tp+30p} 0
+ {tw0+21.31*tc+92*tb+51.3832*tp} 0 {tw0+21.31*tc+92*tb+51.3832*tp+30p} {vdd}
+ {tw0+22.541*tc+99*tb+54.9661*tp} {vdd} {tw0+22.541*tc+99*tb+54.9661*tp+30p} 0
+ {tw0+23.755*tc+106*tb+58.5030*tp} 0 {tw0+23.755*tc+106*tb+58.5030*tp+30p} {vdd}
+ )
Vi9 i9 0 pwl(0 0
+ {tw0+4.0*tc+15*tb+8.5553*tp} 0 {tw0+4.0*tc+15*tb+8.5553*tp+30p} {vdd}
+ {tw0+8.5*tc+29*tb+16.8532*tp} {vdd} {tw0+8.5*tc+29*tb+16.8532*tp+30p} 0
+ {tw0+11.85*tc+43*tb+24.9087*tp} 0 {tw0+11.85*tc+43*tb+24.9087*tp+30p} {vdd}
+ {tw0+14.779*tc+57*tb+32.7356*tp} {vdd} {tw0+14.779*tc+57*tb+32.7356*tp+30p} 0
+ {tw0+17.487*tc+71*tb+40.3466*tp} 0 {tw0+17.487*tc+71*tb+40.3466*tp+30p} {vdd}
+ {tw0+20.06*tc+85*tb+47.7532*tp} {vdd} {tw0+20.06*tc+85*tb+47.7532*tp+30p} 0
+ {tw0+22.541*tc+99*tb+54.9661*tp} 0 {tw0+22.541*tc+99*tb+54.9661*tp+30p} {vdd}
+ )
Vi10 i10 0 pwl(0 0
+ {tw0+8.5*tc+29*tb+16.8532*tp} 0 {tw0+8.5*tc+29*tb+16.8532*tp+30p} {vdd}
+ {tw0+14.779*tc+57*tb+32.7356*tp} {vdd} {tw0+14.779*tc+57*tb+32.7356*tp+30p} 0
+ {tw0+20.06*tc+85*tb+47.7532*tp} 0 {tw0+20.06*tc+85*tb+47.7532*tp+30p} {vdd}
+ )
Vi11 i11 0 pwl(0 {vdd*ci}
+ {tw0+0*tc+0*tb+0.0000*tp} {vdd*ci} {tw0+0*tc+0*tb+0.0000*tp+30p} 0
+ {tw0+14.779*tc+57*tb+32.7356*tp} 0 {tw0+14.779*tc+57*tb+32.7356*tp+30p} {vdd}
+ )
Vb0 band0 bd0 pwl(0 {vdd*ib0*(1-dm)}
+ {tw0+0*tc+0*tb+0.0000*tp} {vdd*ib0*(1-dm)} {tw0+0*tc+0*tb+0.0000*tp+30p} {vdd*(1-dm)}
+ {tw0+0*tc+1*tb+0.6800*tp} {vdd*(1-dm)} {tw0+0*tc+1*tb+0.6800*tp+30p} 0
+ {tw0+0*tc+2*tb+1.3600*tp} 0 {tw0+0*tc+2*tb+1.3600*tp+30p} {vdd*(1-dm)}
+ {tw0+0*tc+3*tb+1.9866*tp} {vdd*(1-dm)} {tw0+0*tc+3*tb+1.9866*tp+30p} 0
+ {tw0+0*tc+4*tb+2.5592*tp} 0 {tw0+0*tc+4*tb+2.5592*tp+30p} {vdd*(1-dm)}
+ {tw0+0*tc+5*tb+3.0780*tp} {vdd*(1-dm)} {tw0+0*tc+5*tb+3.0780*tp+30p} 0
+ {tw0+0*tc+6*tb+3.5428*tp} 0 {tw0+0*tc+6*tb+3.5428*tp+30p} {vdd*(1-dm)}
+ {tw0+0*tc+7*tb+3.9538*tp} {vdd*(1-dm)} {tw0+0*tc+7*tb+3.9538*tp+30p} 0
+ {tw0+0*tc+8*tb+4.3108*tp} 0 {tw0+0*tc+8*tb+4.3108*tp+30p} {vdd*(1-dm)}
+ {tw0+4.0*tc+8*tb+4.9803*tp} {vdd*(1-dm)} {tw0+4.0*tc+8*tb+4.9803*tp+30p} 0
+ {tw0+4.0*tc+9*tb+5.6499*tp} 0 {tw0+4.0*tc+9*tb+5.6499*tp+30p} {vdd*(1-dm)}
+ {tw0+4.0*tc+10*tb+6.2668*tp} {vdd*(1-dm)} {tw0+4.0*tc+10*tb+6.2668*tp+30p} 0
+ {tw0+4.0*tc+11*tb+6.8307*tp} 0 {tw0+4.0*tc+11*tb+6.8307*tp+30p} {vdd*(1-dm)}
+ {tw0+4.0*tc+12*tb+7.3414*tp} {vdd*(1-dm)} {tw0+4.0*tc+12*tb+7.3414*tp+30p} 0
+ {tw0+4.0*tc+13*tb+7.7991*tp} 0 {tw0+4.0*tc+13*tb+7.7991*tp+30p} {vdd*(1-dm)}
+ {tw0+4.0*tc+14*tb+8.2038*tp} {vdd*(1-dm)} {tw0+4.0*tc+14*tb+8.2038*tp+30p} 0
+ {tw0+4.0*tc+15*tb+8.5553*tp} 0 {tw0+4.0*tc+15*tb+8.5553*tp+30p} {vdd*(1-dm)}
+ {tw0+6.5*tc+15*tb+9.2147*tp} {vdd*(1-dm)} {tw0+6.5*tc+15*tb+9.2147*tp+30p} 0
+ {tw0+6.5*tc+16*tb+9.8741*tp} 0 {tw0+6.5*tc+16*tb+9.8741*tp+30p} {vdd*(1-dm)}
+ {tw0+6.5*tc+17*tb+10.4816*tp} {vdd*(1-dm)} {tw0+6.5*tc+17*tb+10.4816*tp+30p} 0
+ {tw0+6.5*tc+18*tb+11.0370*tp} 0 {tw0+6.5*tc+18*tb+11.0370*tp+30p} {vdd*(1-dm)}
+ {tw0+6.5*tc+19*tb+11.5400*tp} {vdd*(1-dm)} {tw0+6.5*tc+19*tb+11.5400*tp+30p} 0
+ {tw0+6.5*tc+20*tb+11.9907*tp} 0 {tw0+6.5*tc+20*tb+11.9907*tp+30p} {vdd*(1-dm)}
+ {tw0+6.5*tc+21*tb+12.3892*tp} {vdd*(1-dm)} {tw0+6.5*tc+21*tb+12.3892*tp+30p} 0
+ {tw0+6.5*tc+22*tb+12.7354*tp} 0 {tw0+6.5*tc+22*tb+12.7354*tp+30p} {vdd*(1-dm)}
+ {tw0+8.5*tc+22*tb+13.3850*tp} {vdd*(1-dm)} {tw0+8.5*tc+22*tb+13.3850*tp+30p} 0
+ {tw0+8.5*tc+23*tb+14.0345*tp} 0 {tw0+8.5*tc+23*tb+14.0345*tp+30p} {vdd*(1-dm)}
+ {tw0+8.5*tc+24*tb+14.6330*tp} {vdd*(1-dm)} {tw0+8.5*tc+24*tb+14.6330*tp+30p} 0
+ {tw0+8.5*tc+25*tb+15.1801*tp} 0 {tw0+8.5*tc+25*tb+15.1801*tp+30p} {vdd*(1-dm)}
+ {tw0+8.5*tc+26*tb+15.6756*tp} {vdd*(1-dm)} {tw0+8.5*tc+26*tb+15.6756*tp+30p} 0
+ {tw0+8.5*tc+27*tb+16.1196*tp} 0 {tw0+8.5*tc+27*tb+16.1196*tp+30p} {vdd*(1-dm)}
+ {tw0+8.5*tc+28*tb+16.5121*tp} {vdd*(1-dm)} {tw0+8.5*tc+28*tb+16.5121*tp+30p} 0
+ {tw0+8.5*tc+29*tb+16.8532*tp} 0 {tw0+8.5*tc+29*tb+16.8532*tp+30p} {vdd*(1-dm)}
+ {tw0+10.25*tc+29*tb+17.4932*tp} {vdd*(1-dm)} {tw0+10.25*tc+29*tb+17.4932*tp+30p} 0
+ {tw0+10.25*tc+30*tb+18.1332*tp} 0 {tw0+10.25*tc+30*tb+18.1332*tp+30p} {vdd*(1-dm)}
+ {tw0+10.25*tc+31*tb+18.7229*tp} {vdd*(1-dm)} {tw0+10.25*tc+31*tb+18.7229*tp+30p} 0
+ {tw0+10.25*tc+32*tb+19.2618*tp} 0 {tw0+10.25*tc+32*tb+19.2618*tp+30p} {vdd*(1-dm)}
+ {tw0+10.25*tc+33*tb+19.7501*tp} {vdd*(1-dm)} {tw0+10.25*tc+33*tb+19.7501*tp+30p} 0
+ {tw0+10.25*tc+34*tb+20.1876*tp} 0 {tw0+10.25*tc+34*tb+20.1876*tp+30p} {vdd*(1-dm)}
+ {tw0+10.25*tc+35*tb+20.5743*tp} {vdd*(1-dm)} {tw0+10.25*tc+35*tb+20.5743*tp+30p} 0
+ {tw0+10.25*tc+36*tb+20.9104*tp} 0 {tw0+10.25*tc+36*tb+20.9104*tp+30p} {vdd*(1-dm)}
+ {tw0+11.85*tc+36*tb+21.5411*tp} {vdd*(1-dm)} {tw0+11.85*tc+36*tb+21.5411*tp+30p} 0
+ {tw0+11.85*tc+37*tb+22.1718*tp} 0 {tw0+11.85*tc+37*tb+22.1718*tp+30p} {vdd*(1-dm)}
+ {tw0+11.85*tc+38*tb+22.7529*tp} {vdd*(1-dm)} {tw0+11.85*tc+38*tb+22.7529*tp+30p} 0
+ {tw0+11.85*tc+39*tb+23.2841*tp} 0 {tw0+11.85*tc+39*tb+23.2841*tp+30p} {vdd*(1-dm)}
+ {tw0+11.85*tc+40*tb+23.7653*tp} {vdd*(1-dm)} {tw0+11.85*tc+40*tb+23.7653*tp+30p} 0
+ {tw0+11.85*tc+41*tb+24.1964*tp} 0 {tw0+11.85*tc+41*tb+24.1964*tp+30p} {vdd*(1-dm)}
+ {tw0+11.85*tc+42*tb+24.5776*tp} {vdd*(1-dm)} {tw0+11.85*tc+42*tb+24.5776*tp+30p} 0
+ {tw0+11.85*tc+43*tb+24.9087*tp} 0 {tw0+11.85*tc+43*tb+24.9087*tp+30p} {vdd*(1-dm)}
+ {tw0+13.35*tc+43*tb+25.5304*tp} {vdd*(1-dm)} {tw0+13.35*tc+43*tb+25.5304*tp+30p} 0
+ {tw0+13.35*tc+44*tb+26.1521*tp} 0 {tw0+13.35*tc+44*tb+26.1521*tp+30p} {vdd*(1-dm)}
+ {tw0+13.35*tc+45*tb+26.7250*tp} {vdd*(1-dm)} {tw0+13.35*tc+45*tb+26.7250*tp+30p} 0
+ {tw0+13.35*tc+46*tb+27.2485*tp} 0 {tw0+13.35*tc+46*tb+27.2485*tp+30p} {vdd*(1-dm)}
+ {tw0+13.35*tc+47*tb+27.7228*tp} {vdd*(1-dm)} {tw0+13.35*tc+47*tb+27.7228*tp+30p} 0
+ {tw0+13.35*tc+48*tb+28.1478*tp} 0 {tw0+13.35*tc+48*tb+28.1478*tp+30p} {vdd*(1-dm)}
+ {tw0+13.35*tc+49*tb+28.5235*tp} {vdd*(1-dm)} {tw0+13.35*tc+49*tb+28.5235*tp+30p} 0
+ {tw0+13.35*tc+50*tb+28.8499*tp} 0 {tw0+13.35*tc+50*tb+28.8499*tp+30p} {vdd*(1-dm)}
+ {tw0+14.779*tc+50*tb+29.4629*tp} {vdd*(1-dm)} {tw0+14.779*tc+50*tb+29.4629*tp+30p} 0
+ {tw0+14.779*tc+51*tb+30.0758*tp} 0 {tw0+14.779*tc+51*tb+30.0758*tp+30p} {vdd*(1-dm)}
+ {tw0+14.779*tc+52*tb+30.6406*tp} {vdd*(1-dm)} {tw0+14.779*tc+52*tb+30.6406*tp+30p} 0
+ {tw0+14.779*tc+53*tb+31.1568*tp} 0 {tw0+14.779*tc+53*tb+31.1568*tp+30p} {vdd*(1-dm)}
+ {tw0+14.779*tc+54*tb+31.6244*tp} {vdd*(1-dm)} {tw0+14.779*tc+54*tb+31.6244*tp+30p} 0
+ {tw0+14.779*tc+55*tb+32.0434*tp} 0 {tw0+14.779*tc+55*tb+32.0434*tp+30p} {vdd*(1-dm)}
+ {tw0+14.779*tc+56*tb+32.4138*tp} {vdd*(1-dm)} {tw0+14.779*tc+56*tb+32.4138*tp+30p} 0
+ {tw0+14.779*tc+57*tb+32.7356*tp} 0 {tw0+14.779*tc+57*tb+32.7356*tp+30p} {vdd*(1-dm)}
+ {tw0+16.154*tc+57*tb+33.3401*tp} {vdd*(1-dm)} {tw0+16.154*tc+57*tb+33.3401*tp+30p} 0
+ {tw0+16.154*tc+58*tb+33.9445*tp} 0 {tw0+16.154*tc+58*tb+33.9445*tp+30p} {vdd*(1-dm)}
+ {tw0+16.154*tc+59*tb+34.5014*tp} {vdd*(1-dm)} {tw0+16.154*tc+59*tb+34.5014*tp+30p} 0
+ {tw0+16.154*tc+60*tb+35.0105*tp} 0 {tw0+16.154*tc+60*tb+35.0105*tp+30p} {vdd*(1-dm)}
+ {tw0+16.154*tc+61*tb+35.4716*tp} {vdd*(1-dm)} {tw0+16.154*tc+61*tb+35.4716*tp+30p} 0
+ {tw0+16.154*tc+62*tb+35.8848*tp} 0 {tw0+16.154*tc+62*tb+35.8848*tp+30p} {vdd*(1-dm)}
+ {tw0+16.154*tc+63*tb+36.2500*tp} {vdd*(1-dm)} {tw0+16.154*tc+63*tb+36.2500*tp+30p} 0
+ {tw0+16.154*tc+64*tb+36.5674*tp} 0 {tw0+16.154*tc+64*tb+36.5674*tp+30p} {vdd*(1-dm)}
+ {tw0+17.487*tc+64*tb+37.1635*tp} {vdd*(1-dm)} {tw0+17.487*tc+64*tb+37.1635*tp+30p} 0
+ {tw0+17.487*tc+65*tb+37.7597*tp} 0 {tw0+17.487*tc+65*tb+37.7597*tp+30p} {vdd*(1-dm)}
+ {tw0+17.487*tc+66*tb+38.3090*tp} {vdd*(1-dm)} {tw0+17.487*tc+66*tb+38.3090*tp+30p} 0
+ {tw0+17.487*tc+67*tb+38.8110*tp} 0 {tw0+17.487*tc+67*tb+38.8110*tp+30p} {vdd*(1-dm)}
+ {tw0+17.487*tc+68*tb+39.2658*tp} {vdd*(1-dm)} {tw0+17.487*tc+68*tb+39.2658*tp+30p} 0
+ {tw0+17.487*tc+69*tb+39.6733*tp} 0 {tw0+17.487*tc+69*tb+39.6733*tp+30p} {vdd*(1-dm)}
+ {tw0+17.487*tc+70*tb+40.0336*tp} {vdd*(1-dm)} {tw0+17.487*tc+70*tb+40.0336*tp+30p} 0
+ {tw0+17.487*tc+71*tb+40.3466*tp} 0 {tw0+17.487*tc+71*tb+40.3466*tp+30p} {vdd*(1-dm)}
+ {tw0+18.787*tc+71*tb+40.9347*tp} {vdd*(1-dm)} {tw0+18.787*tc+71*tb+40.9347*tp+30p} 0
+ {tw0+18.787*tc+72*tb+41.5228*tp} 0 {tw0+18.787*tc+72*tb+41.5228*tp+30p} {vdd*(1-dm)}
+ {tw0+18.787*tc+73*tb+42.0647*tp} {vdd*(1-dm)} {tw0+18.787*tc+73*tb+42.0647*tp+30p} 0
+ {tw0+18.787*tc+74*tb+42.5599*tp} 0 {tw0+18.787*tc+74*tb+42.5599*tp+30p} {vdd*(1-dm)}
+ {tw0+18.787*tc+75*tb+43.0086*tp} {vdd*(1-dm)} {tw0+18.787*tc+75*tb+43.0086*tp+30p} 0
+ {tw0+18.787*tc+76*tb+43.4106*tp} 0 {tw0+18.787*tc+76*tb+43.4106*tp+30p} {vdd*(1-dm)}
+ {tw0+18.787*tc+77*tb+43.7660*tp} {vdd*(1-dm)} {tw0+18.787*tc+77*tb+43.7660*tp+30p} 0
+ {tw0+18.787*tc+78*tb+44.0747*tp} 0 {tw0+18.787*tc+78*tb+44.0747*tp+30p} {vdd*(1-dm)}
+ {tw0+20.06*tc+78*tb+44.6550*tp} {vdd*(1-dm)} {tw0+20.06*tc+78*tb+44.6550*tp+30p} 0
+ {tw0+20.06*tc+79*tb+45.2352*tp} 0 {tw0+20.06*tc+79*tb+45.2352*tp+30p} {vdd*(1-dm)}
+ {tw0+20.06*tc+80*tb+45.7699*tp} {vdd*(1-dm)} {tw0+20.06*tc+80*tb+45.7699*tp+30p} 0
+ {tw0+20.06*tc+81*tb+46.2586*tp} 0 {tw0+20.06*tc+81*tb+46.2586*tp+30p} {vdd*(1-dm)}
+ {tw0+20.06*tc+82*tb+46.7012*tp} {vdd*(1-dm)} {tw0+20.06*tc+82*tb+46.7012*tp+30p} 0
+ {tw0+20.06*tc+83*tb+47.0979*tp} 0 {tw0+20.06*tc+83*tb+47.0979*tp+30p} {vdd*(1-dm)}
+ {tw0+20.06*tc+84*tb+47.4485*tp} {vdd*(1-dm)} {tw0+20.06*tc+84*tb+47.4485*tp+30p} 0
+ {tw0+20.06*tc+85*tb+47.7532*tp} 0 {tw0+20.06*tc+85*tb+47.7532*tp+30p} {vdd*(1-dm)}
+ {tw0+21.31*tc+85*tb+48.3258*tp} {vdd*(1-dm)} {tw0+21.31*tc+85*tb+48.3258*tp+30p} 0
+ {tw0+21.31*tc+86*tb+48.8984*tp} 0 {tw0+21.31*tc+86*tb+48.8984*tp+30p} {vdd*(1-dm)}
+ {tw0+21.31*tc+87*tb+49.4260*tp} {vdd*(1-dm)} {tw0+21.31*tc+87*tb+49.4260*tp+30p} 0
+ {tw0+21.31*tc+88*tb+49.9082*tp} 0 {tw0+21.31*tc+88*tb+49.9082*tp+30p} {vdd*(1-dm)}
+ {tw0+21.31*tc+89*tb+50.3451*tp} {vdd*(1-dm)} {tw0+21.31*tc+89*tb+50.3451*tp+30p} 0
+ {tw0+21.31*tc+90*tb+50.7365*tp} 0 {tw0+21.31*tc+90*tb+50.7365*tp+30p} {vdd*(1-dm)}
+ {tw0+21.31*tc+91*tb+51.0825*tp} {vdd*(1-dm)} {tw0+21.31*tc+91*tb+51.0825*tp+30p} 0
+ {tw0+21.31*tc+92*tb+51.3832*tp} 0 {tw0+21.31*tc+92*tb+51.3832*tp+30p} {vdd*(1-dm)}
+ {tw0+22.541*tc+92*tb+51.9484*tp} {vdd*(1-dm)} {tw0+22.541*tc+92*tb+51.9484*tp+30p} 0
+ {tw0+22.541*tc+93*tb+52.5135*tp} 0 {tw0+22.541*tc+93*tb+52.5135*tp+30p} {vdd*(1-dm)}
+ {tw0+22.541*tc+94*tb+53.0343*tp} {vdd*(1-dm)} {tw0+22.541*tc+94*tb+53.0343*tp+30p} 0
+ {tw0+22.541*tc+95*tb+53.5103*tp} 0 {tw0+22.541*tc+95*tb+53.5103*tp+30p} {vdd*(1-dm)}
+ {tw0+22.541*tc+96*tb+53.9414*tp} {vdd*(1-dm)} {tw0+22.541*tc+96*tb+53.9414*tp+30p} 0
+ {tw0+22.541*tc+97*tb+54.3278*tp} 0 {tw0+22.541*tc+97*tb+54.3278*tp+30p} {vdd*(1-dm)}
+ {tw0+22.541*tc+98*tb+54.6693*tp} {vdd*(1-dm)} {tw0+22.541*tc+98*tb+54.6693*tp+30p} 0
+ {tw0+22.541*tc+99*tb+54.9661*tp} 0 {tw0+22.541*tc+99*tb+54.9661*tp+30p} {vdd*(1-dm)}
+ {tw0+23.755*tc+99*tb+55.5240*tp} {vdd*(1-dm)} {tw0+23.755*tc+99*tb+55.5240*tp+30p} 0
+ {tw0+23.755*tc+100*tb+56.0819*tp} 0 {tw0+23.755*tc+100*tb+56.0819*tp+30p} {vdd*(1-dm)}
+ {tw0+23.755*tc+101*tb+56.5960*tp} {vdd*(1-dm)} {tw0+23.755*tc+101*tb+56.5960*tp+30p} 0
+ {tw0+23.755*tc+102*tb+57.0659*tp} 0 {tw0+23.755*tc+102*tb+57.0659*tp+30p} {vdd*(1-dm)}
+ {tw0+23.755*tc+103*tb+57.4915*tp} {vdd*(1-dm)} {tw0+23.755*tc+103*tb+57.4915*tp+30p} 0
+ {tw0+23.755*tc+104*tb+57.8729*tp} 0 {tw0+23.755*tc+104*tb+57.8729*tp+30p} {vdd*(1-dm)}
+ {tw0+23.755*tc+105*tb+58.2100*tp} {vdd*(1-dm)} {tw0+23.755*tc+105*tb+58.2100*tp+30p} 0
+ {tw0+23.755*tc+106*tb+58.5030*tp} 0 {tw0+23.755*tc+106*tb+58.5030*tp+30p} {vdd*(1-dm)}
+ {tw0+24.955*tc+106*tb+59.0538*tp} {vdd*(1-dm)} {tw0+24.955*tc+106*tb+59.0538*tp+30p} 0
+ {tw0+24.955*tc+107*tb+59.6047*tp} 0 {tw0+24.955*tc+107*tb+59.6047*tp+30p} {vdd*(1-dm)}
+ {tw0+24.955*tc+108*tb+60.1123*tp} {vdd*(1-dm)} {tw0+24.955*tc+108*tb+60.1123*tp+30p} 0
+ {tw0+24.955*tc+109*tb+60.5762*tp} 0 {tw0+24.955*tc+109*tb+60.5762*tp+30p} {vdd*(1-dm)}
+ {tw0+24.955*tc+110*tb+60.9964*tp} {vdd*(1-dm)} {tw0+24.955*tc+110*tb+60.9964*tp+30p} 0
+ {tw0+24.955*tc+111*tb+61.3730*tp} 0 {tw0+24.955*tc+111*tb+61.3730*tp+30p} {vdd*(1-dm)}
+ {tw0+24.955*tc+112*tb+61.7059*tp} {vdd*(1-dm)} {tw0+24.955*tc+112*tb+61.7059*tp+30p} 0
+ {tw0+24.955*tc+113*tb+61.9951*tp} 0 {tw0+24.955*tc+113*tb+61.9951*tp+30p} {vdd*(1-dm)}
+ {tw0+26.143*tc+113*tb+62.5391*tp} {vdd*(1-dm)} {tw0+26.143*tc+113*tb+62.5391*tp+30p} 0
+ {tw0+26.143*tc+114*tb+63.0831*tp} 0 {tw0+26.143*tc+114*tb+63.0831*tp+30p} {vdd*(1-dm)}
+ {tw0+26.143*tc+115*tb+63.5844*tp} {vdd*(1-dm)} {tw0+26.143*tc+115*tb+63.5844*tp+30p} 0
+ {tw0+26.143*tc+116*tb+64.0425*tp} 0 {tw0+26.143*tc+116*tb+64.0425*tp+30p} {vdd*(1-dm)}
+ {tw0+26.143*tc+117*tb+64.4575*tp} {vdd*(1-dm)} {tw0+26.143*tc+117*tb+64.4575*tp+30p} 0
+ {tw0+26.143*tc+118*tb+64.8294*tp} 0 {tw0+26.143*tc+118*tb+64.8294*tp+30p} {vdd*(1-dm)}
+ {tw0+26.143*tc+119*tb+65.1581*tp} {vdd*(1-dm)} {tw0+26.143*tc+119*tb+65.1581*tp+30p} 0
+ )
Vd0 bd0 0 pwl(0 {vdd*dm}
+ {tdw0+0*tb+0.0000*tp} {vdd*dm} {tdw0+0*tb+0.0000*tp+30p} 0
+ {tdw0+1*tb+0.6044*tp} 0 {tdw0+1*tb+0.6044*tp+30p} {vdd*dm}
+ {tdw0+2*tb+1.1614*tp} {vdd*dm} {tdw0+2*tb+1.1614*tp+30p} 0
+ {tdw0+3*tb+1.6704*tp} 0 {tdw0+3*tb+1.6704*tp+30p} {vdd*dm}
+ {tdw0+4*tb+2.1316*tp} {vdd*dm} {tdw0+4*tb+2.1316*tp+30p} 0
+ {tdw0+5*tb+2.5448*tp} 0 {tdw0+5*tb+2.5448*tp+30p} {vdd*dm}
+ {tdw0+6*tb+2.9100*tp} {vdd*dm} {tdw0+6*tb+2.9100*tp+30p} 0
+ )
Vb1 band1 bd1 pwl(0 {vdd*ib1*(1-dm)}
+ {tw0+0*tc+0*tb+0.0000*tp} {vdd*ib1*(1-dm)} {tw0+0*tc+0*tb+0.0000*tp+30p} {vdd*(1-dm)}
+ {tw0+0*tc+2*tb+1.3600*tp} {vdd*(1-dm)} {tw0+0*tc+2*tb+1.3600*tp+30p} 0
+ {tw0+0*tc+4*tb+2.5592*tp} 0 {tw0+0*tc+4*tb+2.5592*tp+30p} {vdd*(1-dm)}
+ {tw0+0*tc+6*tb+3.5428*tp} {vdd*(1-dm)} {tw0+0*tc+6*tb+3.5428*tp+30p} 0
+ {tw0+0*tc+8*tb+4.3108*tp} 0 {tw0+0*tc+8*tb+4.3108*tp+30p} {vdd*(1-dm)}
+ {tw0+4.0*tc+9*tb+5.6499*tp} {vdd*(1-dm)} {tw0+4.0*tc+9*tb+5.6499*tp+30p} 0
+ {tw0+4.0*tc+11*tb+6.8307*tp} 0 {tw0+4.0*tc+11*tb+6.8307*tp+30p} {vdd*(1-dm)}
+ {tw0+4.0*tc+13*tb+7.7991*tp} {vdd*(1-dm)} {tw0+4.0*tc+13*tb+7.7991*tp+30p} 0
+ {tw0+4.0*tc+15*tb+8.5553*tp} 0 {tw0+4.0*tc+15*tb+8.5553*tp+30p} {vdd*(1-dm)}
+ {tw0+6.5*tc+16*tb+9.8741*tp} {vdd*(1-dm)} {tw0+6.5*tc+16*tb+9.8741*tp+30p} 0
+ {tw0+6.5*tc+18*tb+11.0370*tp} 0 {tw0+6.5*tc+18*tb+11.0370*tp+30p} {vdd*(1-dm)}
+ {tw0+6.5*tc+20*tb+11.9907*tp} {vdd*(1-dm)} {tw0+6.5*tc+20*tb+11.9907*tp+30p} 0
+ {tw0+6.5*tc+22*tb+12.7354*tp} 0 {tw0+6.5*tc+22*tb+12.7354*tp+30p} {vdd*(1-dm)}
+ {tw0+8.5*tc+23*tb+14.0345*tp} {vdd*(1-dm)} {tw0+8.5*tc+23*tb+14.0345*tp+30p} 0
+ {tw0+8.5*tc+25*tb+15.1801*tp} 0 {tw0+8.5*tc+25*tb+15.1801*tp+30p} {vdd*(1-dm)}
+ {tw0+8.5*tc+27*tb+16.1196*tp} {vdd*(1-dm)} {tw0+8.5*tc+27*tb+16.1196*tp+30p} 0
+ {tw0+8.5*tc+29*tb+16.8532*tp} 0 {tw0+8.5*tc+29*tb+16.8532*tp+30p} {vdd*(1-dm)}
+ {tw0+10.25*tc+30*tb+18.1332*tp} {vdd*(1-dm)} {tw0+10.25*tc+30*tb+18.1332*tp+30p} 0
+ {tw0+10.25*tc+32*tb+19.2618*tp} 0 {tw0+10.25*tc+32*tb+19.2618*tp+30p} {vdd*(1-dm)}
+ {tw0+10.25*tc+34*tb+20.1876*tp} {vdd*(1-dm)} {tw0+10.25*tc+34*tb+20.1876*tp+30p} 0
+ {tw0+10.25*tc+36*tb+20.9104*tp} 0 {tw0+10.25*tc+36*tb+20.9104*tp+30p} {vdd*(1-dm)}
+ {tw0+11.85*tc+37*tb+22.1718*tp} {vdd*(1-dm)} {tw0+11.85*tc+37*tb+22.1718*tp+30p} 0
+ {tw0+11.85*tc+39*tb+23.2841*tp} 0 {tw0+11.85*tc+39*tb+23.2841*tp+30p} {vdd*(1-dm)}
+ {tw0+11.85*tc+41*tb+24.1964*tp} {vdd*(1-dm)} {tw0+11.85*tc+41*tb+24.1964*tp+30p} 0
+ {tw0+11.85*tc+43*tb+24.9087*tp} 0 {tw0+11.85*tc+43*tb+24.9087*tp+30p} {vdd*(1-dm)}
+ {tw0+13.35*tc+44*tb+26.1521*tp} {vdd*(1-dm)} {tw0+13.35*tc+44*tb+26.1521*tp+30p} 0
+ {tw0+13.35*tc+46*tb+27.2485*tp} 0 {tw0+13.35*tc+46*tb+27.2485*tp+30p} {vdd*(1-dm)}
+ {tw0+13.35*tc+48*tb+28.1478*tp} {vdd*(1-dm)} {tw0+13.35*tc+48*tb+28.1478*tp+30p} 0
+ {tw0+13.35*tc+50*tb+28.8499*tp} 0 {tw0+13.35*tc+50*tb+28.8499*tp+30p} {vdd*(1-dm)}
+ {tw0+14.779*tc+51*tb+30.0758*tp} {vdd*(1-dm)} {tw0+14.779*tc+51*tb+30.0758*tp+30p} 0
+ {tw0+14.779*tc+53*tb+31.1568*tp} 0 {tw0+14.779*tc+53*tb+31.1568*tp+30p} {vdd*(1-dm)}
+ {tw0+14.779*tc+55*tb+32.0434*tp} {vdd*(1-dm)} {tw0+14.779*tc+55*tb+32.0434*tp+30p} 0
+ {tw0+14.779*tc+57*tb+32.7356*tp} 0 {tw0+14.779*tc+57*tb+32.7356*tp+30p} {vdd*(1-dm)}
+ {tw0+16.154*tc+58*tb+33.9445*tp} {vdd*(1-dm)} {tw0+16.154*tc+58*tb+33.9445*tp+30p} 0
+ {tw0+16.154*tc+60*tb+35.0105*tp} 0 {tw0+16.154*tc+60*tb+35.0105*tp+30p} {vdd*(1-dm)}
+ {tw0+16.154*tc+62*tb+35.8848*tp} {vdd*(1-dm)} {tw0+16.154*tc+62*tb+35.8848*tp+30p} 0
+ {tw0+16.154*tc+64*tb+36.5674*tp} 0 {tw0+16.154*tc+64*tb+36.5674*tp+30p} {vdd*(1-dm)}
+ {tw0+17.487*tc+65*tb+37.7597*tp} {vdd*(1-dm)} {tw0+17.487*tc+65*tb+37.7597*tp+30p} 0
+ {tw0+17.487*tc+67*tb+38.8110*tp} 0 {tw0+17.487*tc+67*tb+38.8110*tp+30p} {vdd*(1-dm)}
+ {tw0+17.487*tc+69*tb+39.6733*tp} {vdd*(1-dm)} {tw0+17.487*tc+69*tb+39.6733*tp+30p} 0
+ {tw0+17.487*tc+71*tb+40.3466*tp} 0 {tw0+17.487*tc+71*tb+40.3466*tp+30p} {vdd*(1-dm)}
+ {tw0+18.787*tc+72*tb+41.5228*tp} {vdd*(1-dm)} {tw0+18.787*tc+72*tb+41.5228*tp+30p} 0
+ {tw0+18.787*tc+74*tb+42.5599*tp} 0 {tw0+18.787*tc+74*tb+42.5599*tp+30p} {vdd*(1-dm)}
+ {tw0+18.787*tc+76*tb+43.4106*tp} {vdd*(1-dm)} {tw0+18.787*tc+76*tb+43.4106*tp+30p} 0
+ {tw0+18.787*tc+78*tb+44.0747*tp} 0 {tw0+18.787*tc+78*tb+44.0747*tp+30p} {vdd*(1-dm)}
+ {tw0+20.06*tc+79*tb+45.2352*tp} {vdd*(1-dm)} {tw0+20.06*tc+79*tb+45.2352*tp+30p} 0
+ {tw0+20.06*tc+81*tb+46.2586*tp} 0 {tw0+20.06*tc+81*tb+46.2586*tp+30p} {vdd*(1-dm)}
+ {tw0+20.06*tc+83*tb+47.0979*tp} {vdd*(1-dm)} {tw0+20.06*tc+83*tb+47.0979*tp+30p} 0
+ {tw0+20.06*tc+85*tb+47.7532*tp} 0 {tw0+20.06*tc+85*tb+47.7532*tp+30p} {vdd*(1-dm)}
+ {tw0+21.31*tc+86*tb+48.8984*tp} {vdd*(1-dm)} {tw0+21.31*tc+86*tb+48.8984*tp+30p} 0
+ {tw0+21.31*tc+88*tb+49.9082*tp} 0 {tw0+21.31*tc+88*tb+49.9082*tp+30p} {vdd*(1-dm)}
+ {tw0+21.31*tc+90*tb+50.7365*tp} {vdd*(1-dm)} {tw0+21.31*tc+90*tb+50.7365*tp+30p} 0
+ {tw0+21.31*tc+92*tb+51.3832*tp} 0 {tw0+21.31*tc+92*tb+51.3832*tp+30p} {vdd*(1-dm)}
+ {tw0+22.541*tc+93*tb+52.5135*tp} {vdd*(1-dm)} {tw0+22.541*tc+93*tb+52.5135*tp+30p} 0
+ {tw0+22.541*tc+95*tb+53.5103*tp} 0 {tw0+22.541*tc+95*tb+53.5103*tp+30p} {vdd*(1-dm)}
+ {tw0+22.541*tc+97*tb+54.3278*tp} {vdd*(1-dm)} {tw0+22.541*tc+97*tb+54.3278*tp+30p} 0
+ {tw0+22.541*tc+99*tb+54.9661*tp} 0 {tw0+22.541*tc+99*tb+54.9661*tp+30p} {vdd*(1-dm)}
+ {tw0+23.755*tc+100*tb+56.0819*tp} {vdd*(1-dm)} {tw0+23.755*tc+100*tb+56.0819*tp+30p} 0
+ {tw0+23.755*tc+102*tb+57.0659*tp} 0 {tw0+23.755*tc+102*tb+57.0659*tp+30p} {vdd*(1-dm)}
+ {tw0+23.755*tc+104*tb+57.8729*tp} {vdd*(1-dm)} {tw0+23.755*tc+104*tb+57.8729*tp+30p} 0
+ {tw0+23.755*tc+106*tb+58.5030*tp} 0 {tw0+23.755*tc+106*tb+58.5030*tp+30p} {vdd*(1-dm)}
+ {tw0+24.955*tc+107*tb+59.6047*tp} {vdd*(1-dm)} {tw0+24.955*tc+107*tb+59.6047*tp+30p} 0
+ {tw0+24.955*tc+109*tb+60.5762*tp} 0 {tw0+24.955*tc+109*tb+60.5762*tp+30p} {vdd*(1-dm)}
+ {tw0+24.955*tc+111*tb+61.3730*tp} {vdd*(1-dm)} {tw0+24.955*tc+111*tb+61.3730*tp+30p} 0
+ {tw0+24.955*tc+113*tb+61.9951*tp} 0 {tw0+24.955*tc+113*tb+61.9951*tp+30p} {vdd*(1-dm)}
+ {tw0+26.143*tc+114*tb+63.0831*tp} {vdd*(1-dm)} {tw0+26.143*tc+114*tb+63.0831*tp+30p} 0
+ {tw0+26.143*tc+116*tb+64.0425*tp} 0 {tw0+26.143*tc+116*tb+64.0425*tp+30p} {vdd*(1-dm)}
+ {tw0+26.143*tc+118*tb+64.8294*tp} {vdd*(1-dm)} {tw0+26.143*tc+118*tb+64.8294*tp+30p} 0
+ )
Vd1 bd1 0 pwl(0 {vdd*dm}
+ {tdw0+1*tb+0.6044*tp} {vdd*dm} {tdw0+1*tb+0.6044*tp+30p} 0
+ {tdw0+3*tb+1.6704*tp} 0 {tdw0+3*tb+1.6704*tp+30p} {vdd*dm}
+ {tdw0+5*tb+2.5448*tp} {vdd*dm} {tdw0+5*tb+2.5448*tp+30p} 0
+ )
Vb2 band2 bd2 pwl(0 {vdd*ib2*(1-dm)}
+ {tw0+0*tc+0*tb+0.0000*tp} {vdd*ib2*(1-dm)} {tw0+0*tc+0*tb+0.0000*tp+30p} {vdd*(1-dm)}
+ {tw0+0*tc+4*tb+2.5592*tp} {vdd*(1-dm)} {tw0+0*tc+4*tb+2.5592*tp+30p} 0
+ {tw0+0*tc+8*tb+4.3108*tp} 0 {tw0+0*tc+8*tb+4.3108*tp+30p} {vdd*(1-dm)}
+ {tw0+4.0*tc+11*tb+6.8307*tp} {vdd*(1-dm)} {tw0+4.0*tc+11*tb+6.8307*tp+30p} 0
+ {tw0+4.0*tc+15*tb+8.5553*tp} 0 {tw0+4.0*tc+15*tb+8.5553*tp+30p} {vdd*(1-dm)}
+ {tw0+6.5*tc+18*tb+11.0370*tp} {vdd*(1-dm)} {tw0+6.5*tc+18*tb+11.0370*tp+30p} 0
+ {tw0+6.5*tc+22*tb+12.7354*tp} 0 {tw0+6.5*tc+22*tb+12.7354*tp+30p} {vdd*(1-dm)}
+ {tw0+8.5*tc+25*tb+15.1801*tp} {vdd*(1-dm)} {tw0+8.5*tc+25*tb+15.1801*tp+30p} 0
+ {tw0+8.5*tc+29*tb+16.8532*tp} 0 {tw0+8.5*tc+29*tb+16.8532*tp+30p} {vdd*(1-dm)}
+ {tw0+10.25*tc+32*tb+19.2618*tp} {vdd*(1-dm)} {tw0+10.25*tc+32*tb+19.2618*tp+30p} 0
+ {tw0+10.25*tc+36*tb+20.9104*tp} 0 {tw0+10.25*tc+36*tb+20.9104*tp+30p} {vdd*(1-dm)}
+ {tw0+11.85*tc+39*tb+23.2841*tp} {vdd*(1-dm)} {tw0+11.85*tc+39*tb+23.2841*tp+30p} 0
+ {tw0+11.85*tc+43*tb+24.9087*tp} 0 {tw0+11.85*tc+43*tb+24.9087*tp+30p} {vdd*(1-dm)}
+ {tw0+13.35*tc+46*tb+27.2485*tp} {vdd*(1-dm)} {tw0+13.35*tc+46*tb+27.2485*tp+30p} 0
+ {tw0+13.35*tc+50*tb+28.8499*tp} 0 {tw0+13.35*tc+50*tb+28.8499*tp+30p} {vdd*(1-dm)}
+ {tw0+14.779*tc+53*tb+31.1568*tp} {vdd*(1-dm)} {tw0+14.779*tc+53*tb+31.1568*tp+30p} 0
+ {tw0+14.779*tc+57*tb+32.7356*tp} 0 {tw0+14.779*tc+57*tb+32.7356*tp+30p} {vdd*(1-dm)}
+ {tw0+16.154*tc+60*tb+35.0105*tp} {vdd*(1-dm)} {tw0+16.154*tc+60*tb+35.0105*tp+30p} 0
+ {tw0+16.154*tc+64*tb+36.5674*tp} 0 {tw0+16.154*tc+64*tb+36.5674*tp+30p} {vdd*(1-dm)}
+ {tw0+17.487*tc+67*tb+38.8110*tp} {vdd*(1-dm)} {tw0+17.487*tc+67*tb+38.8110*tp+30p} 0
+ {tw0+17.487*tc+71*tb+40.3466*tp} 0 {tw0+17.487*tc+71*tb+40.3466*tp+30p} {vdd*(1-dm)}
+ {tw0+18.787*tc+74*tb+42.5599*tp} {vdd*(1-dm)} {tw0+18.787*tc+74*tb+42.5599*tp+30p} 0
+ {tw0+18.787*tc+78*tb+44.0747*tp} 0 {tw0+18.787*tc+78*tb+44.0747*tp+30p} {vdd*(1-dm)}
+ {tw0+20.06*tc+81*tb+46.2586*tp} {vdd*(1-dm)} {tw0+20.06*tc+81*tb+46.2586*tp+30p} 0
+ {tw0+20.06*tc+85*tb+47.7532*tp} 0 {tw0+20.06*tc+85*tb+47.7532*tp+30p} {vdd*(1-dm)}
+ {tw0+21.31*tc+88*tb+49.9082*tp} {vdd*(1-dm)} {tw0+21.31*tc+88*tb+49.9082*tp+30p} 0
+ {tw0+21.31*tc+92*tb+51.3832*tp} 0 {tw0+21.31*tc+92*tb+51.3832*tp+30p} {vdd*(1-dm)}
+ {tw0+22.541*tc+95*tb+53.5103*tp} {vdd*(1-dm)} {tw0+22.541*tc+95*tb+53.5103*tp+30p} 0
+ {tw0+22.541*tc+99*tb+54.9661*tp} 0 {tw0+22.541*tc+99*tb+54.9661*tp+30p} {vdd*(1-dm)}
+ {tw0+23.755*tc+102*tb+57.0659*tp} {vdd*(1-dm)} {tw0+23.755*tc+102*tb+57.0659*tp+30p} 0
+ {tw0+23.755*tc+106*tb+58.5030*tp} 0 {tw0+23.755*tc+106*tb+58.5030*tp+30p} {vdd*(1-dm)}
+ {tw0+24.955*tc+109*tb+60.5762*tp} {vdd*(1-dm)} {tw0+24.955*tc+109*tb+60.5762*tp+30p} 0
+ {tw0+24.955*tc+113*tb+61.9951*tp} 0 {tw0+24.955*tc+113*tb+61.9951*tp+30p} {vdd*(1-dm)}
+ {tw0+26.143*tc+116*tb+64.0425*tp} {vdd*(1-dm)} {tw0+26.143*tc+116*tb+64.0425*tp+30p} 0
+ )
Vd2 bd2 0 pwl(0 {vdd*dm}
+ {tdw0+3*tb+1.6704*tp} {vdd*dm} {tdw0+3*tb+1.6704*tp+30p} 0
+ )

.ic v(xring.o0p)={vcc} v(xring.o0n)={vcc-0.28} v(xring.o1p)={vcc} v(xring.o1n)={vcc-0.28}
.ic v(xring.o2p)={vcc} v(xring.o2n)={vcc-0.28} v(xring.o3p)={vcc} v(xring.o3n)={vcc-0.28}
.ic v(xring.o4p)={vcc-0.28} v(xring.o4n)={vcc} v(xring.o5p)={vcc-0.28} v(xring.o5n)={vcc}
.ic v(xring.o6p)={vcc-0.28} v(xring.o6n)={vcc} v(xring.o7p)={vcc-0.28} v(xring.o7n)={vcc}

.control
set num_threads=1
option noinit
setplot const
let wn = 136
let wc = vector(136)
let wb = vector(136)
let wq = vector(136)
let wnc = vector(136)
let wnb = vector(136)
let wcode = vector(136)
let wnc[0] = 0
let wnb[0] = 1
let wq[0] = 0.0000
let wb[0] = 0
let wcode[0] = 0
let wnc[1] = 0
let wnb[1] = 2
let wq[1] = 0.6800
let wb[1] = 1
let wcode[1] = 0
let wnc[2] = 0
let wnb[2] = 3
let wq[2] = 1.3600
let wb[2] = 2
let wcode[2] = 0
let wnc[3] = 0
let wnb[3] = 4
let wq[3] = 1.9866
let wb[3] = 3
let wcode[3] = 0
let wnc[4] = 0
let wnb[4] = 5
let wq[4] = 2.5592
let wb[4] = 4
let wcode[4] = 0
let wnc[5] = 0
let wnb[5] = 6
let wq[5] = 3.0780
let wb[5] = 5
let wcode[5] = 0
let wnc[6] = 0
let wnb[6] = 7
let wq[6] = 3.5428
let wb[6] = 6
let wcode[6] = 0
let wnc[7] = 0
let wnb[7] = 8
let wq[7] = 3.9538
let wb[7] = 7
let wcode[7] = 0
let wnc[8] = 4.0
let wnb[8] = 8
let wq[8] = 4.3108
let wb[8] = 0
let wcode[8] = 256
let wnc[9] = 4.0
let wnb[9] = 9
let wq[9] = 4.9803
let wb[9] = 1
let wcode[9] = 256
let wnc[10] = 4.0
let wnb[10] = 10
let wq[10] = 5.6499
let wb[10] = 2
let wcode[10] = 256
let wnc[11] = 4.0
let wnb[11] = 11
let wq[11] = 6.2668
let wb[11] = 3
let wcode[11] = 256
let wnc[12] = 4.0
let wnb[12] = 12
let wq[12] = 6.8307
let wb[12] = 4
let wcode[12] = 256
let wnc[13] = 4.0
let wnb[13] = 13
let wq[13] = 7.3414
let wb[13] = 5
let wcode[13] = 256
let wnc[14] = 4.0
let wnb[14] = 14
let wq[14] = 7.7991
let wb[14] = 6
let wcode[14] = 256
let wnc[15] = 4.0
let wnb[15] = 15
let wq[15] = 8.2038
let wb[15] = 7
let wcode[15] = 256
let wnc[16] = 6.5
let wnb[16] = 15
let wq[16] = 8.5553
let wb[16] = 0
let wcode[16] = 512
let wnc[17] = 6.5
let wnb[17] = 16
let wq[17] = 9.2147
let wb[17] = 1
let wcode[17] = 512
let wnc[18] = 6.5
let wnb[18] = 17
let wq[18] = 9.8741
let wb[18] = 2
let wcode[18] = 512
let wnc[19] = 6.5
let wnb[19] = 18
let wq[19] = 10.4816
let wb[19] = 3
let wcode[19] = 512
let wnc[20] = 6.5
let wnb[20] = 19
let wq[20] = 11.0370
let wb[20] = 4
let wcode[20] = 512
let wnc[21] = 6.5
let wnb[21] = 20
let wq[21] = 11.5400
let wb[21] = 5
let wcode[21] = 512
let wnc[22] = 6.5
let wnb[22] = 21
let wq[22] = 11.9907
let wb[22] = 6
let wcode[22] = 512
let wnc[23] = 6.5
let wnb[23] = 22
let wq[23] = 12.3892
let wb[23] = 7
let wcode[23] = 512
let wnc[24] = 8.5
let wnb[24] = 22
let wq[24] = 12.7354
let wb[24] = 0
let wcode[24] = 768
let wnc[25] = 8.5
let wnb[25] = 23
let wq[25] = 13.3850
let wb[25] = 1
let wcode[25] = 768
let wnc[26] = 8.5
let wnb[26] = 24
let wq[26] = 14.0345
let wb[26] = 2
let wcode[26] = 768
let wnc[27] = 8.5
let wnb[27] = 25
let wq[27] = 14.6330
let wb[27] = 3
let wcode[27] = 768
let wnc[28] = 8.5
let wnb[28] = 26
let wq[28] = 15.1801
let wb[28] = 4
let wcode[28] = 768
let wnc[29] = 8.5
let wnb[29] = 27
let wq[29] = 15.6756
let wb[29] = 5
let wcode[29] = 768
let wnc[30] = 8.5
let wnb[30] = 28
let wq[30] = 16.1196
let wb[30] = 6
let wcode[30] = 768
let wnc[31] = 8.5
let wnb[31] = 29
let wq[31] = 16.5121
let wb[31] = 7
let wcode[31] = 768
let wnc[32] = 10.25
let wnb[32] = 29
let wq[32] = 16.8532
let wb[32] = 0
let wcode[32] = 1024
let wnc[33] = 10.25
let wnb[33] = 30
let wq[33] = 17.4932
let wb[33] = 1
let wcode[33] = 1024
let wnc[34] = 10.25
let wnb[34] = 31
let wq[34] = 18.1332
let wb[34] = 2
let wcode[34] = 1024
let wnc[35] = 10.25
let wnb[35] = 32
let wq[35] = 18.7229
let wb[35] = 3
let wcode[35] = 1024
let wnc[36] = 10.25
let wnb[36] = 33
let wq[36] = 19.2618
let wb[36] = 4
let wcode[36] = 1024
let wnc[37] = 10.25
let wnb[37] = 34
let wq[37] = 19.7501
let wb[37] = 5
let wcode[37] = 1024
let wnc[38] = 10.25
let wnb[38] = 35
let wq[38] = 20.1876
let wb[38] = 6
let wcode[38] = 1024
let wnc[39] = 10.25
let wnb[39] = 36
let wq[39] = 20.5743
let wb[39] = 7
let wcode[39] = 1024
let wnc[40] = 11.85
let wnb[40] = 36
let wq[40] = 20.9104
let wb[40] = 0
let wcode[40] = 1280
let wnc[41] = 11.85
let wnb[41] = 37
let wq[41] = 21.5411
let wb[41] = 1
let wcode[41] = 1280
let wnc[42] = 11.85
let wnb[42] = 38
let wq[42] = 22.1718
let wb[42] = 2
let wcode[42] = 1280
let wnc[43] = 11.85
let wnb[43] = 39
let wq[43] = 22.7529
let wb[43] = 3
let wcode[43] = 1280
let wnc[44] = 11.85
let wnb[44] = 40
let wq[44] = 23.2841
let wb[44] = 4
let wcode[44] = 1280
let wnc[45] = 11.85
let wnb[45] = 41
let wq[45] = 23.7653
let wb[45] = 5
let wcode[45] = 1280
let wnc[46] = 11.85
let wnb[46] = 42
let wq[46] = 24.1964
let wb[46] = 6
let wcode[46] = 1280
let wnc[47] = 11.85
let wnb[47] = 43
let wq[47] = 24.5776
let wb[47] = 7
let wcode[47] = 1280
let wnc[48] = 13.35
let wnb[48] = 43
let wq[48] = 24.9087
let wb[48] = 0
let wcode[48] = 1536
let wnc[49] = 13.35
let wnb[49] = 44
let wq[49] = 25.5304
let wb[49] = 1
let wcode[49] = 1536
let wnc[50] = 13.35
let wnb[50] = 45
let wq[50] = 26.1521
let wb[50] = 2
let wcode[50] = 1536
let wnc[51] = 13.35
let wnb[51] = 46
let wq[51] = 26.7250
let wb[51] = 3
let wcode[51] = 1536
let wnc[52] = 13.35
let wnb[52] = 47
let wq[52] = 27.2485
let wb[52] = 4
let wcode[52] = 1536
let wnc[53] = 13.35
let wnb[53] = 48
let wq[53] = 27.7228
let wb[53] = 5
let wcode[53] = 1536
let wnc[54] = 13.35
let wnb[54] = 49
let wq[54] = 28.1478
let wb[54] = 6
let wcode[54] = 1536
let wnc[55] = 13.35
let wnb[55] = 50
let wq[55] = 28.5235
let wb[55] = 7
let wcode[55] = 1536
let wnc[56] = 14.779
let wnb[56] = 50
let wq[56] = 28.8499
let wb[56] = 0
let wcode[56] = 1792
let wnc[57] = 14.779
let wnb[57] = 51
let wq[57] = 29.4629
let wb[57] = 1
let wcode[57] = 1792
let wnc[58] = 14.779
let wnb[58] = 52
let wq[58] = 30.0758
let wb[58] = 2
let wcode[58] = 1792
let wnc[59] = 14.779
let wnb[59] = 53
let wq[59] = 30.6406
let wb[59] = 3
let wcode[59] = 1792
let wnc[60] = 14.779
let wnb[60] = 54
let wq[60] = 31.1568
let wb[60] = 4
let wcode[60] = 1792
let wnc[61] = 14.779
let wnb[61] = 55
let wq[61] = 31.6244
let wb[61] = 5
let wcode[61] = 1792
let wnc[62] = 14.779
let wnb[62] = 56
let wq[62] = 32.0434
let wb[62] = 6
let wcode[62] = 1792
let wnc[63] = 14.779
let wnb[63] = 57
let wq[63] = 32.4138
let wb[63] = 7
let wcode[63] = 1792
let wnc[64] = 16.154
let wnb[64] = 57
let wq[64] = 32.7356
let wb[64] = 0
let wcode[64] = 2048
let wnc[65] = 16.154
let wnb[65] = 58
let wq[65] = 33.3401
let wb[65] = 1
let wcode[65] = 2048
let wnc[66] = 16.154
let wnb[66] = 59
let wq[66] = 33.9445
let wb[66] = 2
let wcode[66] = 2048
let wnc[67] = 16.154
let wnb[67] = 60
let wq[67] = 34.5014
let wb[67] = 3
let wcode[67] = 2048
let wnc[68] = 16.154
let wnb[68] = 61
let wq[68] = 35.0105
let wb[68] = 4
let wcode[68] = 2048
let wnc[69] = 16.154
let wnb[69] = 62
let wq[69] = 35.4716
let wb[69] = 5
let wcode[69] = 2048
let wnc[70] = 16.154
let wnb[70] = 63
let wq[70] = 35.8848
let wb[70] = 6
let wcode[70] = 2048
let wnc[71] = 16.154
let wnb[71] = 64
let wq[71] = 36.2500
let wb[71] = 7
let wcode[71] = 2048
let wnc[72] = 17.487
let wnb[72] = 64
let wq[72] = 36.5674
let wb[72] = 0
let wcode[72] = 2304
let wnc[73] = 17.487
let wnb[73] = 65
let wq[73] = 37.1635
let wb[73] = 1
let wcode[73] = 2304
let wnc[74] = 17.487
let wnb[74] = 66
let wq[74] = 37.7597
let wb[74] = 2
let wcode[74] = 2304
let wnc[75] = 17.487
let wnb[75] = 67
let wq[75] = 38.3090
let wb[75] = 3
let wcode[75] = 2304
let wnc[76] = 17.487
let wnb[76] = 68
let wq[76] = 38.8110
let wb[76] = 4
let wcode[76] = 2304
let wnc[77] = 17.487
let wnb[77] = 69
let wq[77] = 39.2658
let wb[77] = 5
let wcode[77] = 2304
let wnc[78] = 17.487
let wnb[78] = 70
let wq[78] = 39.6733
let wb[78] = 6
let wcode[78] = 2304
let wnc[79] = 17.487
let wnb[79] = 71
let wq[79] = 40.0336
let wb[79] = 7
let wcode[79] = 2304
let wnc[80] = 18.787
let wnb[80] = 71
let wq[80] = 40.3466
let wb[80] = 0
let wcode[80] = 2560
let wnc[81] = 18.787
let wnb[81] = 72
let wq[81] = 40.9347
let wb[81] = 1
let wcode[81] = 2560
let wnc[82] = 18.787
let wnb[82] = 73
let wq[82] = 41.5228
let wb[82] = 2
let wcode[82] = 2560
let wnc[83] = 18.787
let wnb[83] = 74
let wq[83] = 42.0647
let wb[83] = 3
let wcode[83] = 2560
let wnc[84] = 18.787
let wnb[84] = 75
let wq[84] = 42.5599
let wb[84] = 4
let wcode[84] = 2560
let wnc[85] = 18.787
let wnb[85] = 76
let wq[85] = 43.0086
let wb[85] = 5
let wcode[85] = 2560
let wnc[86] = 18.787
let wnb[86] = 77
let wq[86] = 43.4106
let wb[86] = 6
let wcode[86] = 2560
let wnc[87] = 18.787
let wnb[87] = 78
let wq[87] = 43.7660
let wb[87] = 7
let wcode[87] = 2560
let wnc[88] = 20.06
let wnb[88] = 78
let wq[88] = 44.0747
let wb[88] = 0
let wcode[88] = 2816
let wnc[89] = 20.06
let wnb[89] = 79
let wq[89] = 44.6550
let wb[89] = 1
let wcode[89] = 2816
let wnc[90] = 20.06
let wnb[90] = 80
let wq[90] = 45.2352
let wb[90] = 2
let wcode[90] = 2816
let wnc[91] = 20.06
let wnb[91] = 81
let wq[91] = 45.7699
let wb[91] = 3
let wcode[91] = 2816
let wnc[92] = 20.06
let wnb[92] = 82
let wq[92] = 46.2586
let wb[92] = 4
let wcode[92] = 2816
let wnc[93] = 20.06
let wnb[93] = 83
let wq[93] = 46.7012
let wb[93] = 5
let wcode[93] = 2816
let wnc[94] = 20.06
let wnb[94] = 84
let wq[94] = 47.0979
let wb[94] = 6
let wcode[94] = 2816
let wnc[95] = 20.06
let wnb[95] = 85
let wq[95] = 47.4485
let wb[95] = 7
let wcode[95] = 2816
let wnc[96] = 21.31
let wnb[96] = 85
let wq[96] = 47.7532
let wb[96] = 0
let wcode[96] = 3072
let wnc[97] = 21.31
let wnb[97] = 86
let wq[97] = 48.3258
let wb[97] = 1
let wcode[97] = 3072
let wnc[98] = 21.31
let wnb[98] = 87
let wq[98] = 48.8984
let wb[98] = 2
let wcode[98] = 3072
let wnc[99] = 21.31
let wnb[99] = 88
let wq[99] = 49.4260
let wb[99] = 3
let wcode[99] = 3072
let wnc[100] = 21.31
let wnb[100] = 89
let wq[100] = 49.9082
let wb[100] = 4
let wcode[100] = 3072
let wnc[101] = 21.31
let wnb[101] = 90
let wq[101] = 50.3451
let wb[101] = 5
let wcode[101] = 3072
let wnc[102] = 21.31
let wnb[102] = 91
let wq[102] = 50.7365
let wb[102] = 6
let wcode[102] = 3072
let wnc[103] = 21.31
let wnb[103] = 92
let wq[103] = 51.0825
let wb[103] = 7
let wcode[103] = 3072
let wnc[104] = 22.541
let wnb[104] = 92
let wq[104] = 51.3832
let wb[104] = 0
let wcode[104] = 3328
let wnc[105] = 22.541
let wnb[105] = 93
let wq[105] = 51.9484
let wb[105] = 1
let wcode[105] = 3328
let wnc[106] = 22.541
let wnb[106] = 94
let wq[106] = 52.5135
let wb[106] = 2
let wcode[106] = 3328
let wnc[107] = 22.541
let wnb[107] = 95
let wq[107] = 53.0343
let wb[107] = 3
let wcode[107] = 3328
let wnc[108] = 22.541
let wnb[108] = 96
let wq[108] = 53.5103
let wb[108] = 4
let wcode[108] = 3328
let wnc[109] = 22.541
let wnb[109] = 97
let wq[109] = 53.9414
let wb[109] = 5
let wcode[109] = 3328
let wnc[110] = 22.541
let wnb[110] = 98
let wq[110] = 54.3278
let wb[110] = 6
let wcode[110] = 3328
let wnc[111] = 22.541
let wnb[111] = 99
let wq[111] = 54.6693
let wb[111] = 7
let wcode[111] = 3328
let wnc[112] = 23.755
let wnb[112] = 99
let wq[112] = 54.9661
let wb[112] = 0
let wcode[112] = 3584
let wnc[113] = 23.755
let wnb[113] = 100
let wq[113] = 55.5240
let wb[113] = 1
let wcode[113] = 3584
let wnc[114] = 23.755
let wnb[114] = 101
let wq[114] = 56.0819
let wb[114] = 2
let wcode[114] = 3584
let wnc[115] = 23.755
let wnb[115] = 102
let wq[115] = 56.5960
let wb[115] = 3
let wcode[115] = 3584
let wnc[116] = 23.755
let wnb[116] = 103
let wq[116] = 57.0659
let wb[116] = 4
let wcode[116] = 3584
let wnc[117] = 23.755
let wnb[117] = 104
let wq[117] = 57.4915
let wb[117] = 5
let wcode[117] = 3584
let wnc[118] = 23.755
let wnb[118] = 105
let wq[118] = 57.8729
let wb[118] = 6
let wcode[118] = 3584
let wnc[119] = 23.755
let wnb[119] = 106
let wq[119] = 58.2100
let wb[119] = 7
let wcode[119] = 3584
let wnc[120] = 24.955
let wnb[120] = 106
let wq[120] = 58.5030
let wb[120] = 0
let wcode[120] = 3840
let wnc[121] = 24.955
let wnb[121] = 107
let wq[121] = 59.0538
let wb[121] = 1
let wcode[121] = 3840
let wnc[122] = 24.955
let wnb[122] = 108
let wq[122] = 59.6047
let wb[122] = 2
let wcode[122] = 3840
let wnc[123] = 24.955
let wnb[123] = 109
let wq[123] = 60.1123
let wb[123] = 3
let wcode[123] = 3840
let wnc[124] = 24.955
let wnb[124] = 110
let wq[124] = 60.5762
let wb[124] = 4
let wcode[124] = 3840
let wnc[125] = 24.955
let wnb[125] = 111
let wq[125] = 60.9964
let wb[125] = 5
let wcode[125] = 3840
let wnc[126] = 24.955
let wnb[126] = 112
let wq[126] = 61.3730
let wb[126] = 6
let wcode[126] = 3840
let wnc[127] = 24.955
let wnb[127] = 113
let wq[127] = 61.7059
let wb[127] = 7
let wcode[127] = 3840
let wnc[128] = 26.143
let wnb[128] = 113
let wq[128] = 61.9951
let wb[128] = 0
let wcode[128] = 4095
let wnc[129] = 26.143
let wnb[129] = 114
let wq[129] = 62.5391
let wb[129] = 1
let wcode[129] = 4095
let wnc[130] = 26.143
let wnb[130] = 115
let wq[130] = 63.0831
let wb[130] = 2
let wcode[130] = 4095
let wnc[131] = 26.143
let wnb[131] = 116
let wq[131] = 63.5844
let wb[131] = 3
let wcode[131] = 4095
let wnc[132] = 26.143
let wnb[132] = 117
let wq[132] = 64.0425
let wb[132] = 4
let wcode[132] = 4095
let wnc[133] = 26.143
let wnb[133] = 118
let wq[133] = 64.4575
let wb[133] = 5
let wcode[133] = 4095
let wnc[134] = 26.143
let wnb[134] = 119
let wq[134] = 64.8294
let wb[134] = 6
let wcode[134] = 4095
let wnc[135] = 26.143
let wnb[135] = 120
let wq[135] = 65.1581
let wb[135] = 7
let wcode[135] = 4095
let dn = vector(8)
let dq = vector(8)
let dn[1] = 1
let dq[1] = 0.0000
let dn[2] = 2
let dq[2] = 0.6044
let dn[3] = 3
let dq[3] = 1.1614
let dn[4] = 4
let dq[4] = 1.6704
let dn[5] = 5
let dq[5] = 2.1316
let dn[6] = 6
let dq[6] = 2.5448
let dn[7] = 7
let dq[7] = 2.9100
let cst = vector(3)
let vddv = 0
let vccv = 0
let tcorner = 0
let tcur = 0
let tcv = 3e-9
let tbv = 0.25e-9
let tpv = 0
let tstop = 0
let t1 = 0
let t2 = 0
let j = 0
let k = 0
let kk = 0
let kmin = 0
let tmin = 0
let b = 0
let cc = 0
let f = 0
let vtmp = 0
let fm = vector(8)
let kb = 0
let best = 0
let d = 0
let nb = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let tmx = 7e-12

* probe: band 0 at code 2048 sets the window unit tp, and reads the corner's vdd, vcc, temperature
alterparam ci = 1
reset
tran 5p 7n 0 5p
let cst[0] = v(vdd)[0]
let cst[1] = v(vcc)[0]
let cst[2] = v(tnode)[0]
let vddv = cst[0]
let vccv = cst[1]
let tcorner = cst[2]
let tcur = cst[2]
meas tran ta when v(ph0)=v(ph8) rise=2
meas tran tb when v(ph0)=v(ph8) rise=3
let tpv = 1.25*(tb - ta)
alterparam tp = $&tpv
* the hbt pairs lose newton at 7 ps steps in the cold corner
let tmx = 7e-12
if tcorner < 0
  let tmx = 5e-12
end

* sweep: one transient; in each window half a period, on the first tap pair to cross
let t1 = 2.5*tpv
alterparam tw0 = $&t1
alterparam ci = 0
reset
let tstop = t1 + 26.2*tcv + 120*tbv + 67.6*tpv
tran 5p $&tstop 0 $&tmx
let vdbs = v(xring.o7n) - v(xring.o0n)
let vdbx = v(xring.o0p) - v(xring.o0n)
let j = 0
while j < wn
  let t1 = 2.5*tpv + wnc[j]*tcv + wnb[j]*tbv + wq[j]*tpv
  let tmin = 1
  let k = 0
  while k < 8
    let kk = k + 8
    meas tran tk when v(ph$&k)=v(ph$&kk) cross=1 td=$&t1
    if tk < tmin
      let tmin = tk
      let kmin = k
    end
    let k = k + 1
  end
  let kk = kmin + 8
  meas tran tk when v(ph$&kmin)=v(ph$&kk) cross=2 td=$&t1
  let f = 0.5/(tk - tmin)/1e9
  let b = wb[j]
  let cc = wcode[j]
  echo "f_b{$&b}_c{$&cc} = $&f"
  if cc = 2048
    let fm[b] = f
    let t2 = t1 + 1.05/f/1e9
    meas tran omax max v(xring.o0p) from=$&t1 to=$&t2
    meas tran omin min v(xring.o0p) from=$&t1 to=$&t2
    meas tran vbs max vdbs from=$&t1 to=$&t2
    meas tran vbx max vdbx from=$&t1 to=$&t2
    meas tran smin min v(xring.xs0.s) from=$&t1 to=$&t2
    meas tran emin min v(xring.xs0.es) from=$&t1 to=$&t2
    meas tran iring avg i(vmr) from=$&t1 to=$&t2
    let vtmp = omax - omin
    echo "swing_b{$&b} = $&vtmp"
    let vtmp = max(vbs, vbx)
    echo "vbc_b{$&b} = $&vtmp"
    echo "steer_b{$&b} = $&smin"
    echo "emitter_b{$&b} = $&emin"
    let vtmp = 1000*iring
    echo "iring_ma_b{$&b} = $&vtmp"
  end
  let j = j + 1
end
* the divider at the top of the bands: one bit-0 period over two ring periods
let t1 = 2.5*tpv + wnc[135]*tcv + wnb[135]*tbv + wq[135]*tpv
meas tran ra when v(ph0)=v(ph8) rise=1 td=$&t1
meas tran rb when v(ph0)=v(ph8) rise=3 td=$&t1
meas tran da when v(b0p)=v(b0n) rise=1 td=$&t1
meas tran db when v(b0p)=v(b0n) rise=2 td=$&t1
let vtmp = (db - da)/(rb - ra)
echo "div_ratio = $&vtmp"

* drift: code 2048, every band, at -40 and 125 C
let t1 = 2.5*tpv
alterparam tw0 = 1
alterparam tdw0 = $&t1
alterparam dm = 1
alterparam ci = 1
foreach tt -40 125
  reset
  option temp = $tt
  let tstop = 2.5*tpv + 7*tbv + 3.6*tpv
  tran 5p $&tstop 0 $&tmx
  let b = 0
  while b < 8
    if b = 0
      let t1 = 1.8*tpv
    else
      let t1 = 2.5*tpv + dn[b]*tbv + dq[b]*tpv
    end
    let tmin = 1
    let k = 0
    while k < 8
      let kk = k + 8
      meas tran tk when v(ph$&k)=v(ph$&kk) cross=1 td=$&t1
      if tk < tmin
        let tmin = tk
        let kmin = k
      end
      let k = k + 1
    end
    let kk = kmin + 8
    meas tran tk when v(ph$&kmin)=v(ph$&kk) cross=2 td=$&t1
    let f = 0.5/(tk - tmin)/1e9
    echo "fd_b{$&b}_t$tt = $&f"
    let b = b + 1
  end
end
alterparam dm = 0
let tcur = tcorner

* the band nearest 1 GHz at code 2048: supply and p gain there
let best = 100
let kb = 0
let b = 0
while b < 8
  let d = abs(fm[b] - 1)
  if d < best
    let best = d
    let kb = b
  end
  let b = b + 1
end
echo "kv_band = $&kb"
let nb = 7 - kb
let bit2 = floor(nb/4)
let bit1 = floor((nb - 4*bit2)/2)
let bit0 = nb - 4*bit2 - 2*bit1
alterparam ib0 = $&bit0
alterparam ib1 = $&bit1
alterparam ib2 = $&bit2

* vcc -50 and +50 mV about the corner's own, 7 ns in for the self-heating
foreach dv -0.05 0.05
  reset
  option temp = $&tcur
  let vtmp = vccv + $dv
  alter vcc dc = $&vtmp
  tran 5p 8.6n 0 $&tmx
  meas tran ta when v(ph0)=v(ph8) cross=1 td=7n
  meas tran tb when v(ph0)=v(ph8) cross=3 td=7n
  let f = 1/(tb - ta)/1e9
  echo "fv_dv$dv = $&f"
end

* p = -63 and +63
foreach ps 0 1
  reset
  option temp = $&tcur
  if $ps = 0
    alter vp6 dc = $&vddv
    alter vp0 dc = $&vddv
  else
    alter vp5 dc = $&vddv
    alter vp4 dc = $&vddv
    alter vp3 dc = $&vddv
    alter vp2 dc = $&vddv
    alter vp1 dc = $&vddv
    alter vp0 dc = $&vddv
  end
  let t1 = 2.2*tpv
  let tstop = t1 + 1.2*tpv
  tran 5p $&tstop 0 $&tmx
  meas tran ta when v(ph0)=v(ph8) cross=1 td=$&t1
  meas tran tb when v(ph0)=v(ph8) cross=3 td=$&t1
  let f = 1/(tb - ta)/1e9
  echo "fp_s$ps = $&f"
end

* headroom at 1.425 V, band 0, code 2048: -40 C (steering node, tails), 125 C (vbc)
alterparam ib0 = 1
alterparam ib1 = 1
alterparam ib2 = 1
foreach tt -40 125
  reset
  option temp = $tt
  alter vcc dc = 1.425
  let t1 = 2.2*tpv
* two rising crossings after t1 from any phase
  let tstop = t1 + 2.5*tpv
  tran 5p $&tstop 0 $&tmx
  let vdbs = v(xring.o7n) - v(xring.o0n)
  let vdbx = v(xring.o0p) - v(xring.o0n)
  meas tran ta when v(ph0)=v(ph8) rise=1 td=$&t1
  meas tran tb when v(ph0)=v(ph8) rise=2 td=$&t1
  meas tran smin min v(xring.xs0.s) from=$&ta to=$&tb
  meas tran emin min v(xring.xs0.es) from=$&ta to=$&tb
  meas tran vbs max vdbs from=$&ta to=$&tb
  meas tran vbx max vdbx from=$&ta to=$&tb
  meas tran omax max v(xring.o0p) from=$&ta to=$&tb
  meas tran omin min v(xring.o0p) from=$&ta to=$&tb
  let vtmp = max(vbs, vbx)
  echo "x1v425_t{$tt}_steer = $&smin"
  echo "x1v425_t{$tt}_emitter = $&emin"
  echo "x1v425_t{$tt}_vbc = $&vtmp"
  let vtmp = omax - omin
  echo "x1v425_t{$tt}_swing = $&vtmp"
end
.endc
.end
