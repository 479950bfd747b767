# Model decks: no operating point with an rppd as the reference's source resistance

**What failed.** The model bench's first tuning deck fed `refin` through an
rppd (`XRref refs refin 0 rppd w=2u l=0.7u`, about 100 ohm, as
benches/taps.sp does). `signoff sim signoff/pll.toml model --corner typ -j 1
--out build/work/model/typ1` (2026-12-20, 10:58) stopped in the operating
point: gmin and source stepping failed, then "Transient op failed, timestep
too small", with `refin`, the rppd's thermal node `xrref.dt` and every node
of the bias cell at NaN ("The temperature limiting function received
NaN"). The same deck as a plain `op` took 6 minutes to fail; with an
ideal 100 ohm in its place the operating point came in 20 s.

**Cause.** Not found in full. The NaN starts at the rppd's self-heating
node while the reference source sits at 0 V with nothing but a gate
behind `refin`; the bias cell goes to NaN with it because the iteration
is global. The same rppd inside a block (loads, dividers) is not affected.

**Fix.** The reference's source resistance in the model decks is a bench
resistor (`Rref refs refin 100`): it stands for the driver outside the IP,
not for a device of it. benches/taps.sp still has the rppd.

**On the re-centred ring** the model decks (and the agree and loop decks)
take the reference through a kit rppd (w 2 um, l 0.5 um, about 100 ohm)
again, with the ring's outputs nodeset at its balanced point: the noise
deck's operating point at fast converged at the first dynamic gmin pass in
12 s (build/work/repro/r43, 2026-12-21 22:01), and every deck of the model
and agree benches at typ, slow and fast found its operating point but the
supply deck's at slow from one lead (notes/model-operating-point.md).
