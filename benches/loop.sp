ADPLL whole loop: every block in transistors, pll_ctrl co-simulated in Icarus
.param n=10
* band index and I code for N f_ref at typ, from the osc bench's band table
* (band 4: 1 GHz at 2816), N = 10 plus the 22 codes that the loop's loads add
.param preset_band={n==8 ? 2 : n==9 ? 3 : n==11 ? 5 : n==12 ? 6 : 4}
.param preset_i={n==8 ? 2324 : n==9 ? 2676 : n==11 ? 2634 : n==12 ? 2195 : 2838}
* alpha = 32 kp K T_ref = 0.1728 at K = 72.5 kHz: kp = 7.45, KP = 119 sixteenths;
* ki = kp/24 as gain_norm sets it (944/190 sixteenths); the bench sets both from its fit
.param kp=119 ki=5
.param ref_step=0 ref_edge=1000000
.csparam nn={n}
.csparam pre_i={preset_i}
.csparam pre_b={preset_band}
.csparam kpp={kp}
.csparam kii={ki}
.csparam vccv={vcc}
.csparam vddv={vdd}
.include $ROOT/analog/pll_top.sp
.include $ROOT/benches/loop_stim.inc
.include $ROOT/benches/ring_balance.inc

* one edge launched round the ring from its balanced operating point
* (notes/loop-deck-start.md; the .ic start is not taken,
* notes/loop-decks-ic-start.md)
Ikick xpll.xring.o0p xpll.xring.o0n pulse(0 1m 0.1n 10p 10p 100p 1)

.control
set num_threads=1
shell iverilog -g2012 -o pll_ctrl.vvp -Ploop_ctrl.N=$&nn -Ploop_ctrl.PRESET_I=$&pre_i -Ploop_ctrl.PRESET_BAND=$&pre_b -Ploop_ctrl.KP=$&kpp -Ploop_ctrl.KI=$&kii $ROOT/benches/loop_ctrl.sv $ROOT/rtl/clock_gate.sv $ROOT/rtl/set_reset_flop.sv $ROOT/rtl/udiv.sv $ROOT/rtl/pdc_decode.sv $ROOT/rtl/loop_filter.sv $ROOT/rtl/band_search.sv $ROOT/rtl/gain_norm.sv $ROOT/rtl/lock_detect.sv $ROOT/rtl/ref_watch.sv $ROOT/rtl/sequencer.sv $ROOT/rtl/regs.sv $ROOT/rtl/pll_ctrl.sv
save v(xpll.ckp) v(xpll.ckn) i(VCC) i(VDD) i(VDDR)
option klu
tran 5p 400n 0 10p
meas tran ivcc avg i(VCC) from=80n to=400n
meas tran ivdd avg i(VDD) from=80n to=400n
meas tran ivddr avg i(VDDR) from=80n to=400n
let analog_mw = -1000*(vccv*ivcc + vddv*(ivdd + ivddr))
echo "analog_mw = $&analog_mw"
wrdata ring.txt v(xpll.ckp)-v(xpll.ckn)
rusage all
.endc
.end
