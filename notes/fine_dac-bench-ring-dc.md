# fine_dac: the whole ring core cannot be swept in DC

**What failed.** The block bench was first built with the real ring core
(and its real bias) as the DAC's load, to sweep the I-DAC over its 4096
codes. At typ the operating point at code 2048 needed dynamic gmin stepping;
the sweep's first point (code 0) then failed gmin and source stepping and
fell back to the transient operating point, which never finished. A sweep
started at code 2048 and stepped down one code at a time needed gmin
stepping at every point and failed again after a few codes
(`signoff sim signoff/pll.toml blk_fine_dac --corner typ`, stopped after
3.5 minutes; scratch deck build/work/taps/scratch/dcdown.sp).

**Cause.** In DC the ring sits at its balanced point, which its
cross-coupled pairs make ill-conditioned (several solutions where the latch
share is high, at low codes), and the pseudo-transient fallback oscillates
as the ring does.

**Fix.** The bench loads the DAC with the ring core's fine-control network
as ring_core.sp holds it: the ifine cascode and its gate divider, the vctl
divider (pfine is vctl), the vctl wire and the eight steering gates. In DC
the steering gates draw nothing, so the pins sit exactly where the whole
ring puts them; the network must be kept equal to the ring core's by hand.
