# ------------------------------------------------------------------
# parameters.py  lane model parameters at one corner
# ------------------------------------------------------------------
import json
import math
from dataclasses import dataclass, field

import numpy as np

from model import reference_ctle

PI_CODES        = 64
DAC_CODES       = 64
DAC_FULL_MV     = 300.0        # range 0; range 1 doubles it
FULL_RATE_BAUD  = 2e9
FILE_FORMAT     = "asabaudlink lane parameters"
FILE_VERSION    = 1
RATES           = {"full": FULL_RATE_BAUD, "half": FULL_RATE_BAUD / 2}
SLICERS         = ("even", "odd", "error")
WAKE_PARTS      = ("ctle", "slicer")
SCALARS         = ("baud", "offset_sigma_mv", "error_offset_sigma_mv", "noise_rms_mv",
                   "ladder_settle_ns", "deser_latency_ns", "kickback_offset_mv")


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


# ------------------------------------------------------------------
# parameter files
# ------------------------------------------------------------------

@dataclass
class ParameterFile:
    corner: str
    generated: str
    sets: dict          # rate name ("full", "half") to LaneParameters


def parameter_record(parameters):
    """Every field of a parameter set as plain JSON values; the code pairs share one frequency grid."""
    parameters.check()
    grid = None
    pairs = []
    for (gdc, gdc2), (freq, h) in sorted(parameters.responses.items()):
        freq = np.asarray(freq, dtype=float)
        h = np.asarray(h, dtype=complex)
        if grid is None:
            grid = freq
        if not np.array_equal(freq, grid):
            raise ValueError(f"response of pair {(gdc, gdc2)} is not on the first pair's frequency grid")
        if h.shape != grid.shape or not np.all(np.isfinite(h)):
            raise ValueError(f"response of pair {(gdc, gdc2)} must hold one finite value a frequency")
        pairs.append({"gdc": int(gdc), "gdc2": int(gdc2), "real": h.real.tolist(), "imag": h.imag.tolist()})
    missing = [name for name in WAKE_PARTS if name not in parameters.wake_us]
    if missing:
        raise ValueError(f"no wake time of {', '.join(missing)}")
    return {
        "source": str(parameters.source),
        **{name: float(getattr(parameters, name)) for name in SCALARS},
        "wake_us": {name: float(parameters.wake_us[name]) for name in WAKE_PARTS},
        "phases_ui": {name: np.asarray(parameters.phases_ui[name], dtype=float).tolist() for name in SLICERS},
        "threshold_mv": np.asarray(parameters.threshold_mv, dtype=float).tolist(),
        "freq_hz": grid.tolist(),
        "responses": pairs,
    }


def _fields(record, names, where):
    if not isinstance(record, dict):
        raise ValueError(f"{where} must be a JSON object")
    problems = []
    missing = [name for name in names if name not in record]
    if missing:
        problems.append(f"missing {', '.join(missing)}")
    unknown = [name for name in record if name not in names]
    if unknown:
        problems.append(f"unknown {', '.join(unknown)}")
    if problems:
        raise ValueError(f"{where}: {'; '.join(problems)}")
    return record


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where} must be a finite number")
    return float(value)


def _array(value, shape, where):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{where} must be an array of numbers") from None
    if array.shape != shape or not np.all(np.isfinite(array)):
        raise ValueError(f"{where} must be {' x '.join(map(str, shape))} finite numbers, not shape {array.shape}")
    return array


def parameters_from_record(record, where="parameter set"):
    """The LaneParameters of a record that parameter_record wrote; raises ValueError on any fault."""
    names = ("source", *SCALARS, "wake_us", "phases_ui", "threshold_mv", "freq_hz", "responses")
    _fields(record, names, where)
    if not isinstance(record["source"], str) or not record["source"]:
        raise ValueError(f"{where}: source must be a non-empty string")
    scalars = {name: _number(record[name], f"{where}: {name}") for name in SCALARS}
    wake = _fields(record["wake_us"], WAKE_PARTS, f"{where}: wake_us")
    phases = _fields(record["phases_ui"], SLICERS, f"{where}: phases_ui")

    # responses on the shared grid
    if not isinstance(record["freq_hz"], list) or len(record["freq_hz"]) < 2:
        raise ValueError(f"{where}: freq_hz must list two frequencies or more")
    freq = _array(record["freq_hz"], (len(record["freq_hz"]),), f"{where}: freq_hz")
    if freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise ValueError(f"{where}: freq_hz must be positive and rising")
    if not isinstance(record["responses"], list) or not record["responses"]:
        raise ValueError(f"{where}: responses must list the code pairs")
    responses = {}
    for index, pair in enumerate(record["responses"]):
        label = f"{where}: response {index}"
        _fields(pair, ("gdc", "gdc2", "real", "imag"), label)
        codes = (pair["gdc"], pair["gdc2"])
        if not all(isinstance(code, int) and not isinstance(code, bool) and code >= 0 for code in codes):
            raise ValueError(f"{label}: gdc and gdc2 must be codes")
        if codes in responses:
            raise ValueError(f"{label}: pair {codes} given twice")
        real = _array(pair["real"], freq.shape, f"{label}: real")
        imag = _array(pair["imag"], freq.shape, f"{label}: imag")
        responses[codes] = (freq, real + 1j * imag)

    parameters = LaneParameters(
        source=record["source"],
        responses=responses,
        phases_ui={name: _array(phases[name], (PI_CODES,), f"{where}: phases_ui {name}") for name in SLICERS},
        threshold_mv=_array(record["threshold_mv"], (2, DAC_CODES), f"{where}: threshold_mv"),
        wake_us={name: _number(wake[name], f"{where}: wake_us {name}") for name in WAKE_PARTS},
        **scalars,
    )
    if any(value < 0 for value in parameters.wake_us.values()):
        raise ValueError(f"{where}: wake times must not be negative")
    return parameters.check()


