blk_counter: tspc_count, cnt_sampler and sec_delay
.param tper=1n
.param tdat=0

* supplies: one per block so each current is seen
Vcnt vcnt 0 {vdd}
Vcnt2 vcnt2 0 {vdd} $ the second counter (part 2), kept out of i_counter
Vsmp vsmp 0 {vdd}
Vsd vsd 0 {vdd}
Vsd2 vsd2 0 {vdd}
Vdrv vdrv 0 {vdd}

* 1. the counter path as in the loop: q1 at 300 MHz (ring 1.2 GHz)
* stand-in for cml2cmos's output stage: 6u/3u inverter from a 30 ps ramp
Vq1r q1r 0 pulse(0 {vdd} 1n 30p 30p 1.63667n 3.33333n)
XMq1p clk q1r vdrv vdrv sg13_lv_pmos w=6u l=0.13u
XMq1n clk q1r 0 0 sg13_lv_nmos w=3u l=0.13u
Vq0r q0r 0 pulse(0 {vdd} 0.94n 30p 30p 0.80333n 1.66667n)
XMq0p q0 q0r vdrv vdrv sg13_lv_pmos w=6u l=0.13u
XMq0n q0 q0r 0 0 sg13_lv_nmos w=3u l=0.13u
Xc vcnt 0 q0 clk q2 q3 q4 q3o tspc_count $ clocked by q0, enabled by q1
Cq3o q3o 0 5f $ ref_watch clock input
* ck_sec at 100 MHz into the corrector delays and the three samplers
Vinr inr 0 pulse({vdd} 0 2.3n 30p 30p 4.97n 10n)
XMinp in inr vdrv vdrv sg13_lv_pmos w=4u l=0.13u
XMinn in inr 0 0 sg13_lv_nmos w=2u l=0.13u
Xd vsd 0 in s1 s2 s3 sec_delay
Cws1 s1 0 10f $ route to a sampler: ~60 um at 0.15 fF/um
Cws2 s2 0 10f
Cws3 s3 0 10f
X1 vsmp 0 s1 q0 clk q2 q3 q4 c10 c11 c12 c13 c14 cnt_sampler
X2 vsmp 0 s2 q0 clk q2 q3 q4 c20 c21 c22 c23 c24 cnt_sampler
X3 vsmp 0 s3 q0 clk q2 q3 q4 c30 c31 c32 c33 c34 cnt_sampler
* logic inputs and bridges: a few fF on each sampler output
C10 c10 0 3f
C11 c11 0 3f
C12 c12 0 3f
C13 c13 0 3f
C14 c14 0 3f
C20 c20 0 3f
C21 c21 0 3f
C22 c22 0 3f
C23 c23 0 3f
C24 c24 0 3f
C30 c30 0 3f
C31 c31 0 3f
C32 c32 0 3f
C33 c33 0 3f
C34 c34 0 3f
* known start {q4 q3 q2} = 011, masters agreeing (q0 starts high, master
* open), the enable set as bit 1 (high) leaves it
.ic v(q2)=1.2 v(q3)=1.2 v(q4)=0 v(xc.e)=1.2 v(xc.xfe.m)=0

* 2. counter from an arbitrary state, clocked at 1/tper
* start: slaves 101, masters set to disagree with them (clk starts high)
Vckr ckr 0 pulse(0 {vdd} 0.3n 20p 20p {tper/2-20p} {tper})
XMrp clkr ckr vdrv vdrv sg13_lv_pmos w=6u l=0.13u
XMrn clkr ckr 0 0 sg13_lv_nmos w=3u l=0.13u
Xr vcnt2 0 clkr vcnt2 r2 r3 r4 r3o tspc_count
Cr2 r2 0 5f $ the samplers' inputs
Cr3 r3 0 5f
Cr4 r4 0 5f
.ic v(r2)=1.2 v(r3)=0 v(r4)=1.2 v(xr.xf2.m)=1.2 v(xr.xf3.m)=0 v(xr.xf4.m)=1.2

