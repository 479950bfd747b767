.subckt bias vcc vss en vbn iref

* ptat core: iref follows absolute temperature, which holds the ring's delay
xpt vcc vss en enb pga pca spa bias_core
XRSA spa vss vss rppd w=1u l=22.7u b=0                ; ~5 kohm: 10 uA at typ

* flat core: rsil rises almost as absolute temperature, so Ut/RS and the ring's swing hold
xfl vcc vss en enb pgb pcb spb bias_core
XRSB spb vss vss rsil w=0.5u l=442u b=0               ; ~5 kohm of rsil: 10 uA at typ

* tail reference: 10 x the flat branch into the unit tail, diode-connected
XM5  x5 pgb vcc vcc sg13_hv_pmos w=80u l=1u m=10
XM5C vbn pcb x5 vcc sg13_hv_pmos w=40u l=0.5u m=10
XMBN vbn vbn vss vss sg13_lv_nmos w=10.3u l=1u       ; 3 % wider: it sits at vds ~0.45 V, the tails nearer 0.6 V

* 10 uA to fine_dac, ptat
XM6  x6 pga vcc vcc sg13_hv_pmos w=80u l=1u
XM6C iref pca x6 vcc sg13_hv_pmos w=40u l=0.5u

* enable
XIP  enb en vcc vcc sg13_hv_pmos w=1u l=0.5u          ; hv inverter on vcc: en = 1.2 V leaves 0.3 V on the pmos
XIN  enb en vss vss sg13_hv_nmos w=1u l=0.5u
XEV  vbn enb vss vss sg13_hv_nmos w=2u l=0.5u         ; off: vbn to vss

* constant-gm core: weak-inversion beta multiplier, I0 = n Ut ln(4) / RS, RS outside
.subckt bias_core vcc vss en enb pg pc s2
XM1  a a vss vss sg13_lv_nmos w=16u l=2u              ; diode, weak inversion: small I0 RS leaves headroom
XM2  d2 a s2 vss sg13_lv_nmos w=16u l=2u m=4          ; K = 4
XH2  pc vcc h2 vss sg13_hv_nmos w=8u l=0.5u           ; guard: closed when on; off, h2 <= vcc - vth(hv)
XK2  h2 gk d2 vss sg13_lv_nmos w=16u l=2u             ; regulated cascode: holds XM2's drain whatever vcc
XM7  x7 pg vcc vcc sg13_hv_pmos w=40u l=1u            ; ~5 uA for the booster
XM7C gk pc x7 vcc sg13_hv_pmos w=20u l=0.5u
XKB  gk d2 vss vss sg13_lv_nmos w=8u l=4u             ; booster: d2 at vgs(XKB) ~0.3 V, gain ~100
XM3  x3 pg vcc vcc sg13_hv_pmos w=80u l=1u            ; wide for vsg ~0.75 V at 1.425 V
XM3C a pc x3 vcc sg13_hv_pmos w=40u l=0.5u            ; short, so pc settles in ~40 ns
XM4  x4 pg vcc vcc sg13_hv_pmos w=80u l=1u
XM4C pg pc x4 vcc sg13_hv_pmos w=40u l=0.5u
XRC  pg pc vss rppd w=1u l=77u b=0                    ; ~20 kohm: cascode bias pc = pg - 0.2 V

* start-up
XSS  st pg vcc vcc sg13_hv_pmos w=40u l=1u            ; ~5 uA when running: st high
XSB  st en vss vss sg13_hv_nmos w=0.5u l=5u           ; bleed ~2 uA: st low within ~10 ns when dead
XSI  a st pg vcc sg13_hv_pmos w=4u l=0.5u             ; pulls pg down and lifts a
XSJ  a st pc vcc sg13_hv_pmos w=4u l=0.5u             ; and pc with it, else 150 ns through RC

* enable
XEP  pg en vcc vcc sg13_hv_pmos w=1u l=0.5u           ; off: mirror gates to vcc
XES  st en vcc vcc sg13_hv_pmos w=1u l=0.5u
XEA  a enb vss vss sg13_hv_nmos w=1u l=0.5u
XEK  gk enb vss vss sg13_hv_nmos w=1u l=0.5u          ; gk to vss (XKB is lv)
.ends bias_core

.ends bias
