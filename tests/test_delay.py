# ------------------------------------------------------------------
# test_delay.py  delay-table measurements
# ------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "char"))
from delay import crossings, inverting_delays, transition_time  # noqa: E402

VDD = 1.8


def ramp_wave(points):
    """Piecewise-linear waveform from (time in ps, volts) corners on a 0.1 ps grid."""
    corners = np.array(points, dtype=float)
    t = np.arange(corners[0, 0], corners[-1, 0], 0.1)
    return t * 1e-12, np.interp(t, corners[:, 0], corners[:, 1])


# ------------------------------------------------------------------ crossings
def test_crossings_find_each_edge_in_its_direction():
    t, v = ramp_wave([(0, 0), (100, 0), (200, VDD), (500, VDD), (700, 0), (900, 0)])
    assert crossings(t, v, VDD / 2, "rise") == pytest.approx([150e-12], abs=0.2e-12)
    assert crossings(t, v, VDD / 2, "fall") == pytest.approx([600e-12], abs=0.2e-12)
    assert crossings(t, v, VDD / 2, "both") == pytest.approx([150e-12, 600e-12], abs=0.2e-12)


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        crossings([], [], 0.9, "rise")
    with pytest.raises(ValueError):
        crossings([0, 1e-12], [0, np.nan], 0.9, "rise")
    with pytest.raises(ValueError):
        crossings([0, 1e-12], [0, 1.8], 0.9, "up")


# ------------------------------------------------------------------ delays
def test_inverting_delays_known_and_in_order():
    t, v_in = ramp_wave([(0, 0), (100, 0), (140, VDD), (600, VDD), (640, 0), (1200, 0)])
    _, v_out = ramp_wave([(0, VDD), (130, VDD), (170, 0), (650, 0), (730, VDD), (1200, VDD)])
    tphl, tplh = inverting_delays(t, v_in, v_out, VDD)
    assert tphl == pytest.approx(30e-12, abs=0.5e-12)
    assert tplh == pytest.approx(70e-12, abs=0.5e-12)


def test_inverting_delays_when_the_input_falls_first():
    t, v_in = ramp_wave([(0, VDD), (100, VDD), (140, 0), (600, 0), (640, VDD), (1200, VDD)])
    _, v_out = ramp_wave([(0, 0), (150, 0), (190, VDD), (630, VDD), (670, 0), (1200, 0)])
    tphl, tplh = inverting_delays(t, v_in, v_out, VDD)
    assert tphl == pytest.approx(30e-12, abs=0.5e-12)
    assert tplh == pytest.approx(50e-12, abs=0.5e-12)


def test_inverting_delays_raise_without_an_output_edge():
    t, v_in = ramp_wave([(0, 0), (100, 0), (140, VDD), (600, VDD), (640, 0), (1200, 0)])
    flat = np.full_like(t, VDD)
    with pytest.raises(ValueError):
        inverting_delays(t, v_in, flat, VDD)


def test_transition_times_rise_and_fall():
    t, v = ramp_wave([(0, 0), (100, 0), (200, VDD), (500, VDD), (700, 0), (900, 0)])
    assert transition_time(t, v, VDD, "rise") == pytest.approx(60e-12, abs=0.5e-12)
    assert transition_time(t, v, VDD, "fall") == pytest.approx(120e-12, abs=0.5e-12)
    with pytest.raises(ValueError):
        transition_time(t, np.zeros_like(t), VDD, "rise")
