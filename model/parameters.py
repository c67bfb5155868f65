# ------------------------------------------------------------------
# parameters.py  lane model parameters at one corner
# ------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy as np

from model import reference_ctle

PI_CODES        = 64
DAC_CODES       = 64
DAC_FULL_MV     = 300.0        # range 0; range 1 doubles it
FULL_RATE_BAUD  = 2e9


@dataclass
class LaneParameters:
    """Everything the lane model needs at one corner and one rate.

    responses maps (gdc_code, gdc2_code) to (freq_hz, H), the front end from the pins
    to the slicer inputs as the channel model's pulse at the pins sees it. Block
    simulations fold into H the receiver's own load on the channel and the slicers'
    kickback toward zero at the decision instant, whose constant part is
    kickback_offset_mv. phases_ui maps "even", "odd" and "error" to the sampling
    instant of that slicer for each interpolator code, in UI after the launch of a bit
    at the transmitter, modulo one clock period (2 UI). threshold_mv[range][code] is
    the error slicer's effective threshold at its input.
    """
    source: str
    baud: float
    responses: dict
    phases_ui: dict
    threshold_mv: np.ndarray
    offset_sigma_mv: float          # data slicers, input-referred
    error_offset_sigma_mv: float    # error slicer, input-referred
    noise_rms_mv: float             # at the slicer input
    ladder_settle_ns: float         # full-scale step to 1/2 LSB
    deser_latency_ns: float         # oldest sample of a word to its capture by the logic
    wake_us: dict = field(default_factory=dict)   # "ctle", "slicer": restart after pd
    kickback_offset_mv: float = 0.0 # added to every slicer's input at its decision

    @property
    def ui_s(self):
        return 1.0 / self.baud

    @property
    def half(self):
        return self.baud < FULL_RATE_BAUD

    def check(self):
        """Raise ValueError on a malformed parameter set."""
        if not self.responses:
            raise ValueError("no front-end responses")
        for name in ("even", "odd", "error"):
            table = np.asarray(self.phases_ui.get(name, ()), dtype=float)
            if table.shape != (PI_CODES,) or not np.all(np.isfinite(table)):
                raise ValueError(f"phase table {name!r} must hold {PI_CODES} finite phases")
        threshold = np.asarray(self.threshold_mv, dtype=float)
        if threshold.shape != (2, DAC_CODES) or not np.all(np.isfinite(threshold)):
            raise ValueError(f"threshold table must be 2 x {DAC_CODES} finite values")
        for name in ("offset_sigma_mv", "error_offset_sigma_mv", "noise_rms_mv",
                     "ladder_settle_ns", "deser_latency_ns"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be finite and not negative")
        if not math.isfinite(self.kickback_offset_mv):
            raise ValueError("kickback_offset_mv must be finite")
        return self


# ------------------------------------------------------------------
# nominal set, no simulation
# ------------------------------------------------------------------

def linear_phases(start_ui=0.0):
    """Ideal interpolator: code c samples at start + c/32 UI; odd one UI after even."""
    even = np.mod(start_ui + np.arange(PI_CODES) * 2.0 / PI_CODES, 2.0)
    return {"even": even, "odd": np.mod(even + 1.0, 2.0), "error": even.copy()}


def ideal_thresholds():
    codes = np.arange(DAC_CODES) / (DAC_CODES - 1)
    return np.stack([codes * DAC_FULL_MV, codes * 2 * DAC_FULL_MV])


def nominal(baud=FULL_RATE_BAUD, gain_db=0.0):
    """Reference CTLE, ideal interpolator and ladder, budget offsets and noise."""
    freq = np.logspace(5, 10, 101)
    gain = 10 ** (gain_db / 20)
    responses = {pair: (f, h * gain) for pair, (f, h) in reference_ctle.code_table(freq, baud).items()}
    return LaneParameters(
        source="nominal",
        baud=baud,
        responses=responses,
        phases_ui=linear_phases(),
        threshold_mv=ideal_thresholds(),
        offset_sigma_mv=3.5,
        error_offset_sigma_mv=3.5,
        noise_rms_mv=1.5,
        ladder_settle_ns=4.0,
        deser_latency_ns=5.0,
        wake_us={"ctle": 0.5, "slicer": 0.1},
    ).check()
