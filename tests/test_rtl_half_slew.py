# ------------------------------------------------------------------
# test_rtl_half_slew.py  slew check of the half-speed loop
# ------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

from benches.logic import checks


def word(data, error):
    return sum(bit << k for k, bit in enumerate(data)) | sum(bit << (8 + k) for k, bit in enumerate(error))


def logic_bench():
    path = pathlib.Path(__file__).resolve().parents[1] / "benches" / "logic.py"
    spec = importlib.util.spec_from_file_location("logic_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_slew_known_answer():
    # 1 code a vote at 0.68 votes a cycle and 125 MHz, each code 1/32 UI
    assert checks.slew_ui_per_s(1.0, 0.68, 125e6) == pytest.approx(2.656e6, rel=1e-3)
    assert checks.slew_ui_per_s(0.5, 0.68, 250e6) == pytest.approx(2.656e6, rel=1e-3)


def test_half_code_step_fails_the_half_speed_limit():
    bench = logic_bench()
    assert bench.HALF_CLOCK_HZ == pytest.approx(125e6)
    assert checks.slew_ui_per_s(0.5, 0.68, bench.HALF_CLOCK_HZ) < bench.HALF_SLEW_UI_S
    assert checks.slew_ui_per_s(0.75, 0.68, bench.HALF_CLOCK_HZ) >= bench.HALF_SLEW_UI_S


def test_vote_rate_counts_words_that_vote():
    early = word([1, 0, 0, 0, 0, 0, 0, 1], [1, 0, 0, 0])
    quiet = word([0, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0])
    # the first word has no bit before it, so its first term is left out
    assert checks.vote_rate([early, early, early, quiet]) == pytest.approx(0.5)
    assert checks.vote_rate([early] * 4) == pytest.approx(0.75)


def test_missing_or_garbled_figures_raise():
    with pytest.raises(ValueError):
        checks.vote_rate([])
    with pytest.raises(ValueError):
        checks.slew_ui_per_s(float("nan"), 0.68, 125e6)
    with pytest.raises(ValueError):
        checks.slew_ui_per_s(1.0, 0.0, 125e6)
