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
                         └─ ck_upd (ref+5.9 ns) ─► pll_ctrl        │ band caps, EF taps ◄─ band[2:0]
                                 s1..s3 ─► cnt_sampler ×3 ◄─ q[4:0] ▼ ckp/ckn (stage 0)
                                           q0,q1 ◄─ cml2cmos ◄─ cml_div2 ─► cml_div2 ─► cml_latch ─► cml_buf ─► fs 250 MHz
                                           q2..q4 ◄─ tspc_count ◄─ q0, q1      (bit 1 retimed on lp/ln)
 pll_ctrl (SystemVerilog): pdc_decode ─► e ─► loop_filter ─► p (fast path), i (integral), band
        sequencer · band_search · gain_norm · lock_detect · ref_watch (on q3) · regs (on pclk)
```

## Results

Figures from the clean-clone sign-off run of commit 1d209d4 (`bash .ci/run`,
empty HOME, 8 cores, 2026-12-22 23:41-00:41, 59.6 minutes), every block
on the schematic with the routes between blocks estimated (doc/floorplan.md).
That run ended SIGNOFF FAIL on one item: at slow the agree bench's
transistor deck stopped before the last edge's update, since ck_upd now
comes 5.9 ns after the reference edge there (notes/agree-last-update-slow.md).
With the deck's stop moved, agree at slow reads as in the row below
(`PLL_LONE_CORES=8 signoff sim signoff/pll.toml agree --corner slow -j 1 --out build/work/fix_agree_slow`, 2026-12-23 00:56-01:18: locked 1, step error 2.9 %).
code_errors and sec_margin are from the tdc runs of the corrector with the B
buffers' middle loads removed, read per data polarity on a walk of edges five
ring periods apart (`signoff sim signoff/pll.toml tdc --corner CORNER -j 1
--out build/work/i27/b3_CORNER`, 2026-12-23 13:56-14:22; doc/sec_delay.md).
The other rows are the run's own. Figures are typ / slow / fast. The
clean-clone run of 2bf4e36, which has the corrector as above (`bash
.ci/run`, empty HOME, 8 cores, 2026-12-23 15:35-16:28, 53 minutes, 369.4
CPU-minutes of decks), held every row that the table marks met. Among its
figures, jitter read 8.45 ps, model_agreement 5.1 % at slow, peaking
1.65 dB at slow, and the stretch row jitter_typ 63330 ps, from a ring
flicker corner of 2.09e11 Hz in the typ noise fit (pending
model_noise_balance).

| row | requirement | limit | result | status |
|---|---|---|---|---|
| range_low | lowest frequency of the bands | at most 0.8 GHz | 0.594 / 0.477 / 0.737 GHz | met on the schematic |
| range_high | highest frequency of the bands | at least 1.2 GHz | 1.624 / 1.296 / 1.949 GHz | met on the schematic |
| band_overlap | least overlap of adjacent bands | at least 5 % | 54.7 / 51.3 / 50.5 % | met on the schematic |
| code_errors | code errors over 64 walked edges | at most 0 | 0 / 0 / 0 | met on the schematic (tdc runs above) |
| sec_margin | least of the corrector's four margins, each bit on its polarity's capture boundary | at least 15 ps | 53.65 / 46.09 / 15.15 ps | met on the schematic, routes estimated (tdc runs above; 0.15 ps over at fast, pending cnt_sampler_history) |
| phase_step | largest phase-step error, 30 mismatch samples | at most 30 % | 12.26 % over 30 samples at typ | met on the schematic, routes estimated |
| bandwidth | closed-loop -3 dB bandwidth | 3.5 to 4.5 MHz | 3.99-4.08 / 4.06-4.20 / 3.88-4.00 MHz | met on the model |
| peaking | closed-loop peaking | at most 2 dB | 1.54 / 1.64 / 1.52 dB | met on the model |
| lock_time | power-up to lock, band search included | at most 15 us | 7.6 / 7.6 / 7.6 us | met on the model at the three corners; fails at the slow process and -40 C, where the bias cell starts later than the sequencer's 1 us wait, so power-up ends in the ring error (err_ring) without lock (pending crossings) |
| jitter | integrated jitter at slow, N = 10 (estimate) | at most 10 ps | 8.77 ps at slow (linear budget; edge model 5.57 ps) | met on the model |
| ripple | sample-clock edge error, 5 mV at 1 MHz | at most 40 ps | 25.4 / 36.5 / 24.6 ps | met on the model |
| power | power while locked, typ | at most 40 mW | 25.5 mW, of which 2 mW is the logic's budget (ten transistor edges) | met on the schematic |
| loop_lock | loop locked at typ: settled, count right, correction's sign right | at least 1 | 1 (settling run from 48 codes below lock with a 4 LSB lead; transistor run) | met (substitute) |
| loop_lock_corners | locked at every corner | at least 1 | 1 / 1 / 1 (agree benches) | met (substitute) |
| model_agreement | model against transistors, 16 phase advances after a step | at most 20 % | 1.0 / 2.9 / 0.7 % | met |
| logic_failures | failed cases of the logic's bench | at most 0 | 0, no listed misses | met |
| logic_setup, logic_hold, logic_drc | routed logic | slack >= 0, no violation | - | pending: not built |
| jitter_typ | jitter at typ (stretch) | at most 7 ps | 22.2 ps (linear budget) | missed on the model (pending model_noise_balance) |
| ref_spur | reference spur (stretch) | at most -35 dBc | -44.1 dBc over ten transistor edges | met on the schematic |
| logic_area, ring_area | areas (stretch, reported) | - | - | not built |

The run took 59.6 minutes on 8 cores; its decks ran 398.3 CPU-minutes by
their own rusage (agree 135.5, model 104.1, tdc 61.1, osc 52.1, loop 30.6,
taps 14.7; `python3 benches/deck_times.py`). Agree at fast (57.3 of its 80
minutes) and loop at typ (30.6 of 45) were over half their minutes (pending
row ci_time). Against the clean-clone run R9 of ecad46b (56.9 minutes) the
rows moved as follows. Bandwidth, peaking and
ripple moved with ck_upd 4.8 / 5.9 / 3.8 ns after the reference edge and kp
4 % lower (the design review's R61). jitter_typ rose from 8.69 ps: the
model's stage-0 noise density follows the noise deck's balance (pending
row model_noise_balance). osc's K_VDD is now read from each supply's own
operating point: -2.18 / -4.62 / +0.73 %/V, against the plan's 1.5 (pending
model_kvdd).

The loop and agree benches are the specification's two-run substitute
(see Set-up): locked is the settling run's settled (a behavioural DCO and
dividers fitted at the corner) with the transistor run's count_right and
correction_sign, and power and spur come from ten reference edges on
transistors alone. The settling run of the loop bench is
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
runs as many benches at once as the machine has cores, the longest first,
and a command bench's further decks take a core only when one is free
(benches/cores.py, notes/ci-time-cores.md), so that no more ngspice
processes run than the machine has cores. Every transient deck but the
osc bench's and the model's block decks runs on KLU (notes/ci-time-klu-osc.md,
notes/model-decks-klu.md); every deck ends with `rusage`, and
`python3 benches/deck_times.py` sums the decks' own times of a sign-off run
by bench and corner.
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
