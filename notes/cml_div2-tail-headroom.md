# cml_div2: tails in triode with the first gate bias

**What failed.** The first clock-gate bias was a divider at 0.57 vcc
(vgb = 0.85 V). The operating point put the tail node (drain of the vbn
tail, source of the clock pair) at 0.17 V, and the divider drew 1.08 mA
where 1.2 mA was meant (scratch deck /tmp/cml/t1.sp, typ, op).

**Cause.** The clock pair at 0.13 um length needs ~0.6-0.7 V of Vgs at its
share of 600 uA, which leaves 0.85 - 0.68 V for the tail: below the 0.25 V
that doc/interfaces.md gives the unit tail.

**Fix.** vgb = 0.65 vcc (rhigh 21 k over 39 k): tail node
0.29-0.37 V while switching at typ (blk_cml deck, 1 GHz), switch Vds
>= 0.2 V under the HBT emitters (>= 0.59 V).
The highest gate voltage in operation is 1.16 V at fast (1.575 V), inside the
1.32 V limit, and with the bias off the gates sit at 0.65 vcc = 1.02 V.
