# ------------------------------------------------------------------
# test_sample.py  known answers of the lane sample model
# ------------------------------------------------------------------
import dataclasses

import numpy as np
import pytest

from model import parameters, pi_code, sample
from model.transmitter import prbs7

UI = 500e-12
PEAK_UI = 10.5
BITS = prbs7(127)


def triangle(height_mv=100.0, post_mv=0.0):
    """Pulse with one main cursor at PEAK_UI and an optional first postcursor."""
    t = np.arange(64 * sample.GRID) * UI / sample.GRID
    ui = t / UI
    volts = np.clip(1 - np.abs(ui - PEAK_UI), 0, None) * height_mv
    volts += np.clip(1 - np.abs(ui - PEAK_UI - 1), 0, None) * post_mv
    return t, volts * 1e-3


def flat_lane(**changes):
    """Nominal parameters with one flat code pair and no offset or noise."""
    base = parameters.nominal()
    freq = np.logspace(6, 10, 50)
    lane = dataclasses.replace(base, responses={(0, 0): (freq, np.ones(freq.size, dtype=complex))},
                               offset_sigma_mv=0.0, error_offset_sigma_mv=0.0, noise_rms_mv=0.0,
                               wake_us={})
    return dataclasses.replace(lane, **changes)


def model(stimulus=sample.Stimulus(noise=False), pulse=None, **changes):
    return sample.SampleModel(flat_lane(**changes), None, stimulus, pulse=pulse or triangle())


def run(lane, words, **codes):
    settings = dict(pd=0, dac=0, pi=16)
    settings.update(codes)
    return [lane.step(sample.Codes(**settings)) for _ in range(words)]


def unpack(word):
    return [(word >> k) & 1 for k in range(8)]


# ------------------------------------------------------------------
# decisions
# ------------------------------------------------------------------

def test_ideal_channel_gives_the_bits_back():
    lane = model()
    delivered = run(lane, 40, pi=16)
    assert lane.table((0, 0)).centre_ui == pytest.approx(PEAK_UI)
    for cycle in range(lane.latency_words, 40):
        taken = cycle - lane.latency_words
        first = 8 * taken + 0.5 - PEAK_UI + 0.5
        expected = [BITS[int(np.floor(first + k)) % 127] for k in range(8)]
        assert unpack(delivered[cycle][0]) == expected


def test_dc_offset_flips_only_the_weak_ones():
    lane = model(sample.Stimulus(noise=False, offsets_mv=(-100.0, 0.0, 0.0)), triangle(100.0, -30.0))
    run(lane, 60, pi=16)
    arrays = lane.record.arrays()
    bits = arrays["bit"][:, 0, :]
    even = (np.array(lane.record.word)[:, None] >> np.arange(0, 8, 2)) & 1

    # level 100 - 30 = 70 mV less 100 mV falls below zero, 130 mV stays above
    now = BITS[bits % 127]
    before = BITS[(bits - 1) % 127]
    assert np.array_equal(even, now & (1 - before))
    assert np.count_nonzero(now & before) > 10


def test_error_slicer_against_its_threshold():
    lane = model()
    code = 10       # 47.6 mV on the ideal ladder, half the 100 mV cursor
    run(lane, 40, pi=16, dac=code)
    words = np.array(lane.record.word)[5:]
    data = (words[:, None] >> np.arange(0, 8, 2)) & 1
    error = (words[:, None] >> (8 + np.arange(4))) & 1
    assert np.array_equal(error, data)
    run(lane, 40, pi=16, dac=30)
    words = np.array(lane.record.word)[-20:]
    assert np.all((words >> 8) == 0)


def test_faults_hold_their_lines():
    assert all(dout == 0 for dout, _ in run(model(sample.Stimulus(fault="data_stuck_zero")), 20)[2:])
    assert all(eout == 15 for _, eout in run(model(sample.Stimulus(fault="error_stuck_one")), 20)[2:])


# ------------------------------------------------------------------
# timing
# ------------------------------------------------------------------

def test_half_ui_phase_step_moves_the_samples_half_a_ui():
    lane = model()
    run(lane, 4, pi=0)
    run(lane, 4, pi=16)
    position = lane.record.arrays()["position"][:, 0, 0]
    assert np.diff(position)[:3] == pytest.approx(8.0)
    assert position[4] - position[3] == pytest.approx(8.5)


def test_code_wrap_keeps_the_phase_moving_forward():
    lane = model()
    run(lane, 1, pi=63)
    run(lane, 1, pi=0)
    position = lane.record.arrays()["position"][:, 0, 0]
    assert position[1] - position[0] == pytest.approx(8.0 + 1 / 32)


def test_ppm_drift_accumulates_at_its_rate():
    lane = model(sample.Stimulus(noise=False, ppm=300.0))
    run(lane, 1001, pi=16)
    position = lane.record.arrays()["position"][:, 0, 0]
    drift = position[1000] - position[0] - 8000.0
    assert drift == pytest.approx(8000.0 * 300e-6, rel=1e-6)


