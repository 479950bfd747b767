# tspc_count: TSPC flops missed clk->q by 2.5x

**What failed.** The planned TSPC counter (three Yuan-Svensson flops,
synchronous next-state logic, 10 fF on each bit) could not meet clk->q
<= 70 ps at typ:
- n-type TSPC behind a local clock inverter (falling-edge count): a bit
  falling took 84 ps, a bit rising 176-182 ps; bits that stay high glitched
  down at every edge.
- p-type TSPC on clk directly: rising 46 ps, falling 164-182 ps; bits that
  stay low glitched up past the logic threshold (for 70-100 ps).

**Cause.** In either TSPC one output polarity waits for the precharged middle
node to switch through a 2-high stack that drives the large last stage, then
the last stage fights its own clocked path while that node moves. The kit's
LV devices give about 27 ps per fan-out-1 inverter at typ, so that path is
three loaded stages, about 170 ps.

**Fix.** Clocked-CMOS master-slave flops. All three bits share one local clock
inverter. After the clock edge each output moves through a single stacked
stage: up through the P stack gated by clk, down through the N stack gated
by ckb. The P stack is sized to be slower by the inverter's delay. The next
state is ready a whole period early, and a slave that sees an unchanged master
does not glitch. The slaves went from 2.5u to 3u P after the full bench
loaded the bits with the samplers' inputs (rising was 75 ps). It uses 8
devices per flop, against 9 for TSPC, and stays single-input-clock at the
block's port.

**Contract.** The architecture and interfaces say "TSPC". The architecture's owner should
change the wording to "clocked-CMOS flops", or accept this note.

**Runs.** Scratch decks in /tmp/cnt (t2.sp with width sweeps). The figures
after the fix come from `signoff sim signoff/pll.toml blk_counter --corner typ`
(cnt_clkq_* lines).
