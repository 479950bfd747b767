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
