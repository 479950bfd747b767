model supply ac: vcc to the ring's control nodes at the balanced point
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/model/ip.sp
.include @ROOT@/benches/ring_balance.inc
.include @STDCELL@

VCC vcc 0 dc {vcc} ac 1
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
Ven en 0 {vdd}
Vref refs 0 0
XRref refs refin 0 rppd w=2u l=0.5u                   ; ~100 ohm: the reference's driver

Xpll vcc vdd vddr 0 refin en
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6 band0 band1 band2
+ ck_upd fsp fsn model_ip
Cfsp fsp 0 200f
Cfsn fsn 0 200f
Cupd ck_upd 0 20f

.include @STIM@
* The ring rests at its balanced point, where the bias cell no longer holds
* vbn against a fast step of vcc. To files, clear of stderr.
.control
set num_threads=1
op
let unbalance = v(@KICKP@) - v(@KICKN@)
echo "ring_unbalance_v = $&unbalance" > balance_ac.txt
ac lin 1 1 1
print real(v(xpll.vbn)) imag(v(xpll.vbn)) real(v(xpll.pfine)-v(xpll.xring.vref)) imag(v(xpll.pfine)-v(xpll.xring.vref)) > supply_ac_dc.txt
ac lin 1 1meg 1meg
print real(v(xpll.vbn)) imag(v(xpll.vbn)) real(v(xpll.pfine)-v(xpll.xring.vref)) imag(v(xpll.pfine)-v(xpll.xring.vref)) > supply_ac_1mhz.txt
rusage all
.endc
.end
