# tdc and taps decks: KLU pairs

Each pair is the deck as `signoff sim` generates it, run by hand with its
.spiceinit, once with `option klu` and once without it (Sparse 1.3), one
thread, 2026-12-22, with other benches' runs on the machine.

**tdc, fast, tstop cut to 40 ns** (the trim and the first walk edge;
build/work/tdc/hand/sparse40 and klu40, 06:47-06:54, xtrtol 7):

| | Sparse | KLU |
|---|---|---|
| total elapsed | 388.7 s | 271.9 s |
| transient analysis | 318.2 s | 254.4 s |
| accepted (rejected) points | 4,144 (50) | 4,119 (41) |
| trim f, step 3 | 1.19824 GHz | 1.19833 GHz (+0.008 %) |
| i_code | 2240 | 2240 (step 2 set 2052 against 2054) |
| t_first_ns | 36.35 | 36.3498 |

The operating point took dynamic gmin, true gmin and source stepping on
Sparse (about 67 s) and dynamic gmin alone on KLU (about 15 s). The first
walk edge decoded the same phase code (6); the count's absolute value
differed (7 against 15), from the counter's start before the trim, which
the post script's truth does not read. xtrtol 2 with KLU on the same 40 ns
(hand/klu40x2): 4,218 accepted, 146 rejected, transient 300.6 s, i_code
2239, f 1.19809 GHz.

**tdc, fast, whole deck**: Sparse with xtrtol 7 (hand/fast_sparse_x7,
sec_margin 30.37 ps) against KLU with xtrtol 2 (`--out
build/work/tdc/fast_klu`, 41.39 ps): the move is in sampler 1's aperture,
explained in the note "tdc deck at fast: timestep too small where the first
divider flips"; KLU alone at xtrtol 7 to the end was not run.

**taps, typ, sample 1** (build/work/taps/hand/s1_sparse and s1_klu): 36.1
against 32.5 s in all, transient 15.0 against 13.1 s, 370 accepted points
each, freq_ghz 0.98615 and step_error_pct 6.904 in both.
