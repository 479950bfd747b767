tdc: 64 reference edges walked over the ring's period at 1.2 GHz
.param bidx=7 code=0
.include $ROOT/analog/pll_top.sp

VCC vcc 0 {vcc}
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
Ven en 0 {vdd}

* reference held low until the plan sets its walk; 100 ps edges through
* about 100 ohm of kit resistor, as from an on-chip reference buffer
Vref refs 0 pulse(0 {vdd} 1 100p 100p 1n 4n)
XRref refs refin 0 rppd w=2u l=0.7u

* fine and band codes, altered by the trim below, p = 0; each pin from a
* kit standard-cell buffer, as the logic's output drives it
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
Vi0 i0d 0 {vdd*bit(code, 0)}
Vi1 i1d 0 {vdd*bit(code, 1)}
Vi2 i2d 0 {vdd*bit(code, 2)}
Vi3 i3d 0 {vdd*bit(code, 3)}
Vi4 i4d 0 {vdd*bit(code, 4)}
Vi5 i5d 0 {vdd*bit(code, 5)}
Vi6 i6d 0 {vdd*bit(code, 6)}
Vi7 i7d 0 {vdd*bit(code, 7)}
Vi8 i8d 0 {vdd*bit(code, 8)}
Vi9 i9d 0 {vdd*bit(code, 9)}
Vi10 i10d 0 {vdd*bit(code, 10)}
Vi11 i11d 0 {vdd*bit(code, 11)}
Vp0 p0d 0 0
Vp1 p1d 0 0
Vp2 p2d 0 0
Vp3 p3d 0 0
Vp4 p4d 0 0
Vp5 p5d 0 0
Vp6 p6d 0 0
Vb0 band0d 0 {vdd*bit(7 - bidx, 0)}
Vb1 band1d 0 {vdd*bit(7 - bidx, 1)}
Vb2 band2d 0 {vdd*bit(7 - bidx, 2)}

xdi0 i0 i0d vdd 0 sg13g2_buf_1
xdi1 i1 i1d vdd 0 sg13g2_buf_1
xdi2 i2 i2d vdd 0 sg13g2_buf_1
xdi3 i3 i3d vdd 0 sg13g2_buf_1
xdi4 i4 i4d vdd 0 sg13g2_buf_1
xdi5 i5 i5d vdd 0 sg13g2_buf_1
xdi6 i6 i6d vdd 0 sg13g2_buf_1
xdi7 i7 i7d vdd 0 sg13g2_buf_1
xdi8 i8 i8d vdd 0 sg13g2_buf_1
xdi9 i9 i9d vdd 0 sg13g2_buf_1
xdi10 i10 i10d vdd 0 sg13g2_buf_1
xdi11 i11 i11d vdd 0 sg13g2_buf_1
xdp0 p0 p0d vdd 0 sg13g2_buf_1
xdp1 p1 p1d vdd 0 sg13g2_buf_1
xdp2 p2 p2d vdd 0 sg13g2_buf_1
xdp3 p3 p3d vdd 0 sg13g2_buf_1
xdp4 p4 p4d vdd 0 sg13g2_buf_1
xdp5 p5 p5d vdd 0 sg13g2_buf_1
xdp6 p6 p6d vdd 0 sg13g2_buf_1
xdb0 band0 band0d vdd 0 sg13g2_buf_4             ; 16 switch gates of 3 um, ~80 fF
xdb1 band1 band1d vdd 0 sg13g2_buf_8             ; 16 of 6 um, ~170 fF
xdb2 band2 band2d vdd 0 sg13g2_buf_16            ; 16 of 12 um, ~330 fF

Xpll vcc vdd vddr 0 refin en
+ i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 p0 p1 p2 p3 p4 p5 p6 band0 band1 band2
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7
+ c1_0 c1_1 c1_2 c1_3 c1_4 c2_0 c2_1 c2_2 c2_3 c2_4 c3_0 c3_1 c3_2 c3_3 c3_4
+ ck_watch ck_upd fsp fsn pll_top
XCfsp fsp 0 cap_cmim w=11.4u l=11.4u                  ; ~200 fF: the converter's clock input
XCfsn fsn 0 cap_cmim w=11.4u l=11.4u

