# ------------------------------------------------------------------
# test_pi_bench.py  interpolator bench measurements
# ------------------------------------------------------------------
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("pi_bench", ROOT / "benches" / "pi.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

CODES = 64


def ideal_table(offset=0.0):
    return (np.arange(CODES) / CODES + offset) % 1.0


def write_raw(path, names, data, points=None, marker=b"Binary:\n"):
    rows = data.shape[0] if points is None else points
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {rows}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\n").encode() + marker + data.astype("<f8").tobytes())


# phase table figures

def test_ideal_table_is_clean():
    figures = bench.phase_figures(ideal_table(0.3))
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["min_step_lsb"] == pytest.approx(1.0)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_sinusoidal_inl_of_known_amplitude():
    amplitude = 0.75
    codes = np.arange(CODES)
    table = ideal_table(0.1) + amplitude * np.sin(2 * np.pi * 4 * codes / CODES) / CODES
    figures = bench.phase_figures(table)
    assert figures["inl_lsb"] == pytest.approx(amplitude, rel=0.01)
    slope = 2 * np.pi * 4 / CODES * amplitude
    assert figures["min_step_lsb"] == pytest.approx(1 - slope, abs=0.02)
    assert abs(figures["dnl_lsb"]) == pytest.approx(slope, abs=0.02)


def test_swapped_pair_gives_negative_step():
    table = ideal_table()
    table[[20, 21]] = table[[21, 20]]
    figures = bench.phase_figures(table)
    assert figures["min_step_lsb"] == pytest.approx(-1.0)
    assert figures["dnl_lsb"] == pytest.approx(-2.0)
    assert figures["inl_lsb"] == pytest.approx(1.0, abs=0.05)


def test_wrap_is_seamless():
    for offset in (0.0, 0.5, 0.99, 1 - 0.5 / CODES):
        figures = bench.phase_figures(ideal_table(offset))
        assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
        assert figures["min_step_lsb"] == pytest.approx(1.0)


def test_wrap_step_is_counted():
    table = ideal_table(0.6)
    table[CODES - 1] += 0.7 / CODES
    figures = bench.phase_figures(table)
    assert figures["min_step_lsb"] == pytest.approx(0.3)
    assert figures["dnl_lsb"] == pytest.approx(-0.7)


def test_reversed_direction_is_not_monotonic():
    figures = bench.phase_figures(ideal_table()[::-1].copy())
    assert figures["min_step_lsb"] == pytest.approx(-1.0)
    assert figures["inl_lsb"] > 10


@pytest.mark.parametrize("table", [np.zeros(63), np.full(CODES, np.nan), np.zeros((8, 8))])
def test_bad_table_raises(table):
    with pytest.raises(ValueError):
        bench.phase_figures(table)


# worst case picks

def test_worst_in_both_orders():
    assert bench.worst([48.0, 52.5], 50.0) == 52.5
    assert bench.worst([52.5, 48.0], 50.0) == 52.5
    assert bench.worst([47.0, 51.0], 50.0) == 47.0
    assert bench.worst([51.0, 47.0], 50.0) == 47.0
    with pytest.raises(ValueError):
        bench.worst([], 50.0)


# edges, duty and phase

def test_crossings_direction_and_time():
    time = np.linspace(0, 1.9e-9, 19001)
    value = np.sin(2 * np.pi * 1e9 * time)
    rising = bench.crossings(time, value, 0.0, True)
    falling = bench.crossings(time, value, 0.0, False)
    assert rising == pytest.approx([1e-9], abs=1e-15)
    assert falling == pytest.approx([0.5e-9, 1.5e-9], abs=1e-15)


def test_duty_cycle_of_known_pulse():
    period = 1e-9
    rises = np.arange(10) * period
    falls = rises + 0.3 * period
    duties = bench.duty_cycle(rises, falls, 2e-9, 5e-9, period)
    assert duties == pytest.approx([0.3] * 3)
    assert bench.duty_cycle(rises, falls, 2e-9, 4.2e-9, period) == pytest.approx([0.3, 0.3])
    with pytest.raises(RuntimeError):
        bench.duty_cycle(rises, falls, 20e-9, 21e-9, period)
    with pytest.raises(RuntimeError):
        bench.duty_cycle(rises, falls, 2.9e-9, 3.1e-9, period)


def test_edge_phase_against_reference():
    period = 1e-9
    reference = np.arange(12) * period + 0.1e-9
    edges = reference + 1.25e-9
    assert bench.edge_phase(edges, reference, 3e-9, 6e-9, period) == pytest.approx(0.25)
    near_wrap = reference + 0.999e-9 + np.array([0, 2e-12] * 6)
    phase = bench.edge_phase(near_wrap, reference, 3e-9, 6e-9, period)
    assert phase == pytest.approx(1.0, abs=1e-3)
    assert 0.0 <= phase < 1.0
    with pytest.raises(RuntimeError):
        bench.edge_phase(edges, reference, 30e-9, 31e-9, period)


# simulator output

def test_read_raw_round_trip(tmp_path):
    data = np.column_stack([np.linspace(0, 1e-9, 11), np.arange(11.0)])
    write_raw(tmp_path / "good.raw", ["time", "v(clk)"], data)
    waves = bench.read_raw(tmp_path / "good.raw")
    assert waves["v(clk)"][4] == 4.0
    assert waves["time"][-1] == pytest.approx(1e-9)


def test_read_raw_rejects_garbled(tmp_path):
    data = np.column_stack([np.linspace(0, 1e-9, 11), np.arange(11.0)])
    with pytest.raises(RuntimeError):
        bench.read_raw(tmp_path / "absent.raw")
    write_raw(tmp_path / "short.raw", ["time", "v(clk)"], data, points=12)
    with pytest.raises(RuntimeError):
        bench.read_raw(tmp_path / "short.raw")
    write_raw(tmp_path / "text.raw", ["time", "v(clk)"], data, marker=b"Values:\n")
    with pytest.raises(RuntimeError):
        bench.read_raw(tmp_path / "text.raw")
    (tmp_path / "noise.raw").write_bytes(b"\x00\xff" * 100)
    with pytest.raises(RuntimeError):
        bench.read_raw(tmp_path / "noise.raw")


def test_measure_rejects_missing_vector_and_short_run():
    time = np.linspace(0, 1e-9, 101)
    waves = {name: np.zeros_like(time) for name in bench.SAVED}
    waves["time"] = time
    with pytest.raises(RuntimeError, match="stopped"):
        bench.measure(waves, half=0)
    del waves["v(clkb)"]
    with pytest.raises(RuntimeError, match="missing"):
        bench.measure(waves, half=0)


def test_failing_simulation_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(RuntimeError):
        bench.run_pi_table(header, netlist, tmp_path / "run", half=0)


def test_command_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() != 0


def test_schedule_keeps_line_edges_out_of_windows():
    for half in (0, 1):
        period = bench.clock_period(half)
        for code in range(1, CODES):
            start, end = bench.measure_window(code, period)
            assert start > bench.slot_start(code, period) + bench.LINE_EDGE_S
            assert end <= bench.slot_start(code + 1, period)