def _layout(value, depth=0):
    """JSON with one field a line, down to lists of numbers and objects that hold only such lists."""
    pad = " " * (depth + 1)
    nested = isinstance(value, dict) and any(
        isinstance(item, dict) or isinstance(item, list) and item and isinstance(item[0], dict)
        for item in value.values())
    if nested:
        lines = [f"{pad}{json.dumps(key)}: {_layout(item, depth + 1)}" for key, item in value.items()]
        return "{\n" + ",\n".join(lines) + "\n" + pad[:-1] + "}"
    if isinstance(value, list) and value and isinstance(value[0], dict):
        lines = [f"{pad}{_layout(item, depth + 1)}" for item in value]
        return "[\n" + ",\n".join(lines) + "\n" + pad[:-1] + "]"
    return json.dumps(value, allow_nan=False)


def dumps(sets, corner, generated):
    """JSON text of parameter sets by rate name at one corner; generated names the command that wrote them."""
    if not sets or any(rate not in RATES for rate in sets):
        raise ValueError(f"rates must be some of {', '.join(RATES)}")
    for rate, parameters in sets.items():
        if parameters.baud != RATES[rate]:
            raise ValueError(f"the {rate} set runs at {parameters.baud:g} Bd, not {RATES[rate]:g}")
    if not (isinstance(corner, str) and corner and isinstance(generated, str) and generated):
        raise ValueError("corner and generated must be non-empty strings")
    record = {
        "generated": generated,
        "format": FILE_FORMAT,
        "version": FILE_VERSION,
        "corner": corner,
        "sets": {rate: parameter_record(parameters) for rate, parameters in sets.items()},
    }
    return _layout(record) + "\n"


def loads(text, corner=None):
    """ParameterFile from dumps's text; raises ValueError on a garbled file or another corner."""
    def constant(name):
        raise ValueError(f"{name} is no finite number")
    try:
        record = json.loads(text, parse_constant=constant)
    except json.JSONDecodeError as error:
        raise ValueError(f"parameter file is not JSON: {error}") from None
    _fields(record, ("generated", "format", "version", "corner", "sets"), "parameter file")
    if record["format"] != FILE_FORMAT:
        raise ValueError(f"parameter file of format {record['format']!r}, not {FILE_FORMAT!r}")
    if record["version"] != FILE_VERSION:
        raise ValueError(f"parameter file of version {record['version']!r}, not {FILE_VERSION}")
    if not (isinstance(record["generated"], str) and record["generated"]):
        raise ValueError("parameter file does not say how it was generated")
    if not (isinstance(record["corner"], str) and record["corner"]):
        raise ValueError("parameter file names no corner")
    if corner is not None and record["corner"] != corner:
        raise ValueError(f"parameter file is of corner {record['corner']!r}, not {corner!r}")
    sets = record["sets"]
    if not isinstance(sets, dict) or not sets or any(rate not in RATES for rate in sets):
        raise ValueError(f"parameter file sets must be some of {', '.join(RATES)}")
    found = {}
    for rate, item in sets.items():
        parameters = parameters_from_record(item, f"{rate} set")
        if parameters.baud != RATES[rate]:
            raise ValueError(f"the {rate} set runs at {parameters.baud:g} Bd, not {RATES[rate]:g}")
        found[rate] = parameters
    return ParameterFile(corner=record["corner"], generated=record["generated"], sets=found)


def write_file(path, sets, corner, generated):
    text = dumps(sets, corner, generated)
    with open(path, "w") as handle:
        handle.write(text)


def read_file(path, corner=None):
    with open(path) as handle:
        return loads(handle.read(), corner)
