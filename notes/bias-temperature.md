# bias: the ring's tail followed absolute temperature

**What failed.** The constant-gm core set both outputs: the unit tail read
76.9 / 100.3 / 140.7 uA at -40 / 27 / 125 C (tt, hand deck on
`analog/bias.sp`), so the ring's swing moved from 238 to 386 mV over the
range and Vbc reached 0.385 V at slow (second review, R18). A tail that
holds the swing alone does not hold the delay: with an ideal tail and an
ideal DAC current, both constant, a fixed code at band 4 ran 1.378 /
1.330 / 1.246 GHz (-10 % over the range).

**Cause.** I0 = n Ut ln(4) / RS rises as absolute temperature when RS is
rppd (about +2.5 % over the range). The ring's delay, on the other hand,
wants more steering (more DAC current) when hot.

Scratch runs on the ring with ideal currents of chosen slope (band 4,
code 2048, tt; "ptat" is proportional to absolute temperature):

| tail | dac | f at -40 / 27 / 125 C (GHz) | swing (mV) |
|---|---|---|---|
| flat | flat | 1.378 / 1.330 / 1.246 | 299-302 |
| ptat | ptat | 1.315 / 1.330 / 1.322 | 238-386 |
| flat | ptat | 1.319 / 1.330 / 1.295 | 300-301 |
| flat | 2 x ptat | 1.263 / 1.330 / 1.342 | 300-301 |

**Fix.** Two cores. The first keeps rppd and feeds iref (the DAC unit stays
ptat). The second takes rsil as RS: rsil rises 1.65x from -40 to 125 C,
close to the 1.71x of absolute temperature, so its I0 and the tail copy
stay flat (scratch op: 169 / 166 / 167 uA at l = 300 um, then RS set to
l = 442 um for 100 uA). rsil and rppd move together with the corners, so
the swing I RL holds across process as well. The figures are in the ring core's
datasheet, with the runs that made them.
