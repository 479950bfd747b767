* blk_sa_flop: block bench of sa_flop (phase-sampling flop)
*
* Run: signoff sim signoff/pll.toml blk_sa_flop --corner typ
*
* The flop sees its taps through 200 ohm (the emitter-follower output
* impedance), loads of 5 fF on q and qb (a few fF of wire and a converter
* bridge), and a clock with 20 ps edges. Clock edge at 1 ns (50 % at 1.01 ns).
* Prints (times from the clock's 50 % crossing):
*   os_mv, hyst_mv     balance point of the inputs with q previously 0 and 1
*                      (their mean is the systematic offset, their difference
*                      the state memory); offset_sigma_est_mv: estimate from
*                      sensitivities and the kit's mismatch terms (24 mismatch
*                      samples by hand: doc/sa_flop.md)
*   clkq_10mv_ps, clkq_1mv_ps   clk -> q at 50 %, inputs 10 mV and 1 mV
*   tres_*_ps          resolution time (clk -> q) at 10 uV .. 10 mV above the
*                      balance point; tau_ps: least-squares slope of tres over
*                      ln(input), 10 uV .. 10 mV; tau_meta_ps the slope of the
*                      last two decades (10 uV .. 1 mV), where the latch sits
*                      metastable; the MTBF uses the larger of the two
*   mtbf_*             metastability MTBF, 100 MHz reference, 1 GHz ring with
*                      300 mV pp a side (1.885 mV/ps differential slope), read
*                      1 ns and 4 ns after the clock; uniform phase (16
*                      crossings a ring period over 8 flops) and at lock (one
*                      flop's crossing held at the sampling instant with 3 ps
*                      rms of timing jitter)
*   ok_*               decision for +-2 mV at common mode 0.45 and 0.65 V,
*                      from the opposite previous state (1 = right)
*   e_dec_fj           energy from vdd over one reference period (one decision)
*   kick_mv, kick_diff_mv   peak tap disturbance at the 200 ohm taps
*   ts_*_ps            effective sampling instant for a 1 GHz sine crossing
*                      (inp rising / falling, 250 / 400 mV pp, 0.8 / 2.2 GHz,
*                      common mode 0.45 / 0.65 V); aperture_ps is the spread
*                      over what differs between flops and edges at one
*                      frequency (direction, swing); f_shift_ps and
*                      cm_shift_ps are common to all eight flops
*
.param cm=0.55 dv=1m qi=0 amp=0 fin=1g ph=0
.param rs=200
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 1n 20p 20p 4.98n 10n)
* taps: DC level + differential sine (phase ph in degrees), 200 ohm each
Vp sp 0 sin({cm+dv/2} {amp} {fin} 0 0 {ph})
Vn sn 0 sin({cm-dv/2} {amp} {fin} 0 0 {ph+180})
Rsp sp inp {rs}
Rsn sn inn {rs}
xdut vdd vss clk inp inn q qb sa_flop
Cq q 0 5f
Cqb qb 0 5f
.ic v(q)={qi} v(qb)={vdd-qi}
.option reltol=1e-5 vntol=1e-9 chgtol=1e-19
.control
set num_threads=1
* vectors made before the first analysis live in the constant plot and
* outlive later analyses; every value carried across a run is declared here
let tclk = 1.01n
let os = vector(2)
let k = 0
let lo = 0
let hi = 0
let mid = 0
let vb = 0
let dd = 0
let din = vector(4)
let tr = vector(4)
let tau = 0
let taum = 0
let t0 = 0
let ts = vector(8)
let c = 0
let a = 0
let f = 0
let phd = 0
let vqs = 0
compose cmv values 0.55 0.55 0.55 0.55 0.55 0.55 0.45 0.65
compose av values 0.15 0.15 0.125 0.2 0.15 0.15 0.15 0.15
compose fv values 1e9 1e9 1e9 1e9 0.8e9 2.2e9 1e9 1e9
compose dirv values 0 1 0 0 0 0 0 0
* balance point: bisection on dv, previous state q = 0 then 1
let k = 0
foreach qprev 0 1.2
  alterparam qi = $qprev
  let lo = -20m
  let hi = 20m
  repeat 16
    let mid = (lo + hi)/2
    alterparam dv = $&mid
    reset
    tran 1p 3.2n 0 2p
    meas tran vq find v(q) at=3.1n
    if vq gt 0.6
      let hi = mid
    else
      let lo = mid
    end
  end
  let os[k] = (lo + hi)/2
  let k = k + 1
