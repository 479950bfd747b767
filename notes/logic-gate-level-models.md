# logic bench: Icarus could not read the kit's cell models

**What failed.** The gate-level cases (R56) build the yosys netlist of
kit cells with the kit's `sg13g2_stdcell.v`; Icarus 13 stops on its
timing blocks ("ifnone with an edge-sensitive path is not supported"),
and without them the flops read the timing checks' delayed copies of
their pins, which nothing drives, so every flop stays X.

**Cause.** The models are written for simulators with timing checks and
their delayed signals.

**Fix.** The bench writes a copy of the models at run time into a
temporary folder, with the `specify` blocks left out and each
`delayed_PIN` read as `PIN`; the kit's primitives file is read as it is.
Nothing of the kit is committed. The functional part of every cell is
unchanged, so an unknown input stays unknown through the cells, and a
flop that samples X keeps X until its next known sample (a real flop
resolves; the cases read the first output that goes unknown, not later
ones).
