# ------------------------------------------------------------------
# transmitter.py  bench module transmitter with FFE presets
# ------------------------------------------------------------------

import argparse
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------
# Module transmitter
# ------------------------------------------------------------------

# SWING_PPD is the peak-to-peak differential voltage across a matched
# 100 ohm differential load at low frequency when the FFE output level is
# +-1. Each leg is an open-circuit source of +-SWING_PPD / 2 behind 50 ohm.
SOURCE_RESISTANCE    = 50.0           # ohm per leg
SWING_PPD            = 0.8            # V
RISE_20_80           = 100e-12        # s, 0.2 UI at 2 GBd
PAD_CAPACITANCE      = 180e-15        # F per leg, pad and ESD
COUPLING_CAPACITANCE = 100e-9         # F per leg, module side

# A linear ramp spends 60 % of its length between 20 % and 80 %.
RAMP_PER_RISE = 1.0 / 0.6

# The smooth source rounds each corner over this fraction of the ramp on
# either side. It stays below 0.2, so the ramp is untouched from 20 % to 80 %.
CORNER_FRACTION = 0.18
CORNER_CHORDS   = 8

TAP_OFFSETS = (-2, -1, 0, 1)
PRESETS = {
    "A": (0.04, -0.20, 0.72, -0.04),
    "B": (0.02, -0.14, 0.76, -0.08),
}


def preset_taps(preset):
    if preset is None:
        return (0.0, 0.0, 1.0, 0.0)
    try:
        return PRESETS[preset]
    except (KeyError, TypeError):
        raise ValueError(f"unknown FFE preset {preset!r}") from None


# ------------------------------------------------------------------
# PRBS7
# ------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    """PRBS7 bits of x^7 + x^6 + 1 as a 0/1 array.

    Bit i of the state holds b[n-1-i], so b[n] = b[n-6] xor b[n-7]
    and the new bit is shifted in at bit 0.
    """
    count = int(count)
    if count < 0:
        raise ValueError("count must not be negative")
    if not 0 < seed <= 0x7F:
        raise ValueError("seed must be a nonzero 7-bit state")

    state = seed
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        bit = ((state >> 5) ^ (state >> 6)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


# ------------------------------------------------------------------
# FFE
# ------------------------------------------------------------------

def ffe_levels(bits, preset):
    """Output levels (full scale +-1) for 0/1 bits.

    The bit sequence is taken as periodic, as a PRBS is, so the taps of
    the first and last bits wrap around.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")

    symbols = 2.0 * bits - 1.0
    levels = np.zeros(bits.size)
    for offset, tap in zip(TAP_OFFSETS, preset_taps(preset)):
        levels += tap * np.roll(symbols, offset)
    return levels


# ------------------------------------------------------------------
# SPICE subcircuit
# ------------------------------------------------------------------

def pwl_points(levels, baud, start, rise):
    """Corner points of the leg waveform, one pair per level change.

    The output idles at 0 V until the first edge at `start` and holds
    the last level after the final bit.
    """
    ui = 1.0 / baud
    ramp = rise * RAMP_PER_RISE
    if start < ramp / 2:
        raise ValueError("start must leave room for the first edge")
    if ramp >= ui:
        raise ValueError("edges longer than one UI")

    points = [(0.0, 0.0)]
    previous = 0.0
    for index, level in enumerate(levels):
        if level == previous:
            continue
        edge = start + index * ui
        points.append((edge - ramp / 2, previous))
        points.append((edge + ramp / 2, level))
        previous = level
    return points


