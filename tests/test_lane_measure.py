# ------------------------------------------------------------------
# test_lane_measure.py  lane bench figures on synthetic waveforms
# ------------------------------------------------------------------
import numpy as np
import pytest

from benches import lane
from model import frontend, measure, transmitter
from model.parameters import nominal

UI = lane.UI
VDD = 1.8
THRESHOLD_V = 0.150          # the error slicer's effective threshold in these waveforms
AT_EDGE = {"delay_s": 0.0, "threshold_v": THRESHOLD_V}   # error slicer deciding at its clock edge
START = 1e-9
STEP = 2e-12


def square(t, period, delay, rise=40e-12):
    """Clock from 0 to VDD whose rising edge crosses VDD/2 at delay + k*period."""
    phase = np.mod(t - delay + rise / 2, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    return VDD * (up - down)


def nrz(t, bits, amplitude, start=START, edge=50e-12):
    """Differential NRZ at the slicer input, bit k centred on start + (k + 0.5) UI."""
    levels = amplitude * (2 * np.asarray(bits, float) - 1)
    index = np.clip(((t - start) / UI).astype(int), 0, len(bits) - 1)
    value = levels[index]
    previous = levels[np.clip(index - 1, 0, len(bits) - 1)]
    blend = np.clip((t - start - index * UI) / edge, 0, 1)
    return previous + (value - previous) * blend


def lane_waveforms(bits, word_offset=4, error_shift=0, flip=None, current=-10e-3, error_delay=None):
    """Waveforms of an ideal lane: words of 8 bits with dout[0] earliest.

    With error_delay, each error bit is the slicer input that long after its even clock
    edge against THRESHOLD_V, as from a slicer that decides late.
    """
    period = 8 * UI
    first_edge = START + (word_offset + 8) * UI + 1e-9
    words = (len(bits) - word_offset) // 8
    t = np.arange(0, first_edge + (words - 0.75) * period, STEP)
    slicer = nrz(t, bits, 0.2)
    data = {
        "time": t,
        "v(xlane.slp)": 1.3 + slicer / 2,
        "v(xlane.sln)": 1.3 - slicer / 2,
        "v(xlane.vthp)": np.full_like(t, 1.3 + 0.075),
        "v(xlane.vthn)": np.full_like(t, 1.3 - 0.075),
        "v(xlane.clk_e)": square(t, 2 * UI, START + 0.5 * UI),
        "v(xlane.clk_o)": square(t, 2 * UI, START + 1.5 * UI),
        "i(v_vdd)": np.full_like(t, current),
    }
    received = np.array(bits, int)
    if flip is not None:
        received[flip] ^= 1
    data["v(clk_div)"] = square(t, period, first_edge)
    for k in range(8):
        data[f"v(dout{k})"] = np.zeros_like(t)
    for k in range(4):
        data[f"v(eout{k})"] = np.zeros_like(t)
    for word in range(words):
        launch = first_edge + word * period - period / 2
        window = (t >= launch) & (t < launch + period)
        base = word_offset + 8 * word
        for k in range(8):
            data[f"v(dout{k})"][window] = VDD * received[base + k]
        for k in range(4):
            # error bit of dout[2k], 1 above the threshold of 150 mV
            source = base + 2 * k + error_shift
            if error_delay is None:
                data[f"v(eout{k})"][window] = VDD * received[min(source, len(bits) - 1)]
            else:
                instant = START + (source + 0.5) * UI + error_delay
                data[f"v(eout{k})"][window] = VDD * float(np.interp(instant, t, slicer) > THRESHOLD_V)
    return data


@pytest.fixture(scope="module")
def bits():
    return transmitter.prbs7(lane.BITS_SENT)


def test_clean_lane_has_no_error(bits):
    figures = lane.measure_lane(lane_waveforms(bits), bits, VDD, THRESHOLD_V, AT_EDGE)
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] >= 254
    assert figures["eout_mismatches"] == 0
    assert figures["eout_checked"] > 100
    assert figures["error_order_ok"] == 1
    assert figures["eye_height_mv"] == pytest.approx(400, abs=2)
    assert 0.85 <= figures["eye_width_ui"] <= 1.0


