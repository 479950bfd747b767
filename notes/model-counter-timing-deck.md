# Model: the counter's timing read from the supply deck broke lock at fast

**What failed.** The edge model's corrector timing (T_D, T_G, D_A, D_B) is
the first cut's constants, and the fourth round of the design review asks
for it from a deck that the bench runs at the corner (R51). Read from the
supply deck as the tap pair's rising crossing to q0's mid-rail crossing
(T_D) and ck_sa's to s1's and s3's (D_A, D_B), it gave T_D 108 / 143 / 207
ps and D_A 160 / 223 / 314 ps at fast / typ / slow, with T_G as the
architecture's budget. With D_A past T_D the model's corrector read counts
that the transistors do not: power-up to lock at fast found no lock at N =
8 and 12 (lock_time unmeasured; model run build/work/model_fast_ctr,
2026-12-21 17:13-17:33), and lock_us at typ and slow rose to 9.7 and 11.3
us from 7.6.

**Cause.** The crossings read are not the corrector's reference points.
D_A counts from the SA flops' sampling instant (sec_delay's first cell sits
"one cell after the sa flops' sampling instant, ahead of the counter's
first change"), which lies after ck_sa's mid-rail crossing, and T_D from
the ring's phase crossing that the taps resolve to the bits as the
samplers see them, after their own aperture; the tdc bench measures the
four margins on that basis (57.3 ps least at typ in rehearsal R6). The
model decks also stop the counter at the converters, so T_G cannot be
read there.

**Fix.** Back to the first cut's constants, printed as such by the model
bench, and the item stays open (counter_timing_model in signoff/pending):
a reading of the four times on the tdc bench's definitions needs the
counter's upper bits and the samplers in the supply deck. The registers'
clock to output does come from the supply deck (a kit flop toggled by
ck_upd): 0.13 / 0.18 / 0.26 ns at fast / typ / slow.