* 3. sampler aperture: data edges swept against ck_sec
Vin2r in2r 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
XMi2p in2 in2r vdrv vdrv sg13_lv_pmos w=4u l=0.13u
XMi2n in2 in2r 0 0 sg13_lv_nmos w=2u l=0.13u
Xd2 vsd2 0 in2 t1 t2 t3 sec_delay
Cwt1 t1 0 10f
Cwt2 t2 0 10f
Cwt3 t3 0 10f
* rising (dr) and falling (df) data from counter-like 2.5u/2u drivers,
* 50% crossing near 0.515n + tdat + 15 ps
Vdrr drr 0 pwl(0 {vdd} '0.5n+tdat' {vdd} '0.53n+tdat' 0)
Vdfr dfr 0 pwl(0 0 '0.5n+tdat' 0 '0.53n+tdat' {vdd})
XMdrp dr drr vdrv vdrv sg13_lv_pmos w=2.5u l=0.13u
XMdrn dr drr 0 0 sg13_lv_nmos w=2u l=0.13u
XMdfp df dfr vdrv vdrv sg13_lv_pmos w=2.5u l=0.13u
XMdfn df dfr 0 0 sg13_lv_nmos w=2u l=0.13u
Cdr dr 0 10f
Cdf df 0 10f
X21 vsmp 0 t1 dr df dr df dr u0 u1 u2 u3 u4 cnt_sampler
X22 vsmp 0 t2 dr df dr df dr w0 w1 w2 w3 w4 cnt_sampler
X23 vsmp 0 t3 dr df dr df dr v0 v1 v2 v3 v4 cnt_sampler
Cu0 u0 0 3f
Cu1 u1 0 3f
* samplers X21..X23 hold their power-up value before the first edge: give
* them the old data (dr = 0, df = 1)
.ic v(u0)=0 v(u1)=1.2 v(x21.xf0.o)=1.2 v(x21.xf1.o)=0

.control
set num_threads=1
* klu for the transients (notes/ci-time-klu-blocks.md)
option klu
let vh = 0.6
* 1. counter in the loop's conditions
tran 1p 16n 0 2p
* the counter's clock edges (50%): q0 falling just before q1's edge k
let ed = vector(5)
let k = 0
while k < 5
  let kk = k + 1
  meas tran tq1 when v(clk)=0.6 fall=$&kk
  let tq0 = tq1 - 0.4n
  meas tran tedge when v(q0)=0.6 fall=1 td=$&tq0
  let ed[k] = tedge
  let k = k + 1
end
* from 011: e1 011->100 (q2 f, q3 f, q4 r), e2 q2 r, e3 q2 f q3 r, e5 111->000
let t1 = ed[0]
let t2 = ed[1]
let t3 = ed[2]
let t5 = ed[4]
meas tran a2f when v(q2)=0.6 fall=1 td=$&t1
meas tran a3f when v(q3)=0.6 fall=1 td=$&t1
meas tran a4r when v(q4)=0.6 rise=1 td=$&t1
meas tran a2r when v(q2)=0.6 rise=1 td=$&t2
meas tran b3r when v(q3)=0.6 rise=1 td=$&t3
meas tran b2f when v(q2)=0.6 fall=1 td=$&t5
meas tran b3f when v(q3)=0.6 fall=1 td=$&t5
meas tran b4f when v(q4)=0.6 fall=1 td=$&t5
let cq2_fall = (a2f - t1)*1e12
let cq3_fall = (a3f - t1)*1e12
let cq4_rise = (a4r - t1)*1e12
let cq2_rise = (a2r - t2)*1e12
let cq3_rise = (b3r - t3)*1e12
let cq4_fall = (b4f - t5)*1e12
let e1max = max(max(cq2_fall, cq3_fall), cq4_rise)
let e1min = min(min(cq2_fall, cq3_fall), cq4_rise)
let e5a = (b2f - t5)*1e12
let e5b = (b3f - t5)*1e12
let e5max = max(max(e5a, e5b), cq4_fall)
let e5min = min(min(e5a, e5b), cq4_fall)
let cnt_clkq_max = max(max(max(e1max, e5max), cq2_rise), cq3_rise)
let cnt_spread_011_100 = e1max - e1min
let cnt_spread_111_000 = e5max - e5min
echo "cnt_clkq_q2_rise_ps = $&cq2_rise"
echo "cnt_clkq_q2_fall_ps = $&cq2_fall"
echo "cnt_clkq_q3_rise_ps = $&cq3_rise"
echo "cnt_clkq_q3_fall_ps = $&cq3_fall"
echo "cnt_clkq_q4_rise_ps = $&cq4_rise"
echo "cnt_clkq_q4_fall_ps = $&cq4_fall"
echo "cnt_clkq_max_ps = $&cnt_clkq_max"
echo "cnt_spread_011_100_ps = $&cnt_spread_011_100"
echo "cnt_spread_111_000_ps = $&cnt_spread_111_000"
* supply currents (whole periods: 3 of q1, 1 of ck_sec)
meas tran icnt avg i(vcnt) from=5n to=15n
meas tran ismp avg i(vsmp) from=5n to=15n
meas tran isd avg i(vsd) from=5n to=15n
let i_cnt_ua = -icnt*1e6
let i_smp_ua = -ismp*1e6
let i_sd_ua = -isd*1e6
echo "i_counter_300mhz_ua = $&i_cnt_ua"
echo "i_samplers_x3_100mhz_ua = $&i_smp_ua"
echo "i_sec_delay_100mhz_ua = $&i_sd_ua"
* corrector delays at the samplers' clocks (50%), and the in->s3 total
meas tran da when v(s1)=0.6 rise=1
meas tran tin when v(in)=0.6 rise=1
meas tran ts2 when v(s2)=0.6 rise=1
meas tran ts3 when v(s3)=0.6 rise=1
let d_a = (da - tin)*1e12
let d_b1 = (ts2 - da)*1e12
let d_b2 = (ts3 - ts2)*1e12
echo "d_a_in_s1_ps = $&d_a"
echo "d_b1_ps = $&d_b1"
echo "d_b2_ps = $&d_b2"
* arbitrary start: the main counter must also count (checked in part 2)
destroy all

