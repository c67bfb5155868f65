# ------------------------------------------------------------------
# delay.py  inverter and NAND2 delay tables
# ------------------------------------------------------------------
"""Sweeps inverter and NAND2 delay against size and fan-out and writes build/char/delay_<corner>.csv."""
import argparse
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kit_header import CORNERS, header  # noqa: E402

# size   nfet w (um)  pfet w (um); NAND2 nfets are stacked and twice as wide
SIZES = {
    1: (0.42, 0.64),
    2: (0.84, 1.26),
    4: (1.68, 2.52),
    8: (3.36, 5.04),
}
FANOUTS = (1, 2, 4, 8)
CELLS = ("inv", "nand2")
INPUT_EDGE_S = 40e-12
PERIOD_S = 2e-9


# ------------------------------------------------------------------
# measurements
# ------------------------------------------------------------------

def waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2 or t.shape != v.shape:
        raise ValueError("waveform needs matching 1-D time and value arrays of 2 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform contains NaN or infinity")
    if not np.all(np.diff(t) > 0):
        raise ValueError("waveform time is not strictly increasing")
    return t, v


def crossings(t, v, level, direction):
    """Times where v crosses level, by linear interpolation; direction is rise, fall or both."""
    t, v = waveform(t, v)
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction == "rise":
        index = index[above[index + 1]]
    elif direction == "fall":
        index = index[~above[index + 1]]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _first_after(times, start, label):
    later = times[times > start]
    if later.size == 0:
        raise ValueError(f"no {label} after {start * 1e9:.3f} ns")
    return later[0]


def inverting_delays(t, v_in, v_out, vdd):
    """(tphl, tplh) of an inverting stage at its first input rise and its first input fall."""
    half = vdd / 2
    input_rise = crossings(t, v_in, half, "rise")
    input_fall = crossings(t, v_in, half, "fall")
    if input_rise.size == 0 or input_fall.size == 0:
        raise ValueError("input needs a rise and a fall")
    output_fall = _first_after(crossings(t, v_out, half, "fall"), input_rise[0], "output fall")
    output_rise = _first_after(crossings(t, v_out, half, "rise"), input_fall[0], "output rise")
    for output, start, edges in ((output_fall, input_rise[0], input_fall), (output_rise, input_fall[0], input_rise)):
        if np.any((edges > start) & (edges < output)):
            raise ValueError("output did not switch before the input switched again")
    return output_fall - input_rise[0], output_rise - input_fall[0]


def transition_time(t, v, vdd, direction):
    """First 20-80 % rise or 80-20 % fall time."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    low = crossings(t, v, 0.2 * vdd, direction)
    high = crossings(t, v, 0.8 * vdd, direction)
    if low.size == 0 or high.size == 0:
        raise ValueError(f"no complete {direction}")
    if direction == "rise":
        return _first_after(high, low[0], "80 % crossing") - low[0]
    return _first_after(low, high[0], "20 % crossing") - high[0]


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def _fet(name, drain, gate, source, kind, width):
    bulk = "vss" if kind == "n" else "vdd"
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    area = width * 0.29
    perimeter = 2 * width + 0.58
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={width} l=0.15 "
            f"ad={area:.4f} as={area:.4f} pd={perimeter:.3f} ps={perimeter:.3f}")


def _cell(kind, tag, a, y, size):
    wn, wp = SIZES[size]
    if kind == "inv":
        return [_fet(f"XN{tag}", y, a, "vss", "n", wn), _fet(f"XP{tag}", y, a, "vdd", "p", wp)]
    # input a drives the nfet next to the output, b is tied high
    return [_fet(f"XNA{tag}", y, a, f"s{tag}", "n", 2 * wn),
            _fet(f"XNB{tag}", f"s{tag}", "vdd", "vss", "n", 2 * wn),
            _fet(f"XPA{tag}", y, a, "vdd", "p", wp),
            _fet(f"XPB{tag}", y, "vdd", "vdd", "p", wp)]


def _stage(kind, size, fanout):
    """Shaping stage, device under test and fan-out loads, each loaded like the one under test."""
    tag = f"{kind}_{size}_{fanout}"
    lines = [f"* {tag}"]
    lines += _cell(kind, f"S{tag}", "in", f"a_{tag}", size)
    lines += _cell(kind, f"D{tag}", f"a_{tag}", f"y_{tag}", size)
    for k in range(fanout - 1):
        lines += _cell(kind, f"L{tag}_{k}", f"a_{tag}", f"la_{tag}_{k}", size)
    for k in range(fanout):
        lines += _cell(kind, f"F{tag}_{k}", f"y_{tag}", f"fy_{tag}_{k}", size)
    return lines, f"a_{tag}", f"y_{tag}"


def deck(corner):
    vdd = CORNERS[corner][3]
    ramp = INPUT_EDGE_S / 0.6
    lines = [f"* inverter and NAND2 delay sweep, {corner}", header(corner).rstrip(),
             f"vdd vdd 0 {vdd}", "vss vss 0 0", "rin source in 50",
             f"vin source 0 pulse(0 {vdd} 200p {ramp * 1e12:.2f}p {ramp * 1e12:.2f}p "
             f"{(PERIOD_S / 2 - ramp) * 1e12:.2f}p {PERIOD_S * 1e12:.1f}p)"]
    saves = []
    for kind in CELLS:
        for size in SIZES:
            for fanout in FANOUTS:
                stage, a, y = _stage(kind, size, fanout)
                lines += stage
                saves += [a, y]
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran 1p {PERIOD_S * 1.2e12:.0f}p", f"wrdata delay.txt {' '.join(saves)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "delay.sp").write_text(deck(corner))
    result = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0 or not (workdir / "delay.txt").is_file():
        raise RuntimeError(f"ngspice failed for {corner}:\n{result.stdout[-2000:]}")
    table = np.loadtxt(workdir / "delay.txt", skiprows=1)
    names = (workdir / "delay.txt").read_text().split("\n", 1)[0].split()
    return {name: table[:, k] for k, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CORNERS) + ["all"], default="all")
    parser.add_argument("--out", default="build/char")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    corners = sorted(CORNERS) if args.corner == "all" else [args.corner]
    for corner in corners:
        vdd = CORNERS[corner][3]
        waves = sweep(corner, out / "runs" / f"delay_{corner}")
        t = waves["time"]
        path = out / f"delay_{corner}.csv"
        with path.open("w") as handle:
            handle.write(f"# {corner} vdd={vdd} input edge {INPUT_EDGE_S * 1e12:.0f} ps 20-80 %, "
                         f"load = fanout copies of the same cell, NAND2 switched on the input next to the output\n")
            handle.write("cell,size,wn_um,wp_um,fanout,tphl_ps,tplh_ps,tavg_ps,tfall_ps,trise_ps\n")
            for kind in CELLS:
                for size, (wn, wp) in SIZES.items():
                    for fanout in FANOUTS:
                        tag = f"{kind}_{size}_{fanout}"
                        a, y = waves[f"a_{tag}"], waves[f"y_{tag}"]
                        tphl, tplh = inverting_delays(t, a, y, vdd)
                        fall = transition_time(t, y, vdd, "fall")
                        rise = transition_time(t, y, vdd, "rise")
                        wn_cell = 2 * wn if kind == "nand2" else wn
                        handle.write(f"{kind},{size},{wn_cell:.2f},{wp:.2f},{fanout},{tphl * 1e12:.1f},"
                                     f"{tplh * 1e12:.1f},{(tphl + tplh) * 0.5e12:.1f},"
                                     f"{fall * 1e12:.1f},{rise * 1e12:.1f}\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
