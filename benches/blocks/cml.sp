* blk_cml: counter front end and sample-clock path (cml_div2 x2, cml2cmos x2, cml_latch, cml_buf)
*
* The ring is replaced by ideal differential sines at its EF tap levels
* (cm 0.55 V, 300 mV peak-to-peak a side): ckp/ckn for the counter, lp/ln for
* the latch, lp lagging ckp by 6/16 of a period (ring stage 6, ph6 polarity).
* Wiring as the loop: div2 #1 on ckp/ckn gives bit 0; div2 #2 on bit 0
* swapped (ckp <- b0n) gives bit 1, toggling when bit 0 falls; cml2cmos makes
* q0, q1 (20 fF each: three sampler inputs, a tspc clock or replica, wire);
* cml_latch retimes bit 1 on lp/ln; cml_buf drives fs into 200 fF a side.
* Each block has its own supply source, so its current is read alone.
*
* Prints (per corner):
*   div2_fmax_ghz         highest swept clock at which bit 0 runs at f/2 (2.7-8.5 GHz)
*   td_ps_1g0/_1g2        ckp rising crossing to q0 change (mean of q0 rise and fall)
*   td_rise_ps/_fall_ps   the same for q0 rising and falling (1.0 GHz)
*   q0q1_ps_1g0/_1g2      q0 falling (CMOS, vdd/2) to q1 change
*   div2a_cml_ps          ckp crossing to bit 0 crossing (cml_div2 #1 alone, CML)
*   div2b_cml_ps          bit 0 falling to bit 1 crossing (cml_div2 #2 alone, CML)
*   c2c_rise_ps/_fall_ps  cml2cmos delay, bit 0 crossing to q0 at vdd/2
*   c2c_skew_ps           cml2cmos rise minus fall delay
*   c2c_match_ps          q1's cml2cmos delay minus q0's (same cell, loads as in the loop)
*   lat_open_ps_*         bit-1 change to the latch's next opening edge (>= 100 ps)
*   lat_close_ps_*        the latch's last closing edge to the bit-1 change (hold side)
*   buf_tr_ps             fs rise 10-90% into 200 fF (single-ended outp)
*   fs_swing_mv           fs swing a side
*   fs_dly_ps             latch opening edge (lp rising crossing) to fs crossing
*   fs_ps_per_mv          change of that delay per mV of vcc (+-25 mV)
*   i_div2_ma (each), i_c2c_vcc_ma / i_c2c_vdd_ma (each), i_latch_ma, i_buf_ma
* (the raw measures behind these, ta, tb, tq0r ..., print too.)
* Run: cd /work/main && signoff sim signoff/pll.toml blk_cml --corner typ (about 1 min)

.param fck=1e9 dvcc=0 ampk=0.15 cmk=0.55 lag=135
* lag: 6/16 of a period in degrees (ring stage 6). The lp/ln sines start at
* their delay from the common mode, so the latch's coupling caps start with
* no offset; bit 0 starts at a full level, so every timing run settles 40 ns
* (3 RC of cml_div2 #2's clock coupling) before it measures.

* ---- supplies, one source per block ----
vccd vccd 0 {vcc+dvcc}
vccc vccc 0 {vcc+dvcc}
vccl vccl 0 {vcc+dvcc}
vccb vccb 0 {vcc+dvcc}
vddc vddc 0 {vdd}
* ---- logic threshold for the CMOS measures ----
vhv hvn 0 {vdd/2}
* ---- tail bias: one diode-connected unit fed by an ideal 100 uA ----
vccbias vccbias 0 {vcc}
ibn vccbias vbn 100u
xmbn vbn vbn 0 0 sg13_lv_nmos w=10u l=1u

* ---- ring taps (ideal) ----
vckp ckp 0 sin({cmk} {ampk} {fck} 0 0 0)
vckn ckn 0 sin({cmk} {-ampk} {fck} 0 0 0)
vlp lp 0 sin({cmk} {ampk} {fck} {lag/360/fck} 0 0)
vln ln 0 sin({cmk} {-ampk} {fck} {lag/360/fck} 0 0)

* ---- counter front end ----
xdiv1 vccd 0 vbn ckp ckn b0p b0n cml_div2
xdiv2 vccd 0 vbn b0n b0p b1p b1n cml_div2
xc2c0 vccc vddc 0 b0p b0n q0 cml2cmos
xc2c1 vccc vddc 0 b1p b1n q1 cml2cmos
cq0 q0 0 20f
cq1 q1 0 20f

* ---- sample-clock path ----
xlat vccl 0 vbn b1p b1n lp ln fp fn cml_latch
xbuf vccb 0 vbn fp fn fsp fsn cml_buf
cfsp fsp 0 200f
cfsn fsn 0 200f

.control
set num_threads=1
option noinit
* Loop vectors live in the const plot (setplot const before each let that
* must outlive a tran); per-run values are read in the run's own plot.

* ================= 1: maximum toggle of cml_div2 =================
* bit 0 must run at fck/2: 8 crossings of b0 span 4 of its periods exactly
setplot const
let fl = vector(5)
let fl[0] = 2.7e9
let fl[1] = 4.0e9
let fl[2] = 5.5e9
let fl[3] = 7.0e9
let fl[4] = 8.5e9
let fmax = 0
let ok = 1
let k = 0
while k < 5
  setplot const
  let fnow = fl[k]
  let tstep = 0.02/fnow
  let tstop = 3e-9 + 12/fnow
  alterparam fck = $&fnow
  reset
  tran $&tstep $&tstop 0 $&tstep
  let vb0 = v(b0p)-v(b0n)
  meas tran ta when vb0=0 cross=1 td=3n
  meas tran tb when vb0=0 cross=9 td=3n
  let err = abs((tb-ta)*fnow/8 - 1)
  set errv = "$&err"
  setplot const
  let err = $errv
  if err > 0.02
    let ok = 0
  end
  if ok > 0
    let fmax = fl[k]
  end
  let k = k + 1
end
let div2_fmax_ghz = fmax/1e9
echo "div2_fmax_ghz = $&div2_fmax_ghz"

* ================= 2: timing at 0.8, 1.0 and 1.2 GHz =================
setplot const
let fl2 = vector(3)
let fl2[0] = 0.8e9
let fl2[1] = 1.0e9
let fl2[2] = 1.2e9
let k = 0
while k < 3
  setplot const
  let fnow = fl2[k]
  let per = 1/fnow
  alterparam fck = $&fnow
  reset
  tran 2p 48n 0 4p
  let hv = v(hvn)
  let vck = v(ckp)-v(ckn)
  let vl = v(lp)-v(ln)
  let vb0 = v(b0p)-v(b0n)
  let vb1 = v(b1p)-v(b1n)
  * T_D: a q0 rising and the next q0 falling, each from the ckp crossing before it
  meas tran tq0r when v(q0)=v(hvn) rise=1 td=40n
  let tx = tq0r - 0.95*per
  meas tran tckr when vck=0 rise=1 td=$&tx
  meas tran tq0f when v(q0)=v(hvn) fall=1 td=$&tq0r
  let tx = tq0f - 0.95*per
  meas tran tckf when vck=0 rise=1 td=$&tx
  let tdr = (tq0r-tckr)*1e12
  let tdf = (tq0f-tckf)*1e12
  let tdm = (tdr+tdf)/2
  * q0 falling to q1 change
  meas tran tq1 when v(q1)=v(hvn) cross=1 td=$&tq0f
  let q0q1 = (tq1-tq0f)*1e12
  * cml2cmos: bit-0 crossing to q0, rise and fall; bit-1 crossing to q1
  let tx = tq0r - 0.4*per
  meas tran tb0r when vb0=0 rise=1 td=$&tx
  let tx = tq0f - 0.4*per
  meas tran tb0f when vb0=0 fall=1 td=$&tx
  let tx = tq1 - 0.4*per
  meas tran tb1x when vb1=0 cross=1 td=$&tx
  let c2cr = (tq0r-tb0r)*1e12
  let c2cf = (tq0f-tb0f)*1e12
  let c2c1 = (tq1-tb1x)*1e12
  * div2 #1 and #2 alone (CML crossings): ckp to bit 0, bit 0 falling to bit 1
  let d1cml = (tb0r-tckr)*1e12
  let d2cml = (tb1x-tb0f)*1e12
  * latch: bit 1 changes at tb1x; next opening (vl rising), last closing (vl falling)
  meas tran topen when vl=0 rise=1 td=$&tb1x
  let tx = tb1x - per
  meas tran tclose when vl=0 fall=1 td=$&tx
  let lopen = (topen-tb1x)*1e12
  let lclose = (tb1x-tclose)*1e12
  if fnow < 0.9e9
    echo "lat_open_ps_0g8 = $&lopen"
    echo "lat_close_ps_0g8 = $&lclose"
  end
  if fnow > 1.1e9
    echo "td_ps_1g2 = $&tdm"
    echo "q0q1_ps_1g2 = $&q0q1"
    echo "lat_open_ps_1g2 = $&lopen"
    echo "lat_close_ps_1g2 = $&lclose"
  end
  if abs(fnow - 1e9) < 1e8
    echo "td_ps_1g0 = $&tdm"
    echo "td_rise_ps = $&tdr"
    echo "td_fall_ps = $&tdf"
    echo "q0q1_ps_1g0 = $&q0q1"
    echo "div2a_cml_ps = $&d1cml"
    echo "div2b_cml_ps = $&d2cml"
    let skew = c2cr - c2cf
    let match = c2c1 - (c2cr+c2cf)/2
    echo "c2c_rise_ps = $&c2cr"
    echo "c2c_fall_ps = $&c2cf"
    echo "c2c_skew_ps = $&skew"
    echo "c2c_match_ps = $&match"
    echo "lat_open_ps_1g0 = $&lopen"
    echo "lat_close_ps_1g0 = $&lclose"
    * currents over two whole bit-1 periods (4 ns each at 1 GHz)
    meas tran iccd avg i(vccd) from=40n to=48n
    meas tran iccc avg i(vccc) from=40n to=48n
    meas tran iddc avg i(vddc) from=40n to=48n
    meas tran iccl avg i(vccl) from=40n to=48n
    meas tran iccb avg i(vccb) from=40n to=48n
    let i_div2_ma = -iccd*1e3/2
    let i_c2c_vcc_ma = -iccc*1e3/2
    let i_c2c_vdd_ma = -iddc*1e3/2
    let i_latch_ma = -iccl*1e3
    let i_buf_ma = -iccb*1e3
    echo "i_div2_ma = $&i_div2_ma"
    echo "i_c2c_vcc_ma = $&i_c2c_vcc_ma"
    echo "i_c2c_vdd_ma = $&i_c2c_vdd_ma"
    echo "i_latch_ma = $&i_latch_ma"
    echo "i_buf_ma = $&i_buf_ma"
    * fs: rise 10-90 % of outp, swing, and the opening-edge-to-fs delay
    meas tran fsp_hi max v(fsp) from=40n to=48n
    meas tran fsp_lo min v(fsp) from=40n to=48n
    let v10 = fsp_lo + 0.1*(fsp_hi-fsp_lo)
    let v90 = fsp_lo + 0.9*(fsp_hi-fsp_lo)
    meas tran t10 when v(fsp)=$&v10 rise=1 td=40n
    meas tran t90 when v(fsp)=$&v90 rise=1 td=$&t10
    let buf_tr_ps = (t90-t10)*1e12
    echo "buf_tr_ps = $&buf_tr_ps"
    let fs_swing_mv = (fsp_hi-fsp_lo)*1e3
    echo "fs_swing_mv = $&fs_swing_mv"
    let vfs = v(fsp)-v(fsn)
    meas tran tfs when vfs=0 rise=1 td=40n
    let tx = tfs - 0.5*per
    meas tran topn when vl=0 rise=1 td=$&tx
    let fsd0 = (tfs-topn)*1e12
    echo "fs_dly_ps = $&fsd0"
  end
  setplot const
  let k = k + 1
end

* ================= 3: fs delay against vcc (1.0 GHz, +-25 mV) =================
alterparam fck = 1e9
alterparam dvcc = -0.025
reset
tran 2p 46n 0 4p
let vl = v(lp)-v(ln)
let vfs = v(fsp)-v(fsn)
meas tran tfs when vfs=0 rise=1 td=40n
let tx = tfs - 0.5e-9
meas tran topn when vl=0 rise=1 td=$&tx
let fsdm = (tfs-topn)*1e12
set fsdmv = "$&fsdm"
alterparam dvcc = 0.025
reset
tran 2p 46n 0 4p
let vl = v(lp)-v(ln)
let vfs = v(fsp)-v(fsn)
meas tran tfs when vfs=0 rise=1 td=40n
let tx = tfs - 0.5e-9
meas tran topn when vl=0 rise=1 td=$&tx
let fsdp = (tfs-topn)*1e12
let fs_ps_per_mv = abs(fsdp - $fsdmv)/50
echo "fs_ps_per_mv = $&fs_ps_per_mv"
.endc
.end