* 2. arbitrary start and highest clock
let fl = vector(4)
let fl[0] = 1e9
let fl[1] = 2e9
let fl[2] = 3e9
let fl[3] = 4e9
let fmax = 0
let start_ok = 0
let j = 0
while j < 4
  let tp = 1/fl[j]
  alterparam tper = $&tp
  reset
  let tstop = 0.3e-9 + 12*tp
  tran 1p $&tstop 0 2p
  let errs = 0
  let prev = -1
  let k = 1
  while k < 11
    let ts = 0.3e-9 + (k+1)*tp - 0.08*tp
    meas tran b2 find v(r2) at=$&ts
    meas tran b3 find v(r3) at=$&ts
    meas tran b4 find v(r4) at=$&ts
    let cnt = (b2 gt 0.6) + 2*(b3 gt 0.6) + 4*(b4 gt 0.6)
    if prev ge 0
      let dlt = cnt - prev
      if dlt lt 0
        let dlt = dlt + 8
      end
      if dlt ne 1
        let errs = errs + 1
      end
    end
    let prev = cnt
    let k = k + 1
  end
  let fghz = fl[j]/1e9
  echo "cnt_errors_at_$&fghz GHz = $&errs"
  if errs eq 0
    let fmax = fl[j]
    if j eq 0
      let start_ok = 1
    end
  end
  destroy all
  let j = j + 1
end
let fmax_ghz = fmax/1e9
echo "cnt_fmax_ghz = $&fmax_ghz"
echo "cnt_arbitrary_start_ok = $&start_ok"
alterparam tper = 1n

* 3. sampler setup/hold, clk->q
* far-early reference run for the nominal clk->q
alterparam tdat = -300p
reset
tran 1p 1n 0 1p
meas tran tck when v(t1)=0.6 rise=1
meas tran tq0 when v(u0)=0.6 rise=1
meas tran tq1 when v(u1)=0.6 fall=1
meas tran tdr0 when v(dr)=0.6 rise=1
* tdat that puts the data crossing on the clock crossing
let shift = tck - tdr0 - 300e-12
set s_shift = "$&shift"
let ckq_r_nom = (tq0 - tck)*1e12
let ckq_f_nom = (tq1 - tck)*1e12
set s_ckqr = "$&ckq_r_nom"
set s_ckqf = "$&ckq_f_nom"
echo "smp_clkq_rise_ps = $&ckq_r_nom"
echo "smp_clkq_fall_ps = $&ckq_f_nom"
destroy all
* sweep data crossings from -100 to -56 ps of the clock, 2 ps steps (the
* window is resolved to 2 ps and widened by one step)
let wstart = 1000
let wend = -1000
let lastnew_r = -100
let lastnew_f = -100
let nrun = 0
let off = -100e-12
while off lt -55.5e-12
  let tdv = off + $s_shift
  alterparam tdat = $&tdv
  reset
  tran 1p 1n 0 1p
  meas tran tck when v(t1)=0.6 rise=1
  meas tran tdr when v(dr)=0.6 rise=1
  meas tran tdf when v(df)=0.6 fall=1
  meas tran vr find v(u0) at=0.98n
  meas tran vf find v(u1) at=0.98n
  meas tran gr max v(u0) from=0.3n to=0.98n
  meas tran gf min v(u1) from=0.3n to=0.98n
  let xr = (tdr - tck)*1e12
  let xf = (tdf - tck)*1e12
