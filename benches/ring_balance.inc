* the ring's balanced point, where its operating point is sought first:
* both outputs of each stage at vcc less half the stage's ~0.6 mA
* through its 500 ohm load (0.158 V in the operating point at fast)
.nodeset v(xpll.xring.o0p)={vcc-0.15} v(xpll.xring.o0n)={vcc-0.15} v(xpll.xring.o1p)={vcc-0.15} v(xpll.xring.o1n)={vcc-0.15}
+ v(xpll.xring.o2p)={vcc-0.15} v(xpll.xring.o2n)={vcc-0.15} v(xpll.xring.o3p)={vcc-0.15} v(xpll.xring.o3n)={vcc-0.15}
+ v(xpll.xring.o4p)={vcc-0.15} v(xpll.xring.o4n)={vcc-0.15} v(xpll.xring.o5p)={vcc-0.15} v(xpll.xring.o5n)={vcc-0.15}
+ v(xpll.xring.o6p)={vcc-0.15} v(xpll.xring.o6n)={vcc-0.15} v(xpll.xring.o7p)={vcc-0.15} v(xpll.xring.o7n)={vcc-0.15}
