# ------------------------------------------------------------------
# test_pi_code.py  interpolator code table
# ------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.pi_code import CODES, CELLS, code_to_lines, ideal_phase, lines_to_weights, weights  # noqa: E402


def expected_weights(code):
    quadrant, step = divmod(code, 16)
    return {
        0: (16 - step, step),
        1: (-step, 16 - step),
        2: (-(16 - step), -step),
        3: (step, -(16 - step)),
    }[quadrant]


# weights per code

@pytest.mark.parametrize("code", range(CODES))
def test_each_code_has_its_weights(code):
    sel, si, sq = code_to_lines(code)
    assert len(sel) == CELLS
    assert weights(code) == expected_weights(code)
    assert lines_to_weights(sel, si, sq) == expected_weights(code)


def test_known_codes():
    assert code_to_lines(0) == ([1] * 16, 0, 0)
    assert code_to_lines(16) == ([0] * 16, 1, 0)
    assert code_to_lines(17) == ([1] + [0] * 15, 1, 0)
    assert code_to_lines(35) == ([1] * 13 + [0] * 3, 1, 1)
    assert code_to_lines(63) == ([1] * 15 + [0], 0, 1)


# whole table

def test_codes_are_distinct():
    table = {(tuple(sel), si, sq) for sel, si, sq in map(code_to_lines, range(CODES))}
    assert len(table) == CODES


@pytest.mark.parametrize("code", range(CODES))
def test_neighbours_differ_by_one_cell(code):
    following = (code + 1) % CODES
    here, there = code_to_lines(code)[0], code_to_lines(following)[0]
    assert sum(a != b for a, b in zip(here, there)) == 1


def test_sign_changes_only_at_zero_weight():
    for code in range(CODES):
        following = (code + 1) % CODES
        _, si_here, sq_here = code_to_lines(code)
        _, si_there, sq_there = code_to_lines(following)
        i_here, q_here = weights(code)
        i_there, q_there = weights(following)
        if si_here != si_there:
            assert 0 in (i_here, i_there)
        if sq_here != sq_there:
            assert 0 in (q_here, q_there)


def test_ideal_phase_is_monotonic_over_one_period():
    phases = [ideal_phase(code) for code in range(CODES)]
    assert phases[0] == 0.0
    assert phases[16] == pytest.approx(0.25)
    assert phases[32] == pytest.approx(0.5)
    assert phases[48] == pytest.approx(0.75)
    steps = [(phases[(code + 1) % CODES] - phases[code]) % 1.0 for code in range(CODES)]
    assert min(steps) > 0.5 / CODES
    assert sum(steps) == pytest.approx(1.0)


# bad input

@pytest.mark.parametrize("code", [-1, 64, 3.0, "5", None, True])
def test_bad_code_raises(code):
    with pytest.raises((ValueError, TypeError)):
        code_to_lines(code)


def test_malformed_lines_raise():
    with pytest.raises(ValueError):
        lines_to_weights([1] * 15, 0, 0)
    with pytest.raises(ValueError):
        lines_to_weights([2] + [0] * 15, 0, 0)
    with pytest.raises(ValueError):
        lines_to_weights([0] * 16, 2, 0)
