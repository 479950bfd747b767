# SG13G2 sampling-clock ADPLL

An all-digital PLL on IHP SG13G2 that makes the sampling clock of a 10-bit,
250 MS/s converter from a 100 MHz reference: an eight-stage npn13G2 CML ring
(0.8 to 1.2 GHz, integer N = 8..12, N = 10 for the converter) whose 16 phases
form an embedded phase-to-digital converter, a five-bit ring-cycle counter
read through a three-sample sampling-error corrector, a current-DAC fine
control with switched band capacitors, and a proportional-integral loop in
SystemVerilog at the reference rate, with its start-up sequencer, band
search, gain normalisation, lock detection, holdover and register block. The
250 MHz sample clock is the counter's second bit retimed on a ring phase.

```
 ref 100 MHz ─► ref_buf ─┬─ ck_sa ──► sa_flop ×8 ◄── ph[0..15] ◄─ ring_core ◄─ ifine ◄─ fine_dac ◄─ i[11:0]
                         ├─ ck_sec ─► sec_delay ─► s1 s2 s3       │ 8 CML stages,  ◄─ pfine ◄┘  ◄─ p[6:0]
                         └─ ck_upd (ref + 4 ns) ─► pll_ctrl        │ band caps, EF taps ◄─ band[2:0]
                                 s1..s3 ─► cnt_sampler ×3 ◄─ q[4:0] ▼ ckp/ckn (stage 0)
                                           q0,q1 ◄─ cml2cmos ◄─ cml_div2 ─► cml_div2 ─► cml_latch ─► cml_buf ─► fs 250 MHz
                                           q2..q4 ◄─ tspc_count ◄─ q0, q1      (bit 1 retimed on lp/ln)
 pll_ctrl (SystemVerilog): pdc_decode ─► e ─► loop_filter ─► p (fast path), i (integral), band
        sequencer · band_search · gain_norm · lock_detect · ref_watch (on q3) · regs (on pclk)
```

## Results

Figures from the sign-off rehearsal on 2026-12-21 (`bash .ci/run`, empty
HOME, on a clean clone of commit 6f4b6e7, 13:13-13:55, "R6"), every block
on the schematic. Verdict of R6: SIGNOFF OPEN (exit 0), 16 of 19 rows met;
the three open rows are the logic's flow, not built yet, on the pending
list. Figures are typ / slow / fast.

| row | requirement | limit | result (R6) | status |
|---|---|---|---|---|
| range_low | lowest frequency of the bands | at most 0.8 GHz | 0.563 / 0.457 / 0.696 GHz | met on the schematic |
| range_high | highest frequency of the bands | at least 1.2 GHz | 1.537 / 1.226 / 1.850 GHz | met on the schematic |
| band_overlap | least overlap of adjacent bands | at least 5 % | 50.6 / 53.1 / 55.9 % | met on the schematic |
| code_errors | code errors over 64 walked edges | at most 0 | 0 / 0 / 0 | met on the schematic |
| sec_margin | least of the corrector's four margins | at least 15 ps | 57.3 / 59.6 / 40.2 ps | met on the schematic |
| phase_step | largest phase-step error, 30 mismatch samples | at most 30 % | 12.4 % over 30 samples at typ | met on the schematic |
| bandwidth | closed-loop -3 dB bandwidth | 3.5 to 4.5 MHz | 4.03-4.15 / 4.19-4.30 / 4.01-4.12 MHz | met on the model |
| peaking | closed-loop peaking | at most 2 dB | 1.51 / 1.58 / 1.46 dB | met on the model |
| lock_time | power-up to lock, band search included | at most 15 us | 7.6 / 7.6 / 7.6 us | met on the model |
| jitter | integrated jitter at slow, N = 10 (estimate) | at most 10 ps | 5.24 ps at slow | met on the model |
| ripple | sample-clock edge error, 5 mV at 1 MHz | at most 40 ps | 12.1 / 22.5 / 12.0 ps | met on the model |
| power | power while locked, typ | at most 40 mW | 27.3 mW, of which 2 mW is the logic's budget (ten transistor edges) | met on the schematic |
| loop_lock | loop locked at typ, from 48 codes and 4 LSB off lock | at least 1 | 1 (settling run; e_first 9) | met (substitute) |
| loop_lock_corners | locked at every corner | at least 1 | 1 / 1 / 1 (settling runs; e_first 9 / 7 / 9) | met (substitute) |
| model_agreement | model against transistors on a phase step | at most 20 % | 10 / 10 / 10 % | met |
| logic_failures | failed cases of the logic's bench | at most 0 | 0, with 5 listed misses | met |
| logic_setup, logic_hold, logic_drc | routed logic | slack >= 0, no violation | - | pending: not built |
| jitter_typ | jitter at typ (stretch) | at most 7 ps | 5.29 ps | met on the model |
| ref_spur | reference spur (stretch) | at most -35 dBc | -42.7 dBc over ten transistor edges | met on the schematic |
| logic_area, ring_area | areas (stretch, reported) | - | - | not built |

