blk_div2: the counter's cml_div2 pair on ring-tap edges up to 3.5 GHz, real bias
.param fck=2g

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
xbias vcc 0 en vbn iref bias

* a ring stage's outputs: 280 mV trapezoids through the stage's load resistance and node
* capacitance, then the counter's ef tap pair as the ring draws it
Vsp sp 0 pulse({vcc} {vcc-0.28} 0 {0.35/fck} {0.35/fck} {0.15/fck} {1/fck})
Vsn sn 0 pulse({vcc-0.28} {vcc} 0 {0.35/fck} {0.35/fck} {0.15/fck} {1/fck})
XRsp sp op 0 rppd w=1u l=1.95u
XRsn sn on 0 rppd w=1u l=1.95u
XCop op 0 cap_cmim w=4.8u l=4.8u
XCon on 0 cap_cmim w=4.8u l=4.8u
XQp vcc op ckp 0 npn13G2 Nx=1
XQn vcc on ckn 0 npn13G2 Nx=1
XMp ckp vbn 0 0 sg13_lv_nmos w=10u l=1u
XMn ckn vbn 0 0 sg13_lv_nmos w=10u l=1u
Cwp ckp 0 5f
Cwn ckn 0 5f

* bits 0 and 1 with their real next stages
xdiv0 vcc 0 vbn ckp ckn b0p b0n cml_div2
xdiv1 vcc 0 vbn b0n b0p b1p b1n cml_div2
xc2c0 vcc vdd 0 b0p b0n q0 cml2cmos
xc2c1 vcc vdd 0 b1p b1n q1 cml2cmos
xlat vcc 0 vbn b1p b1n ckp ckn flp fln cml_latch

.control
set num_threads=1
* klu for the transients (notes/ci-time-klu-blocks.md)
option klu
setplot const
let fmax = 0
let ok = 1
let per = 0
let t1 = 0
let tstop = 0
let fv = 0
let r0 = 0
let r1 = 0
* a divider that stops leaves these at 0, so its ratio reads 0
let qa = 0
let qb = 0
let ra = 0
let rb = 0
foreach f 1.5 1.75 2.0 2.25 2.5 2.75 3.0 3.25 3.5
  let fv = $f*1e9
  alterparam fck = $&fv
  reset
  let per = 1/($f*1e9)
  let t1 = 12*per
  let tstop = 30*per
  tran 2p $&tstop 0 5p
  meas tran ca when v(ckp)=v(ckn) rise=1 td=$&t1
  meas tran cb when v(ckp)=v(ckn) rise=9 td=$&t1
  meas tran qa when v(b0p)=v(b0n) rise=1 td=$&t1
  meas tran qb when v(b0p)=v(b0n) rise=5 td=$&t1
  meas tran ra when v(b1p)=v(b1n) rise=1 td=$&t1
  meas tran rb when v(b1p)=v(b1n) rise=3 td=$&t1
  let r0 = (qb - qa)/(cb - ca)
  let r1 = (rb - ra)/(cb - ca)
  echo "ratio0_f$f = $&r0"
  echo "ratio1_f$f = $&r1"
  if abs(r0 - 1) < 0.02 & abs(r1 - 1) < 0.02 & ok = 1
    let fmax = $f
  else
    let ok = 0
  end
end
echo "div2_fmax_ghz = $&fmax"
.endc
.end
