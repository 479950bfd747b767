* blk_ring_core: block bench of ring_core (signoff sim signoff/pll.toml blk_ring_core)
*
* Ideal DAC sinks on ifine/pfine, vbn from a diode-connected unit tail fed by
* an ideal 100 uA (off the measured vcc), band bits from DC sources, 10 fF on
* every tap (SA flop, divider or latch input plus route, estimated).
* The ring starts from a frozen edge (.ic: stages 0-3 high, 4-7 low), which
* is the fundamental mode; each run measures after 3 periods.
*
* Prints (band b is the logic's index, 0 = slowest; band pins = 7 - b):
*   vpfine_*, vifine_*   pin voltages at code 0 and full scale (DC)
*   f_b<b>_c<code>       GHz, codes 0 1024 2048 3072 4095, P at mid (6.4 uA)
*   span_b<b>_pct        f(4095)/f(0) - 1
*   kmax_kmin_b<b>       largest over smallest K of the four 1024-code steps
*   f_low_ghz f_high_ghz band 0 code 0, band 7 code 4095
*   step_max_pct         largest band step at mid code
*   overlap_min_pct      least overlap of adjacent bands, % of a band's span
*   band_1g code_1g f_1g the band and I code for 1.000 GHz (P = 6.4 uA)
*   k_1g_khz             K there, from codes +-256 (kHz per I code)
*   kmax_kmin_1g_band    over the eight 512-code steps of that band
*   klocal_max_pct       largest change of K from one 512-code step to the next
*   k_vdd_pct_per_v      f at vcc 1.45 and 1.55 V, after 20 periods
*   dfp_dfi              f shift for 127 P units over that for 127 I units
*   swing, tap CM and pp (ph0, ckp, lp), i_vcc_ma (vcc only: the bench's
*                        100 uA reference runs from its own source)
*   phase_k, phase_err_max_pct_*  tap crossings after 36 periods, 1/16 period
*   ic_* = V             steady-state snapshot when ph0 crosses ph8 upwards
* Runs about 5 minutes single-threaded.

Vcc vcc 0 {vcc}
Vbr vccr 0 {vcc}
Ibr vccr vbn 100u
XMbr vbn vbn 0 0 sg13_lv_nmos w=10u l=1u
Ii ifine 0 dc 204.8u
Ip pfine 0 dc 6.4u
Vb0 band0 0 dc 0
Vb1 band1 0 dc 0
Vb2 band2 0 dc 0
Xr vcc 0 vbn ifine pfine band0 band1 band2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ckp ckn lp ln ring_core
Cl0 ph0 0 10f
Cl1 ph1 0 10f
Cl2 ph2 0 10f
Cl3 ph3 0 10f
Cl4 ph4 0 10f
Cl5 ph5 0 10f
Cl6 ph6 0 10f
Cl7 ph7 0 10f
Cl8 ph8 0 10f
Cl9 ph9 0 10f
Cl10 ph10 0 10f
Cl11 ph11 0 10f
Cl12 ph12 0 10f
Cl13 ph13 0 10f
Cl14 ph14 0 10f
Cl15 ph15 0 10f
Clckp ckp 0 10f
Clckn ckn 0 10f
Cllp lp 0 10f
Clln ln 0 10f
.ic v(xr.o0p)={vcc} v(xr.o0n)={vcc-0.3} v(xr.o1p)={vcc} v(xr.o1n)={vcc-0.3}
.ic v(xr.o2p)={vcc} v(xr.o2n)={vcc-0.3} v(xr.o3p)={vcc} v(xr.o3n)={vcc-0.3}
.ic v(xr.o4p)={vcc-0.3} v(xr.o4n)={vcc} v(xr.o5p)={vcc-0.3} v(xr.o5n)={vcc}
.ic v(xr.o6p)={vcc-0.3} v(xr.o6n)={vcc} v(xr.o7p)={vcc-0.3} v(xr.o7n)={vcc}

.control
set num_threads=1
set wr_singlescale
option noinit
* persistent vectors live in the const plot (a tran makes a new plot)
setplot const
let b = 0
let j = 0
let fl = vector(9)
let kw = vector(8)
let klmax = 0
let kwmax = 0
let kwmin = 0
let kwr = 0
let r = 0
let fv1 = 0
let fv2 = 0
let kvdd = 0
let nb = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let v0 = 0
let v1 = 0
let v2 = 0
let ci = 0
let cc = 0
let f = 0
let lo = 0
let hi = 0
let span = 0
let k0 = 0
let k1 = 0
let k2 = 0
let k3 = 0
let kmx = 0
let kmn = 0
let kr = 0
let fmin = 0
let fmax = 0
let stmax = 0
let ovmin = 0
let st = 0
let ov = 0
let best = 0
let bsel = 0
let d = 0
let ca = 0
let fa = 0
let cb = 0
let fbb = 0
let code = 0
let it = 0
let fc = 0
let kl = 0
let cm = 0
let cp = 0
let fm = 0
let fp = 0
let k1g = 0
let fp0 = 0
let fp127 = 0
let fim = 0
let fip = 0
let dfp = 0
let dfi = 0
let dfr = 0
let f1g = 0
let per = 0
let t4 = 0
let swing = 0
let tcm = 0
let tpp = 0
let ccm = 0
let cpp = 0
let lpp = 0
let ivm = 0
let emax = 0
let k = 0
let kk = 0
let tdl = 0
let ph = 0
let e = 0
let epct = 0
let estep = 0

* DC: pin voltages at codes 0 and full scale
alter ii dc = 0
alter ip dc = 0
op
let vpin_lo = v(pfine)
let vifine_0 = v(ifine)
echo "vpfine_code0 = $&vpin_lo"
echo "vifine_code0 = $&vifine_0"
alter ii dc = 409.5u
alter ip dc = 12.7u
op
let vpin_hi = v(pfine)
let vifine_fs = v(ifine)
echo "vpfine_fullscale = $&vpin_hi"
echo "vifine_fullscale = $&vifine_fs"
alter ip dc = 6.4u

* bands x codes
setplot const
let fb = vector(40)
let codes = vector(5)
let codes[0] = 0
let codes[1] = 1024
let codes[2] = 2048
let codes[3] = 3072
let codes[4] = 4095
let b = 0
while b < 8
  let nb = 7 - b
  let bit2 = floor(nb/4)
  let bit1 = floor((nb - 4*bit2)/2)
  let bit0 = nb - 4*bit2 - 2*bit1
  let v0 = 1.2*bit0
  let v1 = 1.2*bit1
  let v2 = 1.2*bit2
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  let j = 0
  while j < 5
    let ci = codes[j]*100n
    alter ii dc = $&ci
    tran 20p 9n 0 20p
    meas tran t1 when v(ph0)=v(ph8) rise=3
    meas tran t2 when v(ph0)=v(ph8) rise=5
    let f = 2/(t2-t1)/1e9
    let fb[8*j + b] = f
    let cc = codes[j]
    echo "f_b{$&b}_c{$&cc} = $&f"
    let j = j + 1
  end
  let lo = fb[b]
  let hi = fb[32+b]
  let span = 100*(hi/lo - 1)
  echo "span_b{$&b}_pct = $&span"
  let k0 = fb[8+b] - fb[b]
  let k1 = fb[16+b] - fb[8+b]
  let k2 = fb[24+b] - fb[16+b]
  let k3 = fb[32+b] - fb[24+b]
  let kmx = max(max(k0,k1),max(k2,k3))
  let kmn = min(min(k0,k1),min(k2,k3))
  let kr = kmx/kmn
  echo "kmax_kmin_b$&b = $&kr"
  let b = b + 1
end
let fmin = fb[0]
let fmax = fb[39]
echo "f_low_ghz = $&fmin"
echo "f_high_ghz = $&fmax"
* band steps at mid code, overlaps (f_max of band b over f_min of band b+1)
let stmax = 0
let ovmin = 1000
let b = 0
while b < 7
  let st = 100*(fb[16+b+1]/fb[16+b] - 1)
  if st > stmax
    let stmax = st
  end
  let ov = 100*(fb[32+b] - fb[b+1])/(fb[32+b+1] - fb[b+1])
  if ov < ovmin
    let ovmin = ov
  end
  let b = b + 1
end
echo "step_max_pct = $&stmax"
echo "overlap_min_pct = $&ovmin"

* the 1.000 GHz point: band whose mid code is nearest, then secant
let best = 100
let bsel = 0
let b = 0
while b < 8
  let d = abs(fb[16+b] - 1)
  if d < best
    let best = d
    let bsel = b
  end
  let b = b + 1
end
let nb = 7 - bsel
let bit2 = floor(nb/4)
let bit1 = floor((nb - 4*bit2)/2)
let bit0 = nb - 4*bit2 - 2*bit1
let v0 = 1.2*bit0
let v1 = 1.2*bit1
let v2 = 1.2*bit2
alter vb0 dc = $&v0
alter vb1 dc = $&v1
alter vb2 dc = $&v2
* linear interpolation on the 5-code table
let ca = 0
let fa = fb[bsel]
let cb = 4095
let fbb = fb[32+bsel]
let j = 0
while j < 4
  if fb[8*j+bsel] <= 1
    if fb[8*(j+1)+bsel] >= 1
      let ca = codes[j]
      let fa = fb[8*j+bsel]
      let cb = codes[j+1]
      let fbb = fb[8*(j+1)+bsel]
    end
  end
  let j = j + 1
end
let code = ca + (1 - fa)*(cb - ca)/(fbb - fa)
let it = 0
while it < 2
  let code = floor(code + 0.5)
  let ci = code*100n
  alter ii dc = $&ci
  tran 5p 12n 0 5p
  meas tran t1 when v(ph0)=v(ph8) rise=4
  meas tran t2 when v(ph0)=v(ph8) rise=9
  let fc = 5/(t2-t1)/1e9
  let kl = (fbb - fa)/(cb - ca)
  let code = code + (1 - fc)/kl
  let it = it + 1
end
let code = floor(code + 0.5)
echo "band_1g = $&bsel"
echo "band_pins_1g = $&nb"

* K at the point: codes +-256, precise runs
let cm = code - 256
let ci = cm*100n
alter ii dc = $&ci
tran 5p 12n 0 5p
meas tran t1 when v(ph0)=v(ph8) rise=4
meas tran t2 when v(ph0)=v(ph8) rise=9
let fm = 5/(t2-t1)
let cp = code + 256
let ci = cp*100n
alter ii dc = $&ci
tran 5p 12n 0 5p
meas tran t1 when v(ph0)=v(ph8) rise=4
meas tran t2 when v(ph0)=v(ph8) rise=9
let fp = 5/(t2-t1)
let k1g = (fp - fm)/512/1e3
echo "k_1g_khz = $&k1g"


* local K in this band: codes every 512
alter ip dc = 6.4u
let j = 0
while j < 9
  let cc = 512*j
  if cc > 4095
    let cc = 4095
  end
  let ci = cc*100n
  alter ii dc = $&ci
  tran 5p 12n 0 5p
  meas tran t1 when v(ph0)=v(ph8) rise=4
  meas tran t2 when v(ph0)=v(ph8) rise=9
  let fl[j] = 5/(t2-t1)
  let j = j + 1
end
let j = 0
while j < 8
  let kw[j] = fl[j+1] - fl[j]
  let j = j + 1
end
let kw[7] = kw[7]*512/511
let kwmax = vecmax(kw)
let kwmin = vecmin(kw)
let kwr = kwmax/kwmin
let j = 0
while j < 7
  let r = 100*abs(kw[j+1]/kw[j] - 1)
  if r > klmax
    let klmax = r
  end
  let j = j + 1
end
echo "kmax_kmin_1g_band = $&kwr"
echo "klocal_max_pct = $&klmax"

* K_VDD at the 1 GHz point: vcc 1.45 and 1.55 V
* measured after 20 periods: the self-heating (tau ~ 5 ns) moves f by ~0.3 %/V
* of apparent pushing if measured early
let ci = code*100n
alter ii dc = $&ci
alter vcc dc = 1.45
tran 10p 30n 0 10p
meas tran t1 when v(ph0)=v(ph8) rise=20
meas tran t2 when v(ph0)=v(ph8) rise=25
let fv1 = 5/(t2-t1)
alter vcc dc = 1.55
tran 10p 30n 0 10p
meas tran t1 when v(ph0)=v(ph8) rise=20
meas tran t2 when v(ph0)=v(ph8) rise=25
let fv2 = 5/(t2-t1)
alter vcc dc = 1.5
let kvdd = 100*(fv2 - fv1)/(0.5*(fv1 + fv2))/0.1
echo "k_vdd_pct_per_v = $&kvdd"

* P against I at mid code (2048), this band
alter ii dc = 204.8u
alter ip dc = 0
tran 5p 12n 0 5p
meas tran t1 when v(ph0)=v(ph8) rise=4
meas tran t2 when v(ph0)=v(ph8) rise=9
let fp0 = 5/(t2-t1)
alter ip dc = 12.7u
tran 5p 12n 0 5p
meas tran t1 when v(ph0)=v(ph8) rise=4
meas tran t2 when v(ph0)=v(ph8) rise=9
let fp127 = 5/(t2-t1)
alter ip dc = 6.4u
alter ii dc = 198.5u
tran 5p 12n 0 5p
meas tran t1 when v(ph0)=v(ph8) rise=4
meas tran t2 when v(ph0)=v(ph8) rise=9
let fim = 5/(t2-t1)
alter ii dc = 211.2u
tran 5p 12n 0 5p
meas tran t1 when v(ph0)=v(ph8) rise=4
meas tran t2 when v(ph0)=v(ph8) rise=9
let fip = 5/(t2-t1)
let dfp = (fp127 - fp0)/1e6
let dfi = (fip - fim)/1e6
let dfr = dfp/dfi
echo "dfp_mhz = $&dfp"
echo "dfi_mhz = $&dfi"
echo "dfp_dfi = $&dfr"

* at 1.000 GHz: f, swing, taps, current, phases, snapshot
* 40 ns, measured after 30 periods: the HBT self-heating nodes (tau ~ 5 ns)
* start from the frozen .ic state and must settle before the snapshot
let ci = code*100n
alter ii dc = $&ci
tran 10p 40n 0 10p
meas tran t1 when v(ph0)=v(ph8) rise=30
meas tran t2 when v(ph0)=v(ph8) rise=35
let f1g = 5/(t2-t1)/1e9
let per = (t2-t1)/5
echo "code_1g = $&code"
echo "f_1g = $&f1g"
meas tran t3 when v(ph0)=v(ph8) rise=36
let t4 = t3 + per
meas tran omax max v(xr.o0p) from=$&t3 to=$&t4
meas tran omin min v(xr.o0p) from=$&t3 to=$&t4
let swing = omax - omin
echo "swing = $&swing"
meas tran pmax max v(ph0) from=$&t3 to=$&t4
meas tran pmin min v(ph0) from=$&t3 to=$&t4
let tcm = (pmax + pmin)/2
let tpp = pmax - pmin
echo "tap_cm = $&tcm"
echo "tap_pp = $&tpp"
meas tran cmax max v(ckp) from=$&t3 to=$&t4
meas tran cmin min v(ckp) from=$&t3 to=$&t4
let ccm = (cmax + cmin)/2
let cpp = cmax - cmin
echo "ck_cm = $&ccm"
echo "ck_pp = $&cpp"
meas tran lmax max v(lp) from=$&t3 to=$&t4
meas tran lmin min v(lp) from=$&t3 to=$&t4
let lpp = lmax - lmin
echo "l_pp = $&lpp"
meas tran ivcc avg i(vcc) from=$&t3 to=$&t4
let ivm = -1000*ivcc
echo "i_vcc_ma = $&ivm"
* phases: ph[k] crossing ph[k+8 mod 16] upwards, after ph0's crossing at t3
let emax = 0
let k = 0
while k < 16
  let kk = k + 8
  if kk > 15
    let kk = kk - 16
  end
  let tdl = t3 - 0.25*per/16
  meas tran tk when v(ph$&k)=v(ph$&kk) rise=1 td=$&tdl
  let ph = 16*(tk - t3)/per
  echo "phase_$&k = $&ph"
  let e = abs(ph - k)
  if e > emax
    let emax = e
  end
  let k = k + 1
end
let epct = 100*emax/16
let estep = 100*emax
echo "phase_err_max_pct_period = $&epct"
echo "phase_err_max_pct_step = $&estep"
* snapshot at ph0 crossing ph8 upwards (t3): ring nodes, stage emitters
* and steering sources, and the HBT thermal nodes of stage 0 (self-heating,
* tau ~ 5 ns; the others follow the same pattern by symmetry)
meas tran vq find v(xr.o0p) at=$&t3
echo "ic_xr.o0p = $&vq"
meas tran vq find v(xr.o0n) at=$&t3
echo "ic_xr.o0n = $&vq"
meas tran vq find v(xr.xs0.es) at=$&t3
echo "ic_xr.xs0.es = $&vq"
meas tran vq find v(xr.xs0.ex) at=$&t3
echo "ic_xr.xs0.ex = $&vq"
meas tran vq find v(xr.xs0.s) at=$&t3
echo "ic_xr.xs0.s = $&vq"
meas tran vq find v(xr.o1p) at=$&t3
echo "ic_xr.o1p = $&vq"
meas tran vq find v(xr.o1n) at=$&t3
echo "ic_xr.o1n = $&vq"
meas tran vq find v(xr.xs1.es) at=$&t3
echo "ic_xr.xs1.es = $&vq"
meas tran vq find v(xr.xs1.ex) at=$&t3
echo "ic_xr.xs1.ex = $&vq"
meas tran vq find v(xr.xs1.s) at=$&t3
echo "ic_xr.xs1.s = $&vq"
meas tran vq find v(xr.o2p) at=$&t3
echo "ic_xr.o2p = $&vq"
meas tran vq find v(xr.o2n) at=$&t3
echo "ic_xr.o2n = $&vq"
meas tran vq find v(xr.xs2.es) at=$&t3
echo "ic_xr.xs2.es = $&vq"
meas tran vq find v(xr.xs2.ex) at=$&t3
echo "ic_xr.xs2.ex = $&vq"
meas tran vq find v(xr.xs2.s) at=$&t3
echo "ic_xr.xs2.s = $&vq"
meas tran vq find v(xr.o3p) at=$&t3
echo "ic_xr.o3p = $&vq"
meas tran vq find v(xr.o3n) at=$&t3
echo "ic_xr.o3n = $&vq"
meas tran vq find v(xr.xs3.es) at=$&t3
echo "ic_xr.xs3.es = $&vq"
meas tran vq find v(xr.xs3.ex) at=$&t3
echo "ic_xr.xs3.ex = $&vq"
meas tran vq find v(xr.xs3.s) at=$&t3
echo "ic_xr.xs3.s = $&vq"
meas tran vq find v(xr.o4p) at=$&t3
echo "ic_xr.o4p = $&vq"
meas tran vq find v(xr.o4n) at=$&t3
echo "ic_xr.o4n = $&vq"
meas tran vq find v(xr.xs4.es) at=$&t3
echo "ic_xr.xs4.es = $&vq"
meas tran vq find v(xr.xs4.ex) at=$&t3
echo "ic_xr.xs4.ex = $&vq"
meas tran vq find v(xr.xs4.s) at=$&t3
echo "ic_xr.xs4.s = $&vq"
meas tran vq find v(xr.o5p) at=$&t3
echo "ic_xr.o5p = $&vq"
meas tran vq find v(xr.o5n) at=$&t3
echo "ic_xr.o5n = $&vq"
meas tran vq find v(xr.xs5.es) at=$&t3
echo "ic_xr.xs5.es = $&vq"
meas tran vq find v(xr.xs5.ex) at=$&t3
echo "ic_xr.xs5.ex = $&vq"
meas tran vq find v(xr.xs5.s) at=$&t3
echo "ic_xr.xs5.s = $&vq"
meas tran vq find v(xr.o6p) at=$&t3
echo "ic_xr.o6p = $&vq"
meas tran vq find v(xr.o6n) at=$&t3
echo "ic_xr.o6n = $&vq"
meas tran vq find v(xr.xs6.es) at=$&t3
echo "ic_xr.xs6.es = $&vq"
meas tran vq find v(xr.xs6.ex) at=$&t3
echo "ic_xr.xs6.ex = $&vq"
meas tran vq find v(xr.xs6.s) at=$&t3
echo "ic_xr.xs6.s = $&vq"
meas tran vq find v(xr.o7p) at=$&t3
echo "ic_xr.o7p = $&vq"
meas tran vq find v(xr.o7n) at=$&t3
echo "ic_xr.o7n = $&vq"
meas tran vq find v(xr.xs7.es) at=$&t3
echo "ic_xr.xs7.es = $&vq"
meas tran vq find v(xr.xs7.ex) at=$&t3
echo "ic_xr.xs7.ex = $&vq"
meas tran vq find v(xr.xs7.s) at=$&t3
echo "ic_xr.xs7.s = $&vq"
foreach n xs0.xqsa.t xs0.xqsb.t xs0.xqxa.t xs0.xqxb.t xs0.xqtap.t xs0.xqtan.t xs4.xqsa.t xs4.xqsb.t vref
  meas tran vq find v(xr.$n) at=$&t3
  echo "ic_xr.$n = $&vq"
end
meas tran vq find v(pfine) at=$&t3
echo "ic_pfine = $&vq"
.endc
.end
