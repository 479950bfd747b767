# agree: 56 edges after the step are too few for the lock judge

**What failed.** The first whole-run timeline settled 12 edges from the
presets, stepped the reference by 10 LSB and judged the last 32 of 56 edges
after the step. Run through the model's edge loop at typ (K 78.4 kHz per
code, KP 114, KI 7, revised loop filter), the judged window held |e| up to
5 and an integral moving by 26 codes: locked = 0 on a loop that is sound.

**Cause.** While p sits at +63 the revised filter still integrates the
clipped error (R25), so a 10 LSB step winds I up by about 47 codes, and the
loop's slow pair (|z| = 0.91 an edge at alpha = 0.18, ki = kp/16) unwinds it
over some 50 edges with an undershoot of 2 codes. In the model the judge
first passes, and keeps passing, 78 edges after a 10 LSB step (74 for 6 or
8 LSB; 83 at K = 60 kHz, 77 at 100 kHz).

**Fix.** The whole run steps the reference on the edge after entry, so the
step is also the start's phase error (e = +21 on the first edge), and runs
96 edges after it: 97 edges, 977.5 ns. This is the model's own step
response (entered one edge before its step), and the short run is its first
ten edges.
