* blk_bias: bias block bench (operating point, vcc sensitivity, enable, start-up)
* Load on vbn: 100 unit-tail gates (sg13_lv_nmos w=10u l=1u), 99 as a lumped
* load at Vds 0.6 V and one measured (the tail current figure), ~15 pF.
* iref into a 0.7 V source (fine_dac's pin sits at ~0.71 V).

Vcc vcc 0 dc {vcc} pwl(0 {vcc} 2.5u {vcc} 2.6u 0 3u 0 4u {vcc})
Ven en 0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd})
Vpin pin 0 0.7
Vir iref pin 0
Xdut vcc 0 en vbn iref bias
Xtail td vbn 0 0 sg13_lv_nmos w=10u l=1u
Vtd td 0 0.6
Xload dl vbn 0 0 sg13_lv_nmos w=10u l=1u m=99
Vdl dl 0 0.6
* vcc +-50 mV about the corner's value, for the sensitivity
Vlo nlo 0 {vcc-0.05}
Vhi nhi 0 {vcc+0.05}
Vno nno 0 {vcc}
Rlo nlo 0 1k
Rhi nhi 0 1k
Rno nno 0 1k

.control
set num_threads=1
* operating point, vcc = {vcc}, en = 1
op
set vlo = $&v(nlo)
set vhi = $&v(nhi)
set vno = $&v(nno)
let it = -i(vtd)*1e6
let ir = i(vir)*1e6
let icc = -i(vcc)*1e6
echo "tail_ua = $&it"
echo "iref_ua = $&ir"
echo "vbn_v = $&v(vbn)"
echo "supply_ua = $&icc"
set it0 = $&it
set ir0 = $&ir
* tail at the ends of its Vds window, iref at the ends of the pin window
alter vtd dc=0.25
op
let t25 = -i(vtd)*1e6
echo "tail_vds0v25_ua = $&t25"
alter vtd dc=1.0
op
let t100 = -i(vtd)*1e6
echo "tail_vds1v0_ua = $&t100"
alter vtd dc=0.6
alter vpin dc=0.3
op
let r3 = i(vir)*1e6
echo "iref_pin0v3_ua = $&r3"
alter vpin dc=0.9
op
let r9 = i(vir)*1e6
echo "iref_pin0v9_ua = $&r9"
alter vpin dc=0.7
* vcc sensitivity: slope over vcc +-50 mV
alter vcc dc=$vlo
op
set itl = $&i(vtd)
set irl = $&i(vir)
alter vcc dc=$vhi
op
let stail = 100*(-i(vtd) + $itl)*1e6/0.1/$it0
let siref = 100*(i(vir) - $irl)*1e6/0.1/$ir0
echo "tail_vcc_pct_per_v = $&stail"
echo "iref_vcc_pct_per_v = $&siref"
alter vcc dc=$vno
* off: en = 0
alter ven dc=0
op
let itoff = -i(vtd)*1e9
let iccoff = -i(vcc)*1e9
echo "tail_off_na = $&itoff"
echo "supply_off_na = $&iccoff"
echo "vbn_off_v = $&v(vbn)"

* transient: en rises at 100 ns (vcc on); at 2.5 us vcc falls, and
* ramps again 3-4 us with en high (start-up from the rail) ----
tran 1n 6u 0 2n
let itr = -i(vtd)
let fin1 = itr[length(itr)-1]
let k1 = (time gt 2.3u) * (time lt 2.4u)
let fin0 = mean(itr * k1)/mean(k1)
let w1 = (time gt 100n) * (time lt 2.4u)
let bad1 = w1 * (abs(itr - fin0) gt 0.01*fin0)
let ts1 = (vecmax(time * bad1) - 100n)*1e9
echo "settle_en_1pct_ns = $&ts1"
let bad1b = w1 * (abs(itr - fin0) gt 0.001*fin0)
let ts1b = (vecmax(time * bad1b) - 100n)*1e9
echo "settle_en_0p1pct_ns = $&ts1b"
let w2 = (time gt 3u)
let bad2 = w2 * (abs(itr - fin1) gt 0.01*fin1)
let ts2 = (vecmax(time * bad2) - 4u)*1e9
echo "settle_vcc_ramp_1pct_ns = $&ts2"
let iend = fin1*1e6
echo "tail_end_ua = $&iend"
wrdata en_step.txt itr v(vbn) i(vir)
.endc
.end
