* blk_ref_buf: block bench of ref_buf (reference path)
*
* Run: cd /work/main && signoff sim signoff/pll.toml blk_ref_buf --corner typ
*
* Supply: the reference path's own branch, modelled as the 1.2 V rail through
* 1 ohm into 20 pF of local MIM decoupling (the assumption of R13; the
* decoupling is part of that branch, not of ref_buf). The 8 sa_flop loads
* have their own ideal source so that the printed current is ref_buf's.
* refin: 100 MHz, 20 ps edges, from a 1.2 V source that does not move with
* ref_buf's vdd. ck_sa feeds the 8 sa_flop clocks through a star: each arm
* ~100 um of M2 (Rw 20 ohm, Cw 15 fF at 0.15 fF/um). ck_sec feeds sec_delay's
* input: ~3 fF of gate (one TSPC-like input) plus ~100 um of wire (15 fF).
* ck_upd feeds the logic's clock input, ~20 fF.
* Prints (50 % points, second reference period so that the ramp and
* decoupling have settled):
*   t_sa_ps, t_sec_ps, t_upd_ns   refin -> ck_sa (at the flop pins), ck_sec,
*                                 ck_upd (rising)
*   skew_sa_ps        spread of ck_sa over the 8 flop pins
*   skew_sa_sec_ps    ck_sec - ck_sa
*   ddelay_dvdd_ps_per_mv  d(t_sa)/d(vdd) from vdd +-10 mV (refin fixed)
*   ddelay_flop_ps_per_mv  the same to the flops' internal clkb (their
*                          sampling edge), flop supply moved with ref_buf's
*   tr_*/tf_*_ps      10-90 % rise and fall times
*   upd_fall_ns, upd_high_ns      ck_upd fall after refin rises, high time
*   upd_margin_mv     how far the ramp passes the Schmitt trip before refin
*                     falls (the ramp's peak minus the level where s fell)
*   upd_edges         rising crossings of ck_upd in one period (must be 1)
*   i_vdd_ua          ref_buf's mean supply current
*
.param vref=1.2
Vrail vrail 0 {vdd}
Rbr vrail vddb 1
Cdec vddb 0 20p
Vddf vddf 0 {vdd}
Vss vss 0 0
Vref refin 0 pulse(0 {vref} 1n 20p 20p 4.98n 10n)
xrb vddb vss refin ck_sa ck_sec ck_upd ref_buf
* star arms to the 8 flops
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
* flop inputs: a static tap pair, 10 mV apart around 0.55 V
Vtp tp 0 0.555
Vtn tn 0 0.545
xf0 vddf vss c0 tp tn q0 qb0 sa_flop
xf1 vddf vss c1 tn tp q1 qb1 sa_flop
xf2 vddf vss c2 tp tn q2 qb2 sa_flop
xf3 vddf vss c3 tn tp q3 qb3 sa_flop
xf4 vddf vss c4 tp tn q4 qb4 sa_flop
xf5 vddf vss c5 tn tp q5 qb5 sa_flop
xf6 vddf vss c6 tp tn q6 qb6 sa_flop
xf7 vddf vss c7 tn tp q7 qb7 sa_flop
* ck_sec: wire + one TSPC-like input
Rws ck_sec cs 20
Cws cs 0 15f
Csec cs 0 3f
* ck_upd: logic clock input
Cupd ck_upd 0 20f
.control
set num_threads=1
let vh = 0
let vnom = 0
let vn = 0
let vhh = 0
let dly = vector(2)
let dlf = vector(2)
let k = 0
tran 2p 22n 0 4p
let vh = v(vddb)[length(v(vddb)) - 1]/2
meas tran tin when v(refin)=0.6 rise=2
meas tran ta0 when v(c0)=vh rise=2
meas tran ta1 when v(c1)=vh rise=2
meas tran ta7 when v(c7)=vh rise=2
meas tran tse when v(cs)=vh rise=2
meas tran tup when v(ck_upd)=vh rise=2
meas tran tupf when v(ck_upd)=vh fall=2
let t_sa_ps = 1e12*(ta0 - tin)
let t_sec_ps = 1e12*(tse - tin)
let t_upd_ns = 1e9*(tup - tin)
let upd_fall_ns = 1e9*(tupf - tin)
let upd_high_ns = 1e9*(tupf - tup)
let skew_sa_ps = 1e12*(maximum(vecd(ta0,ta1,ta7)) - minimum(vecd(ta0,ta1,ta7)))
let skew_sa_sec_ps = 1e12*(tse - ta0)
echo "t_sa_ps = $&t_sa_ps"
echo "t_sec_ps = $&t_sec_ps"
echo "skew_sa_ps = $&skew_sa_ps"
echo "skew_sa_sec_ps = $&skew_sa_sec_ps"
echo "t_upd_ns = $&t_upd_ns"
echo "upd_fall_ns = $&upd_fall_ns"
echo "upd_high_ns = $&upd_high_ns"
* edges: 10-90 % of the local supply, second period
let v10 = 0.2*vh
let v90 = 1.8*vh
meas tran ra1 when v(c0)=v10 rise=2
meas tran ra2 when v(c0)=v90 rise=2
meas tran fa1 when v(c0)=v90 fall=2
meas tran fa2 when v(c0)=v10 fall=2
meas tran rs1 when v(cs)=v10 rise=2
meas tran rs2 when v(cs)=v90 rise=2
meas tran fs1 when v(cs)=v90 fall=2
meas tran fs2 when v(cs)=v10 fall=2
meas tran ru1 when v(ck_upd)=v10 rise=2
meas tran ru2 when v(ck_upd)=v90 rise=2
meas tran fu1 when v(ck_upd)=v90 fall=2
meas tran fu2 when v(ck_upd)=v10 fall=2
let tr_sa_ps = 1e12*(ra2 - ra1)
let tf_sa_ps = 1e12*(fa2 - fa1)
let tr_sec_ps = 1e12*(rs2 - rs1)
let tf_sec_ps = 1e12*(fs2 - fs1)
let tr_upd_ps = 1e12*(ru2 - ru1)
let tf_upd_ps = 1e12*(fu2 - fu1)
echo "tr_sa_ps = $&tr_sa_ps"
echo "tf_sa_ps = $&tf_sa_ps"
echo "tr_sec_ps = $&tr_sec_ps"
echo "tf_sec_ps = $&tf_sec_ps"
echo "tr_upd_ps = $&tr_upd_ps"
echo "tf_upd_ps = $&tf_upd_ps"
* ramp margin: r when refin falls less r when the Schmitt output crossed
meas tran tsf when v(xrb.s)=vh fall=2
meas tran tinf when v(refin)=0.6 fall=2
meas tran rtrip find v(xrb.r) at=tsf
meas tran rpeak find v(xrb.r) at=tinf
let upd_margin_mv = 1000*(rpeak - rtrip)
echo "upd_margin_mv = $&upd_margin_mv"
* rising crossings of ck_upd in the second period (10 .. 20 ns): must be 1
let up = v(ck_upd) gt vh
let n = length(up)
let tt = time
let cnt = 0
let j = 1
while j lt n
  if (up[j] gt up[j-1]) and (tt[j] gt 10n) and (tt[j] le 20n)
    let cnt = cnt + 1
  end
  let j = j + 1
end
let upd_edges = cnt
echo "upd_edges = $&upd_edges"
meas tran qb avg i(Vrail) from=10n to=20n
let i_vdd_ua = -1e6*qb
echo "i_vdd_ua = $&i_vdd_ua"
* d(delay)/d(vdd): rail and flop supply +-10 mV, refin fixed
let vnom = v(vrail)[0]
let k = 0
foreach dv -10m 10m
  let vn = vnom + $dv
  alter Vrail dc = $&vn
  alter Vddf dc = $&vn
  tran 2p 22n 0 4p
  let vhh = v(vddb)[length(v(vddb)) - 1]/2
  meas tran tin when v(refin)=0.6 rise=2
  meas tran ta0 when v(c0)=vhh rise=2
  meas tran tk0 when v(xf0.clkb)=vhh fall=2
  let dly[k] = ta0 - tin
  let dlf[k] = tk0 - tin
  let k = k + 1
end
let ddelay_dvdd_ps_per_mv = 1e12*(dly[1] - dly[0])/20
let ddelay_flop_ps_per_mv = 1e12*(dlf[1] - dlf[0])/20
echo "ddelay_dvdd_ps_per_mv = $&ddelay_dvdd_ps_per_mv"
echo "ddelay_flop_ps_per_mv = $&ddelay_flop_ps_per_mv"
.endc
.end
