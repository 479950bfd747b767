# logic: gain_norm set kp at half the value alpha = 0.18 needs

**What failed.** The power-up case of the logic bench locked at N = 8 with
kp = 76/16 where the model's P gain (58.6 kHz a unit at band 0, code 1600)
needs 153/16 for alpha = 32 kp K T_ref = 0.18: a loop at alpha = 0.09,
about half the bandwidth of the specification's window.

**Cause.** The P-gain count dsp is the phase over 64 periods for 126 P
units, dsp = 64 * 16 * 126 * K_p * T_ref = 129024 K_p T_ref, but kp's
numerator was worked out with 512 * 126 in place of 64 * 16 * 126.

**Fix.** 16 kp = 11612 / dsp (0.18 * 129024 / 2). The same case then gives
kp = 153, 138, 130, 116 and 104 sixteenths at N = 8 to 12, and ki = kp/16
within its one-sixteenth step.
