model isf: the ring's impulse sensitivity from charge kicks on stage 0
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/model/ip.sp
.include @ROOT@/benches/ring_balance.inc
.include @STDCELL@

VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
Ven en 0 {vdd}

* reference held low: the SA flops' kickback at each reference edge steps
* the ring's phase, which would bias the short frequency windows
Vref refs 0 0
XRref refs refin 0 rppd w=2u l=0.5u                   ; ~100 ohm: the reference's driver

Xpll vcc vdd vddr 0 refin en
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6 band0 band1 band2
+ ck_upd fsp fsn model_ip
Cfsp fsp 0 200f
Cfsn fsn 0 200f
Cupd ck_upd 0 20f

.include @STIM@
Ikick @KICKP@ @KICKN@ pulse(0 1m 0.1n 10p 10p 100p 1)
* kicks: 20 ps triangles of charge, stepped through the cycle
Iisf @KICKP@ @KICKN@ pwl(@ISF_PWL@)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran 5p @TSTOP@ 0 @TMAX@
let ck = v(xpll.ckp) - v(xpll.ckn)
wrdata isf.txt ck
rusage all
.endc
.end
