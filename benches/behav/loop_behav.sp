ADPLL loop on behavioural stand-ins (benches/behav/blocks.sp)
* The loop deck's twin, for closing the loop before the transistor blocks
* existed and for checking the logic and the post-processing quickly. Run by
* benches/behav/run.sh; never a sign-off bench.
.param vdd=1.2 vcc=1.5 n=10
.param preset_i=2048 preset_band=4 kp=45 ki=3
.csparam nn={n}
.csparam pre_i={preset_i}
.csparam pre_b={preset_band}
.csparam kpp={kp}
.csparam kii={ki}
.include $ROOT/benches/behav/blocks.sp
.include $ROOT/analog/pll_top.sp
.include $ROOT/benches/loop_stim.inc
.ic v(xpll.xring.x)=0 v(xpll.xring.y)=1
.control
set num_threads=1
shell iverilog -g2012 -o pll_ctrl.vvp -Ploop_ctrl.N=$&nn -Ploop_ctrl.PRESET_I=$&pre_i -Ploop_ctrl.PRESET_BAND=$&pre_b -Ploop_ctrl.KP=$&kpp -Ploop_ctrl.KI=$&kii $ROOT/benches/loop_ctrl.sv $RTLFILES
tran 10p 400n 0 10p
meas tran pvcc avg i(VCC) from=80n to=400n
meas tran pvdd avg i(VDD) from=80n to=400n
meas tran pvddr avg i(VDDR) from=80n to=400n
let pmw = -1000*(1.5*pvcc + 1.2*pvdd + 1.2*pvddr)
echo "power_mw = $&pmw"
wrdata ring.txt v(xpll.ckp)-v(xpll.ckn)
.endc
.end
