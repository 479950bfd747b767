# Loop decks: the .ic start left the agree deck's ring off the model

**What failed.** The agree deck, the loop deck, and the settling run's tap fit
were started from benches/ring_start.inc: the ring from a frozen wave, and the
dividers and latch each set to one side by .ic, in place of the balanced
.nodeset and the 1 mA kick. The agree bench at typ then printed
step_error_pct 35.6 % against 3.2 % in R8. Its other figures were locked 1,
count_right 1 and correction_sign 1 (`PLL_LONE_CORES=1 signoff sim
signoff/pll.toml agree --corner typ --out build/work/agree/typ_lean`,
2026-12-22 06:47-07:28). The same deck with the balanced start and the kick
back, with KLU and with that run's presets and pll_ctrl.vvp, gave 3.2 %
(build/work/hand/agree_old, 07:39-07:54). So the start is the cause, and KLU
is not.

**Cause (in part).** The bench reads the ring's offset from the model
between BASE_FROM (12 ns) and the step's edge (52 ns), then carries it over
the 16 judged edges. After the .ic start, that offset depends on where the
window opens: -22, 68, 128, 181 and 217 ppm from 6, 12, 22, 32 and 42 ns.
After the step the ring runs about 400 ppm ahead of the model, for a
difference of 1.07 LSB at the last edge. The ring's frequency was still
moving more than 50 ns after the start. The tap fit with constant codes from
its operating point held its frequency within 30 ppm from 8 to 36 ns
(build/work/hand/tapfit3). In the loop decks the logic's bridges sit at 0 in
the operating point and step to the presets just after t = 0, so the drift
may come from the frozen state meeting that step. Not found.

The tap fit had two more problems under the .ic start
(notes/settle-tap-fit-start.md):
- the first divider's delay read 15 % high;
- its operating point, and the Sparse agree slice's, converged only by
  source stepping.

**Fix.** The agree and loop decks and the tap fit keep the balanced .nodeset
and the kick, with KLU and `rusage all`. With that deck, the runs at typ
(2026-12-22, about 08:26-09:04) gave:
- agree (`--out build/work/agree/typ_lean2`): step_error_pct 3.2, locked 1;
- loop (`--out build/work/loop/typ_lean2`): locked 1, power_mw 25.423,
  spur_dbc -43.8.

**KLU.** Each pair was run by hand at typ with the run's .spiceinit, one
ngspice at a time.
- Agree deck, first 60 ns (build/work/hand/agree40): Sparse 396.3 s in all,
  KLU 231.4 s (-41.6 %); transient 311.4 s against 200.9 s (-35.5 %); 6,297
  time points and 107 rejected in both. analog_mw was 23.4100 against
  23.4099, and the three ctrl.log rows were equal. The ring's crossings
  differ by a constant 2.4 ps, set in the first 6 ns, which cancels in the
  phase from the step's edge.
- Settling deck, first 300 ns (build/work/hand/settle300): Sparse 176.7 s,
  KLU 150.4 s (-14.9 %); 8,352 time points, 36,947 iterations and 765
  rejected in both. The 299 crossings were equal to the last printed digit.
- KLU works with the d_cosim co-simulation in both.

**Pending rows, as far as these decks go.**
- ring_core_op: the agree, loop and settling-fit decks still seek the ring's
  balance by .nodeset. At typ every one of their operating points converged
  by dynamic gmin stepping in the runs above. The .ic start of ring_start.inc
  was tried in them and not kept, for the drift above.
- ideal_sources_loop, the kick: the decks still start the ring with the
  1 mA, 100 ps kick across stage 0. The .ic start was tried and is not used
  (this note). The settling run's own deck has no transistor ring: it starts
  its behavioural DCO with `.ic v(dco_th)=0` and `uic`, unchanged.
