# tdc bench: first run lost its walk and its decode edge

**What failed.** The first run of the tdc deck at typ
(`signoff sim signoff/pll.toml tdc --corner typ -j 1 --out
build/work/tdc/typ1`, 2026-12-20 11:06-11:36 UTC) gave nothing to judge:
- The trim measured 1.372 GHz at band 7, code 2048, and its first guess
  (bands 6.9 % apart) sent it to band 5, which ended at code 3809, near the
  top of that band.
- The walk stood still. The sampled phase stayed at code 5 from the third
  reference edge to the 56th, so the ring ran at exactly a quarter of the
  reference period, 0.4 % below the 1.211 GHz measured 3-7 ns after the
  last code step.
- The decoder logged the SA flops' decisions of the previous edge. The
  wrapper clocked pdc_decode on the reference's rising edge, not its
  falling edge.
- signoff stopped the run at its 30-minute limit, at 206 ns of 239. It had
  used 20.5 minutes of CPU on a machine with a load of about 10 on 8 cores.

**Cause.** The ring core's band unit had grown (bands now about 13 % apart
at typ), so the guess was two bands low. After a code step the ring takes
some 10 ns to settle to 0.1 %. The walk needs the ring period to about
2e-4, because 64 edges of four periods each multiply a period error by 256.
The kit's operating point also fails with the fine DAC at mid-scale (a
later run, 11:40), and succeeds at code 0.

**Fix.** The operating point is taken at code 0, and the first guess is
applied 50 ps later. The band guess takes bands 13 % apart. The first trim
step measures over 8-12 ns and picks the band, the second moves the code,
and the last only measures, over 28-34 ns, 8 ns after the move. The walk
starts after that. The wrapper inverts the reference bit before
pdc_decode. The post script fails a run whose walk leaves a phase code
unvisited. The bench's time limit is 45 minutes of wall time for about
25 minutes of one thread, because the machine is shared.