* pll_ctrl's inputs: the gate capacitance that yosys's mapping of rtl/ onto
* the kit's cells hangs on each pin (typical liberty), as kit inverters of
* the nearest size; ck_upd drives the root buffer of the logic's clock tree
xlsa0_0 nc_sa0_0 sa0 vdd 0 sg13g2_inv_8   ; 24.7 fF on sa0
xlsa0_1 nc_sa0_1 sa0 vdd 0 sg13g2_inv_1
xlsa1_0 nc_sa1_0 sa1 vdd 0 sg13g2_inv_4   ; 17.7 fF on sa1
xlsa1_1 nc_sa1_1 sa1 vdd 0 sg13g2_inv_2
xlsa2_0 nc_sa2_0 sa2 vdd 0 sg13g2_inv_4   ; 19.4 fF on sa2
xlsa2_1 nc_sa2_1 sa2 vdd 0 sg13g2_inv_2
xlsa3_0 nc_sa3_0 sa3 vdd 0 sg13g2_inv_4   ; 19.3 fF on sa3
xlsa3_1 nc_sa3_1 sa3 vdd 0 sg13g2_inv_2
xlsa4_0 nc_sa4_0 sa4 vdd 0 sg13g2_inv_4   ; 16.5 fF on sa4
xlsa4_1 nc_sa4_1 sa4 vdd 0 sg13g2_inv_2
xlsa5_0 nc_sa5_0 sa5 vdd 0 sg13g2_inv_4   ; 18.9 fF on sa5
xlsa5_1 nc_sa5_1 sa5 vdd 0 sg13g2_inv_2
xlsa6_0 nc_sa6_0 sa6 vdd 0 sg13g2_inv_4   ; 17.0 fF on sa6
xlsa6_1 nc_sa6_1 sa6 vdd 0 sg13g2_inv_2
xlsa7_0 nc_sa7_0 sa7 vdd 0 sg13g2_inv_2   ; 11.3 fF on sa7
xlsa7_1 nc_sa7_1 sa7 vdd 0 sg13g2_inv_2
xlc1_0_0 nc_c1_0_0 c1_0 vdd 0 sg13g2_inv_8   ; 32.2 fF on c1_0
xlc1_0_1 nc_c1_0_1 c1_0 vdd 0 sg13g2_inv_4
xlc1_1_0 nc_c1_1_0 c1_1 vdd 0 sg13g2_inv_8   ; 44.8 fF on c1_1
xlc1_1_1 nc_c1_1_1 c1_1 vdd 0 sg13g2_inv_8
xlc1_2_0 nc_c1_2_0 c1_2 vdd 0 sg13g2_inv_8   ; 37.5 fF on c1_2
xlc1_2_1 nc_c1_2_1 c1_2 vdd 0 sg13g2_inv_4
xlc1_3_0 nc_c1_3_0 c1_3 vdd 0 sg13g2_inv_8   ; 28.8 fF on c1_3
xlc1_3_1 nc_c1_3_1 c1_3 vdd 0 sg13g2_inv_2
xlc1_4_0 nc_c1_4_0 c1_4 vdd 0 sg13g2_inv_4   ; 19.3 fF on c1_4
xlc1_4_1 nc_c1_4_1 c1_4 vdd 0 sg13g2_inv_2
xlc2_0_0 nc_c2_0_0 c2_0 vdd 0 sg13g2_inv_8   ; 23.1 fF on c2_0
xlc2_1_0 nc_c2_1_0 c2_1 vdd 0 sg13g2_inv_8   ; 37.6 fF on c2_1
xlc2_1_1 nc_c2_1_1 c2_1 vdd 0 sg13g2_inv_4
xlc2_2_0 nc_c2_2_0 c2_2 vdd 0 sg13g2_inv_4   ; 20.6 fF on c2_2
xlc2_2_1 nc_c2_2_1 c2_2 vdd 0 sg13g2_inv_4
xlc2_3_0 nc_c2_3_0 c2_3 vdd 0 sg13g2_inv_8   ; 32.6 fF on c2_3
xlc2_3_1 nc_c2_3_1 c2_3 vdd 0 sg13g2_inv_4
xlc2_4_0 nc_c2_4_0 c2_4 vdd 0 sg13g2_inv_8   ; 25.8 fF on c2_4
xlc2_4_1 nc_c2_4_1 c2_4 vdd 0 sg13g2_inv_1
xlc3_0_0 nc_c3_0_0 c3_0 vdd 0 sg13g2_inv_4   ; 14.1 fF on c3_0
xlc3_0_1 nc_c3_0_1 c3_0 vdd 0 sg13g2_inv_1
xlc3_1_0 nc_c3_1_0 c3_1 vdd 0 sg13g2_inv_16  ; 42.7 fF on c3_1
xlc3_2_0 nc_c3_2_0 c3_2 vdd 0 sg13g2_inv_16  ; 40.0 fF on c3_2
xlc3_3_0 nc_c3_3_0 c3_3 vdd 0 sg13g2_inv_8   ; 27.8 fF on c3_3
xlc3_3_1 nc_c3_3_1 c3_3 vdd 0 sg13g2_inv_2
xlc3_4_0 nc_c3_4_0 c3_4 vdd 0 sg13g2_inv_8   ; 25.0 fF on c3_4
xlc3_4_1 nc_c3_4_1 c3_4 vdd 0 sg13g2_inv_1
xlw_0 nc_w_0 ck_watch vdd 0 sg13g2_inv_4     ; 22.2 fF on ck_watch (ref_watch)
xlw_1 nc_w_1 ck_watch vdd 0 sg13g2_inv_4
xlupd nc_upd ck_upd vdd 0 sg13g2_buf_16     ; 949 flop clocks behind the tree

