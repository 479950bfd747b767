# osc bench: tuning curves that zigzag with the code

**What failed.** The first full sweeps (one transient, bands outer and
codes inner, 0.3 ns of settling after each 256-code step, half a period
measured) read every other code up to 13 % low: at typ, band 4 gave
0.864 / 0.825 / 0.844 / 0.816 GHz at codes 256 / 512 / 768 / 1024, and the
first code of each band read faster than its last. The next sweep (codes
outer, bands inner, 3 ns after each code step) still read f(256) below
f(0) in bands 0 to 5, less so in each later band.

**Cause.** The ring settles within a period; fine_dac and the ring's ifine
cascode do not. A scratch run at band 6 (code 1792 -> 2048 -> 2304, typ)
showed the period settling 3 to 4 ns after each step, with the pfine node
first moving the wrong way: when a row of the unary matrix is first
reached, its node, held at vdd while empty, is switched onto ifine, lifts
it and turns the cascode off until the code's own current pulls it back.
At code 256 that current is 25.6 uA, so the recovery takes about 10 ns.
The rising and the falling half periods are equal in the settled ring (the
same run), so the half-period measure was not the cause.

**Fix.** The sweep holds each code while the bands step (a band change
settles in 0.25 ns plus the measured half period), and waits
(1 + 768/code) x 3 ns after each code step, 12 ns at code 256 and 3.6 ns at
4095. The slow row-node recovery belongs to fine_dac and is reported to
its owner with these figures.
