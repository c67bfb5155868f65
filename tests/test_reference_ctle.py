# ------------------------------------------------------------------
# test_reference_ctle.py  tests of the reference CTLE
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import reference_ctle


@pytest.mark.parametrize("gdc_db, gdc2_db, boost", [(-14, 0, 13.5), (-14, -3, 16.5)])
def test_boost_at_nyquist(gdc_db, gdc2_db, boost):
    assert reference_ctle.boost_db(gdc_db, gdc2_db) == pytest.approx(boost, abs=0.1)


def test_dc_gain_and_corners():
    h = reference_ctle.response([0.0], -6.0, -2.0)[0]
    assert abs(h) == pytest.approx(10 ** (-8 / 20))
    assert h.imag == 0
    corners = reference_ctle.corner_frequencies(2e9)
    assert corners["fz"] == pytest.approx(698.8e6, rel=1e-3)
    assert corners["fp1"] == pytest.approx(1.0616e9, rel=1e-3)
    assert corners["flf"] == pytest.approx(50e6)


def test_zero_leads_the_phase():
    h = reference_ctle.response([300e6], -12.0, 0.0)[0]
    assert np.angle(h) > 0


def test_half_speed_scales_with_baud():
    full = reference_ctle.response([1e9], -9.0, -1.5, baud=2e9)
    half = reference_ctle.response([0.5e9], -9.0, -1.5, baud=1e9)
    assert np.allclose(full, half)
    assert reference_ctle.boost_db(-9.0, -1.5, baud=1e9) == pytest.approx(
        reference_ctle.boost_db(-9.0, -1.5, baud=2e9))


def test_code_table_spans_every_pair():
    freq = np.logspace(6, 10, 50)
    table = reference_ctle.code_table(freq)
    assert len(table) == 256
    boosts = [reference_ctle.boost_db(reference_ctle.nominal_gdc_db(code), 0.0)
              for code in range(32)]
    assert np.all(np.diff(boosts) > 0)
    assert reference_ctle.nominal_gdc_db(31) == -15.0
    assert reference_ctle.nominal_gdc2_db(7) == -3.5
    f, h = table[(31, 7)]
    assert math.isclose(abs(h[0]), 10 ** (-18.5 / 20), rel_tol=0.02)


@pytest.mark.parametrize("call", [
    lambda: reference_ctle.response([1e9], 3.0, 0.0),
    lambda: reference_ctle.response([1e9], -3.0, float("nan")),
    lambda: reference_ctle.response([-1e9], -3.0, 0.0),
    lambda: reference_ctle.response([1e9], -3.0, 0.0, baud=0.0),
    lambda: reference_ctle.nominal_gdc_db(32),
    lambda: reference_ctle.nominal_gdc2_db(-1),
    lambda: reference_ctle.nominal_gdc2_db(1.5),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()
