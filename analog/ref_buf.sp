.subckt ref_buf vdd vss refin ck_sa ck_sec ck_upd

* clock path: two stages; ck_sec's driver copies ck_sa's and carries a
* copy of its load, so the two track over corners and vdd
Mi_p   n1    refin vdd vdd sg13_lv_pmos w=16u l=0.13u
Mi_n   n1    refin vss vss sg13_lv_nmos w=8u  l=0.13u
Msa_p  ck_sa  n1  vdd vdd sg13_lv_pmos w=16u l=0.13u    ; a slower rise: its mid-point moves up with vdd, offsetting the drive
Msa_n  ck_sa  n1  vss vss sg13_lv_nmos w=16u l=0.13u
Msc_p  ck_sec n1  vdd vdd sg13_lv_pmos w=16u l=0.13u
Msc_n  ck_sec n1  vss vss sg13_lv_nmos w=16u l=0.13u
* dummy: 8 flop clock inverters and ck_sa's h-tree less ck_sec's own route
* and sec_delay's input, so ck_sec's load equals ck_sa's routed load
Mdm_p  ckd    ck_sec vdd vdd sg13_lv_pmos w=3u  l=0.13u m=8
Mdm_n  ckd    ck_sec vss vss sg13_lv_nmos w=1.5u l=0.13u m=8
Cdm_o  ckd    vss cap_cmim w=11u  l=11u
Cw_dm  ck_sec vss 67f                                ; 93 fF tree less 25.6 fF route and ~1 fF input

* one-shot on refin rising: high until a3, three slow stages later, rises
Ma1_p  a1    n1   vdd vdd sg13_lv_pmos w=0.6u l=0.25u
Ma1_n  a1    n1   vss vss sg13_lv_nmos w=0.3u l=0.25u
Ma2_p  a2    a1   vdd vdd sg13_lv_pmos w=0.6u l=0.25u
Ma2_n  a2    a1   vss vss sg13_lv_nmos w=0.3u l=0.25u
Ma3_p  a3    a2   vdd vdd sg13_lv_pmos w=0.6u l=0.25u
Ma3_n  a3    a2   vss vss sg13_lv_nmos w=0.3u l=0.25u
Mo_p1  op    n1   vdd vdd sg13_lv_pmos w=6u  l=0.13u    ; nor2(n1, a3)
Mo_p2  rst   a3   op  vdd sg13_lv_pmos w=6u  l=0.13u
Mo_n1  rst   n1   vss vss sg13_lv_nmos w=1u  l=0.13u
Mo_n2  rst   a3   vss vss sg13_lv_nmos w=1u  l=0.13u

* ck_upd: an RC ramp from vdd, emptied by the one-shot, so it has the
* whole period at any reference duty
Ru     vdd   r    vss rppd w=0.5u l=33u b=0             ; ~19 kohm
Cu     r     vss  cap_cmim w=13.2u l=13.2u              ; 265 fF, RC ~5 ns: ck_upd ~5.9 ns after refin at slow
Mu_n   r     rst  vss vss sg13_lv_nmos w=8u l=0.13u     ; empties 265 fF well inside the one-shot
* schmitt trigger, inverting: vt+ ~0.72 V, vt- ~0.5 V
Ms_p1  sp    r    vdd vdd sg13_lv_pmos w=1u  l=0.13u
Ms_p2  s     r    sp  vdd sg13_lv_pmos w=1u  l=0.13u
Ms_n2  s     r    sn  vss sg13_lv_nmos w=2u  l=0.13u
Ms_n1  sn    r    vss vss sg13_lv_nmos w=2u  l=0.13u
Ms_pf  sp    s    vss vdd sg13_lv_pmos w=0.3u l=0.13u
Ms_nf  sn    s    vdd vss sg13_lv_nmos w=0.5u l=0.13u
* taper into the logic's clock input
Mo1_p  o1    s    vdd vdd sg13_lv_pmos w=1u  l=0.13u
Mo1_n  o1    s    vss vss sg13_lv_nmos w=0.5u l=0.13u
Mo2_p  o2    o1   vdd vdd sg13_lv_pmos w=2u  l=0.13u
Mo2_n  o2    o1   vss vss sg13_lv_nmos w=1u  l=0.13u
Mo3_p  ck_upd o2  vdd vdd sg13_lv_pmos w=6u  l=0.13u
Mo3_n  ck_upd o2  vss vss sg13_lv_nmos w=3u  l=0.13u
.ends ref_buf