* the ring's starting state: stages 0-3 high, 4-7 low
.ic v(xpll.xring.o0p)={vcc} v(xpll.xring.o0n)={vcc-0.28} v(xpll.xring.o1p)={vcc} v(xpll.xring.o1n)={vcc-0.28}
.ic v(xpll.xring.o2p)={vcc} v(xpll.xring.o2n)={vcc-0.28} v(xpll.xring.o3p)={vcc} v(xpll.xring.o3n)={vcc-0.28}
.ic v(xpll.xring.o4p)={vcc-0.28} v(xpll.xring.o4n)={vcc} v(xpll.xring.o5p)={vcc-0.28} v(xpll.xring.o5n)={vcc}
.ic v(xpll.xring.o6p)={vcc-0.28} v(xpll.xring.o6n)={vcc} v(xpll.xring.o7p)={vcc-0.28} v(xpll.xring.o7n)={vcc}

* decode: pdc_decode in Icarus, clocked when refin falls (sa and c1..c3
* have settled by then, as they have at ck_upd in the loop)
aadc [refin sa7 sa6 sa5 sa4 sa3 sa2 sa1 sa0 c1_4 c1_3 c1_2 c1_1 c1_0
+ c2_4 c2_3 c2_2 c2_1 c2_0 c3_4 c3_3 c3_2 c3_1 c3_0]
+ [dref dsa7 dsa6 dsa5 dsa4 dsa3 dsa2 dsa1 dsa0 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0
+ dc2_4 dc2_3 dc2_2 dc2_1 dc2_0 dc3_4 dc3_3 dc3_2 dc3_1 dc3_0] adcb
.model adcb adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
adec [dref dsa7 dsa6 dsa5 dsa4 dsa3 dsa2 dsa1 dsa0 dc1_4 dc1_3 dc1_2 dc1_1 dc1_0
+ dc2_4 dc2_3 dc2_2 dc2_1 dc2_0 dc3_4 dc3_3 dc3_2 dc3_1 dc3_0] [dok deok] null dec
.model dec d_cosim simulation="ivlng" sim_args=["tdc_ctrl.vvp"] delay=10p

