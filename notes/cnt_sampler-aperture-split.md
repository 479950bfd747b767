# cnt_sampler: TSPC aperture split by data polarity (90 ps)

**What failed.** In the first-cut sampler flop (plain 9T TSPC: 0.6u P, 0.4u N
in stage 1, 1u N stack in stage 2), a swept data edge gave different results
for the two polarities. A rising d was still captured up to 21 ps AFTER the
clock's 50% crossing. A falling d had to arrive 69 ps BEFORE it. The flop
therefore samples a rising bit 90 ps later than a falling bit, and those 90 ps
add straight into T_G (budget: setup + hold <= 15 ps).

**Cause.** Stage 1's N device is not clocked, so a rising d still pulls x low
while stage 2 evaluates. A falling d must raise x through the slow 2-high P
stack before the edge.

**Fix.** A strong stage-1 P stack (1.5u) and a weak, long N (0.15u/0.4u).
With these, both polarities flip within 1 ps of each other, about 60 ps before
the clock crossing (a 5 ps sweep step showed -59.7 / -59.7 ps). That offset
is counted in sec_delay's effective D_A. The stage-2 N stack went to 1.5u so
that y is decided quickly.

**Runs.** Scratch deck /tmp/cnt/ap.sp (stage-1 and stage-2 width sweeps). The
final window is from `signoff sim signoff/pll.toml blk_counter --corner typ`
(smp_* lines).

**Later.** On sec_delay's real tap edge (77 ps 10-90) the two flips
moved apart again: -73.6 ps for a rising d and -83.6 ps for a falling d at
typ, and at slow a rising bit had to arrive 30-60 ps earlier than a falling one
(window 57 ps in the tdc bench). Stage 1's N is now 0.15u/0.2u; see the
note on the samplers' slow window.
