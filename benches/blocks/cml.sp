blk_cml: cml_latch and cml_buf on the real ring's taps, each on its own vcc
.param fband0=1 fband1=1 fband2=0
* the ring's balanced operating point needs a DC path on every node
* (notes/taps-operating-point.md)
.option rshunt=1e9

* supplies: the ring and the counter on vcc, the latch and the buffer
* each on a rail that steps +-50 mV about the corner's own vcc
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
Ven en 0 {vdd}
VCCL vccl 0 pwl(0 {vcc} 40n {vcc} 40.5n {vcc-0.05} 47n {vcc-0.05} 47.5n {vcc+0.05}
+ 54n {vcc+0.05} 54.5n {vcc})
VCCB vccb 0 pwl(0 {vcc} 54.5n {vcc} 55n {vcc-0.05} 61.5n {vcc-0.05} 62n {vcc+0.05})

* band 4, I code 2048, p = 0
Vb0 band0 0 {fband0*vdd}
Vb1 band1 0 {fband1*vdd}
Vb2 band2 0 {fband2*vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0

xbias vcc 0 en vbn iref bias
xdac vdd 0 iref lo lo lo lo lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo
+ ifine pfine fine_dac
xring vcc 0 vbn ifine pfine band0 band1 band2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ckp ckn lp ln ring_core

* the taps' flops, their clock held low by the reference path
Vref refs 0 0
xrref refs refin 0 rppd w=2u l=0.7u
xref vddr 0 refin ck_sa ck_sec ck_upd ref_buf
xsa0 vddr 0 ck_sa ph0 ph8 sa0 sab0 sa_flop
xsa1 vddr 0 ck_sa ph1 ph9 sa1 sab1 sa_flop
xsa2 vddr 0 ck_sa ph2 ph10 sa2 sab2 sa_flop
xsa3 vddr 0 ck_sa ph3 ph11 sa3 sab3 sa_flop
xsa4 vddr 0 ck_sa ph4 ph12 sa4 sab4 sa_flop
xsa5 vddr 0 ck_sa ph5 ph13 sa5 sab5 sa_flop
xsa6 vddr 0 ck_sa ph6 ph14 sa6 sab6 sa_flop
xsa7 vddr 0 ck_sa ph7 ph15 sa7 sab7 sa_flop

* counter front end
xdiv0 vcc 0 vbn ckp ckn b0p b0n cml_div2
xdiv1 vcc 0 vbn b0n b0p b1p b1n cml_div2
xc2c0 vcc vdd 0 b0p b0n q0 cml2cmos
xc2c1 vcc vdd 0 b1p b1n q1 cml2cmos
Cq0 q0 0 20f
Cq1 q1 0 20f

* the sample-clock path into 200 fF a side
xlat vccl 0 vbn b1p b1n lp ln flp fln cml_latch
xbuf vccb 0 vbn flp fln fsp fsn cml_buf
Cfsp fsp 0 200f
Cfsn fsn 0 200f

* the ring's starting state: stages 0-3 high, 4-7 low. The held ring leaves a
* DC offset on every ac-coupled clock input, which upsets the dividers until
* it has decayed (RC ~9 ns): nothing is measured before 36 ns
.ic v(xring.o0p)={vcc} v(xring.o0n)={vcc-0.28} v(xring.o1p)={vcc} v(xring.o1n)={vcc-0.28}
.ic v(xring.o2p)={vcc} v(xring.o2n)={vcc-0.28} v(xring.o3p)={vcc} v(xring.o3n)={vcc-0.28}
.ic v(xring.o4p)={vcc-0.28} v(xring.o4n)={vcc} v(xring.o5p)={vcc-0.28} v(xring.o5n)={vcc}
.ic v(xring.o6p)={vcc-0.28} v(xring.o6n)={vcc} v(xring.o7p)={vcc-0.28} v(xring.o7n)={vcc}

.control
set num_threads=1
* klu for the transients (notes/ci-time-klu-blocks.md)
option klu
* band 4 at mid code; from 40 ns the latch's rail steps -50 and +50 mV,
* then the buffer's
tran 2p 68n 0 5p
let vck = v(ckp) - v(ckn)
let vl = v(lp) - v(ln)
let vb1 = v(b1p) - v(b1n)
let vfl = v(flp) - v(fln)
let vfs = v(fsp) - v(fsn)
meas tran tc1 when vck=0 rise=1 td=36n
meas tran tc2 when vck=0 rise=5 td=36n
let per = (tc2 - tc1)/4
let f_ghz = 1e-9/per
echo "f_ghz = $&f_ghz"

* bit 1's next change: its delay from the counter clock, and its distance
* to the latch's next opening and last closing
meas tran tb1 when vb1=0 cross=1 td=$&tc1
meas tran tb3 when vb1=0 cross=3 td=$&tc1
let b1_periods = (tb3 - tb1)/per
echo "b1_periods = $&b1_periods"
let tx = tb1 - per
meas tran tck when vck=0 rise=1 td=$&tx
meas tran top1 when vl=0 rise=1 td=$&tb1
meas tran tcl1 when vl=0 fall=1 td=$&tx
let b1_dly_ps = 1e12*(tb1 - tck)
let lat_open_ps = 1e12*(top1 - tb1)
let lat_close_ps = 1e12*(tb1 - tcl1)
echo "b1_dly_ps = $&b1_dly_ps"
echo "lat_open_ps = $&lat_open_ps"
echo "lat_close_ps = $&lat_close_ps"
* the same at the ends of the range, from the tap's place (stage 6: opens
* 6/16 of a period after the counter clock, closes 2/16 before it)
let lat_open_ps_1g2 = 1e12*(0.375/1.2e9) - b1_dly_ps
let lat_close_ps_1g2 = 1e12*(0.125/1.2e9) + b1_dly_ps
let lat_open_ps_0g8 = 1e12*(0.375/0.8e9) - b1_dly_ps
let lat_close_ps_0g8 = 1e12*(0.125/0.8e9) + b1_dly_ps
echo "lat_open_ps_1g2 = $&lat_open_ps_1g2"
echo "lat_close_ps_1g2 = $&lat_close_ps_1g2"
echo "lat_open_ps_0g8 = $&lat_open_ps_0g8"
echo "lat_close_ps_0g8 = $&lat_close_ps_0g8"