def test_word_starting_on_an_odd_bit_is_flagged(bits):
    figures = lane.measure_lane(lane_waveforms(bits, word_offset=3), bits, VDD, THRESHOLD_V, AT_EDGE)
    assert figures["error_order_ok"] == 0


def test_one_flipped_bit_is_one_error(bits):
    figures = lane.measure_lane(lane_waveforms(bits, flip=200), bits, VDD, THRESHOLD_V, AT_EDGE)
    assert figures["bit_errors"] == 1


def test_error_bits_one_slot_late_are_caught(bits):
    figures = lane.measure_lane(lane_waveforms(bits, error_shift=2), bits, VDD, THRESHOLD_V, AT_EDGE)
    assert figures["eout_mismatches"] > 20


def test_late_error_decisions_are_checked_at_their_instant(bits):
    # decided 275 ps after the edge, halfway through the next bit's transition: a one followed
    # by a zero reads 0 V there, so read at the edge it is at odds, and read at the instant not
    late = lane_waveforms(bits, error_delay=275e-12)
    at_instant = lane.measure_lane(late, bits, VDD, THRESHOLD_V, {"delay_s": 275e-12, "threshold_v": THRESHOLD_V})
    at_edge = lane.measure_lane(late, bits, VDD, THRESHOLD_V, AT_EDGE)
    assert at_instant["eout_mismatches"] == 0
    assert at_instant["eout_checked"] > 100
    assert at_instant["eout_mismatches_at_edge"] == at_edge["eout_mismatches"] > 20


def test_decision_instant_of_the_wrong_sign_is_caught(bits):
    late = lane_waveforms(bits, error_delay=275e-12)
    early = lane.measure_lane(late, bits, VDD, THRESHOLD_V, {"delay_s": -275e-12, "threshold_v": THRESHOLD_V})
    assert early["eout_mismatches"] > 20


def test_disagreements_count_only_clear_margins():
    count, clear = lane.disagreements([0.05, -0.05, 0.001, -0.02], [0, 0, 0, 1])
    assert count == 2 and list(clear) == [True, True, False, True]
    with pytest.raises(lane.LaneError):
        lane.disagreements([0.05, 0.1], [1])
    with pytest.raises(lane.LaneError):
        lane.disagreements([np.nan], [1])


def test_energy_known_answer(bits):
    # 10 mA from 1.8 V is 18 mW, 9 pJ at 2 Gb/s; twice the current reads twice
    single = lane.measure_lane(lane_waveforms(bits), bits, VDD, THRESHOLD_V, AT_EDGE)["energy_pj_per_bit"]
    double = lane.measure_lane(lane_waveforms(bits, current=-20e-3), bits, VDD, THRESHOLD_V, AT_EDGE)["energy_pj_per_bit"]
    assert single == pytest.approx(9.0, rel=1e-3)
    assert double == pytest.approx(18.0, rel=1e-3)


def test_supply_current_of_wrong_sign_fails(bits):
    with pytest.raises(ValueError):
        lane.measure_lane(lane_waveforms(bits, current=+10e-3), bits, VDD, THRESHOLD_V, AT_EDGE)


def test_missing_clock_fails(bits):
    data = lane_waveforms(bits)
    data["v(clk_div)"] = np.zeros_like(data["time"])
    with pytest.raises(lane.LaneError):
        lane.measure_lane(data, bits, VDD, THRESHOLD_V, AT_EDGE)


def test_rising_edges_interpolate_and_ignore_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.5, 1.5])
    assert lane.rising_edges(t, v, 0.5) == pytest.approx([0.5, 3.0 + 1e-9], abs=1e-6)


