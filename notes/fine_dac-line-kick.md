# fine_dac: I step 2047 -> 2048 never settled to 1 LSB

**What failed.** With on/off cells (a cell's switch opens and its source's
drain falls to vss), the I step 2047 -> 2048 overshot by ~3 % and was still
~2 uA (20 LSB) high 11 ns later; the P step disturbed ifine by the same
mechanism (`signoff sim signoff/pll.toml blk_fine_dac --corner typ`,
i_settle_2047_2048_ns = 11.5 = the whole window, ifine 207 uA at 6 ns for
a final 201.5 uA).

**Cause.** All cells share the gate line vb (~80 pF of long-channel gates,
driven through a follower with tau ~30-100 ns). A cell that switches off
goes into triode: its gate-drain capacitance jumps to ~WLCox/2 and its
channel charge comes from vb; a cell switching on gives it back, at a
different time. A 64-unit segment moves ~0.1 pC, a few mV on vb, and every
cell's current follows by gm/Id x dvb (~8 /V). Fixing the dump device's
gate at a constant (vdd - 0.2 V) kept the drains up but stole current from
the on cells whenever the pin sat low (ifine 24 % lower at 0.5 V than at
1.25 V, -45 %/V on vdd): rejected.

**Fix.** Every cell always conducts and is steered, one path at a time: a
segment into r_k (column line) or s_k (its complement), the row pair
routing each to ifine or to vdd (dump); binary and P cells by a switch and
its complement. A cell's drain then stays at vdd - Vgs(switch) in both
states and vb sees no charge. The decoder lines were resized (s = 4) once
a slow complement line (~1 ns) was seen to leave a cell with neither path
for 3 ns, its drain collapsing as before. Result at typ: I step 2047 -> 2048 settles to 1 LSB in 2.37 ns, P step
-63 -> 63 in 0.48 ns (`signoff sim signoff/pll.toml blk_fine_dac --corner
typ`). Bench note: the output sources sit behind 100 ohm for the
transient; straight from an ideal source the current showed trap's
point-to-point ringing (+-0.35 uA), which read as "never settled".
