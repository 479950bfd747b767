model tune: ring frequency over bands and I codes, every block in transistors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/model/ip.sp
.include @ROOT@/benches/ring_balance.inc
.include @STDCELL@

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
Ven en 0 {vdd}

* reference held low: the SA flops' kickback at each reference edge steps
* the ring's phase, which would bias the short frequency windows
Vref refs 0 0
XRref refs refin 0 rppd w=2u l=0.5u                   ; ~100 ohm: the reference's driver

* the ring with every block that loads it
Xpll vcc vdd vddr 0 refin en
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6 band0 band1 band2
+ ck_upd fsp fsn model_ip
Cfsp fsp 0 200f
Cfsn fsn 0 200f
Cupd ck_upd 0 20f

* codes: one segment a point, logic edges 50 ps
.include @STIM@

* start: one edge launched round the ring from its balanced point
Ikick @KICKP@ @KICKN@ pulse(0 1m 0.1n 10p 10p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran 5p @TSTOP@ 0 @TMAX@
let d0 = v(xpll.ph0) - v(xpll.ph8)
let d1 = v(xpll.ph1) - v(xpll.ph9)
let d2 = v(xpll.ph2) - v(xpll.ph10)
let d3 = v(xpll.ph3) - v(xpll.ph11)
let d4 = v(xpll.ph4) - v(xpll.ph12)
let d5 = v(xpll.ph5) - v(xpll.ph13)
let d6 = v(xpll.ph6) - v(xpll.ph14)
let d7 = v(xpll.ph7) - v(xpll.ph15)
let vctl = v(xpll.pfine)
wrdata @OUT@ d0 d1 d2 d3 d4 d5 d6 d7 vctl
rusage all
.endc
.end
