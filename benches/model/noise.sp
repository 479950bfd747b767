model noise: device noise at the ring's crossing point and on the fine control
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/model/ip.sp
.include @ROOT@/benches/ring_balance.inc
.include @STDCELL@

VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
Ven en 0 {vdd}
Vref refs 0 dc 0 ac 1
XRref refs refin 0 rppd w=2u l=0.5u                   ; ~100 ohm: the reference's driver

Xpll vcc vdd vddr 0 refin en
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6 band0 band1 band2
+ ck_upd fsp fsn model_ip
Cfsp fsp 0 200f
Cfsn fsn 0 200f
Cupd ck_upd 0 20f

.include @STIM@
* test currents: across stage 0's outputs, and into the fine control node
* (the steering pairs see vctl against vref, so its noise is read across the two)
Inode @KICKP@ @KICKN@ dc 0 ac 1
Ictl xpll.pfine 0 dc 0 ac 1
Ibn xpll.vbn 0 dc 0 ac 1
Icka xpll.xref.n1 0 dc 0 ac 1
Ickb xpll.ck_sa 0 dc 0 ac 1

* The ring rests at its balanced point, the crossing where its impulse
* sensitivity peaks. Spot densities, per device and kind, at one frequency
* each (white 10 MHz, flicker 10 kHz): a band integral's power-law fit goes
* NaN where a gain is rounding residue. To a file, clear of stderr.
.control
set num_threads=1
op
print v(xpll.pfine)
let unbalance = v(@KICKP@) - v(@KICKN@)
echo "ring_unbalance_v = $&unbalance"
echo "ring_unbalance_v = $&unbalance" > balance.txt
noise v(@KICKP@, @KICKN@) Inode lin 1 10meg 10meg 1
echo "@section node_white" > noise.txt
print all >> noise.txt
noise v(@KICKP@, @KICKN@) Inode lin 1 10k 10k 1
echo "@section node_flicker" >> noise.txt
print all >> noise.txt
noise v(xpll.pfine, xpll.xring.vref) Ictl lin 1 10meg 10meg 1
echo "@section ctl_white" >> noise.txt
print all >> noise.txt
noise v(xpll.pfine, xpll.xring.vref) Ictl lin 1 10k 10k 1
echo "@section ctl_flicker" >> noise.txt
print all >> noise.txt
noise v(xpll.vbn) Ibn lin 1 10meg 10meg 1
echo "@section vbn_white" >> noise.txt
print all >> noise.txt
noise v(xpll.vbn) Ibn lin 1 10k 10k 1
echo "@section vbn_flicker" >> noise.txt
print all >> noise.txt
* the reference path at ck_sa's trip point, found by two sweeps of the
* reference. An edge samples each node's noise over the node's whole band,
* so the input is integrated to 200 GHz; each stage's own current noise is
* a spot density at 1 GHz, and its node's capacitance is read at 10 GHz
dc Vref 0 @VDDV@ 4m
meas dc vtrip when v(xpll.ck_sa)=@HALF@ cross=1
let lo = vtrip - 4m
let hi = vtrip + 4m
dc Vref $&lo $&hi 10u
meas dc vtrip2 when v(xpll.ck_sa)=@HALF@ cross=1
alter vref dc = $&vtrip2
op
noise v(refin) Vref dec 10 10k 200g
echo "@section ref_in" >> noise.txt
print onoise_total >> noise.txt
noise v(xpll.xref.n1) Icka lin 1 1g 1g 1
echo "@section ref_n1_white" >> noise.txt
print all >> noise.txt
noise v(xpll.xref.n1) Icka lin 1 10g 10g 1
echo "@section ref_n1_cap" >> noise.txt
print all >> noise.txt
noise v(xpll.ck_sa) Ickb lin 1 1g 1g 1
echo "@section ref_cksa_white" >> noise.txt
print all >> noise.txt
noise v(xpll.ck_sa) Ickb lin 1 10g 10g 1
echo "@section ref_cksa_cap" >> noise.txt
print all >> noise.txt
rusage all
.endc
.end