end
let os_mv = 1000*(os[0] + os[1])/2
let hyst_mv = 1000*(os[1] - os[0])
echo "os_mv = $&os_mv"
echo "hyst_mv = $&hyst_mv"
let vb = os[0]
* Offset estimate: sensitivity of the balance point to a 10 mV gate shift on
* one device of each pair (inputs 1, latch NMOS 1.17, latch PMOS 0.23, Mc
* 0.21; the rest < 0.01) times the kit's mismatch per pair: Pelgrom
* (lv NMOS 3.9, lv PMOS 2.2 mV*um) and the fixed dL = 2 nm (as a current
* error times I/gm: ~80 mV for the pair in moderate inversion, ~300 mV for
* the latch and Mc when the latch engages)
let s_in = sqrt(2)*2.2/sqrt(10*0.2)
let s_in_l = sqrt(2)*(2/200)*80
let s_ln = 1.17*sqrt(2)*3.9/sqrt(6*0.3)
let s_ln_l = 1.17*sqrt(2)*(2/300)*300
let s_lp = 0.23*sqrt(2)*2.2/sqrt(4*0.13)
let s_lp_l = 0.23*sqrt(2)*(2/130)*300
let s_mc = 0.21*sqrt(2)*2.2/sqrt(4*0.13)
let s_mc_l = 0.21*sqrt(2)*(2/130)*300
let offset_sigma_est_mv = sqrt(s_in^2 + s_in_l^2 + s_ln^2 + s_ln_l^2 + s_lp^2 + s_lp_l^2 + s_mc^2 + s_mc_l^2)
echo "offset_sigma_est_mv = $&offset_sigma_est_mv"
* resolution time vs input, previous state q = 0
alterparam qi = 0
let din[0] = 10u
let din[1] = 100u
let din[2] = 1m
let din[3] = 10m
let k = 0
repeat 4
  let dd = vb + din[k]
  alterparam dv = $&dd
  reset
  tran 0.5p 4n 0 1p
  meas tran tq when v(q)=0.6 rise=1
  let tr[k] = tq - tclk
  let k = k + 1
end
let tres_10uv_ps = 1e12*tr[0]
let tres_100uv_ps = 1e12*tr[1]
let tres_1mv_ps = 1e12*tr[2]
let tres_10mv_ps = 1e12*tr[3]
echo "tres_10uv_ps = $&tres_10uv_ps"
echo "tres_100uv_ps = $&tres_100uv_ps"
echo "tres_1mv_ps = $&tres_1mv_ps"
echo "tres_10mv_ps = $&tres_10mv_ps"
* least squares t = t0 - tau*ln(v)
let x = ln(din)
let xm = mean(x)
let ym = mean(tr)
let sxy = mean((x - xm)*(tr - ym))
let sxx = mean((x - xm)*(x - xm))
let tau = -sxy/sxx
let t0 = ym + tau*xm
let tau_ps = 1e12*tau
echo "tau_ps = $&tau_ps"
let tau_meta_ps = 1e12*(tr[0] - tr[2])/ln(100)
echo "tau_meta_ps = $&tau_meta_ps"
* window of input that resolves later than ta: v_w = 10 uV*exp((tres(10 uV)
* - ta)/tau), with the larger (more pessimistic) of the two taus
let taum = tau
if (tr[0] - tr[2])/ln(100) gt tau
  let taum = (tr[0] - tr[2])/ln(100)
