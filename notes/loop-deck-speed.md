# Loop deck speed (R15)

**Measured.** `signoff sim signoff/pll.toml loop --corner typ` on commit
76def37 (the whole loop in transistors: 1,098 MOS, 92 HBTs, 57 resistors and
73 MIM capacitors; pll_ctrl
in d_cosim, 400 ns at a 10 ps maximum step), run of 2026-12-20 08:30-08:54
on this 8-core machine with two other single-threaded ngspice runs beside
it: 1,438 s wall, 1,432 s of CPU, so about 3.6 s per simulated ns, i.e.
**60 minutes per simulated microsecond**, one thread. An earlier 120 ns
slice of the same deck (before the last blocks were final) ran at 3.3 s/ns.

**What it means for CI.** The loop bench runs once per sign-off run (its
rows are at typ only), 400 ns: about 24 minutes, which keeps the whole CI
run under the 60 minutes asked for, on 8 cores or on 2 (the run is single
threaded). The window was not shortened: 15 ns of start-up, then 38
reference edges, of which the last 32 are judged.

**Where the time goes.** Device evaluation dominates (PSP103 through OSDI
and VBIC with self-heating, every device at every step, the static DAC's
401 MOS included). The step is held to 10 ps (notes/loop-deck-timestep.md);
20 ps would halve the time but fails. KLU made the operating point fail, and
`.option bypass=1` gave nothing (scratch runs of the 20 ns start).

**Next.** The agree bench runs this deck at every corner: at this speed, the
three corners in parallel fit a CI run, but a fourth long deck would not;
the drawn ring's extracted netlist will add devices and nodes.