def test_duplicate_time_points_are_dropped():
    data = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v(a)": np.array([0.0, 1.0, 2.0, 3.0])}
    clean = lane.strictly_increasing(data)
    assert list(clean["time"]) == [0.0, 1.0, 2.0]
    assert list(clean["v(a)"]) == [0.0, 2.0, 3.0]


def test_error_bits_follow_the_effective_threshold_not_the_ladder(bits):
    # the ladder reads 150 mV, but an effective threshold of 250 mV puts every +200 mV sample below it
    figures = lane.measure_lane(lane_waveforms(bits), bits, VDD, 0.250, {"delay_s": 0.0, "threshold_v": 0.250})
    assert figures["eout_mismatches"] > 40
    assert figures["eout_mismatches_ladder"] == 0


# ------------------------------------------------------------------
# model against transistors
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def model_eye():
    parameters = nominal()
    best = None
    for pi in range(0, 64, 4):
        codes = {"gdc": 12, "gdc2": 2, "pi": pi}
        eye = frontend.deterministic_eye(parameters, codes, transmitter.prbs7(127), preset="B")
        if best is None or eye.height_mv > best[2].height_mv:
            best = (parameters, codes, eye)
    return best


@pytest.mark.parametrize("height_scale, width_scale, expected_pct", [(1.25, 1.0, 20.0), (1.0, 0.8, 25.0)])
def test_margin_error_takes_the_worse_of_height_and_width(model_eye, height_scale, width_scale, expected_pct):
    parameters, codes, eye = model_eye
    figures = {"eye_height_mv": eye.height_mv * height_scale, "eye_width_ui": eye.width_ui * width_scale,
               "sample_late_ui": eye.even_late_ui - 0.05}
    result = lane.model_comparison(parameters, codes, figures)
    assert result["margin_error_pct"] == pytest.approx(expected_pct, rel=1e-6)
    assert result["sample_phase_error_ui"] == pytest.approx(0.05, abs=1e-9)
    assert result["model_eye_height_mv"] == pytest.approx(eye.height_mv)


def test_margin_error_is_judged_on_the_model_that_trained(model_eye):
    # a front end scaled by 0.8, as a termination below the channel's would give, shrinks the model's eye
    parameters, codes, eye = model_eye
    scaled = nominal()
    scaled.responses = {pair: (freq, 0.8 * h) for pair, (freq, h) in scaled.responses.items()}
    figures = {"eye_height_mv": eye.height_mv, "eye_width_ui": eye.width_ui, "sample_late_ui": eye.even_late_ui}
    result = lane.model_comparison(scaled, codes, figures)
    assert result["model_eye_height_mv"] == pytest.approx(0.8 * eye.height_mv, rel=1e-6)
    assert result["margin_error_pct"] == pytest.approx(100 * 0.2, rel=1e-3)


def test_margin_error_refuses_a_closed_transistor_eye(model_eye):
    parameters, codes, eye = model_eye
    with pytest.raises(lane.LaneError):
        lane.model_comparison(parameters, codes, {"eye_height_mv": -5.0, "eye_width_ui": 0.0,
                                                  "sample_late_ui": 0.0})


def test_deck_asks_for_klu_and_the_set_transmitter(tmp_path):
    env = {"header": tmp_path / "header.spice", "corner": "tt", "vdd": VDD}
    codes = {"gdc": 9, "gdc2": 2, "dac": 40, "dac_range": 0, "pi": 3}
    deck, _ = lane.write_deck(env, tmp_path / "cells.spice", tmp_path, codes, transmitter.prbs7(40))
    text = deck.read_text()
    assert ".option klu" in text.splitlines()
    assert f"tran {lane.STEP_PS}p " in text
    source = (tmp_path / "tx.spice").read_text()
    assert ("bsrcp srcp 0 v=pwl(time," in source) == lane.SMOOTH_TX
    assert ("vsrcp srcp 0 pwl(" in source) != lane.SMOOTH_TX
