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
*   the p register's MTBF (R12, R21, R33, R44, R61), on the real path: a
*                      second flop (xm) on arm 0 of ref_buf's ck_sa star
*                      (reference through the kit resistor, seven more flops
*                      on the star, sec_delay on ck_sec), its inputs from two
*                      emitter-follower taps as the ring draws them, their
*                      bases at the ring's own level at the crossing
*     ring_f_ghz, tap_slope_mv_per_ps, tap_cm_v   the ring itself (band 4,
*                      code 2048, ideal DAC sinks): frequency, slope of
*                      ph0 - ph8 at its rising crossing, tap level there
*     slope_0g8_mv_per_ps   that slope scaled to 0.8 GHz (N = 8, the
*                      slowest lock: the least slope, the most late inputs)
*     m_tres_*_ps, m_tau_ps   reference edge to q at 10 uV .. 10 mV above
*                      xm's balance point (inputs at the flop pins), and tau
*     m_t_ck_sa_ps     reference edge to xm's clock pin
*     m_vlate_log10_v  the input that resolves exactly 2.6 ns after the
*                      reference edge (the logic's input delay at slow)
*     log10_mtbf_p_s   MTBF = 1 / (f_ref P(late)), P(late) = 2 vlate rho(0):
*                      the lock point holds one flop's crossing at the
*                      sampling instant, spread uniform over half an LSB
*                      (31.25 ps of the 62.5 ps LSB), at slope_0g8 (no
*                      jitter: it only lowers the density at zero);
*                      log10_mtbf_p_jit_s the
*                      same with only 3 ps rms of jitter (Gaussian), which
*                      is denser at zero; mtbf_p_years the lesser of the two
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

* the real path (idle unless refon = 1 and ibr > 0)
.param refon=0 ibr=0 irng=0 vx=1.3 dm=0
Vcc vcc 0 {vcc}
Vrf refs 0 pulse(0 {vdd*refon} 1n 40p 40p 4.96n 10n)
xrref refs refin 0 rppd w=2u l=0.7u
xrb vdd 0 refin ck_sa ck_sec ck_upd ref_buf
* star arms (~100 um of M2 each, until drawn); xm on arm 0
Rm0 ck_sa m0 20
Rm1 ck_sa m1 20
Rm2 ck_sa m2 20
Rm3 ck_sa m3 20
Rm4 ck_sa m4 20
Rm5 ck_sa m5 20
Rm6 ck_sa m6 20
Rm7 ck_sa m7 20
Cm0 m0 0 15f
Cm1 m1 0 15f
Cm2 m2 0 15f
Cm3 m3 0 15f
Cm4 m4 0 15f
Cm5 m5 0 15f
Cm6 m6 0 15f
Cm7 m7 0 15f
Vtp tp 0 0.555
Vtn tn 0 0.545
xl1 vdd 0 m1 tn tp l1 lb1 sa_flop
xl2 vdd 0 m2 tp tn l2 lb2 sa_flop
xl3 vdd 0 m3 tn tp l3 lb3 sa_flop
xl4 vdd 0 m4 tp tn l4 lb4 sa_flop
xl5 vdd 0 m5 tn tp l5 lb5 sa_flop
xl6 vdd 0 m6 tp tn l6 lb6 sa_flop
xl7 vdd 0 m7 tn tp l7 lb7 sa_flop
Rws ck_sec cs 20
Cws cs 0 15f
xsec vdd 0 cs s1 s2 s3 sec_delay
Cs1 s1 0 30f
Cs2 s2 0 30f
Cs3 s3 0 30f
Cwu ck_upd 0 15f
XLp lck ck_upd vdd vdd sg13_lv_pmos w=2u l=0.13u
XLn lck ck_upd 0 0 sg13_lv_nmos w=1u l=0.13u
* xm's taps: the ring's emitter followers, one 0.7-unit tail each, bases
* at the stage's level through its ~500 ohm load
Ibt vcc vbt 100u
XMbt vbt vbt 0 0 sg13_lv_nmos w=10u l=1u
Vbp bps 0 {vx+dm/2}
Vbn bns 0 {vx-dm/2}
Rbp bps bp 500
Rbn bns bn 500
Cbp bp 0 50f
Cbn bn 0 50f
XQmp vcc bp mp 0 npn13G2 Nx=1 selft=0 dtemp=1.0
XQmn vcc bn mn 0 npn13G2 Nx=1 selft=0 dtemp=1.0
XMmp mp vbt 0 0 sg13_lv_nmos w=7u l=1u
XMmn mn vbt 0 0 sg13_lv_nmos w=7u l=1u
* tap wire (5 fF) and ~50 um of route to the flop
Cmp mp 0 10f
Cmn mn 0 10f
xm vdd 0 m0 mp mn qm qbm sa_flop
Cqm qm 0 5f
Cqbm qbm 0 5f
.ic v(qm)={qi} v(qbm)={vdd-qi}
* the ring for its tap slope: ideal DAC sinks, band 4, 10 fF on every tap
Ibr vcc vbr {ibr}
XMbr vbr vbr 0 0 sg13_lv_nmos w=10u l=1u
Iri rfi 0 {irng}
Irp rfp 0 {ibr*0.064}
Vrb0 rb0 0 {vdd}
Vrb1 rb1 0 {vdd}
Vrb2 rb2 0 0
xring vcc 0 vbr rfi rfp rb0 rb1 rb2
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
+ rcp rcn rlp rln ring_core
Cr0 r0 0 10f
Cr1 r1 0 10f
Cr2 r2 0 10f
Cr3 r3 0 10f
Cr4 r4 0 10f
Cr5 r5 0 10f
Cr6 r6 0 10f
Cr7 r7 0 10f
Cr8 r8 0 10f
Cr9 r9 0 10f
Cr10 r10 0 10f
Cr11 r11 0 10f
Cr12 r12 0 10f
Cr13 r13 0 10f
Cr14 r14 0 10f
Cr15 r15 0 10f
Crcp rcp 0 10f
Crcn rcn 0 10f
Crlp rlp 0 10f
Crln rln 0 10f
.ic v(xring.o0p)={vcc} v(xring.o0n)={vcc-0.3} v(xring.o1p)={vcc} v(xring.o1n)={vcc-0.3}
.ic v(xring.o2p)={vcc} v(xring.o2n)={vcc-0.3} v(xring.o3p)={vcc} v(xring.o3n)={vcc-0.3}
.ic v(xring.o4p)={vcc-0.3} v(xring.o4n)={vcc} v(xring.o5p)={vcc-0.3} v(xring.o5n)={vcc}
.ic v(xring.o6p)={vcc-0.3} v(xring.o6n)={vcc} v(xring.o7p)={vcc-0.3} v(xring.o7n)={vcc}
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
let vhc = 0.6
let fr = 0
let vxr = 0
let slr = 0
let sl8 = 0
let mb = 0
let vd0 = 0
let tref = 0
let mdin = vector(4)
let mtr = vector(4)
let mtau = 0
let mtaum = 0
let vlate = 0
compose cmv values 0.55 0.55 0.55 0.55 0.55 0.55 0.45 0.65
compose av values 0.15 0.15 0.125 0.2 0.15 0.15 0.15 0.15
compose fv values 1e9 1e9 1e9 1e9 0.8e9 2.2e9 1e9 1e9
compose dirv values 0 1 0 0 0 0 0 0
* the p register's MTBF on the real path
* the ring: slope of ph0 - ph8 at its crossing, the bases' level there
alterparam ibr = 100u
alterparam irng = 204.8u
reset
tran 5p 7n 0 5p
let dr = v(r0) - v(r8)
meas tran tc1 when dr=0 rise=3
meas tran tc2 when dr=0 rise=4
let ta = tc2 - 2p
let tb = tc2 + 2p
meas tran da find dr at=$&ta
meas tran db find dr at=$&tb
let sl = (db - da)/4p
meas tran vxm find v(xring.o0p) at=$&tc2
meas tran vtc find v(r0) at=$&tc2
let vhc = v(vdd)[0]/2
set vh = "$&vhc"
let fr = 1/(tc2 - tc1)
let vxr = vxm
let slr = abs(sl)
let ring_f_ghz = fr/1e9
let tap_slope_mv_per_ps = slr*1e-9
let tap_cm_v = vtc
let sl8 = slr*0.8e9/fr
let slope_0g8_mv_per_ps = sl8*1e-9
echo "ring_f_ghz = $&ring_f_ghz"
echo "tap_slope_mv_per_ps = $&tap_slope_mv_per_ps"
echo "tap_cm_v = $&tap_cm_v"
echo "slope_0g8_mv_per_ps = $&slope_0g8_mv_per_ps"
alterparam ibr = 0
alterparam irng = 0
alterparam refon = 1
alterparam vx = $&vxr
alterparam qi = 0
* xm's balance point: bisection on the bases' difference
let lo = -2m
let hi = 2m
repeat 12
  let mid = (lo + hi)/2
  alterparam dm = $&mid
  reset
  tran 2p 3.5n 0 2p
  meas tran vq find v(qm) at=3.4n
  if vq gt $vh
    let hi = mid
  else
    let lo = mid
  end
end
let mb = (lo + hi)/2
alterparam dm = $&mb
reset
tran 2p 1.2n 0 2p
let dmv = v(mp) - v(mn)
meas tran vdb find dmv at=0.95n
meas tran tr50 when v(refs)=$vh rise=1
meas tran tck when v(m0)=$vh rise=1
let vd0 = vdb
let tref = tr50
let m_t_ck_sa_ps = 1e12*(tck - tr50)
echo "m_t_ck_sa_ps = $&m_t_ck_sa_ps"
meas tran vcm find v(mp) at=0.95n
let m_tap_cm_v = vcm
echo "m_tap_cm_v = $&m_tap_cm_v"
let din[0] = 10u
let din[1] = 100u
let din[2] = 1m
let din[3] = 10m
let k = 0
repeat 4
  let dd = mb + din[k]
  alterparam dm = $&dd
  reset
  tran 0.5p 3.5n 0 1p
  let dmv = v(mp) - v(mn)
  meas tran vdk find dmv at=0.95n
  meas tran tq when v(qm)=$vh rise=1
  let mdin[k] = vdk - vd0
  let mtr[k] = tq - tref
  let k = k + 1
end
let m_tres_10uv_ps = 1e12*mtr[0]
let m_tres_100uv_ps = 1e12*mtr[1]
let m_tres_1mv_ps = 1e12*mtr[2]
let m_tres_10mv_ps = 1e12*mtr[3]
let m_din_10uv_uv = 1e6*mdin[0]
echo "m_tres_10uv_ps = $&m_tres_10uv_ps"
echo "m_tres_100uv_ps = $&m_tres_100uv_ps"
echo "m_tres_1mv_ps = $&m_tres_1mv_ps"
echo "m_tres_10mv_ps = $&m_tres_10mv_ps"
echo "m_din_10uv_uv = $&m_din_10uv_uv"
* tau over the pins' own inputs, the larger of the whole fit and the last two decades
let x = ln(mdin)
let xm = mean(x)
let ym = mean(mtr)
let sxy = mean((x - xm)*(mtr - ym))
let sxx = mean((x - xm)*(x - xm))
let mtau = -sxy/sxx
let m_tau_ps = 1e12*mtau
let m_tau_meta_ps = 1e12*(mtr[0] - mtr[2])/ln(mdin[2]/mdin[0])
echo "m_tau_ps = $&m_tau_ps"
echo "m_tau_meta_ps = $&m_tau_meta_ps"
let mtaum = mtau
if m_tau_meta_ps gt m_tau_ps
  let mtaum = m_tau_meta_ps*1e-12
end
* the input that decides 2.6 ns after the reference edge, from the 10 uV point
let vlate = mdin[0]*exp((mtr[0] - 2.6n)/mtaum)
let m_vlate_log10_v = log10(vlate)
echo "m_vlate_log10_v = $&m_vlate_log10_v"
* the lock point: P(late) = 2 vlate rho(0), rho the density of the input at zero
let rho_u = 1/(sl8*31.25p)
let rho_j = 1/(sqrt(2*pi)*3p*sl8)
let log10_mtbf_p_s = -log10(1e8*2*vlate*rho_u)
let log10_mtbf_p_jit_s = -log10(1e8*2*vlate*rho_j)
let mtbf_p_years = 10^log10_mtbf_p_jit_s/(365.25*86400)
if log10_mtbf_p_s lt log10_mtbf_p_jit_s
  let mtbf_p_years = 10^log10_mtbf_p_s/(365.25*86400)
end
echo "log10_mtbf_p_s = $&log10_mtbf_p_s"
echo "log10_mtbf_p_jit_s = $&log10_mtbf_p_jit_s"
echo "mtbf_p_years = $&mtbf_p_years"
alterparam refon = 0
alterparam dm = 0
alterparam qi = 0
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
