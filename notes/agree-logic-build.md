# agree: the deck ran on without its logic

**What failed.** The first agree deck built pll_ctrl with a `shell iverilog`
line in its control section, naming the RTL files one by one as the loop
deck does. When rtl/pll_ctrl.sv gained submodules (sequencer, band_search
and others in files of their own), iverilog stopped with "Unknown module
type" and wrote no pll_ctrl.vvp; ngspice printed "pll_ctrl.vvp: Unable to
open input file" and simulated on, with the DAC inputs from bridges that no
logic drove. The run was stopped by hand after two minutes (run of
2026-12-20, 10:56).

**Cause.** ngspice does not stop on a failed `shell` command nor on a
d_cosim model that cannot load its simulation, and a fixed list of RTL files
goes stale as the logic grows.

**Fix.** benches/model/agree.py builds pll_ctrl.vvp itself before ngspice
starts, from benches/loop_ctrl.sv and every rtl/*.sv, and stops on any
iverilog error; it also fails the run when the log holds "Unable to open".
