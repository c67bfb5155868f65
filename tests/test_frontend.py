# ------------------------------------------------------------------
# test_frontend.py  slicer-input pulse, cursors and deterministic eye
# ------------------------------------------------------------------
import numpy as np
import pytest

from model import frontend, parameters
from model.transmitter import prbs7

BAUD    = 2e9
UI      = 1 / BAUD
PER_UI  = frontend.SAMPLES_PER_UI
PEAK_UI = 16.0
MAIN_V  = 0.2


def triangle_pulse(preset, baud):
    """Stand-in for the channel: one cursor of MAIN_V at PEAK_UI, zero one UI either side."""
    t = np.arange(64 * PER_UI) / PER_UI * UI
    return t, MAIN_V * np.clip(1 - np.abs(t / UI - PEAK_UI), 0, None)


@pytest.fixture
def flat_lane(monkeypatch):
    """A lane whose front end passes the pulse unchanged, with an ideal interpolator."""
    monkeypatch.setattr(frontend, "channel_pulse", triangle_pulse)
    freq = np.logspace(6, 10.5, 91)
    lane = parameters.nominal()
    lane.responses = {(0, 0): (freq, np.ones(freq.size, dtype=complex))}
    return lane


# ------------------------------------------------------------------
# pulse and cursors
# ------------------------------------------------------------------

def test_flat_front_end_keeps_the_pulse(flat_lane):
    t, v = frontend.slicer_pulse(flat_lane, (0, 0), "B")
    _, expected = triangle_pulse("B", BAUD)
    assert np.max(np.abs(v - expected)) < 1e-3 * MAIN_V


def test_main_delay_picks_the_largest_sample():
    t, v = triangle_pulse(None, BAUD)
    assert frontend.main_delay_ui(t, v, UI, 0.25) == pytest.approx(16.25)
    assert frontend.main_delay_ui(t, v, UI, 1.75) == pytest.approx(15.75)
    index, volts = frontend.cursors(t, v, UI, 16.25)
    assert volts[index == 0][0] == pytest.approx(0.75 * MAIN_V)
    assert volts[index == -1][0] == pytest.approx(0.25 * MAIN_V)
    assert volts[index == 1][0] == pytest.approx(0.0)


def test_main_delay_rejects_garbled_pulses():
    t, v = triangle_pulse(None, BAUD)
    with pytest.raises(ValueError):
        frontend.main_delay_ui(t[::-1], v, UI, 0.0)
    with pytest.raises(ValueError):
        frontend.main_delay_ui(t, -v, UI, 0.0)
    with pytest.raises(ValueError):
        frontend.main_delay_ui(t, v, UI, float("nan"))


# ------------------------------------------------------------------
# deterministic eye
# ------------------------------------------------------------------

def test_eye_of_a_single_cursor(flat_lane):
    eye = frontend.deterministic_eye(flat_lane, {"gdc": 0, "gdc2": 0, "pi": 0}, prbs7(127), phase_ui=0.0)
    assert eye.height_mv == pytest.approx(2 * MAIN_V * 1e3, rel=1e-3)
    # open wherever the main cursor outweighs its neighbour, |x| < 0.5 UI, in 1/64 UI steps
    assert eye.width_ui == pytest.approx(63 / 64)
    # at +-30 mV the crossing moves in by 0.03 / (2 * 0.2) UI on each side
    assert eye.width_at_threshold_ui == pytest.approx(1 - 2 * 0.075, abs=2 / 64)
    assert eye.even.parity != eye.odd.parity


def test_eye_height_follows_the_sampling_phase(flat_lane):
    # a quarter UI late: main 0.75 A less the neighbour's 0.25 A on either level
    eye = frontend.deterministic_eye(flat_lane, {"gdc": 0, "gdc2": 0, "pi": 0}, prbs7(127), phase_ui=0.25)
    assert eye.height_mv == pytest.approx(2 * (0.75 - 0.25) * MAIN_V * 1e3, rel=1e-3)
    assert eye.even.delay_ui == pytest.approx(16.25)