.control
set num_threads=1
* ngspice cuts trtol to 1 for the decoder's xspice devices, which read
* settled levels; 2, as in the agree deck, shortens the step where the
* first divider's latch flips under a stage-0 edge, which at 7 it crossed
* in one 10 ps step and stopped at fast (the note "tdc deck at fast:
* timestep too small where the first divider flips")
set xtrtol=2
* klu: the same time points as sparse 1.3 in less time (the ci-time note)
option klu
shell iverilog -g2012 -o tdc_ctrl.vvp $ROOT/benches/tdc_ctrl.sv $ROOT/rtl/pdc_decode.sv
let ftarget = 1.2e9
* band ratio and fine span for the first guess only
let rband = 1.13
let span = 0.34

* trim: the ring runs on while the codes move. Step 0 leaves code 0 (the
* operating point fails at mid-scale) for the first guess, step 1 measures
* after the start-up and picks the band, step 2 moves the code, and step 3
* only measures, 8 ns after that move (a code step takes some 10 ns to
* settle to 0.1 %)
let bidx = 7
let code = 0
let tstep = vector(4)
let tstep[0] = 50e-12
let tstep[1] = 12e-9
let tstep[2] = 20e-9
let tstep[3] = 34e-9
let nstep = 0
let done = 0
let fmeas = 0
* only the nodes read here and by benches/tdc_post.py
save v(vdd) v(xpll.ck_upd) v(xpll.ck_sa) v(xpll.s1) v(xpll.s2) v(xpll.s3)
save v(xpll.q0) v(xpll.q1) v(xpll.q2) v(xpll.q3) v(xpll.q4)
save v(xpll.ckp) v(xpll.ckn) v(xpll.ph0) v(xpll.ph1) v(xpll.ph2) v(xpll.ph3)
save v(xpll.ph4) v(xpll.ph5) v(xpll.ph6) v(xpll.ph7) v(xpll.ph8) v(xpll.ph9)
save v(xpll.ph10) v(xpll.ph11) v(xpll.ph12) v(xpll.ph13) v(xpll.ph14) v(xpll.ph15)
stop when time > 50p
tran 5p 400n 0 10p
let vddv = v(vdd)[0]
while done eq 0
  let ta = tstep[nstep] - 4e-9
  if nstep eq 3
    let ta = tstep[nstep] - 6e-9
  end
  if nstep eq 0
*   the operating point is found at code 0; the first guess follows
    let newcode = 2048
    let newband = 7
  else
    let v0 = v(xpll.ph0) - v(xpll.ph8)
    meas tran tc1 when v0=0 rise=1 td=$&ta
    meas tran tc2 when v0=0 rise=2 td=$&ta
    meas tran tcl when v0=0 rise=LAST
    let ncyc = floor((tcl - tc1)/(tc2 - tc1) + 0.5)
    let fmeas = ncyc/(tcl - tc1)
    let fg = fmeas/1e9
    echo "trim step $&nstep: band $&bidx code $&code f $&fg GHz"
    let newcode = code
    let newband = bidx
  end
  if nstep eq 1
*   band whose guessed code for 1.2 GHz lies nearest mid-scale
    let f0 = fmeas/(1 + span*code/4095)
    let best = 1e9
    let b = 7
    while b ge 0
      let f0b = f0/(rband^(7 - b))
      let cb = (ftarget/f0b - 1)*4095/span
      if abs(cb - 2048) lt best
        let best = abs(cb - 2048)
        let newband = b
        let newcode = cb
      end
      let b = b - 1
    end
  end
  if nstep eq 2
*   code step with the band's guessed gain
    let kcode = fmeas*span/(4095*(1 + span*code/4095))
    let newcode = code + (ftarget - fmeas)/kcode
  end
  let newcode = floor(newcode + 0.5)
  if newcode gt 4095
    let newcode = 4095
  end
  if newcode lt 0
    let newcode = 0
  end
  if nstep eq 3
    let done = 1
  end
  if done eq 0
    let code = newcode
    let bidx = newband
    let bb = 7 - bidx
    let x = vddv*(floor(bb/1) - 2*floor(bb/2))
    alter vb0 dc = $&x
    let x = vddv*(floor(bb/2) - 2*floor(bb/4))
    alter vb1 dc = $&x
    let x = vddv*(floor(bb/4) - 2*floor(bb/8))
    alter vb2 dc = $&x
    let x = vddv*(floor(code/1) - 2*floor(code/2))
    alter vi0 dc = $&x
    let x = vddv*(floor(code/2) - 2*floor(code/4))
    alter vi1 dc = $&x
    let x = vddv*(floor(code/4) - 2*floor(code/8))
    alter vi2 dc = $&x
    let x = vddv*(floor(code/8) - 2*floor(code/16))
    alter vi3 dc = $&x
    let x = vddv*(floor(code/16) - 2*floor(code/32))
    alter vi4 dc = $&x
    let x = vddv*(floor(code/32) - 2*floor(code/64))
    alter vi5 dc = $&x
    let x = vddv*(floor(code/64) - 2*floor(code/128))
    alter vi6 dc = $&x
    let x = vddv*(floor(code/128) - 2*floor(code/256))
    alter vi7 dc = $&x
    let x = vddv*(floor(code/256) - 2*floor(code/512))
    alter vi8 dc = $&x
    let x = vddv*(floor(code/512) - 2*floor(code/1024))
    alter vi9 dc = $&x
    let x = vddv*(floor(code/1024) - 2*floor(code/2048))
    alter vi10 dc = $&x
    let x = vddv*(floor(code/2048) - 2*floor(code/4096))
    alter vi11 dc = $&x
    let nstep = nstep + 1
    let tnext = tstep[nstep]
    delete all
    stop when time > $&tnext
    resume
  end
end

* plan: P from the last step; the count after a crossing is read at the
* next crossing; the walk starts half a period after a crossing whose
* count is 3 mod 4, so that it passes a 3 -> 0 carry of the low two bits.
* The reference edges slow the ring by about 0.2 % (typ and slow), which
* shortens a walk by 0.4 period: it is planned over 1.75 periods.
let per = 1/fmeas
let tplan = tstep[nstep]
let tx = tplan - 2.2*per
meas tran tl when v0=0 rise=1 td=$&tx
meas tran tn when v0=0 rise=2 td=$&tx
meas tran vq0 find v(xpll.q0) at=$&tn
meas tran vq1 find v(xpll.q1) at=$&tn
let cl = (vq0 gt vddv/2) + 2*(vq1 gt vddv/2)
let j = 1
while (cl + j) % 4 ne 3
  let j = j + 1
end
let tdel = 0.3e-9
while tl + j*per + 0.5*per - tdel lt tplan + 0.5e-9
  let j = j + 4
end
* edges five ring periods apart (4.2 ns at 1.2 GHz), not the 10 ns of the
* reference: ck_sa, ck_sec, the SA flops and the samplers recover well
* within that, and a closer spacing is the harder case for them. Five
* periods, not four, so that each sampler's last sample of bit 0 holds the
* other level: the samplers take a rising bit later after a 1 (their
* keeper), which is the harder case for C3 and, with the previous level of
* bit 0 unchanged, for C1 as well (the note on the third sample's margin).
* ck_upd's ramp (3.8-5.9 ns over the corners) is restarted by each edge, so
* ck_upd rises only at fast and nothing here reads it; the decode is clocked
* when refin falls, 2.4 ns after each edge, no later than the logic takes
* sa in the loop (2.6 ns at slow)
let tref = 5*per + 1.75*per/64
let tfirst = tl + j*per + 0.5*per - tdel
let hi = 0.57*tref
let tend = tfirst + 63*tref + hi + 0.3e-9
let fring_trim_ghz = fmeas/1e9
let t_first_ns = tfirst*1e9
let t_ref_ns = tref*1e9
let n_edges = 64
let band_index = bidx
let i_code = code
echo "fring_trim_ghz = $&fring_trim_ghz"
echo "band_index = $&band_index"
echo "i_code = $&i_code"
echo "vdd_v = $&vddv"
echo "t_first_ns = $&t_first_ns"
echo "t_ref_ns = $&t_ref_ns"
echo "n_edges = $&n_edges"
alter vref pulse = [ 0 $&vddv $&tfirst 100p 100p $&hi $&tref ]
delete all
stop when time > $&tend
resume

* the walk's nodes for benches/tdc_post.py
let ck_sa = v(xpll.ck_sa)
let s1 = v(xpll.s1)
let s2 = v(xpll.s2)
let s3 = v(xpll.s3)
let q0 = v(xpll.q0)
let q1 = v(xpll.q1)
let q2 = v(xpll.q2)
let q3 = v(xpll.q3)
let q4 = v(xpll.q4)
let ck = v(xpll.ckp) - v(xpll.ckn)
let d0 = v(xpll.ph0) - v(xpll.ph8)
let d1 = v(xpll.ph1) - v(xpll.ph9)
let d2 = v(xpll.ph2) - v(xpll.ph10)
let d3 = v(xpll.ph3) - v(xpll.ph11)
let d4 = v(xpll.ph4) - v(xpll.ph12)
let d5 = v(xpll.ph5) - v(xpll.ph13)
let d6 = v(xpll.ph6) - v(xpll.ph14)
let d7 = v(xpll.ph7) - v(xpll.ph15)
set wr_singlescale
set wr_vecnames
wrdata tdc_wave.txt ck_sa s1 s2 s3 q0 q1 q2 q3 q4 ck d0 d1 d2 d3 d4 d5 d6 d7
rusage all
.endc
.end
