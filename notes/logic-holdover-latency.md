# logic: holdover later than 3 q4 periods after a stopped reference

**What failed.** The design review (R8) asks for holdover within 3 q4
periods of a stopped reference. The logic bench measures, from the first
missing reference edge to holdover, at each N:

| try | change | N = 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|
| 1 | two flops, then g_s2 against its last value, flag registered | 3.8-4.4 | 3.6-4.3 | 4.2-4.5 | 3.8-4.4 | 3.7-4.4 |
| 2 | the compare on the first flop's output, one stage less | 2.8-3.4 | 2.6-3.6 | 2.9-3.5 | 2.8-3.5 | 2.7-3.5 |

(q4 periods from the first missing edge to holdover: try 1 over the four
stops of the latency case, try 2 over all nine stops of the bench at each N.)
A third way, the first flop on q4's falling edge, was worked out and not
built: its worst case, 3.5 q4 periods less one reference period after the
last edge, is still over 3 q4 periods at every N.

**Cause.** The architecture's rule is a Gray count through two flops,
holdover when unchanged for 2 q4 periods. The last reference edge is
seen by the first flop at the next q4 edge (up to one period), the
second flop follows one period later, and three equal samples span two
more: 3 to 4 q4 periods from the last edge, which is one reference period
before the first missing edge. Under the rule the worst case is 4 q4
periods less one reference period; 3 q4 periods are reached only for
favourable phases.

**Fix.** Not found within the rule: a shorter window (unchanged for one
q4 period) or one synchroniser flop would change the architecture's
Logic section. Until then no edge comes, so neither p nor I changes;
only p stays applied for up to one extra q4 period (32 ns at N = 10).
Open; the bench keeps the case as a listed failure at every N.

**Resolution (revision 3 of the architecture, R52).** The rule changed:
the Gray count is sampled on counter bit 3 (half a q4 period), and
holdover comes after five equal samples in a row, registered on the next
bit-3 edge. A sample is compared one watch period after it was taken, so
the first flop still has a whole period to settle. Worst case: the first
sample that surely reads the last count comes up to one watch period after
the last edge, five samples and the registering edge follow, so 6 watch
periods = 3 q4 periods after the last edge, 3 q4 periods less one
reference period after the first missing edge (2.63 to 2.75 q4 periods
over N = 8..12). The logic bench's latency case steps the last edge over
a whole q4 period in sixteenths at every N, stops low and high in turn:
worst 2.688 / 2.694 / 2.631 / 2.633 / 2.572 q4 periods at N = 8 / 9 / 10 /
11 / 12 against 2.85 (make logic-bench, 2026-12-21 16:17 UTC, commit
284ffc1). Five equal samples need a constant count over four watch
periods, so four missing edges in a row (six at N = 8 and 9) never trip
it; the bench's longest_gap_no_holdover case runs eight such gaps at each N.
