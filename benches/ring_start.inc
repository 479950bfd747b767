* the ring's start in the loop decks, as the taps deck starts it: the ring
* from a frozen wave (stages 0-3 one way, 4-7 the other), let go at t = 0;
* the dividers and the latch each set to one side, since their clocks are
* ac-coupled and in dc both switches of every latch sit at vgb, half open,
* where newton loses its way (notes/taps-operating-point.md)
.ic v(xpll.xring.o0p)={vcc} v(xpll.xring.o0n)={vcc-0.28} v(xpll.xring.o1p)={vcc} v(xpll.xring.o1n)={vcc-0.28}
.ic v(xpll.xring.o2p)={vcc} v(xpll.xring.o2n)={vcc-0.28} v(xpll.xring.o3p)={vcc} v(xpll.xring.o3n)={vcc-0.28}
.ic v(xpll.xring.o4p)={vcc-0.28} v(xpll.xring.o4n)={vcc} v(xpll.xring.o5p)={vcc-0.28} v(xpll.xring.o5n)={vcc}
.ic v(xpll.xring.o6p)={vcc-0.28} v(xpll.xring.o6n)={vcc} v(xpll.xring.o7p)={vcc-0.28} v(xpll.xring.o7n)={vcc}
.ic v(xpll.xdiv0.mp)={vcc} v(xpll.xdiv0.mn)={vcc-0.3} v(xpll.b0p)={vcc} v(xpll.b0n)={vcc-0.3}
.ic v(xpll.xdiv1.mp)={vcc} v(xpll.xdiv1.mn)={vcc-0.3} v(xpll.b1p)={vcc} v(xpll.b1n)={vcc-0.3}
.ic v(xpll.fl_p)={vcc} v(xpll.fl_n)={vcc-0.3}
