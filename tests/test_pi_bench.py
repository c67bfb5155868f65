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
    del waves["v(clk_o)"]
    with pytest.raises(RuntimeError, match="missing"):
        bench.measure(waves, half=0)


def test_failing_simulation_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n.param vdd=1.8\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* stubs without devices\n" + load_netlist())
    with pytest.raises(RuntimeError, match="ngspice"):
        bench.run_pi_table(header, netlist, tmp_path / "run", half=0)


DESER_CLOCK = ("XCT1 clk   ckt1 vdd vss deser_inv wn=0.84 wp=1.26   $ first\n"
               "XCT2 ckt1  ckt  vdd vss deser_inv wn=3.36 wp=5.04\n")


def load_netlist(without=""):
    blocks = "".join(f".subckt {name} a b\n.ends\n" for name in ("slicer_data", "slicer_err", "deser_inv")
                     if name != without)
    inverters = [line for line in DESER_CLOCK.splitlines() if not (without and line.startswith(without))]
    return blocks + "\n".join(inverters) + "\n"


def test_clock_load_wires_each_clock_to_its_block():
    lines = bench.clock_load(load_netlist())
    assert any(" clk_e " in line and line.endswith("slicer_data") for line in lines)
    assert any(" clk_o " in line and line.endswith("slicer_data") for line in lines)
    assert any(" clk_x " in line and line.endswith("slicer_err") for line in lines)
    assert "xdes_ckt1 clk_d ckt1 vdd_load 0 deser_inv wn=0.84 wp=1.26" in lines
    assert "xdes_ckc2 ckc1 ckc vdd_load 0 deser_inv wn=3.36 wp=5.04" in lines


@pytest.mark.parametrize("missing", ["slicer_data", "slicer_err", "deser_inv", "XCT2"])
def test_missing_load_blocks_raise(missing):
    with pytest.raises(RuntimeError, match=missing):
        bench.clock_load(load_netlist(without=missing))


def test_command_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) != 0


def test_schedule_keeps_line_edges_out_of_windows():
    for half in (0, 1):
        period = bench.clock_period(half)
        for code in range(1, CODES):
            start, end = bench.measure_window(code, period)
            assert start > bench.slot_start(code, period) + bench.LINE_EDGE_S
            assert end <= bench.slot_start(code + 1, period)


# slicer clock spacing

def test_spacing_and_skew_of_known_phases():
    period = 1e-9
    even = ideal_table(0.2)
    odd = even + 0.5 + 4e-12 / period
    error = even - 3e-12 / period
    spacing, skew = bench.slicer_spacing(even, odd % 1.0, error % 1.0, period)
    assert spacing == pytest.approx(np.full(CODES, 4e-12), abs=1e-16)
    assert skew == pytest.approx(np.full(CODES, -3e-12), abs=1e-16)


def test_swapped_even_and_odd_flip_the_spacing_sign():
    period = 1e-9
    even = ideal_table(0.7)
    odd = (even + 0.5 + 4e-12 / period) % 1.0
    spacing, _ = bench.slicer_spacing(odd, even, even, period)
    assert spacing == pytest.approx(np.full(CODES, -4e-12), abs=1e-16)


def test_spacing_is_one_ui_not_one_period():
    period = 2e-9
    even = ideal_table(0.1)
    spacing, _ = bench.slicer_spacing(even, even, even, period)
    assert np.abs(spacing) == pytest.approx(np.full(CODES, 1e-9), abs=1e-16)


def test_largest_magnitude_in_both_orders():
    assert bench.largest_magnitude([3e-12, -6e-12]) == pytest.approx(6e-12)
    assert bench.largest_magnitude([-6e-12, 3e-12]) == pytest.approx(6e-12)
    assert bench.largest_magnitude([7e-12, -2e-12]) == pytest.approx(7e-12)
    assert bench.largest_magnitude([-2e-12, 7e-12]) == pytest.approx(7e-12)
    for bad in ([], [np.nan, 1.0]):
        with pytest.raises(ValueError):
            bench.largest_magnitude(bad)


@pytest.mark.parametrize("odd, error", [(np.zeros(63), np.zeros(CODES)), (np.zeros(CODES), np.zeros(CODES + 1)),
                                        (np.full(CODES, np.nan), np.zeros(CODES)), (np.zeros((8, 8)), np.zeros(CODES))])
def test_garbled_phase_tables_raise(odd, error):
    with pytest.raises(ValueError):
        bench.slicer_spacing(np.zeros(CODES), odd, error, 1e-9)


# idle check

