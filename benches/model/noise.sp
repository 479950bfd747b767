model noise: device noise at the ring's crossing point and on the fine control
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/model/ip.sp

VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
Ven en 0 {vdd}
Vref refs 0 0
Rref refs refin 100

Xpll vcc vdd vddr 0 refin en
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6 band0 band1 band2
+ ck_upd fsp fsn model_ip
Cfsp fsp 0 200f
Cfsn fsn 0 200f
Cupd ck_upd 0 20f

.include @STIM@
* test currents: across stage 0's outputs, and into the fine control node
Inode @KICKP@ @KICKN@ dc 0 ac 1
Ictl xpll.pfine 0 dc 0 ac 1

* The ring rests at its balanced point, the crossing where its impulse
* sensitivity peaks. Spot densities, per device and kind, at one frequency
* each (white 10 MHz, flicker 10 kHz): a band integral's power-law fit goes
* NaN where a gain is rounding residue. To a file, clear of stderr.
.control
set num_threads=1
op
print v(xpll.pfine)
noise v(@KICKP@, @KICKN@) Inode lin 1 10meg 10meg 1
echo "@section node_white" > noise.txt
print all >> noise.txt
noise v(@KICKP@, @KICKN@) Inode lin 1 10k 10k 1
echo "@section node_flicker" >> noise.txt
print all >> noise.txt
noise v(xpll.pfine) Ictl lin 1 10meg 10meg 1
echo "@section ctl_white" >> noise.txt
print all >> noise.txt
noise v(xpll.pfine) Ictl lin 1 10k 10k 1
echo "@section ctl_flicker" >> noise.txt
print all >> noise.txt
.endc
.end
