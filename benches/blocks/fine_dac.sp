blk_fine_dac: fine_dac into the ring core's cascode and steering node
.param vic0=15.5 vpc0=-62.5
* a DC path on the row nodes that a code leaves floating
.option rshunt=1e12

* supplies
VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
Ven en 0 {vdd}

* the ring core's fine-control network as ring_core.sp holds it: ifine's
* cascode, the vctl divider (pfine is vctl), the vcas divider, the vctl wire
* and the eight steering gates. The whole ring cannot be swept over 4096
* codes in DC (notes/fine_dac-bench-ring-dc.md).
.subckt ring_fine vcc vss ifine pfine
XRc1 vcc pfine vss rppd w=1u l=3.175u
XRc2 pfine vss vss rppd w=1u l=7.77u
XMcas pfine vcas ifine vss sg13_lv_nmos w=40u l=0.5u
XRk1 vcc vcas vss rppd w=0.5u l=9.1u
XRk2 vcas vss vss rppd w=0.5u l=29.3u
Cwctl pfine vss 30f
* steering gates: source and drain near the stages' steering node (~0.35 V)
XMsc sn pfine sn vss sg13_lv_nmos w=6u l=0.5u m=8
XRs1 vcc sn vss rppd w=0.5u l=20u
XRs2 sn vss vss rppd w=0.5u l=6u
.ends ring_fine

* real bias and DAC; Vif and Vpf are the ammeters of the two pins
xbias vcc 0 en vbn iref bias
xdac vdd 0 iref i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11
+ p0 p1 p2 p3 p4 p5 p6 ifd pfd fine_dac
Vif ifine ifd 0
Vpf pfine pfd 0
xload vcc 0 ifine pfine ring_fine

* codes: I on node vic (code + 0.5), P on node vpc (p + 0.5); steps for the
* transient: I 15-16, 255-256, 2047-2048, 4094-4095, then P -63-63, -1-0
Vic vic 0 dc {vic0} pwl(0 15.5 2n 15.5 2.001n 16.5 12n 16.5 12.001n 255.5
+ 22n 255.5 22.001n 256.5 32n 256.5 32.001n 2047.5 42n 2047.5 42.001n 2048.5
+ 52n 2048.5 52.001n 4094.5 62n 4094.5 62.001n 4095.5)
Vpc vpc 0 dc {vpc0} pwl(0 -62.5 72n -62.5 72.001n 63.5 82n 63.5 82.001n -0.5
+ 92n -0.5 92.001n 0.5)
Bi0  bi0  0 V = floor(v(vic)/1)    - 2*floor(v(vic)/2)
Bi1  bi1  0 V = floor(v(vic)/2)    - 2*floor(v(vic)/4)
Bi2  bi2  0 V = floor(v(vic)/4)    - 2*floor(v(vic)/8)
Bi3  bi3  0 V = floor(v(vic)/8)    - 2*floor(v(vic)/16)
Bi4  bi4  0 V = floor(v(vic)/16)   - 2*floor(v(vic)/32)
Bi5  bi5  0 V = floor(v(vic)/32)   - 2*floor(v(vic)/64)
Bi6  bi6  0 V = floor(v(vic)/64)   - 2*floor(v(vic)/128)
Bi7  bi7  0 V = floor(v(vic)/128)  - 2*floor(v(vic)/256)
Bi8  bi8  0 V = floor(v(vic)/256)  - 2*floor(v(vic)/512)
Bi9  bi9  0 V = floor(v(vic)/512)  - 2*floor(v(vic)/1024)
Bi10 bi10 0 V = floor(v(vic)/1024) - 2*floor(v(vic)/2048)
Bi11 bi11 0 V = floor(v(vic)/2048) - 2*floor(v(vic)/4096)
Bpu  vpu  0 V = v(vpc) + 128*u(-v(vpc))
Bp0  bp0  0 V = floor(v(vpu)/1)    - 2*floor(v(vpu)/2)
Bp1  bp1  0 V = floor(v(vpu)/2)    - 2*floor(v(vpu)/4)
Bp2  bp2  0 V = floor(v(vpu)/4)    - 2*floor(v(vpu)/8)
Bp3  bp3  0 V = floor(v(vpu)/8)    - 2*floor(v(vpu)/16)
Bp4  bp4  0 V = floor(v(vpu)/16)   - 2*floor(v(vpu)/32)
Bp5  bp5  0 V = floor(v(vpu)/32)   - 2*floor(v(vpu)/64)
Bp6  bp6  0 V = floor(v(vpu)/64)   - 2*floor(v(vpu)/128)

* the logic's outputs, as the loop bench drives them: a level with a 1 kohm
* output and 30 fF of route (edges ~70 ps); kit resistors here put a thermal
* node on every bit and stalled the DC sweep in gmin stepping
.subckt drv bit y vdd
Bin a 0 V = {vdd}*v(bit)
R1 a y 1k
C1 y 0 30f
.ends drv
Xd0  bi0  i0  vdd drv
Xd1  bi1  i1  vdd drv
Xd2  bi2  i2  vdd drv
Xd3  bi3  i3  vdd drv
Xd4  bi4  i4  vdd drv
Xd5  bi5  i5  vdd drv
Xd6  bi6  i6  vdd drv
Xd7  bi7  i7  vdd drv
Xd8  bi8  i8  vdd drv
Xd9  bi9  i9  vdd drv
Xd10 bi10 i10 vdd drv
Xd11 bi11 i11 vdd drv
Xe0  bp0  p0  vdd drv
Xe1  bp1  p1  vdd drv
Xe2  bp2  p2  vdd drv
Xe3  bp3  p3  vdd drv
Xe4  bp4  p4  vdd drv
Xe5  bp5  p5  vdd drv
Xe6  bp6  p6  vdd drv