R6 took 41.5 minutes in all on 8 cores, the sign-off stage 2404 s and the
fault 62 s (63.5 minutes in the rehearsal before it, R5; the steps and
priorities that changed are in notes/ci-time-warm-steps.md). A second
clean-clone run, of commit 39948e3 (2026-12-21 14:04-14:48, "R7"), printed
the same value for every row in 44.3 minutes. Since R7 the logic (holdover on
counter bit 3, the integral off the fast path, reset synchronisers,
clock gates: design review R52-R57) and the loop's benches (a fit of
their own in each bench, locked from three parts, agreement by phase
advance, the linear jitter budget beside the edge model, the pushed
ripple's sign: R45-R51) and the ring core (re-centred with 500 ohm loads,
counter bits 2-4 on bit 0, the benches' real sources and loads: R32,
R39-R43) have changed, so every figure above is R6's and not this tree's; the figures of the
changed benches, from bench runs of 2026-12-21, are in
doc/design_review.rst, and the table is re-made from the next clean-clone
run. The
sec_margin at slow reads 59.6 ps where the deck without xtrtol read
46.4 ps: the change lies in the samplers' aperture, which the walk
resolves to its 12-14 ps gap (notes/tdc-bench-time.md).

The loop and agree benches are the specification's two-run substitute
(see Set-up): locked comes from the settling run, with a behavioural DCO
and dividers fitted at the corner, and power and spur from ten reference
edges on transistors alone. The settling run of the loop bench is
`doc/loop_lock.png`; the ring core's tuning curves at the three corners are
`doc/ring_core_tuning.png`; the model's phase noise by source is
`doc/model_noise.png`.

Only `SIGNOFF PASS` is signed off. Rows marked pending are listed, with
their reasons, in `signoff/pending`, which `make test` prints. Every figure
is from the schematic (hand-written netlists with estimated wire
capacitance) or from the model fitted to it; nothing is drawn yet.

## Set-up

```
make sim      # the whole transistor loop at typ: prints locked and power_mw
make test     # what CI runs: lint, measurement tests, the sign-off run, the pending list
```

`make sim CORNER=slow N=12` runs another corner or divide ratio (corners
typ, slow, fast; N from 8 to 12; anything else is refused with a message).
A start 48 codes and 4 LSB from lock needs some 90 reference edges to
settle, which take about 90 minutes a corner with every block in
transistors (notes/agree-deck-time.md), so the loop bench is the
specification's two-run substitute: a settling run with a behavioural DCO
and dividers fitted at the corner, the reference path, SA flops, counter
and samplers in transistors and pll_ctrl co-simulated (benches/settle,
notes/settle-behavioural-dco.md), which gives settled and e_first, beside
ten reference edges on transistors alone, started in lock, which give the
power, the count and the correction's sign; locked is settled and a right
count and a right correction sign together, each printed with its run. The agree bench runs the same
pair at every corner. Each of the two makes its own fit at its corner for
N = 10 (the four mid-code decks and the supply deck), takes its presets and
its settling run's DCO from it, and runs its own settling run: the agree
bench from a 4 LSB lag with I above lock, the loop bench from a 4 LSB lead
with I 48 codes below lock. No bench reads another's output. `make test`
runs six benches at once, and a command bench's further decks take cores
from a pool of the other two (benches/cores.py, notes/ci-time-cores.md),
so that no more ngspice processes run than the machine has cores.
`make sim-whole` runs the whole loop in transistors for 400 ns from a start at lock (about 30 minutes on one thread), and the
bench `agree_whole` the whole transistor loop from a phase step until it
settles.

The project needs these tools on the machine: `signoff` (the sign-off
command; its last line is the verdict, and only SIGNOFF PASS is signed off),
ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Verilator, Yosys, the IHP
SG13G2 kit under `$PDK_ROOT`, and Python 3 with the packages in
`requirements.txt` (`.ci/run` installs them).

## Layout of the repository

| folder | what |
|---|---|
| `analog/` | one transistor-level subcircuit per block; `pll_top.sp` wires them |
| `rtl/` | the control logic: `pll_ctrl` and one module a file |
| `model/` | the edge-by-edge loop model, its fit and noise estimates |
| `benches/` | the sign-off benches (`osc.sp`, `tdc.sp`, `taps.sp`, `loop_run.py`, `model/`, `settle/`) and `blocks/` (design benches, one per block) |
| `tests/` | the logic's cocotb bench (`logic/`), tests of the measurement scripts (`measure/`), inputs the project writes, such as the logic's planted fault (`cases/`) |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `doc/` | block interfaces and registers, the design review table, block datasheet pages, plots and their generators |
| `notes/` | one note per design failure: what failed, why, the fix |
