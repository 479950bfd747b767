* blk_fine_dac: fine_dac block bench (DC transfer, DNL, settling, supply)
* ifine and pfine held at 0.9 V by sources, through 1 ohm for the DC parts
* and 100 ohm for the transient (the ring holds them at 0.5-1.25 V through
* its tail nodes; the resistor keeps trap from ringing in a current drawn
* straight from an ideal source);
* iref = 10 uA ideal; logic bits from behavioural sources through 1 kohm /
* 30 fF (edges ~70 ps 10-90 %). I code on node vic (code + 0.5), P code on
* node vpc (p + 0.5, two's complement formed below).

Vvdd vdd 0 {vdd}
Iref 0 iref 10u
Vif ifs 0 0.9
Rif ifs ifine 1
Vpf pfs 0 0.9
Rpf pfs pfine 1

Vic vic 0 dc 2048.5 pwl(0 2047.5 2n 2047.5 2.001n 2048.5)
Vpc vpc 0 dc 0.5 pwl(0 -62.5 14n -62.5 14.001n 63.5)

* code bits: b_k = floor(c/2^k) - 2 floor(c/2^(k+1)), scaled to vdd
Bi0  bi0  0 V = {vdd}*(floor(v(vic)/1)    - 2*floor(v(vic)/2))
Bi1  bi1  0 V = {vdd}*(floor(v(vic)/2)    - 2*floor(v(vic)/4))
Bi2  bi2  0 V = {vdd}*(floor(v(vic)/4)    - 2*floor(v(vic)/8))
Bi3  bi3  0 V = {vdd}*(floor(v(vic)/8)    - 2*floor(v(vic)/16))
Bi4  bi4  0 V = {vdd}*(floor(v(vic)/16)   - 2*floor(v(vic)/32))
Bi5  bi5  0 V = {vdd}*(floor(v(vic)/32)   - 2*floor(v(vic)/64))
Bi6  bi6  0 V = {vdd}*(floor(v(vic)/64)   - 2*floor(v(vic)/128))
Bi7  bi7  0 V = {vdd}*(floor(v(vic)/128)  - 2*floor(v(vic)/256))
Bi8  bi8  0 V = {vdd}*(floor(v(vic)/256)  - 2*floor(v(vic)/512))
Bi9  bi9  0 V = {vdd}*(floor(v(vic)/512)  - 2*floor(v(vic)/1024))
Bi10 bi10 0 V = {vdd}*(floor(v(vic)/1024) - 2*floor(v(vic)/2048))
Bi11 bi11 0 V = {vdd}*(floor(v(vic)/2048) - 2*floor(v(vic)/4096))
* p in two's complement: u = p + 128 for p < 0
Bpu  vpu  0 V = v(vpc) + 128*u(-v(vpc))
Bp0  bp0  0 V = {vdd}*(floor(v(vpu)/1)    - 2*floor(v(vpu)/2))
Bp1  bp1  0 V = {vdd}*(floor(v(vpu)/2)    - 2*floor(v(vpu)/4))
Bp2  bp2  0 V = {vdd}*(floor(v(vpu)/4)    - 2*floor(v(vpu)/8))
Bp3  bp3  0 V = {vdd}*(floor(v(vpu)/8)    - 2*floor(v(vpu)/16))
Bp4  bp4  0 V = {vdd}*(floor(v(vpu)/16)   - 2*floor(v(vpu)/32))
Bp5  bp5  0 V = {vdd}*(floor(v(vpu)/32)   - 2*floor(v(vpu)/64))
Bp6  bp6  0 V = {vdd}*(floor(v(vpu)/64)   - 2*floor(v(vpu)/128))
Rvpu vpu 0 1meg

* logic drive: 1 kohm out of the register, 30 fF of wire and pin
.subckt drv a y
R1 a y 1k
C1 y 0 30f
.ends drv
Xd0  bi0  i0  drv
Xd1  bi1  i1  drv
Xd2  bi2  i2  drv
Xd3  bi3  i3  drv
Xd4  bi4  i4  drv
Xd5  bi5  i5  drv
Xd6  bi6  i6  drv
Xd7  bi7  i7  drv
Xd8  bi8  i8  drv
Xd9  bi9  i9  drv
Xd10 bi10 i10 drv
Xd11 bi11 i11 drv
Xe0  bp0  p0  drv
Xe1  bp1  p1  drv
Xe2  bp2  p2  drv
Xe3  bp3  p3  drv
Xe4  bp4  p4  drv
Xe5  bp5  p5  drv
Xe6  bp6  p6  drv

Xdut vdd 0 iref i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11
+ p0 p1 p2 p3 p4 p5 p6 ifine pfine fine_dac

.control
set num_threads=1
* ---- operating point at code 2048, p = 0 ----
op
let idd = -i(vvdd)*1e6
let iu = -i(vif)/2048*1e9
echo "iref_pin_v = $&v(iref)"
echo "vb_v = $&v(xdut.vb)"
echo "unit_na = $&iu" 
echo "supply_ua = $&idd"
set i_mid = $&i(vif)
* output resistance: ifine at 0.5 V and 1.25 V on the pin, code 2048
alter vif dc=0.5
op
set i_lo = $&i(vif)
alter vif dc=1.25
op
let rout_pct = 100*(i(vif) - $i_lo)/$i_mid
echo "ifine_pin_0v5_to_1v25_pct = $&rout_pct"
alter vif dc=0.9
* vdd sensitivity at code 2048 (the reference's PMOS mirror sits on vdd)
alter vvdd dc=1.14
op
set i_l = $&i(vif)
alter vvdd dc=1.26
op
let kvdd = 100*(i(vif) - $i_l)/0.12/$i_mid
echo "ifine_vdd_pct_per_v = $&kvdd"
alter vvdd dc=1.2

* ---- I transfer and DNL over all 4096 codes ----
dc vic 0.5 4095.5 1
let iout = -i(vif)
let lsb = (iout[4095] - iout[0])/4095
let dnl = (iout[1,4095] - iout[0,4094])/lsb - 1
let dnlmin = vecmin(dnl)
let dnlmax = vecmax(dnl)
let ramp = iout[0] + lsb*vector(4096)
let inl = (iout - ramp)/lsb
let inlmax = vecmax(abs(inl))
let lsb_na = lsb*1e9
let i0 = iout[0]*1e6
let i1 = iout[1]*1e6
let i63 = iout[63]*1e6
let i64 = iout[64]*1e6
let i2047 = iout[2047]*1e6
let i2048 = iout[2048]*1e6
let i4095 = iout[4095]*1e6
echo "ifine_0_ua = $&i0"
echo "ifine_1_ua = $&i1"
echo "ifine_63_ua = $&i63"
echo "ifine_64_ua = $&i64"
echo "ifine_2047_ua = $&i2047"
echo "ifine_2048_ua = $&i2048"
echo "ifine_4095_ua = $&i4095"
echo "i_lsb_na = $&lsb_na"
echo "i_dnl_min_lsb = $&dnlmin"
echo "i_dnl_max_lsb = $&dnlmax"
echo "i_inl_max_lsb = $&inlmax"
wrdata /tmp/fine_dac/ifine_dc.txt iout

* ---- P transfer ----
dc vpc -63.5 63.5 1
let pout = -i(vpf)
let pm63 = pout[1]*1e6
let p0 = pout[64]*1e6
let p63 = pout[127]*1e6
let pm64 = pout[0]*1e6
let plsb = (pout[127] - pout[0])/127
let pdnl = (pout[1,127] - pout[0,126])/plsb - 1
let pdnlmin = vecmin(pdnl)
echo "pfine_m64_ua = $&pm64"
echo "pfine_m63_ua = $&pm63"
echo "pfine_0_ua = $&p0"
echo "pfine_63_ua = $&p63"
echo "p_dnl_min_lsb = $&pdnlmin"

* ---- settling: I 2047 -> 2048 at 2 ns, P -63 -> 63 at 14 ns ----
alter rif = 100
alter rpf = 100
tran 2p 26n 0 2p
let it = -i(vif)
let pt = -i(vpf)
let win1 = (time gt 2n) * (time lt 13.5n)
let win2 = (time gt 14n) * (time lt 25.5n)
* final values: the last nanosecond of each window
let w1 = (time gt 12.5n) * (time lt 13.5n)
let fin1 = mean(it * w1) / mean(w1)
let w2 = (time gt 24.5n) * (time lt 25.5n)
let fin2 = mean(pt * w2) / mean(w2)
let bad1 = win1 * (abs(it - fin1) gt 100n)
let bad2 = win2 * (abs(pt - fin2) gt 100n)
* settling to 1 LSB (100 nA), from the code edge (mid-point of the bit edges)
let ts1 = (vecmax(time * bad1) - 2n) * 1e9
let ts2 = (vecmax(time * bad2) - 14n) * 1e9
echo "i_settle_2047_2048_ns = $&ts1"
echo "p_settle_m63_63_ns = $&ts2"
let fin1u = fin1*1e6
let fin2u = fin2*1e6
echo "i_final_2048_ua = $&fin1u"
echo "p_final_63_ua = $&fin2u"
let iavg = -mean(i(vvdd))*1e6
echo "supply_tran_avg_ua = $&iavg"
wrdata /tmp/fine_dac/step.txt it pt
.endc
.end