* delays on the next fs edge: nominal, latch rail -50 / +50 mV, buffer rail -50 / +50 mV
let tw = vector(5)
let tw[0] = 36n
let tw[1] = 42.5n
let tw[2] = 49.5n
let tw[3] = 57n
let tw[4] = 64n
let dl = vector(5)
let db = vector(5)
let j = 0
while j lt 5
  let tx = tw[j]
  meas tran tfs when vfs=0 cross=1 td=$&tx
  let tx = tfs - 0.25*per
  meas tran tfl when vfl=0 cross=1 td=$&tx
  let tx = tfl - 0.5*per
  meas tran top when vl=0 rise=1 td=$&tx
  let dl[j] = tfl - top
  let db[j] = tfs - tfl
  let j = j + 1
end
let lat_dly_ps = 1e12*dl[0]
let buf_dly_ps = 1e12*db[0]
let lat_ps_per_mv = 1e12*(dl[2] - dl[1])/100
let buf_ps_per_mv = 1e12*(db[4] - db[3])/100
let buf_via_lat_rail_ps_per_mv = 1e12*(db[2] - db[1])/100
echo "lat_dly_ps = $&lat_dly_ps"
echo "buf_dly_ps = $&buf_dly_ps"
echo "lat_ps_per_mv = $&lat_ps_per_mv"
echo "buf_ps_per_mv = $&buf_ps_per_mv"
echo "buf_via_lat_rail_ps_per_mv = $&buf_via_lat_rail_ps_per_mv"

* fs edge, swing and currents over the nominal window
meas tran fsp_hi max v(fsp) from=36n to=40n
meas tran fsp_lo min v(fsp) from=36n to=40n
let v10 = fsp_lo + 0.1*(fsp_hi - fsp_lo)
let v90 = fsp_lo + 0.9*(fsp_hi - fsp_lo)
meas tran t10 when v(fsp)=$&v10 rise=1 td=36n
meas tran t90 when v(fsp)=$&v90 rise=1 td=$&t10
let buf_tr_ps = 1e12*(t90 - t10)
let fs_swing_mv = 1e3*(fsp_hi - fsp_lo)
echo "buf_tr_ps = $&buf_tr_ps"
echo "fs_swing_mv = $&fs_swing_mv"
meas tran il avg i(VCCL) from=36n to=40n
meas tran ib avg i(VCCB) from=36n to=40n
let i_latch_ma = -1e3*il
let i_buf_ma = -1e3*ib
echo "i_latch_ma = $&i_latch_ma"
echo "i_buf_ma = $&i_buf_ma"
.endc
.end