def test_odd_slicer_at_its_own_phase_sets_the_worse_eye(flat_lane):
    # one slicer a quarter UI late sets the eye, whichever of the two it is
    codes = {"gdc": 0, "gdc2": 0, "pi": 8}
    for even, odd in ((0.0, 1.25), (0.25, 1.0)):
        flat_lane.phases_ui["even"][8] = even
        flat_lane.phases_ui["odd"][8] = odd
        eye = frontend.deterministic_eye(flat_lane, codes, prbs7(127))
        assert eye.height_mv == pytest.approx(2 * 0.5 * MAIN_V * 1e3, rel=1e-3)


def test_eye_from_the_code_phase(flat_lane):
    # code 4 samples 1/8 UI late on the ideal interpolator
    eye = frontend.deterministic_eye(flat_lane, {"gdc": 0, "gdc2": 0, "pi": 4}, prbs7(127))
    assert eye.height_mv == pytest.approx(2 * (0.875 - 0.125) * MAIN_V * 1e3, rel=1e-3)
    assert eye.even.phase_ui == pytest.approx(0.125)
    assert eye.odd.phase_ui == pytest.approx(1.125)


@pytest.mark.parametrize("bits", [np.ones(127), np.arange(127) % 3, prbs7(5), np.array([[0, 1] * 8])])
def test_garbled_bits_raise(flat_lane, bits):
    with pytest.raises(ValueError):
        frontend.deterministic_eye(flat_lane, {"gdc": 0, "gdc2": 0, "pi": 0}, bits)


def test_missing_code_pair_raises(flat_lane):
    with pytest.raises(ValueError):
        frontend.deterministic_eye(flat_lane, {"gdc": 3, "gdc2": 0, "pi": 0}, prbs7(127))


def test_slicers_deciding_the_same_bits_raise(flat_lane):
    flat_lane.phases_ui["odd"] = flat_lane.phases_ui["even"].copy()
    with pytest.raises(ValueError):
        frontend.deterministic_eye(flat_lane, {"gdc": 0, "gdc2": 0, "pi": 0}, prbs7(127))


# ------------------------------------------------------------------
# receiver load and kickback
# ------------------------------------------------------------------

def model_load(freq):
    from model import channel
    return 1 / (1 / channel.PORT_IMPEDANCE + 2j * np.pi * freq * channel.RX_PAD_CAPACITANCE)


def test_kickback_compression_scales_every_response():
    freq = np.logspace(5, 10, 21)
    responses = {(3, 1): (freq, np.full(21, 2.0 + 0j)), (4, 0): (freq, np.full(21, 1.0 + 1j))}
    for compression in (0.1, -0.05):
        loaded = frontend.loaded_responses(responses, (freq, model_load(freq)), compression)
        for pair, (pair_freq, h) in responses.items():
            assert np.allclose(loaded[pair][1], h * (1 - compression))
            assert loaded[pair][0] is pair_freq


def test_termination_below_the_model_load_lowers_every_response():
    freq = np.logspace(5, 10, 21)
    responses = {(3, 1): (freq, np.full(21, 2.0 + 0j))}
    low = frontend.loaded_responses(responses, (freq, np.full(21, 41.6 + 0j)), 0.0)[(3, 1)][1]
    high = frontend.loaded_responses(responses, (freq, np.full(21, 58.3 + 0j)), 0.0)[(3, 1)][1]
    assert abs(low[0]) < 2.0 < abs(high[0])


def test_load_off_the_grid_or_a_wild_compression_raises():
    freq = np.logspace(5, 10, 21)
    responses = {(3, 1): (freq, np.ones(21, dtype=complex))}
    with pytest.raises(ValueError):
        frontend.loaded_responses(responses, (freq * 1.1, model_load(freq)), 0.0)
    with pytest.raises(ValueError):
        frontend.loaded_responses(responses, (freq, model_load(freq)), float("nan"))
    with pytest.raises(ValueError):
        frontend.loaded_responses(responses, (freq, model_load(freq)), 0.8)