.control
set num_threads=1

* operating point at code 2048, p = 0
alter vic dc=2048.5
alter vpc dc=0.5
op
let unit_na = i(vif)/2048*1e9
let idac_ua = -i(vdd)*1e6
echo "iref_pin_v = $&v(iref)"
echo "unit_na = $&unit_na"
echo "ifine_pin_2048_v = $&v(ifine)"
echo "pfine_pin_v = $&v(pfine)"
echo "vdd_current_ua = $&idac_ua"

* vdd stepped +-50 mV about the corner's own vdd, code 2048
let vlo = v(vdd) - 0.05
let vhi = v(vdd) + 0.05
let vnomv = v(vdd)
let imid = i(vif)
set vnom = "$&vnomv"
set vlo = "$&vlo"
set vhi = "$&vhi"
set i_mid = "$&imid"
alter vdd dc=$vlo
op
let ilo = i(vif)
set i_lo = "$&ilo"
alter vdd dc=$vhi
op
let ifine_vdd_pct_per_v = 100*(i(vif) - $i_lo)/0.1/$i_mid
echo "ifine_vdd_pct_per_v = $&ifine_vdd_pct_per_v"
alter vdd dc=$vnom

* I transfer, DNL and INL over all 4096 codes; each code flips decoder
* lines rail to rail, so Newton gets more iterations before gmin stepping
option itl2=200
alter vpc dc=0.5
dc vic 0.5 4095.5 1
let iout = i(vif)
let lsb = (iout[4095] - iout[0])/4095
let dnl = (iout[1,4095] - iout[0,4094])/lsb - 1
let i_dnl_min_lsb = vecmin(dnl)
let i_dnl_max_lsb = vecmax(dnl)
let inl = (iout - iout[0] - lsb*vector(4096))/lsb
let i_inl_max_lsb = vecmax(abs(inl))
let i_lsb_na = lsb*1e9
let ifine_4095_ua = iout[4095]*1e6
let ifine_fs_v = v(ifine)[4095]
let ifine_min_v = vecmin(v(ifine))
let pfine_fs_v = v(pfine)[4095]
echo "i_lsb_na = $&i_lsb_na"
set ilsb = "$&lsb"
echo "ifine_4095_ua = $&ifine_4095_ua"
echo "i_dnl_min_lsb = $&i_dnl_min_lsb"
echo "i_dnl_max_lsb = $&i_dnl_max_lsb"
echo "i_inl_max_lsb = $&i_inl_max_lsb"
echo "ifine_fs_v = $&ifine_fs_v"
echo "ifine_min_v = $&ifine_min_v"
echo "pfine_fs_v = $&pfine_fs_v"
wrdata fine_dac_dc.txt iout dnl

* P transfer
alter vic dc=2048.5
dc vpc -63.5 63.5 1
let pout = i(vpf)
let plsb = (pout[127] - pout[0])/127
let pdnl = (pout[1,127] - pout[0,126])/plsb - 1
let p_dnl_min_lsb = vecmin(pdnl)
let p_lsb_na = plsb*1e9
let p_over_i = plsb/$ilsb
echo "p_lsb_na = $&p_lsb_na"
echo "p_dnl_min_lsb = $&p_dnl_min_lsb"
echo "p_unit_over_i_unit = $&p_over_i"
set plsb = "$&plsb"

* settling: each step to within one LSB of its final value (the last ns
* before the next step), from the code edge
alter vic dc=15.5
alter vpc dc=-62.5
tran 5p 102n 0 10p
let it = i(vif)
let pt = i(vpf)
let ilsb = $ilsb
let plsbv = $plsb
let edges = vector(6)
let edges[0] = 2n
let edges[1] = 22n
let edges[2] = 42n
let edges[3] = 62n
let edges[4] = 72n
let edges[5] = 92n
let k = 0
foreach name i_settle_16_ns i_settle_256_ns i_settle_2048_ns i_settle_4095_ns p_settle_63_ns p_settle_0_ns
  let te = edges[k]
  let wfin = (time gt te + 8.5e-9) * (time lt te + 9.5e-9)
  let win = (time gt te) * (time lt te + 9.5e-9)
  if k lt 4
    let fin = mean(it*wfin)/mean(wfin)
    let bad = win*(abs(it - fin) gt ilsb)
  else
    let fin = mean(pt*wfin)/mean(wfin)
    let bad = win*(abs(pt - fin) gt plsbv)
  end
  let ts = (vecmax(time*bad) - te)*1e9
  if ts lt 0
    let ts = 0
  end
  echo "$name = $&ts"
  let k = k + 1
end
let iavg = -mean(i(vdd))*1e6
echo "vdd_current_tran_ua = $&iavg"
.endc
.end
