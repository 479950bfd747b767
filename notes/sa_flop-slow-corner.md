# sa_flop: tau over budget (typ 29 ps, slow 43 ps); slow clk -> q and aperture (open)

**What failed.** At the slow corner (ss, 1.14 V, 125 C), blk_sa_flop gives
tau 43 ps (budget 25), clk -> q 0.88 ns at 10 mV and 0.98 ns at 1 mV (inputs
valid <= 1 ns for the logic), aperture 6.6 ps (budget 5), and the sampling
instant at tap common mode 0.65 V lies beyond 260 ps after the clock.
An earlier typ run printed tau 20 ps for the same reason, and a first slow run showed a false -37 mV "memory": the bench read the
decision 0.74 ns after the clock, before slow decisions had finished.

**Cause.** At typ the latch's static trip point (~0.58 V) leaves each device
~0.2 V of overdrive (lv Vt ~0.4 V on 1.2 V); a latch sweep (W 2-8u, P:N
ratios, lighter loads) never went below ~22 ps. At 125 C and 1.14 V the input pair at |Vgs| ~0.5 V integrates
slowly and the latch trip point leaves ~0.15 V of overdrive per device.

**Fix so far.** The bench now reads decisions 2.1 ns after the clock (the
false memory is gone: 0.00 mV). The circuit is not yet fixed: candidates are
a complementary (NMOS + PMOS) preamp so that the stronger pair carries the
signal at every common mode, or taps biased lower (0.45 V) by the ring, which
gives the PMOS pair 0.1 V more drive. The logic reads at ~4 ns, where the
MTBF is 10^42 s at typ and 10^23 s at slow. The ring's taps move with
temperature (1.35 V - Vbe: ~0.72 V at 125 C, ~0.43 V at -40 C), so the real
slow case is CM ~0.7 V, worse than the bench's 0.55 V.

**Run.** `signoff sim signoff/pll.toml blk_sa_flop --corner slow`.

**Retiming considered (the design review's R44), not taken.** A retiming
stage inside each flop was drawn up: an rppd ramp from clk (0.5 x 70 um,
about 37 kohm) into a 100 fF MIM, emptied while clk is low, two inverters,
and a static master-slave flop that takes the SR latch's output again about
2.6 ns after the sampling edge, 34 devices a flop. At tau 43 ps and a 1 mV
decision at 0.98 ns, 2.5 ns of resolution gives a 10-year MTBF at slow with
the lock point's spread, so the retime must not come earlier. It was not
put into the flop and was not simulated, for two reasons that reach past
the block: sa[7:0] would then be valid about 3 ns after the reference edge,
which leaves pll_ctrl's p path about 1 ns before ck_upd instead of 3 ns,
and the tdc bench, which walks its edges 3.4 ns apart and decodes 2.4 ns
after each, would need a wider spacing and more time than its budget. The
row sa_flop_tau stays pending.
