* bias: constant-gm reference of the ADPLL, on vcc (1.5 V).
*
*   vbn   gate voltage of the unit tail (sg13_lv_nmos w=10u l=1u): 100 uA at typ
*   iref  10 uA sourced into fine_dac's iref pin (pin at 0.3-0.9 V)
*   en    1.2 V logic, 1 = on; 0 = every branch off, vbn pulled to vss
*
* Core: a beta multiplier in weak inversion, XM1 (diode) and XM2 (4 x XM1)
*   with RS in XM2's source: I0 = n Ut ln(4)/RS = 10 uA at typ, so
*   gm(XM1) = I0/(n Ut) = ln(4)/RS, set by a resistor: constant gm. Weak
*   inversion keeps I0 x RS at ~60 mV, which buys the headroom below.
* Supply rejection (<= 0.5 %/V asked; < 0.01 %/V simulated at typ):
*   - every PMOS is cascoded (wide-swing, self-biased: RC in the diode
*     branch drops I0 x RC = 0.2 V between the mirror gate pg and the
*     cascode gate pc), so no current copy sees vcc on its Vds;
*   - XM2's drain is held by the cascode XK2, regulated: XKB (fed 5 uA by a
*     cascoded copy) drives XK2's gate so that d2 stays at Vgs(XKB) ~0.3 V.
*     Without the cascode XM2's drain followed vcc and the core moved by
*     32 %/V; with a plain cascode, by 1.5 %/V (its drain still moved
*     5 mV): notes/bias-supply-rejection.md.
*   Headroom at 1.425 V (slow): Vsg(HV PMOS) ~0.75 V + 0.25 V (RC, at slow) leaves
*   pc ~0.45 V for XH2 + XK2 above XM2's drain (~0.3 V).
* vbn: a 10 x copy (100 uA) into XMBN, the unit tail itself diode-connected,
*   so vbn reproduces 100 uA in the tails (3 % wider: the diode sits at
*   Vds = vbn ~0.45 V, the tails nearer 0.6 V).
* Voltage limits (1.32 V on LV devices, every state): all PMOS are HV (their
*   drains reach vss while off). The LV NMOS see at most ~0.9 V: XK2's drain
*   sits under XH2, an HV NMOS with its gate at vcc (a closed switch when on;
*   off, it holds h2 at vcc - Vth(HV)); every other LV drain falls to vss.
* Start-up: XSS senses the mirror (pg low = running) against the bleed XSB;
*   in the zero-current state st falls and XSI pulls current from the mirror
*   gate pg and the cascode gate pc into XM1: the PMOS (so XK2's gate) and
*   the NMOS start together.
*   (A first version injected into XM1 alone: XK2's gate stayed at 0 and
*   the core could not start: notes/bias-start-up.md.)
* Enable: en = 0 pulls pg and st to vcc (HV PMOS, gate en: at en = 1.2 V they
*   see 0.3 V, below the HV threshold) and a and vbn to vss (HV NMOS, gate
*   enb from an HV inverter on vcc).
* Load assumed on vbn: 100 unit-tail gates (~15 pF); settling is set by
*   the core's start (the pg/pc gate nodes), not by XMBN into the load.
* Simulated (signoff sim signoff/pll.toml blk_bias --corner typ|slow|fast):
*   unit tail at Vds 0.6 V: 100.3 / 123.7 / 88.5 uA (typ / slow / fast),
*   89.5-108.7 uA over Vds 0.25-1.0 V at typ; iref 10.01 / 12.65 / 8.61 uA;
*   slope on vcc (+-50 mV): 0.15 / -0.11 / 0.15 %/V (tail), same for iref;
*   within 1 % 0.64 / 0.67 / 0.52 us after en, 0.1 % by 0.81 / 0.86 /
*   0.68 us; vcc current 0.137 / 0.172 / 0.119 mA on, < 0.11 uA off
*   (tail < 70 nA off, vbn at vss). The corner spread of the current
*   (+23 % / -12 %) is the constant-gm law (gm set by RS), not an error.
* Devices: 27 MOS and 2 rppd.

.subckt bias vcc vss en vbn iref

* ---- core (I0 = 10 uA a branch) ----
XM1  a a vss vss sg13_lv_nmos w=16u l=2u             ; diode, weak inversion at 10 uA: small I0*RS leaves headroom
XM2  d2 a s2 vss sg13_lv_nmos w=16u l=2u m=4         ; K = 4 (its drain is regulated, so l=2u is enough)
XRS  s2 vss vss rppd w=1u l=22.7u b=0                ; RS ~5 kohm: sets I0 = 10 uA and gm = ln(4)/RS at typ
XH2  pc vcc h2 vss sg13_hv_nmos w=8u l=0.5u          ; guard: a closed switch when on; off, h2 <= vcc - Vth(HV)
XK2  h2 gk d2 vss sg13_lv_nmos w=16u l=2u            ; cascode: holds XM2's drain whatever vcc
XM7  x7 pg vcc vcc sg13_hv_pmos w=40u l=1u           ; ~5 uA for the booster, itself cascoded
XM7C gk pc x7 vcc sg13_hv_pmos w=20u l=0.5u
XKB  gk d2 vss vss sg13_lv_nmos w=8u l=4u             ; booster: holds d2 at Vgs(XKB, 5 uA) ~0.3 V with gain ~100
XM3  x3 pg vcc vcc sg13_hv_pmos w=80u l=1u           ; mirror: wide for Vsg ~0.75 V (headroom at 1.425 V)
XM3C a pc x3 vcc sg13_hv_pmos w=40u l=0.5u           ; its cascode: short, so pc (~1.5 pF) settles in ~40 ns
XM4  x4 pg vcc vcc sg13_hv_pmos w=80u l=1u           ; diode side (through XM4C and RC)
XM4C pg pc x4 vcc sg13_hv_pmos w=40u l=0.5u
XRC  pg pc vss rppd w=1u l=77u b=0                    ; RC ~20 kohm: pc = pg - 0.2 V (cascode bias)

* ---- outputs ----
XM5  x5 pg vcc vcc sg13_hv_pmos w=80u l=1u m=10      ; 100 uA
XM5C vbn pc x5 vcc sg13_hv_pmos w=40u l=0.5u m=10
XMBN vbn vbn vss vss sg13_lv_nmos w=10.3u l=1u       ; the unit tail, diode-connected; 3 % wider: it sits at
*                                                      Vds = vbn ~0.45 V, the tails at ~0.6 V
XM6  x6 pg vcc vcc sg13_hv_pmos w=80u l=1u           ; 10 uA to fine_dac
XM6C iref pc x6 vcc sg13_hv_pmos w=40u l=0.5u

* ---- start-up ----
XSS  st pg vcc vcc sg13_hv_pmos w=40u l=1u           ; ~5 uA when running: st high
XSB  st en vss vss sg13_hv_nmos w=0.5u l=5u          ; bleed, ~2 uA: st low within ~10 ns when the core is dead
XSI  a st pg vcc sg13_hv_pmos w=4u l=0.5u            ; while st is low: pulls pg (~6 pF of PMOS gates) down and lifts a
XSJ  a st pc vcc sg13_hv_pmos w=4u l=0.5u            ; and pc (the cascodes' ~6 pF) with it: through RC alone, 150 ns

* ---- enable ----
XIP  enb en vcc vcc sg13_hv_pmos w=1u l=0.5u         ; HV inverter on vcc: en = 1.2 V leaves 0.3 V on the PMOS
XIN  enb en vss vss sg13_hv_nmos w=1u l=0.5u
XEP  pg en vcc vcc sg13_hv_pmos w=1u l=0.5u          ; off: mirror gates to vcc
XES  st en vcc vcc sg13_hv_pmos w=1u l=0.5u          ; off: start-up quiet
XEA  a enb vss vss sg13_hv_nmos w=1u l=0.5u          ; off: core gate to vss
XEV  vbn enb vss vss sg13_hv_nmos w=2u l=0.5u        ; off: vbn to vss
XEK  gk enb vss vss sg13_hv_nmos w=1u l=0.5u         ; off: gk to vss (XKB is LV)
.ends bias