def pwl_clock(time, rises, high, edge=20e-12, vdd=1.8):
    points = []
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (rise + high - edge / 2, vdd),
                   (rise + high + edge / 2, 0.0)]
    if not points:
        return np.zeros_like(time)
    at, value = zip(*points)
    return np.interp(time, at, value, left=0.0, right=0.0)


def test_rise_times_of_known_ramps():
    time = np.linspace(0, 10e-9, 100001)
    clock = pwl_clock(time, np.arange(10) * 1e-9 + 0.2e-9, 0.5e-9, edge=150e-12)
    times = bench.rise_times(time, clock, 1.8, 2e-9, 6e-9)
    assert len(times) == 4
    assert times == pytest.approx([90e-12] * 4, abs=0.2e-12)     # 60 % of the 0-100 % ramp
    slower = pwl_clock(time, np.arange(10) * 1e-9 + 0.2e-9, 0.5e-9, edge=300e-12)
    assert bench.rise_times(time, slower, 1.8, 2e-9, 6e-9) == pytest.approx([180e-12] * 4, abs=0.2e-12)
    # a clock that never rises gives none
    assert bench.rise_times(time, np.zeros_like(time), 1.8, 2e-9, 6e-9) == []


def test_measure_needs_rising_slicer_clocks():
    waves = bench_waves()
    waves["v(clk_x)"] = np.zeros_like(waves["time"])
    with pytest.raises((RuntimeError, ValueError)):
        bench.measure(waves, half=0)


def test_high_phases_counts_rises_and_a_clock_already_high():
    time = np.linspace(0, 10e-9, 10001)
    clock = pwl_clock(time, np.arange(10) * 1e-9 + 0.2e-9, 0.5e-9)
    assert bench.high_phases(time, clock, 0.9, 2e-9, 6e-9) == 4
    assert bench.high_phases(time, clock, 0.9, 2.5e-9, 6e-9) == 4
    assert bench.high_phases(time, clock, 0.9, 2.3e-9, 2.6e-9) == 1
    assert bench.high_phases(time, np.zeros_like(time), 0.9, 2e-9, 6e-9) == 0
    assert bench.high_phases(time, np.full_like(time, 1.8), 0.9, 2e-9, 6e-9) == 1
    with pytest.raises(RuntimeError):
        bench.high_phases(time, clock, 0.9, 8e-9, 12e-9)


# whole measurement on hand-placed edges

PERIOD = 1e-9
STEP = 2e-12


def bench_waves(odd_offset=4e-12, error_offset=-3e-12, idle=None):
    """Vectors of an ideal run: clk_e at a phase of 0.3 + code/64 periods, pd raised after the sweep."""
    idle = idle or {}
    stop = bench.stop_time(PERIOD) + 2 * PERIOD
    time = np.arange(0.0, stop, STEP)
    cycles = np.arange(int(stop / PERIOD))
    starts = np.array([bench.slot_start(code, PERIOD) for code in range(CODES)])

    def code_at(instant):
        return np.clip(np.searchsorted(starts, instant, side="right") - 1, 0, CODES - 1)

    # each rise carries the code of the slot that it falls in
    stopped = bench.pd_start(PERIOD) + 0.5 * PERIOD
    rises = {}
    for name, offset in (("clk_e", 0.0), ("clk_o", 0.5 + odd_offset / PERIOD), ("clk_x", error_offset / PERIOD)):
        guess = cycles * PERIOD + (0.3 + code_at(cycles * PERIOD) / CODES + offset) * PERIOD
        rises[name] = cycles * PERIOD + (0.3 + code_at(guess) / CODES + offset) * PERIOD
    waves = {"time": time}
    for name, edges in rises.items():
        kept = edges if idle.get(name) == "run" else edges[edges < stopped]
        waves[f"v({name})"] = pwl_clock(time, kept, PERIOD / 2)
        if idle.get(name) == "high":
            waves[f"v({name})"][time > stopped] = 1.8
    for name, delay in (("clk_d", 0.3), ("clkb_d", 0.8)):
        edges = cycles * PERIOD + delay * PERIOD
        if idle.get(name) == "stop":
            edges = edges[edges < stopped]
        waves[f"v({name})"] = pwl_clock(time, edges, PERIOD / 2)
    waves["v(clkip)"] = pwl_clock(time, cycles * PERIOD, PERIOD / 2)
    waves["v(clkin)"] = 1.8 - waves["v(clkip)"]
    waves["v(pd)"] = np.where(time > bench.pd_start(PERIOD) + 50e-12, 1.8, 0.0)
    waves["v(vdd)"] = np.full_like(time, 1.8)
    waves["i(vpi)"] = np.full_like(time, -1.2e-3)
    waves["i(vcb)"] = np.full_like(time, -1e-3)
    return waves


