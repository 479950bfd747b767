ADPLL whole loop: every block in transistors, pll_ctrl co-simulated in Icarus
* The loop at one corner (the locked rows judge typ): a 100 MHz reference
* with 20 ps edges, N = n, started at lock: the ring kicked into its
* fundamental at the preset band and I code that give N f_ref (band index 4,
* I code 1813 at typ for N = 10; table below), the logic from the same
* preset, entering closed loop (R := Phi_u) on the first ck_upd edge after
* reset; the counter needs no initial state, since R := Phi_u. Prints
* power_mw (mean from the 1.5 V and both 1.2 V rails from 80 ns to the end,
* about the judged window); benches/loop_post.py prints locked and spur_dbc
* from ctrl.log and ring.txt.
*
* Loop gains: K = 78.4 kHz per I code at the 1 GHz point (blk_ring_core,
* typ), alpha = 32 kp K T_ref = 0.18 gives kp = 7.18: KP = 115 sixteenths;
* ki = kp/16: KI = 7. gain_norm, which will set them on chip, is not built.
.param n=10
* Presets at typ (band search and gain normalisation are not built): the
* band index and I code that give N f_ref. N = 10 is this deck's own
* open-loop start (the ring alone reads 1787 in its bench, and the loaded
* loop runs 0.2 % slower); the others are read off the ring core's tuning
* table at typ (blk_ring_core, f at codes 0/1024/2048/3072/4095 per band,
* cubic fit) with the same 0.2 % and the band nearest mid-code. The loop
* pulls in only some 60 codes (I is frozen while p saturates, R9), so at
* the slow and fast corners, or far from typ, it may not lock until band
* search exists.
.param preset_band={n==8 ? 0 : n==9 ? 2 : n==11 ? 5 : n==12 ? 7 : 4}
.param preset_i={n==8 ? 1630 : n==9 ? 1865 : n==11 ? 2320 : n==12 ? 1770 : 1813}
.param kp=115 ki=7
.csparam nn={n}
.csparam pre_i={preset_i}
.csparam pre_b={preset_band}
.csparam kpp={kp}
.csparam kii={ki}
.csparam vccv={vcc}
.csparam vddv={vdd}
.include $ROOT/analog/pll_top.sp
.include $ROOT/benches/loop_stim.inc

* Start: the operating point of the whole loop (the ring at its balanced,
* unstable point), then a differential current kick on stage 0 launches one
* edge round the ring: the fundamental, running at the preset code within a
* few periods; the HBTs' self-heating settles (tau ~5 ns) before the logic
* leaves reset at 15 ns. (A .ic snapshot of the running ring made the whole
* deck's operating point fail: notes/loop-deck-start.md.)
Ikick xpll.xring.o0p xpll.xring.o0n pulse(0 1m 0.1n 10p 10p 100p 1)

.control
set num_threads=1
shell iverilog -g2012 -o pll_ctrl.vvp -Ploop_ctrl.N=$&nn -Ploop_ctrl.PRESET_I=$&pre_i -Ploop_ctrl.PRESET_BAND=$&pre_b -Ploop_ctrl.KP=$&kpp -Ploop_ctrl.KI=$&kii $ROOT/benches/loop_ctrl.sv $ROOT/rtl/pdc_decode.sv $ROOT/rtl/loop_filter.sv $ROOT/rtl/pll_ctrl.sv
tran 5p 400n 0 10p
meas tran ivcc avg i(VCC) from=80n to=400n
meas tran ivdd avg i(VDD) from=80n to=400n
meas tran ivddr avg i(VDDR) from=80n to=400n
let power_mw = -1000*(vccv*ivcc + vddv*(ivdd + ivddr))
echo "power_mw = $&power_mw"
wrdata ring.txt v(xpll.ckp)-v(xpll.ckn)
.endc
.end
