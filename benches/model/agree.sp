ADPLL whole loop at one corner: a reference phase step against the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/analog/pll_top.sp
.include $ROOT/benches/loop_stim.inc
.include $ROOT/benches/ring_balance.inc
* a 1 pa/v shunt on every node: klu found no operating point without it at
* fast (notes/model-decks-klu.md)
.option rshunt=1e12

* the step and the run's length; presets and gains are in pll_ctrl.vvp
* (benches/model/agree.py)
.include agree_presets.inc
.csparam tstop={t_stop}
.csparam vccv={vcc}
.csparam vddv={vdd}

* start: one edge launched round the ring from its balanced operating point,
* as in the loop deck; the .ic start of benches/ring_start.inc left the
* ring's phase drifting from the model after the step (step error 35.6 %
* at typ against 3.2 %, notes/loop-decks-ic-start.md)
Ikick xpll.xring.o0p xpll.xring.o0n pulse(0 1m 0.1n 10p 10p 100p 1)

.control
set num_threads=1
* ngspice cuts trtol to 1 for pll_ctrl's xspice devices, which read settled
* levels; the analog part takes 2, so that the step shortens where the first
* divider flips under a ring edge (at 7 it held 10 ps through the flip and
* stopped at fast, notes/agree-fast-timestep.md)
set xtrtol=2
* only the counter tap pair and the rails are kept: every node kept costs memory each step
save v(xpll.ckp) v(xpll.ckn) i(VCC) i(VDD) i(VDDR)
* klu: the same time points and codes as sparse, 40 % less time (notes/loop-decks-ic-start.md)
option klu
tran 5p $&tstop 0 10p
wrdata ring.txt v(xpll.ckp)-v(xpll.ckn)
* rails after the ring's start, for the whole IP's power
meas tran ivcc avg i(VCC) from=20n to=$&tstop
meas tran ivdd avg i(VDD) from=20n to=$&tstop
meas tran ivddr avg i(VDDR) from=20n to=$&tstop
let analog_mw = -1000*(vccv*ivcc + vddv*(ivdd + ivddr))
echo "analog_mw = $&analog_mw"
rusage all
.endc
.end