def test_jitter_tone_swings_its_amplitude():
    lane = model(sample.Stimulus(noise=False, tones=((0.4, 5e6),)))
    run(lane, 200, pi=16)
    error = lane.record.arrays()["phase_error"][:, 0, 0]
    assert np.ptp(error) == pytest.approx(0.4, abs=0.01)


def test_dual_dirac_jitter_sits_on_two_impulses_around_the_random_part():
    plain = model(sample.Stimulus(noise=False, random_jitter_ui=0.01, seed=4))
    both = model(sample.Stimulus(noise=False, random_jitter_ui=0.01, dual_dirac_ui=0.04, seed=4))
    run(plain, 300, pi=16)
    run(both, 300, pi=16)
    # the random draw is the same, so the difference is the dual-Dirac part alone, +-0.02 UI
    moved = plain.record.arrays()["position"] - both.record.arrays()["position"]
    assert np.allclose(np.abs(moved), 0.02, atol=1e-9)
    assert 0.4 < np.mean(moved > 0) < 0.6


def test_no_dual_dirac_jitter_draws_as_before():
    first = model(sample.Stimulus(noise=False, random_jitter_ui=0.01, seed=4))
    second = model(sample.Stimulus(noise=False, random_jitter_ui=0.01, dual_dirac_ui=0.0, seed=4))
    run(first, 50, pi=16)
    run(second, 50, pi=16)
    assert np.array_equal(first.record.arrays()["position"], second.record.arrays()["position"])


def test_words_arrive_after_the_deserialiser_latency():
    lane = model()
    delivered = run(lane, 30)
    assert lane.latency_words == 2
    assert [dout | eout << 8 for dout, eout in delivered[2:]] == lane.record.word[:28]
    assert sample.SampleModel(flat_lane(deser_latency_ns=2.0), None, pulse=triangle()).latency_words == 1


def test_ladder_settles_to_half_an_lsb_in_its_time():
    lane = model(ladder_settle_ns=8.0)
    run(lane, 10, dac=0)
    run(lane, 4, dac=63)
    arrays = lane.record.arrays()
    threshold = arrays["threshold"][10:].ravel()
    elapsed_ns = (arrays["position"][10:, 2, :].ravel() - arrays["position"][10, 2, 0] + 0.5) * 0.5
    target = 300.0
    late = elapsed_ns >= 8.0
    assert np.all(np.abs(threshold[late] - target) <= 300.0 / 63 / 2 + 1e-9)
    assert np.any(np.abs(threshold[~late] - target) > 300.0 / 63 / 2)
    assert not arrays["settled"][10] and arrays["settled"][13]


def test_power_down_holds_decisions_and_wakes_late():
    lane = model(wake_us={"ctle": 0.1, "slicer": 0.05})
    first = run(lane, 20, pd=0)
    held = run(lane, 10, pd=1)
    assert len({word for word in held[3:]}) == 1
    dout = held[5][0]
    assert dout in (0x00, 0xFF, 0x55, 0xAA)
    run(lane, 30, pd=0)
    assert lane.wake_cycles == {"ctle": 25, "slicer": 13}
    assert len(set(first[5:])) > 1


# ------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------

def test_interpolator_lines_map_back_to_codes():
    for code in range(pi_code.CODES):
        sel, si, sq = pi_code.code_to_lines(code)
        assert sample.lines_to_code(sum(bit << k for k, bit in enumerate(sel)), si, sq) == code
    with pytest.raises(ValueError):
        sample.lines_to_code(0b1010, 0, 0)


def test_missing_or_malformed_parameters_raise():
    lane = flat_lane()
    broken = dataclasses.replace(lane, phases_ui={"even": lane.phases_ui["even"]})
    with pytest.raises(ValueError):
        sample.SampleModel(broken, None, pulse=triangle())
    with pytest.raises(ValueError):
        sample.SampleModel(dataclasses.replace(lane, threshold_mv=np.zeros((2, 10))), None, pulse=triangle())
    with pytest.raises(TypeError):
        sample.SampleModel({"baud": 2e9}, None, pulse=triangle())
    with pytest.raises(ValueError):
        run(model(), 1, gdc=3)
    for stimulus in (sample.Stimulus(pattern="ones"), sample.Stimulus(fault="stuck"),
                     sample.Stimulus(tones=((1.0,),)), sample.Stimulus(offsets_mv=(1.0, 2.0)),
                     sample.Stimulus(dual_dirac_ui=-0.02), sample.Stimulus(dual_dirac_ui=float("nan")),
                     sample.Stimulus(dual_dirac_ui=1.5)):
        with pytest.raises(ValueError):
            model(stimulus)


def test_wrong_rate_passes_no_signal():
    lane = model()
    run(lane, 20, half=1, dac=0)
    levels = lane.record.arrays()["level"]
    assert np.all(levels == 0)
    run(lane, 20, half=0, dac=0)
    assert np.all(np.abs(lane.record.arrays()["level"][-5:]) == 100.0)
