model supply: DAC steps, reference running; supply pushing, retiming and reference-path delay
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/model/ip.sp
.include @ROOT@/benches/ring_balance.inc
.include @STDCELL@

* supplies stepped about the corner's own value (segments below)
VCC vcc 0 pwl(@VCC_PWL@)
VDD vdd 0 {vdd}
VDDR vddr 0 pwl(@VDDR_PWL@)
Ven en 0 {vdd}

* reference: one 2 ns pulse early in a segment (40 ps edges, about 100 ohm of
* driver), so that the frequency windows after it see no kickback
Vref refs 0 pwl(@REF_PWL@)
XRref refs refin 0 rppd w=2u l=0.5u                   ; ~100 ohm: the reference's driver

Xpll vcc vdd vddr 0 refin en
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6 band0 band1 band2
+ ck_upd fsp fsn model_ip
Cfsp fsp 0 200f
Cfsn fsn 0 200f
Cupd ck_upd 0 20f

.include @STIM@
@EXTRA@

* the p and i registers' clock to output: a kit flop toggled by ck_upd,
* loaded by a kit buffer's input as a code pin's driver loads it
Xff ffq ffqn ck_upd ffqn vdd vdd 0 sg13g2_dfrbp_1
Xffl ffl ffq vdd 0 sg13g2_buf_1
Ikick @KICKP@ @KICKN@ pulse(0 1m 0.1n 10p 10p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran 5p @TSTOP@ 0 @TMAX@
let ck = v(xpll.ckp) - v(xpll.ckn)
let lat = v(xpll.lp) - v(xpll.ln)
let fs = v(fsp) - v(fsn)
let rin = v(refin)
let cksa = v(xpll.ck_sa)
let n1 = v(xpll.xref.n1)
let upd = v(ck_upd)
let vbn = v(xpll.vbn)
let vd = v(xpll.pfine) - v(xpll.xring.vref)
let ffq = v(ffq)
wrdata @OUT@ ck lat fs rin cksa upd vbn vd ffq n1
rusage all
.endc
.end
