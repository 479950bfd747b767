# Model decks: NaN in the noise deck at fast, from ngspice's band integral

**What failed.** At fast the model bench stopped in its fit with "noise
totals are not positive" (`signoff sim signoff/pll.toml model --corner fast
-j 1 --out build/work/fast/model_fast1`, 2026-12-20, 18:35-19:07, and the
sign-off rehearsal on a clean clone of 504fb46): the noise deck's first
section (node noise, 10.00-10.01 MHz) read NaN in both totals, so
bandwidth, peaking, lock_time and ripple had no figure at fast. The NaN
came from stage 3's two tail transistors (xmta, xmtc of xs3), part idid
(channel thermal noise); their flicker and induced-gate parts read exactly
0, while the same devices of every other stage read finite numbers.

**Reproducer.** The noise deck alone on the generated netlist at fast,
band 4, code 2304: 54 s (scratch decks, 2026-12-20, 22:30-22:35).

**Not the operating point.** The deck's `op` and the operating point that
each of its four noise analyses finds again (some with dynamic gmin
stepping) are one and the same balanced point: in all eight stages
the switching pair carries 268.37 uA a side, the cross pair 91.07 uA, the
tails 354 and 342 uA at vds 0.51 and 0.40 V, equal to 1e-8 between sides
and stages. Stage 3 is no different from the others.

**Cause.** ngspice integrates each source's density over the band by
fitting a power law through the two frequency points, exponent =
ln(S2/S1) / ln(f2/f1), and exp() of that exponent times ln f. A tail's
noise is common mode, and at the balanced point its gain to stage 0's
differential output is zero but for rounding; the residue changes from
point to point. xs3's xmta idid reads 2.9e-19 V/rtHz at 10.00 MHz and
5.0e-20 at 10.01 MHz (2.5e-9 V/rtHz in all), a power ratio of 35 across a
band 0.1 % wide, so an exponent near -3500: its integral came out NaN, and
0 for the flicker and gate parts, while every density is finite. Which
device's residue trips the fit is chance: none did at typ and slow. Its
share is 1e-10 of the total, but one NaN voids the total.

A second fault showed on the way: ngspice's notes on stderr ("Starting
dynamic gmin stepping") broke into the printed list, and the reader lost
the device whose line they split: one or two devices in each of the
fast, typ and slow logs read (all in stage 7, outside the figures).

**Fix.** The deck takes each density at one frequency (`noise ... lin 1
10meg 10meg`), where ngspice integrates nothing and gives spot densities
per device and kind, and writes them to noise.txt, not the log. The reader
adds in power two sources that a model names alike (PSP's two flicker
parts), and fails on a garbled or non-finite line. At fast, band 4, code
2304, the spot densities equal the old band means to 0.2 % (node white
1.0000, node flicker 1.0005, control white 1.0017, control flicker
1.0005), and every device, 1395 in each section, is read.

**Result.** The model bench at fast ran through (`signoff sim
signoff/pll.toml model --corner fast -j 1 --out build/work/noise/fast1`,
2026-12-20, 22:36-22:55): bw_mhz 4.03-4.13, peaking_db 1.46, lock_us 7.6,
jitter_ps 4.24, ripple_pp_ps 11.5, node noise 11.5 pA/rtHz at band 4,
code 2304. At typ (`--out build/work/noise/typ1`, 23:01-23:13): bw_mhz
4.03-4.15, peaking_db 1.51, lock_us 7.6, jitter_ps 5.50, ripple_pp_ps 11.8
(sign-off rehearsal: 4.03-4.15, 1.51, 7.6, 5.51, 11.8). The old
band-integral deck, run by hand on that run's netlist and point, gives the
same node noise, and DAC and divider noise within 0.16 %.

**Noise point.** The deck was taken at the first lead whose operating
point converged, which at fast was band 4, code 2304, while N = 10 locks in
band 3 at code 1657, where the impulse sensitivity is measured. Run by hand
at band 3, code 1657, the stage-0 node noise reads the same to 0.2 % (11.52
against 11.54 pA/rtHz white, 16.98 against 17.01 at 10 kHz), but the DAC's
white noise on the control node reads 4.51 nV/rtHz against 5.99, so the
DAC part of the fast jitter was overstated by about a third. The noise
deck now tries the lock point first and falls back to the leads only
where its operating point fails; the bench prints where it was taken
(noise_band, noise_code). At slow it was the lock point, band 6, code 2540
(`signoff sim signoff/pll.toml model --corner slow -j 1 --out
build/work/s3/model_slow`, 2026-12-20, 23:22-23:37).
