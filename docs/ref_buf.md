# ref_buf: reference path (datasheet)

Two-inverter clock path to the 8 SA flops (star) and a matched copy for
sec_delay; an RC ramp (rppd + MIM), Schmitt trigger and tapered inverters
for the logic clock ck_upd. 22 MOS, one rppd, two MIM, one dummy wire
estimate. Source: `analog/ref_buf.sp`. Bench:
`signoff sim signoff/pll.toml blk_ref_buf --corner CORNER`
(`benches/blocks/ref_buf.sp`): 8 sa_flop instances on a star (20 ohm, 15 fF
an arm), sec_delay input 3 fF + 15 fF, ck_upd 20 fF; the branch supply is the
rail through 1 ohm with 20 pF of local decoupling (the assumption behind R13).

| figure | typ | slow | fast | budget |
|---|---|---|---|---|
| refin -> ck_sa at the flop pins (ps) | 116 | 157 | 91 | |
| ck_sec - ck_sa (ps) | 1.0 | 1.4 | 0.8 | <= 5 |
| skew of the 8 SA clocks, schematic (ps) | 0 | 0 | 0 | <= 3 (layout sets it) |
| d(t_sa)/d(vdd) (ps/mV) | -0.100 | -0.169 | -0.057 | <= 0.1 (unmet slow) |
| same, to the flops' sampling edge (ps/mV) | -0.21 | -0.34 | -0.13 | |
| ck_sa rise / fall 10-90 % (ps) | 110 / 58 | 155 / 81 | 80 / 44 | |
| ck_sec rise / fall (ps) | 107 / 57 | 150 / 80 | 78 / 43 | |
| refin -> ck_upd rising (ns) | 4.00 | 4.97 | 3.13 | 3-5.5 |
| ck_upd falls after refin rises (ns) | 5.51 | 5.70 | 5.37 | |
| ck_upd rise / fall (ps) | 48 / 43 | 68 / 61 | 35 / 32 | |
| ramp margin at the Schmitt trip (mV) | 113 | 16 | 232 | thin at slow |
| ck_upd rising edges a period | 1 | 1 | 1 | 1 |
| supply current (uA) | 149 | 141 | 158 | |

Open: notes/ref_buf-upd-margin.md (slow ramp margin); d(t_sa)/d(vdd) at slow.