def rounded_points(points, half_width, chords=CORNER_CHORDS):
    """Corner points with each inner corner replaced by chords of a parabola.

    The parabola meets both segments half_width before and after the corner
    with their slopes. The ends are kept as they are.
    """
    times = np.array([time for time, _ in points], dtype=float)
    if times.size < 2 or not np.all(np.isfinite(times)):
        raise ValueError("points must hold at least two finite times")
    if not (half_width > 0 and chords >= 1):
        raise ValueError("rounding needs a positive half width and at least one chord")
    if np.any(np.diff(times) < 2 * half_width):
        raise ValueError("corners closer than twice the rounding half width")

    rounded = [tuple(points[0])]
    for (t0, v0), (t1, v1), (t2, v2) in zip(points, points[1:], points[2:]):
        before = (v1 - v0) / (t1 - t0)
        after = (v2 - v1) / (t2 - t1)
        if before == after:
            rounded.append((t1, v1))
            continue
        for chord in range(chords + 1):
            lead = 2 * half_width * chord / chords
            value = v1 - before * half_width + before * lead + (after - before) * lead ** 2 / (4 * half_width)
            rounded.append((t1 - half_width + lead, value))
    rounded.append(tuple(points[-1]))
    return rounded


def _pwl_text(points, scale, separator=" "):
    pairs = [f"{time * 1e12:.3f}p{separator}{value * scale:.6g}" for time, value in points]
    lines = []
    for first in range(0, len(pairs), 6):
        lines.append("+ " + separator.join(pairs[first:first + 6]))
    return (separator.rstrip() + "\n").join(lines)


def write_tx_spice(path, bits, preset, baud=2e9, start_ns=1.0,
                   rise_ps=RISE_20_80 * 1e12, name="module_tx", smooth=False):
    """Write the transmitter as an ngspice subcircuit `name outp outn`.

    With smooth, the legs are behavioural sources with rounded corners, which set
    no breakpoints.
    """
    levels = ffe_levels(bits, preset)
    points = pwl_points(levels, baud, start_ns * 1e-9, rise_ps * 1e-12)
    amplitude = SWING_PPD / 2
    taps = " ".join(f"{tap:g}" for tap in preset_taps(preset))

    if smooth:
        # A behavioural pwl extrapolates its last segment, so the final level is
        # held by one more point.
        points.append((points[-1][0] + 1.0 / baud, points[-1][1]))
        half_width = CORNER_FRACTION * RAMP_PER_RISE * rise_ps * 1e-12
        points = rounded_points(points, half_width)
        shape = f"* behavioural source without breakpoints, corners rounded over +-{half_width * 1e12:.3g} ps\n"
        sources = f"""\
bsrcp srcp 0 v=pwl(time,
{_pwl_text(points, amplitude, ", ")}
+ )
esrcn srcn 0 srcp 0 -1"""
    else:
        shape = ""
        sources = f"""\
vsrcp srcp 0 pwl(
{_pwl_text(points, amplitude)}
+ )
vsrcn srcn 0 pwl(
{_pwl_text(points, -amplitude)}
+ )"""

    text = f"""\
* ------------------------------------------------------------------
* {Path(path).name}  bench module transmitter
* ------------------------------------------------------------------
* {len(levels)} bits at {baud / 1e9:g} GBd from {start_ns:g} ns, preset {preset or 'none'} ({taps})
* {SWING_PPD * 1e3:g} mVppd into 100 ohm differential, {rise_ps:g} ps 20-80 %
{shape}
.subckt {name} outp outn

* sources
{sources}
rsrcp srcp padp {SOURCE_RESISTANCE:g}
rsrcn srcn padn {SOURCE_RESISTANCE:g}

* pads
cpadp padp 0 {PAD_CAPACITANCE:g}
cpadn padn 0 {PAD_CAPACITANCE:g}

* coupling
ccplp padp outp {COUPLING_CAPACITANCE:g}
ccpln padn outn {COUPLING_CAPACITANCE:g}

.ends {name}
"""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the module transmitter.")
    parser.add_argument("--spice", required=True, help="output subcircuit file")
    parser.add_argument("--preset", choices=sorted(PRESETS), default=None)
    parser.add_argument("--bits", type=int, default=400)
    parser.add_argument("--baud", type=float, default=2e9)
    parser.add_argument("--start-ns", type=float, default=1.0)
    args = parser.parse_args(argv)

    bits = prbs7(args.bits)
    write_tx_spice(args.spice, bits, args.preset, args.baud, args.start_ns)


if __name__ == "__main__":
    main()
