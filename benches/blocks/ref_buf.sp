blk_ref_buf: ref_buf with its real loads, duty 40/50/60 %, vdd +-50 mV
.param duty=0.5 dv=0

* supplies: the reference branch (stepped) and the flops' own
VDDR vddr 0 {vdd+dv}
VDDF vddf 0 {vdd+dv}
VDDS vdds 0 {vdd}

* reference: 100 MHz, 40 ps edges at the corner's vdd, ~100 ohm of driver
Vref refs 0 pulse(0 {vdd} 1n 40p 40p {duty*10n-40p} 10n)
xrref refs refin 0 rppd w=2u l=0.7u
xrb vddr 0 refin ck_sa ck_sec ck_upd ref_buf

* star arms to the 8 flops (~100 um of M2 each, until drawn)
Rw0 ck_sa c0 20
Rw1 ck_sa c1 20
Rw2 ck_sa c2 20
Rw3 ck_sa c3 20
Rw4 ck_sa c4 20
Rw5 ck_sa c5 20
Rw6 ck_sa c6 20
Rw7 ck_sa c7 20
Cw0 c0 0 15f
Cw1 c1 0 15f
Cw2 c2 0 15f
Cw3 c3 0 15f
Cw4 c4 0 15f
Cw5 c5 0 15f
Cw6 c6 0 15f
Cw7 c7 0 15f
* flop inputs: a static tap pair, 10 mV apart about 0.55 V
Vtp tp 0 0.555
Vtn tn 0 0.545
xf0 vddf 0 c0 tp tn q0 qb0 sa_flop
xf1 vddf 0 c1 tn tp q1 qb1 sa_flop
xf2 vddf 0 c2 tp tn q2 qb2 sa_flop
xf3 vddf 0 c3 tn tp q3 qb3 sa_flop
xf4 vddf 0 c4 tp tn q4 qb4 sa_flop
xf5 vddf 0 c5 tn tp q5 qb5 sa_flop
xf6 vddf 0 c6 tp tn q6 qb6 sa_flop
xf7 vddf 0 c7 tn tp q7 qb7 sa_flop

* ck_sec: ~100 um to sec_delay, which drives its three samplers' clocks
Rws ck_sec cs 20
Cws cs 0 15f
xsec vddf 0 cs s1 s2 s3 sec_delay
Cs1 s1 0 30f
Cs2 s2 0 30f
Cs3 s3 0 30f

* ck_upd: the logic's clock buffer (a kit-sized inverter) and ~100 um of route
Cwu ck_upd 0 15f
XLp lck ck_upd vdds vdds sg13_lv_pmos w=2u l=0.13u
XLn lck ck_upd 0 0 sg13_lv_nmos w=1u l=0.13u

.control
set num_threads=1
op
let vnom = v(vddr)
let vh = vnom/2
set vnom = "$&vnom"
set vh = "$&vh"
setplot const
let mtop = 1
let mbot = 0
let mrst = 1
let nedge = 0
foreach d 0.4 0.6 0.5
  alterparam duty = $d
  reset
  tran 2p 24n 0 4p
  * second period: 11 .. 21 ns
  meas tran tin when v(refs)=$vh rise=2
  meas tran tsf when v(xrb.s)=$vh fall=2
  meas tran rtop find v(xrb.r) at=$&tsf
  let tnext = tin + 10n
  let tend = tnext + 1n
  meas tran tst when v(xrb.rst)=$vh rise=1 td=$&tnext
  meas tran rpeak find v(xrb.r) at=$&tst
  meas tran tsr when v(xrb.rst)=$vh fall=1 td=$&tnext
  meas tran rmin min v(xrb.r) from=$&tnext to=$&tend
  meas tran rstpk max v(xrb.rst) from=$&tnext to=$&tend
  let up = 1000*(rpeak - rtop)
  let lo = 1000*rmin
  let pk = 1000*rstpk - 500*$vnom
  let wid = 1e12*(tsr - tst)
  echo "duty $d: ramp over vt+ $&up mV, emptied to $&lo mV, one-shot $&wid ps, $&pk mV over vdd/2"
  * rising crossings of ck_upd in the second period: must be 1
  let upl = v(ck_upd) gt $vh
  let n = length(upl)
  let tt = time
  let cnt = 0
  let j = 1
  while j lt n
    if (upl[j] gt upl[j-1]) and (tt[j] gt tin) and (tt[j] le tin + 10n)
      let cnt = cnt + 1
    end
    let j = j + 1
  end
  set upv = "$&up"
  set lov = "$&lo"
  set pkv = "$&pk"
  set cntv = "$&cnt"
  setplot const
  if $upv lt 1000*mtop
    let mtop = $upv/1000
  end
  if $lov gt 1000*mbot
    let mbot = $lov/1000
  end
  if $pkv lt 1000*mrst
    let mrst = $pkv/1000
  end
  if $cntv ne 1
    let nedge = nedge + 1
  end
