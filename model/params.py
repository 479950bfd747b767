"""Parameters of the edge model at one corner.

A parameter set is either the nominal one below (typ figures of the ring
core's block bench, until the fit replaces them) or one fitted by the model
bench from block decks at a corner and written as JSON.
"""

import json
from dataclasses import asdict, dataclass, field

CODES = 4096          # I-DAC codes
BANDS = 8             # logic band index 0 (slowest) .. 7


@dataclass
class CounterTiming:
    """Corrector timing, seconds (reference paper, Sections III and IV)."""
    t_d: float = 200e-12      # counter clock crossing to first bit change
    t_g: float = 100e-12      # window in which bits 0-4 change
    d_a: float = 150e-12      # buffer A
    d_b: float = 120e-12      # buffer B


@dataclass
class Params:
    corner: str = "typ"
    f_ref_hz: float = 100e6
    # tuning: per logic band, (I code, frequency in Hz) points, codes rising
    tuning: list = field(default_factory=list)
    p_per_i: float = 1.0          # frequency moved by one P unit / one I unit
    t_upd_s: float = 4.8e-9       # reference edge to ck_upd at typ (p and i applied; 5.9 ns at slow)
    t_dac_i_s: float = 2.4e-9     # I-DAC settling after its register changes
    kvdd_per_v: float = 0.0073    # ring frequency pushing at 1 MHz, relative per volt of vcc
    kvdd_1mhz_phase_deg: float = float("nan")   # its phase against vcc; nan: kvdd_per_v is real
    timing: CounterTiming = field(default_factory=CounterTiming)
    # noise, filled by the fit: ring phase noise as a flicker and a white part
    ring_white_dbc: float = float("nan")    # L(f) at 1 MHz offset, white part
    ring_corner_hz: float = float("nan")    # 1/f^3 corner
    ref_path_ps_rms: float = float("nan")  # ck_sa's edge jitter from ref_buf's own .noise
    dac_ps_rms: float = float("nan")
    # latencies after ck_upd
    t_clkq_s: float = 0.15e-9     # p and i registers, clock to output (estimate)
    t_dac_p_s: float = 0.5e-9     # P-DAC: code edge to half the frequency step
    # supply sensitivities
    latch_ps_per_mv: float = 0.0  # sample clock edge (latch and buffer) per mV of vcc
    # frequency noise, one-sided, Hz^2/Hz: white + flicker_1hz / f
    ring_fm_white: float = 0.0
    ring_fm_flicker_1hz: float = 0.0
    dac_fm_white: float = 0.0
    dac_fm_flicker_1hz: float = 0.0

    @classmethod
    def nominal(cls):
        """Typ from the ring core's block bench: 0.706 GHz at band 0 code 0,
        1.400 GHz at band 7 full code, about 34 % fine span a band."""
        f_low, ratio, span = 0.706e9, 1.058, 0.34
        tuning = [[(c, f_low * ratio ** b * (1 + span * c / (CODES - 1)))
                   for c in range(0, CODES, 256)] + [(CODES - 1, f_low * ratio ** b * (1 + span))]
                  for b in range(BANDS)]
        return cls(tuning=tuning)

    @classmethod
    def from_json(cls, path):
        with open(path) as fh:
            raw = json.load(fh)
        raw["timing"] = CounterTiming(**raw.get("timing", {}))
        raw["tuning"] = [[tuple(pt) for pt in band] for band in raw["tuning"]]
        return cls(**raw)

    def to_json(self, path):
        with open(path, "w") as fh:
            json.dump(asdict(self), fh, indent=1)
