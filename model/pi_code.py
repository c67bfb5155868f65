# ------------------------------------------------------------------
# pi_code.py  interpolator code to switch-line mapping
# ------------------------------------------------------------------
"""Interpolator code table.

A code 0..63 spans one clock period in steps of 1/64 period. The quadrant
q = code // 16 sets the signs and the step s = code % 16 moves one unit cell
at a time between the I and the Q pair. The cells on the I pair always form
the thermometer sel[0..n-1], so neighbouring codes, the wrap from 63 to 0
included, differ in exactly one cell.
"""
import math

CELLS = 16
CODES = 64

# quadrant  I weight     Q weight     si  sq
QUADRANTS = (
    (lambda s: CELLS - s, lambda s: s,         0, 0),
    (lambda s: -s,        lambda s: CELLS - s, 1, 0),
    (lambda s: s - CELLS, lambda s: -s,        1, 1),
    (lambda s: s,         lambda s: s - CELLS, 0, 1),
)


def _check(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"interpolator code must be an int, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"interpolator code {code} outside 0..{CODES - 1}")


def weights(code):
    """Signed (I, Q) weights in unit cells; a negative weight has its sign line set."""
    _check(code)
    i_weight, q_weight, _, _ = QUADRANTS[code // CELLS]
    step = code % CELLS
    return i_weight(step), q_weight(step)


def code_to_lines(code):
    """Return (sel, si, sq) with sel a list of 16 ints, sel[0] first; sel[k] = 1 steers cell k to I."""
    _check(code)
    _, _, si, sq = QUADRANTS[code // CELLS]
    i_cells = abs(weights(code)[0])
    sel = [1 if k < i_cells else 0 for k in range(CELLS)]
    return sel, si, sq


def lines_to_weights(sel, si, sq):
    """Signed (I, Q) weights that a set of switch lines produces."""
    if len(sel) != CELLS or any(bit not in (0, 1) for bit in sel) or si not in (0, 1) or sq not in (0, 1):
        raise ValueError(f"malformed switch lines: sel={sel!r} si={si!r} sq={sq!r}")
    i_cells = sum(sel)
    return (-i_cells if si else i_cells), (-(CELLS - i_cells) if sq else CELLS - i_cells)


def ideal_phase(code):
    """Phase of the weighted sum of ideal quadrature sinusoids, in periods (0 <= phase < 1)."""
    i_weight, q_weight = weights(code)
    # Q lags I by a quarter period, so a larger Q share delays the output
    return (math.atan2(q_weight, i_weight) / (2 * math.pi)) % 1.0
