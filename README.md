# SG13G2 sampling-clock ADPLL

An all-digital PLL on IHP SG13G2 that makes the sampling clock of a 10-bit,
250 MS/s converter from a 100 MHz reference: an eight-stage npn13G2 CML ring
(0.8 to 1.2 GHz, integer N = 8..12, N = 10 for the converter) whose 16 phases
form an embedded phase-to-digital converter, a five-bit ring-cycle counter
read through a three-sample sampling-error corrector, a current-DAC fine
control with switched band capacitors, and a proportional-integral loop in
SystemVerilog at the reference rate. The 250 MHz sample clock is the
counter's second bit retimed on a ring phase.

```
 ref 100 MHz ─► ref_buf ─┬─ ck_sa ──► sa_flop ×8 ◄── ph[0..15] ◄─ ring_core ◄─ ifine ◄─ fine_dac ◄─ i[11:0]
                         ├─ ck_sec ─► sec_delay ─► s1 s2 s3       │ 8 CML stages,  ◄─ pfine ◄┘  ◄─ p[6:0]
                         └─ ck_upd (ref + 4 ns) ─► pll_ctrl        │ band caps, EF taps ◄─ band[2:0]
                                 s1..s3 ─► cnt_sampler ×3 ◄─ q[4:0] ▼ ckp/ckn (stage 0)
                                           q0,q1 ◄─ cml2cmos ◄─ cml_div2 ─► cml_div2 ─► cml_latch ─► cml_buf ─► fs 250 MHz
                                           q2..q4 ◄─ tspc_count ◄─ q1          (bit 1 retimed on lp/ln)
 pll_ctrl (SystemVerilog): pdc_decode ─► e ─► loop_filter ─► p (fast path), i (integral), band
```

## Results

From `signoff run signoff/pll.toml` on commit 76def37, 2026-12-20
(08:31-08:55, 1,400 s; verdict SIGNOFF OPEN): the whole transistor loop
locks at typ and draws 25.5 mW; the logic's bench has no failure; every
other row is pending, each with its reason in `signoff/pending`. "Met on
the schematic" means simulated on the hand-written netlists with estimated
wire capacitance, before any layout.

| row | requirement | limit | result | status |
|---|---|---|---|---|
| range_low | lowest frequency of the bands | at most 0.8 GHz | - | pending: not built yet |
| range_high | highest frequency of the bands | at least 1.2 GHz | - | pending: not built yet |
| band_overlap | least overlap of adjacent bands inside 0.8 to 1.2 GHz, of the band's fine span | at least 5 % | - | pending: not built yet |
| code_errors | counter or phase code errors over 64 walked reference edges | at most 0 | - | pending: not built yet |
| sec_margin | least of the corrector's four margins: T_D - D_A, D_B - max(T_G, T_DC), T_DC + P/2 - 2 D_B, P/2 - T_DC - T_G, at P = 1/1.2 GHz | at least 15 ps | - | pending: not built yet |
| phase_step | largest error of any of the 16 phase steps from a sixteenth of the period | at most 30 % | - | pending: not built yet |
| bandwidth | closed-loop -3 dB bandwidth, worst over N = 8, 10, 12 | at least 3.5, at most 4.5 MHz | - | pending: not built yet |
| peaking | closed-loop peaking, worst over N = 8, 10, 12 | at most 2 dB | - | pending: not built yet |
| lock_time | power-up to lock, band search included, worst over N = 8, 10, 12 | at most 15 us | - | pending: not built yet |
| jitter | integrated rms jitter of the sample clock, 10 kHz to 50 MHz, N = 10 | at most 10 ps | - | pending: not built yet |
| ripple | peak-to-peak sample-clock edge error with 5 mV peak 1 MHz ripple on the 1.5 V rail | at most 40 ps | - | pending: not built yet |
| power | mean power from the 1.5 V and 1.2 V rails while locked | at most 40 mW | 25.465 mW (typ) | met on the schematic |
| loop_lock | 1 when the last 32 reference cycles are within 2 LSB and 500 ppm | at least 1 | 1 (typ) | met on the schematic |
| model_agreement | largest difference of the phase-step responses, as a share of the step | at most 20 % | - | pending: not built yet |
| logic_failures | failed cases of the logic's bench | at most 0 | 0 (typ) | met |
| logic_setup | worst setup slack of the routed logic | at least 0 ns | - | pending: not built yet |
| logic_hold | worst hold slack of the routed logic | at least 0 ns | - | pending: not built yet |
| logic_drc | violations in the kit's DRC deck on the routed logic | at most 0 | - | pending: not built yet |
| jitter_typ | integrated rms jitter at typical, N = 10 | at most 7 ps | - | pending: not built yet (stretch) |
| ref_spur | reference spur of the locked transistor loop | at most -35 dBc | -46.2 dBc (typ) | met on the schematic (stretch) |
| logic_area | core area of the routed logic (reported) | no limit | - | pending: not built yet (stretch) |
| ring_area | bounding box of the drawn ring core (reported) | no limit | - | pending: not built yet (stretch) |

The lock transient of that loop: `docs/loop_lock.png`; the ring core's
tuning curves at typ: `docs/ring_core_tuning.png`. Block figures are in each
block's header comment, with the bench and run that made them.

Only `SIGNOFF PASS` is signed off. Rows marked pending are listed, with
their reasons, in `signoff/pending`, which `make test` prints.

## Set-up

```
make sim      # the whole transistor loop locking at typ: prints locked and power_mw
make test     # what CI runs: lint, the sign-off run, the pending list
```

`make sim CORNER=slow N=12` runs another corner or divide ratio (corners
typ, slow, fast; N from 8 to 12; anything else is refused with a message).
Until band search and gain normalisation exist, the loop starts from
presets read off the ring core at typ, so it is expected to lock at typ
only (the ring core's range at slow and fast is an open item). A loop run
takes about 24 minutes (60 minutes per simulated microsecond, one thread:
notes/loop-deck-speed.md); `make behav` closes the same loop on behavioural
stand-ins in seconds.

The project needs these tools on the machine: `signoff` (the sign-off
command; its last line is the verdict, and only SIGNOFF PASS is signed off),
ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Verilator, Yosys, the IHP
SG13G2 kit under `$PDK_ROOT`, and Python 3 with the packages in
`requirements.txt` (`.ci/run` installs them).

## Layout of the repository

| folder | what |
|---|---|
| `analog/` | one transistor-level subcircuit per block; `pll_top.sp` wires them |
| `rtl/` | the control logic: `pdc_decode`, `loop_filter`, `pll_ctrl` |
| `benches/` | `loop.sp` (the whole loop), `blocks/` (one bench per block), `behav/` (stand-ins used to close the loop first) |
| `tests/logic/` | the logic's cocotb bench |
| `signoff/` | the sign-off configuration, the locked limits, the pending list |
| `docs/` | block interfaces, the review table of the first design review, block datasheet tables, plots and their generators |
| `doc/` | the second review's cases |
| `notes/` | one note per design failure: what failed, why, the fix |
