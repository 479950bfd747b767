# Loop deck: the ring's .ic snapshot broke the whole deck's operating point

**What failed.** The loop deck first started the ring at lock with `.ic` on
every stage output, emitter, steering node and HBT thermal node (a
steady-state snapshot of the ring at 1.000 GHz from its block bench). The
ring alone starts from such an `.ic`; the whole deck did not: `signoff sim
signoff/pll.toml loop --corner typ` (run of 2026-12-20, 07:5x) ended in
"Transient op failed, timestep too small" after gmin and source stepping,
with the bias nodes at NaN. With `uic` the first time point failed instead
(trouble with xring.xs0.xqsa), and with KLU the operating point failed too.

**Cause.** Holding 40 ring nodes at a mid-swing snapshot while the bias,
the DAC's gate line, the dividers' AC-coupled gates and the SA flops solve
around them asks Newton for a point far from any DC solution of the whole
circuit; the VBIC self-heating nodes then run away in the iterations
("temperature limiting function received NaN"). Without the `.ic` the same
deck finds its operating point in seconds.

**Fix.** The deck takes the plain operating point (the ring balanced at its
unstable symmetric point) and launches one edge round the ring with a 1 mA,
100 ps differential current kick on stage 0 at 0.1 ns: the fundamental runs
within a few periods, the self-heating settles (tau ~5 ns), and the logic
leaves reset at 15 ns, entering closed loop with R := Phi_u at the preset
band and I code. The counter needs no initial state, since R := Phi_u.