end
let upd_margin_top_mv = 1000*mtop
let upd_ramp_floor_mv = 1000*mbot
let upd_oneshot_margin_mv = 1000*mrst
let upd_bad_periods = nedge
echo "upd_margin_top_mv = $&upd_margin_top_mv"
echo "upd_ramp_floor_mv = $&upd_ramp_floor_mv"
echo "upd_oneshot_margin_mv = $&upd_oneshot_margin_mv"
echo "upd_bad_periods = $&upd_bad_periods"
setplot tran3

* timing at duty 50 %, second period
meas tran tin when v(refs)=$vh rise=2
meas tran ta0 when v(c0)=$vh rise=2
meas tran ta7 when v(c7)=$vh rise=2
meas tran tse when v(cs)=$vh rise=2
meas tran tup when v(ck_upd)=$vh rise=2
meas tran tupf when v(ck_upd)=$vh fall=2
meas tran tk0 when v(xf0.clkb)=$vh fall=2
let t_sa_ps = 1e12*(ta0 - tin)
let t_sec_ps = 1e12*(tse - tin)
let skew_sa_ps = 1e12*abs(ta7 - ta0)
let skew_sa_sec_ps = 1e12*(tse - ta0)
let t_upd_ns = 1e9*(tup - tin)
let upd_fall_ns = 1e9*(tupf - tin)
echo "t_sa_ps = $&t_sa_ps"
echo "t_sec_ps = $&t_sec_ps"
echo "skew_sa_ps = $&skew_sa_ps"
echo "skew_sa_sec_ps = $&skew_sa_sec_ps"
echo "t_upd_ns = $&t_upd_ns"
echo "upd_fall_ns = $&upd_fall_ns"
let v10 = 0.2*$vh
let v90 = 1.8*$vh
meas tran ra1 when v(c0)=$&v10 rise=2
meas tran ra2 when v(c0)=$&v90 rise=2
meas tran fa1 when v(c0)=$&v90 fall=2
meas tran fa2 when v(c0)=$&v10 fall=2
meas tran ru1 when v(ck_upd)=$&v10 rise=2
meas tran ru2 when v(ck_upd)=$&v90 rise=2
let tr_sa_ps = 1e12*(ra2 - ra1)
let tf_sa_ps = 1e12*(fa2 - fa1)
let tr_upd_ps = 1e12*(ru2 - ru1)
echo "tr_sa_ps = $&tr_sa_ps"
echo "tf_sa_ps = $&tf_sa_ps"
echo "tr_upd_ps = $&tr_upd_ps"
meas tran qb avg i(VDDR) from=11n to=21n
let i_vdd_ua = -1e6*qb
echo "i_vdd_ua = $&i_vdd_ua"

* vdd of the branch and the flops stepped +-50 mV about the corner's own
foreach side 0 1
  let x = 0.1*$side - 0.05
  alterparam dv = $&x
  reset
  tran 2p 24n 0 4p
  let vhh = v(vddr)[0]/2
  meas tran tin when v(refs)=$vh rise=2
  meas tran ta0 when v(c0)=$&vhh rise=2
  meas tran tk0 when v(xf0.clkb)=$&vhh fall=2
  meas tran tup when v(ck_upd)=$&vhh rise=2
  let a = ta0 - tin
  let b = tk0 - tin
  let c = tup - tin
  set dly_$side = "$&a"
  set dlf_$side = "$&b"
  set dlu_$side = "$&c"
end
let ddelay_dvdd_ps_per_mv = 1e12*($dly_1 - $dly_0)/100
let ddelay_flop_ps_per_mv = 1e12*($dlf_1 - $dlf_0)/100
let dupd_dvdd_ps_per_mv = 1e12*($dlu_1 - $dlu_0)/100
echo "ddelay_dvdd_ps_per_mv = $&ddelay_dvdd_ps_per_mv"
echo "ddelay_flop_ps_per_mv = $&ddelay_flop_ps_per_mv"
echo "dupd_dvdd_ps_per_mv = $&dupd_dvdd_ps_per_mv"
.endc
.end