def test_measure_known_run():
    table = bench.measure(bench_waves(), half=0)
    figures = table["figures"]
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert figures["min_step_lsb"] == pytest.approx(1.0, abs=1e-3)
    assert figures["duty_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["spacing_error_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["error_skew_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["clock_rise_ps"] == pytest.approx(12.0, abs=0.1)   # 20 ps 0-100 % ramps
    assert figures["pi_current_ma"] == pytest.approx(1.2)
    assert figures["clkbuf_power_mw"] == pytest.approx(1.8)
    assert figures["pd_slicer_clock_high"] == 0
    assert figures["pd_deser_clock_edges"] == bench.PD_PERIODS
    assert table["spacing"] == pytest.approx(np.full(CODES, 4e-12), abs=5e-14)
    assert table["error_skew"] == pytest.approx(np.full(CODES, -3e-12), abs=5e-14)
    assert table["clk_e"][5] == pytest.approx(0.3 + 5 / CODES, abs=1e-4)
    assert table["clk_o"][5] == pytest.approx(0.8 + 5 / CODES + 0.004, abs=1e-4)
    assert table["clk_x"][40] == pytest.approx((0.3 + 40 / CODES - 0.003) % 1.0, abs=1e-4)
    assert table["clk_phase"] == table["clk_e"]
    assert set(bench.FIGURES) <= set(figures)


def test_measure_separates_odd_and_error_clocks():
    figures = bench.measure(bench_waves(odd_offset=-9e-12, error_offset=2e-12), half=0)["figures"]
    assert figures["spacing_error_ps"] == pytest.approx(9.0, abs=0.05)
    assert figures["error_skew_ps"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("idle, slicer_high, deser_edges", [
    ({"clk_x": "run"}, bench.PD_PERIODS + 1, bench.PD_PERIODS),   # window opens in a high phase
    ({"clk_o": "high"}, 1, bench.PD_PERIODS),
    ({"clkb_d": "stop"}, 0, 0),
])
def test_idle_faults_are_counted(idle, slicer_high, deser_edges):
    figures = bench.measure(bench_waves(idle=idle), half=0)["figures"]
    assert figures["pd_slicer_clock_high"] == slicer_high
    assert figures["pd_deser_clock_edges"] == deser_edges


def test_idle_check_needs_pd_raised():
    waves = bench_waves()
    waves["v(pd)"] = np.zeros_like(waves["time"])
    with pytest.raises(RuntimeError, match="pd"):
        bench.measure(waves, half=0)


def test_schedule_keeps_idle_window_after_the_sweep():
    for half in (0, 1):
        period = bench.clock_period(half)
        start, end = bench.pd_window(period)
        assert bench.measure_window(CODES - 1, period)[1] <= bench.pd_start(period) < start
        assert end - start == pytest.approx(bench.PD_PERIODS * period)
        assert bench.stop_time(period) > end
        assert bench.measure_window(CODES - 1, period)[1] < bench.stop_time(period, idle=False) < start


def test_run_without_idle_window_stops_after_the_last_code():
    waves = bench_waves()
    inside = waves["time"] <= bench.stop_time(PERIOD, idle=False)
    short = {name: values[inside] for name, values in waves.items()}
    with pytest.raises(RuntimeError, match="stopped"):
        bench.measure(short, half=0)
    table = bench.measure(short, half=0, idle=False)
    full = bench.measure(waves, half=0)
    assert "pd_slicer_clock_high" not in table["figures"] and "pd_deser_clock_edges" not in table["figures"]
    assert table["clk_e"] == pytest.approx(full["clk_e"], abs=1e-9)
    assert table["figures"]["duty_pct"] == pytest.approx(full["figures"]["duty_pct"])


def stop_of(text):
    line, = [line for line in text.splitlines() if line.startswith("tran ")]
    return float(line.split()[2])


@pytest.mark.parametrize("half", [0, 1])
def test_deck_without_idle_window_holds_pd_low_and_stops_early(half):
    period = bench.clock_period(half)
    text = bench.deck("h.spice", "n.spice", half, "x.raw", drawn=True, idle=False)
    assert "vpd   s_pd 0 0" in text.splitlines()
    assert stop_of(text) == pytest.approx(bench.stop_time(period, idle=False), rel=1e-6)
    idle = bench.deck("h.spice", "n.spice", half, "x.raw", drawn=True)
    assert stop_of(idle) == pytest.approx(bench.stop_time(period), rel=1e-6)
    # the sweep itself is the same deck
    changed = [line for line, other in zip(idle.splitlines(), text.splitlines()) if line != other]
    assert len(idle.splitlines()) == len(text.splitlines())
    assert [line.split()[0] for line in changed] == ["vpd", "tran"]


def test_deck_uses_klu_ahead_of_the_analysis():
    lines = bench.deck("h.spice", "n.spice", 0, "x.raw", drawn=True).splitlines()
    assert lines.index(".option klu") < lines.index(".control")
    assert any(line.startswith("tran 10p ") and line.endswith(" 0 20p") for line in lines)


# both rates in one run

def fake_table(half):
    figures = {name: (10.0 if half else 1.0) + index for index, name in enumerate(bench.FIGURES)}
    return {name: [0.0] * CODES for name in ("clk_e", "clk_o", "clk_x")} | {"figures": figures}


def test_half_figures_carry_the_half_run(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench, "run_pi_table", lambda header, netlist, workdir, half, drawn, idle: fake_table(half))
    assert bench.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    index = bench.FIGURES.index("spacing_error_ps")
    assert float(printed["spacing_error_ps"]) == pytest.approx(1.0 + index)
    assert float(printed["spacing_error_ps_half"]) == pytest.approx(10.0 + index)
    assert "pd_slicer_clock_high_half" not in printed
    assert (tmp_path / "pi_phase_half.csv").exists()


def test_a_failed_rate_fails_the_bench(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)

    def table(header, netlist, workdir, half, drawn, idle):
        if half:
            raise RuntimeError("transient stopped")
        return fake_table(half)
    monkeypatch.setattr(bench, "run_pi_table", table)
    assert bench.main([]) == 1


@pytest.mark.parametrize("rate, present, absent", [("full", "spacing_error_ps", "spacing_error_ps_half"),
                                                   ("half", "spacing_error_ps_half", "spacing_error_ps")])
def test_one_rate_runs_and_prints_only_its_own_figures(monkeypatch, tmp_path, capsys, rate, present, absent):
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", str(tmp_path))):
        monkeypatch.setenv(name, value)
    ran = []

    def table(header, netlist, workdir, half, drawn, idle):
        ran.append((half, idle))
        return fake_table(half)
    monkeypatch.setattr(bench, "run_pi_table", table)
    assert bench.main(["--rate", rate]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # only the 1 GHz run prints the idle rows, so only it needs the pd window
    assert ran == [(0, True) if rate == "full" else (1, False)]
    assert present in printed and absent not in printed


def test_half_figures_need_every_row():
    table = fake_table(1)
    del table["figures"]["min_step_lsb"]
    with pytest.raises(KeyError):
        bench.half_rate_figures(table)


# the drawn blocks alone

def test_drawn_loads_come_from_the_neighbouring_schematics():
    lines = bench.drawn_bias_and_load(ROOT / "ip")
    reference, = [line for line in lines if line.startswith("xmref ")]
    assert reference.split()[1:5] == ["iref", "iref", "0", "0"]
    assert "w=4" in reference and "l=1" in reference and "m=2" in reference
    for clock in ("clk_e", "clk_o", "clk_x"):
        devices = [line.split() for line in lines if line.startswith("x") and line.split()[0].endswith(f"_{clock}")]
        assert len(devices) == 5
        assert all(fields[2] == clock for fields in devices)
        # every other terminal on the rail of its kind
        for fields in devices:
            rail = "vdd_load" if "pfet" in fields[5] else "0"
            assert fields[1] == fields[3] == fields[4] == rail
    first = [line for line in lines if line.startswith("xdn_ckt1 ")]
    assert first == ["xdn_ckt1 ckt1 clk_d 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15"]
    assert any(line.startswith("xdp_ckc2 ckc ckc1 vdd_load") and "w=5.04" in line for line in lines)


def neighbours_with(folder, block, old, new):
    """Copies of the schematics around the drawn blocks, one of them edited."""
    for name in ("rx_bias", "slicer_data", "slicer_err", "deser"):
        text = (ROOT / "ip" / f"{name}.spice").read_text()
        (folder / f"{name}.spice").write_text(text.replace(old, new) if name == block else text)
    return folder


@pytest.mark.parametrize("block, old, new, match", [("rx_bias", "XM0 ", "XM9 ", "XM0"),
                                                   ("slicer_err", " clk ", " ck ", "slicer_err")])
def test_drawn_loads_need_their_devices(tmp_path, block, old, new, match):
    with pytest.raises(RuntimeError, match=match):
        bench.drawn_bias_and_load(neighbours_with(tmp_path, block, old, new))


def test_drawn_deck_has_no_other_block():
    text = bench.deck("h.spice", "n.spice", 0, "x.raw", drawn=True)
    instances = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert not {"rx_bias", "slicer_data", "slicer_err", "deser_inv"} & set(instances)
    assert "xpi " in text and "xcb " in text