* rising data: clean new (clk->q <= 1.1 nominal) or clean old (glitch < 10%)
  let okr = 0
  if vr gt 0.6
    meas tran tqr when v(u0)=0.6 rise=1
    if (tqr - tck)*1e12 le 1.1*$s_ckqr
      let okr = 1
    end
  else
    if gr lt 0.12
      let okr = 1
    end
  end
  let okf = 0
  if vf lt 0.6
    meas tran tqf when v(u1)=0.6 fall=1
    if (tqf - tck)*1e12 le 1.1*$s_ckqf
      let okf = 1
    end
  else
    if gf gt 1.08
      let okf = 1
    end
  end
  if okr eq 0
    if xr lt wstart
      let wstart = xr
    end
    if xr gt wend
      let wend = xr
    end
  end
  if okf eq 0
    if xf lt wstart
      let wstart = xf
    end
    if xf gt wend
      let wend = xf
    end
  end
* the two polarities' flip points also bound the window
  if vr gt 0.6
    let lastnew_r = xr
  end
  if vf lt 0.6
    let lastnew_f = xf
  end
  destroy all
  let off = off + 2e-12
  let nrun = nrun + 1
end
* window: failing points, widened to the later polarity's flip and by 2 ps
let flo = min(lastnew_r, lastnew_f)
let fhi = max(lastnew_r, lastnew_f)
if wstart gt flo
  let wstart = flo
end
if wend lt fhi + 2
  let wend = fhi + 2
end
let smp_setup = -wstart
let smp_hold = wend
let smp_window = wend - wstart
let ap_mid = (wstart + wend)/2
echo "smp_flip_rise_data_ps = $&lastnew_r"
echo "smp_flip_fall_data_ps = $&lastnew_f"
echo "smp_setup_ps = $&smp_setup"
echo "smp_hold_ps = $&smp_hold"
echo "smp_setup_plus_hold_ps = $&smp_window"
echo "smp_aperture_vs_clk_ps = $&ap_mid"

* 4. sec_delay vs vdd (+-10 mV on its own rail)
alterparam tdat = -300p
reset
tran 1p 0.2n 0 1p
meas tran vnom find v(vsd2) at=0.1n
set s_vnom = "$&vnom"
destroy all
let vs = $s_vnom - 0.01
alter vsd2 dc = $&vs
tran 1p 1.3n 0 1p
meas tran ti when v(in2)=0.6 rise=1
meas tran t1x when v(t1)=0.6 rise=1
meas tran t2x when v(t2)=0.6 rise=1
meas tran t3x when v(t3)=0.6 rise=1
let x = (t3x - ti)*1e12
set s_tot0 = "$&x"
let x = (t1x - ti)*1e12
set s_da0 = "$&x"
let x = (t2x - t1x)*1e12
set s_db0 = "$&x"
destroy all
let vs = $s_vnom + 0.01
alter vsd2 dc = $&vs
tran 1p 1.3n 0 1p
meas tran ti when v(in2)=0.6 rise=1
meas tran t1x when v(t1)=0.6 rise=1
meas tran t2x when v(t2)=0.6 rise=1
meas tran t3x when v(t3)=0.6 rise=1
let sd_tot_ps_per_mv = ((t3x - ti)*1e12 - $s_tot0)/20
let sd_da_ps_per_mv = ((t1x - ti)*1e12 - $s_da0)/20
let sd_db_ps_per_mv = ((t2x - t1x)*1e12 - $s_db0)/20
echo "sec_in_s3_ps_per_mv = $&sd_tot_ps_per_mv"
echo "sec_da_ps_per_mv = $&sd_da_ps_per_mv"
echo "sec_db_ps_per_mv = $&sd_db_ps_per_mv"
destroy all

.endc
.end
