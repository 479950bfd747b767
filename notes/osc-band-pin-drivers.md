# osc bench: bands out of order behind a minimum-size pin driver

**What failed.** The first osc run with the code pins driven by the kit's
standard cells (`signoff sim signoff/pll.toml osc --corner typ -j 1 --out
build/work/osc/a_typ`, 2026-12-21 15:41) read the bands out of order at
every code: band 4 at code 0 ran at 0.636 GHz, below band 3's 0.764 GHz,
and band 6 at 0.949 GHz against 1.062 GHz for the same ring with its band
pins held (scratch deck, ideal levels). The crossings inside band 4's
window drew apart from 83 to 117 ps a step, so the ring was still slowing
when the window closed.

**Cause.** Every pin was driven by sg13g2_buf_1. A band pin carries the
gates of 16 switches (3, 6 or 12 um each, about 80, 170 and 330 fF with
their overlap), which a buf_1 slews in about 2 ns, while the sweep waits
0.25 ns after a band step. Each window that turns band pin 0 on while
another pin turns off read the old band's capacitance.

**Fix.** The band pins are driven by sg13g2_buf_4, buf_8 and buf_16, sized
for their switch gates, in the osc, tdc and taps decks. The i and p pins
drive the DAC's small switches and decoders, so buf_1 stays there. The run
that followed is in the ring core's datasheet.
