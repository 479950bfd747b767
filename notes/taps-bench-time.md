# taps: a snapshot start read 0.5 % of a step low

**What failed.** To shorten the taps bench, the kick was replaced by `.ic`
on the sixteen stage outputs, at values read off a running ring (typ
sample 2, 0.3 ns before a rising crossing of phase 0, written as vcc minus
a drop), with the run cut to 3.8 ns and the settling time to 0.2 ns. The
period was settled from the first cycle (1068.0 ps against 1068.5 ps at the
end of the 9 ns run), but the step error read low and still rose from
period to period: sample 2 9.325 % against 9.831 % (9.279, 9.307, 9.388 %
in its three periods), sample 4 12.089 % against 12.618 % (scratch decks
build/work/taps/scratch/ic2 and ic4, 2026-12-21 04:46, 52 s each).

**Cause.** The first divider (`cml_div2`) and the latch (`cml_latch`)
take the counter and latch taps through 180-215 fF onto gates biased by
48 kohm, about 10 ns. The operating point charges those capacitors to the
taps' held levels. In the snapshot, stages 0 and 6 are held fully switched,
so the two gates of each pair run with means apart by about 0.8 of the tap
swing (from the coupling ratio, not measured) for some 10 ns, and the two
sides load stages 0 and 6 unequally meanwhile. With
the kick, stage 0 is nearly balanced at the operating point (ph0 0.474 V,
ph8 0.481 V in sample 2) and the gates start together; what drifts is
their common level (the first divider's gates from 0.956 V at the
operating point to a mean of 1.020 V over the first four periods and
1.010 V over the next three) and vref (0.5 pF, ~1 ns), which the emitter
nodes lift by 8 mV when the ring starts (scratch deck
build/work/taps/scratch/diag, the 9 ns deck of sample 2 with all nodes
written).

**Fix.** The kick start stays. The run stops at 3.6 ns and the phase steps
are read over the first two periods of phase 0 after 0.5 ns (the first
starts at about 0.75 ns). Over the 30 typ samples of sign-off rehearsal R3,
read from their own waveforms, two periods give the 9 ns figure within
0.22 % of a step (mean difference +0.008 %) and three periods within
0.18 %; two and three periods differ by at most 0.05 %.

At slow, phase 0 starts its first whole period at about 0.95 ns, so 3.6 ns
holds two periods down to 0.76 GHz, about where the 9 ns deck's four
crossings after 4 ns ran out; slow sample 1 reads 15.667 % against
15.682 % from the 9 ns deck.