end
let slope = 1.885e9
let vw1 = 10u*exp((tr[0] - 1n)/taum)
let vw4 = 10u*exp((tr[0] - 4n)/taum)
let tw1 = 2*vw1/slope
let tw4 = 2*vw4/slope
* uniform phase: 16 crossings per 1 ns ring period; 1e8 edges/s
let p1u = 16*tw1/1n
let p4u = 16*tw4/1n
* at lock: one crossing at the sampling instant, 3 ps rms jitter
let p1l = tw1/(sqrt(2*pi)*3p)
let p4l = tw4/(sqrt(2*pi)*3p)
let log10_mtbf_1ns_uniform_s = -log10(1e8*p1u)
let log10_mtbf_1ns_lock_s = -log10(1e8*p1l)
let log10_mtbf_4ns_lock_s = -log10(1e8*p4l)
echo "log10_mtbf_1ns_uniform_s = $&log10_mtbf_1ns_uniform_s"
echo "log10_mtbf_1ns_lock_s = $&log10_mtbf_1ns_lock_s"
echo "log10_mtbf_4ns_lock_s = $&log10_mtbf_4ns_lock_s"
* clk -> q at 1 mV and 10 mV (absolute input, previous state opposite)
alterparam dv = 1m
reset
tran 0.5p 2.5n 0 1p
meas tran tq1 when v(q)=0.6 rise=1
let clkq_1mv_ps = 1e12*(tq1 - tclk)
echo "clkq_1mv_ps = $&clkq_1mv_ps"
alterparam dv = 10m
reset
tran 0.5p 2.5n 0 1p
meas tran tq10 when v(q)=0.6 rise=1
let clkq_10mv_ps = 1e12*(tq10 - tclk)
echo "clkq_10mv_ps = $&clkq_10mv_ps"
* +-2 mV at tap common modes 0.45 and 0.65 V
foreach c 0.45 0.65
  alterparam cm = $c
  alterparam dv = 2m
  alterparam qi = 0
  reset
  tran 1p 3.2n 0 2p
  meas tran vqp find v(q) at=3.1n
  let vqs = vqp
  alterparam dv = -2m
  alterparam qi = 1.2
  reset
  tran 1p 3.2n 0 2p
  meas tran vqn find v(q) at=3.1n
  let okc = (vqs gt 0.9)*(vqn lt 0.3)
  echo "ok_cm$c = $&okc"
end
* energy per decision and kickback: one full reference period
alterparam cm = 0.55
alterparam dv = 1m
alterparam qi = 0
reset
tran 1p 11n 0 2p
let pw = -v(vdd)*i(Vdd)
meas tran ev integ pw from=0.5n to=10.5n
let e_dec_fj = 1e15*ev
echo "e_dec_fj = $&e_dec_fj"
let kp = abs(v(inp) - v(sp))
let kd = abs(v(inp) - v(inn) - 1m)
meas tran kpm max kp from=0.5n to=10.5n
meas tran kdm max kd from=0.5n to=10.5n
let kick_mv = 1000*kpm
let kick_diff_mv = 1000*kdm
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
* effective sampling instant (bisection on the crossing time)
* sine crossing upwards (inp - inn) at tc: phase = -360*f*tc; for inp falling
* add 180 degrees. The decision flips where tc passes the sampling instant.
let k = 0
* case:        0      1     2      3     4     5     6     7
*            rise   fall  250mV  400mV 0.8G  2.2G  cm.45 cm.65
alterparam dv = 0
repeat 8
  let c = cmv[k]
  let a = av[k]
  let f = fv[k]
  alterparam cm = $&c
  alterparam amp = $&a
  alterparam fin = $&f
  if dirv[k] > 0
    alterparam qi = 0
  else
    alterparam qi = 1.2
  end
  let lo = tclk - 60p
  let hi = tclk + 260p
  repeat 14
    let mid = (lo + hi)/2
    let phd = -360*f*mid + 180*dirv[k]
    alterparam ph = $&phd
    reset
    tran 1p 3.2n 0 2p
    meas tran vq find v(q) at=3.1n
    * rising: crossing before the sampling instant -> q = 1
    let one = vq gt 0.6
    if dirv[k] > 0
      let one = vq lt 0.6
    end
    if one
      let lo = mid
    else
      let hi = mid
    end
  end
  let ts[k] = 1e12*((lo + hi)/2 - tclk)
  let k = k + 1
end
let ts_rise_ps = ts[0]
let ts_fall_ps = ts[1]
let ts_250mv_ps = ts[2]
let ts_400mv_ps = ts[3]
let ts_0g8_ps = ts[4]
let ts_2g2_ps = ts[5]
let ts_cm045_ps = ts[6]
let ts_cm065_ps = ts[7]
echo "ts_rise_ps = $&ts_rise_ps"
echo "ts_fall_ps = $&ts_fall_ps"
echo "ts_250mv_ps = $&ts_250mv_ps"
echo "ts_400mv_ps = $&ts_400mv_ps"
echo "ts_0g8_ps = $&ts_0g8_ps"
echo "ts_2g2_ps = $&ts_2g2_ps"
echo "ts_cm045_ps = $&ts_cm045_ps"
echo "ts_cm065_ps = $&ts_cm065_ps"
let sel = ts[0,3]
let aperture_ps = maximum(sel) - minimum(sel)
let f_shift_ps = ts[5] - ts[4]
let cm_shift_ps = ts[7] - ts[6]
echo "aperture_ps = $&aperture_ps"
echo "f_shift_ps = $&f_shift_ps"
echo "cm_shift_ps = $&cm_shift_ps"
.endc
.end
