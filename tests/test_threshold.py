# ------------------------------------------------------------------
# test_threshold.py  error-slicer threshold bench measurements
# ------------------------------------------------------------------
import numpy as np
import pytest

from benches import threshold as bench


def write_raw(path, names, data, points=None, marker=b"Binary:\n"):
    rows = data.shape[0] if points is None else points
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {rows}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\n").encode() + marker + data.astype("<f8").tobytes())


# ------------------------------------------------------------------ flip records

def test_clean_flip_gives_midpoint():
    inputs = np.linspace(0.10, 0.21, 12)
    decisions = (inputs > 0.152).astype(int)
    value, flag = bench.flip_threshold(inputs, decisions)
    assert flag == 0
    assert value == pytest.approx(0.155)


def test_stray_flip_is_sorted_out():
    inputs = np.arange(10) * 0.01
    decisions = np.array([0, 0, 0, 1, 0, 1, 1, 1, 1, 1])
    value, flag = bench.flip_threshold(inputs, decisions)
    assert (value, flag) == (pytest.approx(0.035), 0)


def test_ramp_without_flip_is_flagged_on_the_right_side():
    inputs = np.linspace(0.0, 0.1, 5)
    assert bench.flip_threshold(inputs, np.zeros(5, dtype=int)) == (pytest.approx(0.1), 1)
    assert bench.flip_threshold(inputs, np.ones(5, dtype=int)) == (pytest.approx(0.0), -1)


@pytest.mark.parametrize("inputs, decisions", [
    (np.array([0.1, 0.2]), np.array([0, 1, 1])),
    (np.array([0.1, 0.3, 0.2]), np.array([0, 1, 1])),
    (np.array([0.1, np.nan, 0.3]), np.array([0, 1, 1])),
    (np.array([0.1, 0.2, 0.3]), np.array([0, 2, 1])),
])
def test_garbled_flip_record_raises(inputs, decisions):
    with pytest.raises(bench.ThresholdError):
        bench.flip_threshold(inputs, decisions)


# ------------------------------------------------------------------ gain and monotonicity

def test_ideal_table_has_unit_gain():
    codes = np.array(bench.MEASURED_CODES)
    for range_bit in (0, 1):
        values = np.array([bench.nominal(code, range_bit) for code in codes]) + 0.004
        check = bench.check_table(codes, values, range_bit)
        assert check["gain_min"] == pytest.approx(1.0)
        assert check["gain_max"] == pytest.approx(1.0)
        assert check["monotonic"]


def test_gain_picks_the_extremes_in_either_order():
    codes = np.array([0, 21, 42, 63])
    low_first = np.array([0.0, 0.08, 0.24, 0.33])
    high_first = np.array([0.0, 0.12, 0.16, 0.30])
    for values in (low_first, high_first):
        check = bench.check_table(codes, values, 0)
        gains = values[1:] / (0.3 * codes[1:] / 63)
        assert check["gain_min"] == pytest.approx(gains.min())
        assert check["gain_max"] == pytest.approx(gains.max())
    assert bench.check_table(codes, low_first, 0)["gain_min"] == pytest.approx(0.8)
    assert bench.check_table(codes, high_first, 0)["gain_max"] == pytest.approx(1.2)


def test_range_bit_doubles_the_nominal():
    codes = np.array([0, 63])
    assert bench.check_table(codes, np.array([0.0, 0.6]), 1)["gain_min"] == pytest.approx(1.0)
    assert bench.check_table(codes, np.array([0.0, 0.6]), 0)["gain_min"] == pytest.approx(2.0)


def test_non_monotonic_table_is_caught():
    codes = np.array([0, 21, 42, 63])
    check = bench.check_table(codes, np.array([0.0, 0.11, 0.10, 0.30]), 0)
    assert not check["monotonic"]


def test_table_without_code_zero_raises():
    with pytest.raises(bench.ThresholdError):
        bench.check_table(np.array([21, 42]), np.array([0.1, 0.2]), 0)


def test_full_table_interpolates_between_measured_codes():
    table = bench.full_table([0, 63], [0.0, 0.315])
    assert table.shape == (bench.CODES,)
    assert table[21] == pytest.approx(0.105)


# ------------------------------------------------------------------ deck schedule

def test_schedule_ramps_around_the_nominal():
    plan, stop = bench.schedule([(0, 63), (1, 21)])
    assert [segment["code"] for segment in plan] == [63, 21]
    assert plan[0]["levels"][0] < 0.3 < plan[0]["levels"][-1]
    assert np.all(np.diff(plan[1]["levels"]) > 0)
    assert stop > plan[-1]["start"] + bench.RAMP_PERIODS * bench.PERIOD_S


def test_code_lines_follow_the_segments():
    plan, _ = bench.schedule([(0, 5), (1, 32)])
    bit0 = bench.code_pwl(plan, 0)
    bit5 = bench.code_pwl(plan, 5)
    assert bit0[0][1] == "{vdd}" and bit0[-1][1] == "0"
    assert bit5[0][1] == "0" and bit5[-1][1] == "{vdd}"
    assert bench.code_pwl(plan, "range")[-1][1] == "{vdd}"


# ------------------------------------------------------------------ simulator output

def synthetic_run(tmp_path, threshold_v):
    """Raw file of one segment whose error decision flips where the input passes threshold_v."""
    plan, stop = bench.schedule([(0, 42)])
    period = bench.PERIOD_S
    time = np.arange(0.0, stop, 5e-12)
    clock = np.where((time % period) > period * bench.STEP_DELAY, 1.8, 0.0)
    clock[time < period * bench.STEP_DELAY] = 0.0
    levels = plan[0]["levels"]
    index = np.clip(((time - plan[0]["start"]) // period).astype(int) - bench.SETTLE_PERIODS, 0, len(levels) - 1)
    differential = levels[index]
    held = np.zeros_like(time)
    edges = np.arange(bench.STEP_DELAY, stop / period) * period
    for edge in edges:
        after = time >= edge
        held[after] = 1.8 * float(np.interp(edge, time, differential) > threshold_v)
    common = 1.3
    phase = time % period
    regenerated = (phase > period * bench.STEP_DELAY + 40e-12) & (phase < period * 0.95)
    data = np.column_stack([time, common + differential / 2, common - differential / 2,
                            np.full_like(time, common + 0.1), np.full_like(time, common - 0.1),
                            clock, held, np.full_like(time, -1e-4), np.full_like(time, 1.8),
                            np.full_like(time, 1.8), np.where(regenerated, 0.0, 1.8)])
    names = ["time"] + list(bench.SAVED)
    path = tmp_path / "run.raw"
    write_raw(path, names, data)
    return path, plan


def test_synthetic_run_returns_its_threshold(tmp_path):
    path, plan = synthetic_run(tmp_path, 0.21)
    record = bench.measure_run(bench.read_raw(path), plan)[0]
    levels = plan[0]["levels"]
    above = levels[levels > 0.21].min()
    below = levels[levels < 0.21].max()
    assert record["threshold"] == pytest.approx((above + below) / 2)
    assert record["flag"] == 0
    assert record["cm_difference"] == pytest.approx(0.0, abs=1e-9)
    assert record["ripple"] == pytest.approx(0.0, abs=1e-9)
    assert record["dac_power"] == pytest.approx(1.8e-4)


def test_regeneration_start_is_interpolated():
    time = np.arange(0.0, 1e-9, 1e-12)
    split = np.clip((time - 0.55e-9) * 1e10, 0.0, 1.8)
    assert bench.regeneration_start(time, split, 0.5e-9, 0.18) == pytest.approx(0.568e-9, abs=1e-13)


def test_slicer_that_never_regenerates_raises():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(bench.ThresholdError):
        bench.regeneration_start(time, np.zeros_like(time), 0.5e-9, 0.18)


def test_slicer_still_holding_its_decision_raises():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(bench.ThresholdError):
        bench.regeneration_start(time, np.full_like(time, 1.8), 0.5e-9, 0.18)


def test_missing_vector_raises(tmp_path):
    path, plan = synthetic_run(tmp_path, 0.2)
    waves = bench.read_raw(path)
    del waves["v(ee)"]
    with pytest.raises(bench.ThresholdError):
        bench.measure_run(waves, plan)


def test_truncated_raw_raises(tmp_path):
    names = ["time", "v(ee)"]
    write_raw(tmp_path / "short.raw", names, np.zeros((10, 2)), points=20)
    with pytest.raises(bench.ThresholdError):
        bench.read_raw(tmp_path / "short.raw")


def test_text_instead_of_raw_raises(tmp_path):
    (tmp_path / "garbled.raw").write_text("Error: no such vector\n")
    with pytest.raises(bench.ThresholdError):
        bench.read_raw(tmp_path / "garbled.raw")


def test_missing_raw_raises(tmp_path):
    with pytest.raises(bench.ThresholdError):
        bench.read_raw(tmp_path / "absent.raw")


def test_missing_netlist_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nothing\n")
    with pytest.raises(bench.ThresholdError):
        bench.run_thresholds(header, tmp_path / "absent.spice", tmp_path, 1.8)


def test_command_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "missing environment" in capsys.readouterr().err


# ------------------------------------------------------------------ summary of both ranges

def record(range_bit, code, threshold, flag=0, cm=0.01, ripple=0.001, power=3e-4):
    return {"range": range_bit, "code": code, "threshold": threshold, "flag": flag,
            "cm_difference": cm, "ripple": ripple, "dac_power": power, "vth_mean": threshold}


def ideal_records():
    return [record(range_bit, code, bench.nominal(code, range_bit))
            for range_bit in (0, 1) for code in bench.MEASURED_CODES]


def test_summary_of_an_ideal_dac():
    summary = bench.summarize(ideal_records())
    assert summary["table_mv"].shape == (2, bench.CODES)
    assert summary["table_mv"][1][63] == pytest.approx(600.0)
    assert summary["table_mv"][0][10] == pytest.approx(300.0 * 10 / 63)
    assert summary["gain_min"] == pytest.approx(1.0) and summary["gain_max"] == pytest.approx(1.0)
    assert summary["monotonic"]
    assert summary["cm_difference_mv"] == pytest.approx(10.0)
    assert summary["ripple_lsb"] == pytest.approx(0.001 / (0.3 / 63))


def test_summary_takes_the_worst_segment_and_range_lsb():
    records = ideal_records()
    records[1]["cm_difference"] = 0.031
    records[-1]["ripple"] = 0.006
    summary = bench.summarize(records)
    assert summary["cm_difference_mv"] == pytest.approx(31.0)
    assert summary["ripple_lsb"] == pytest.approx(max(0.001 / (0.3 / 63), 0.006 / (0.6 / 63)))


def test_summary_marks_a_ramp_without_flip():
    records = ideal_records()
    records[2]["flag"] = 1
    assert not bench.summarize(records)["monotonic"]


def test_deck_clock_edge_follows_the_measured_rise(tmp_path):
    plan, stop = bench.schedule([(0, 21)])
    for rise in (97e-12, 140e-12):
        text = bench.deck(tmp_path / "h.spice", tmp_path / "n.spice", plan, stop, "t.raw", rise)
        clock = next(line for line in text.splitlines() if line.startswith("vcx"))
        fields = clock.split("(")[1].split()
        assert float(fields[3]) == pytest.approx(rise / 0.6, rel=1e-3)   # rise time of the pulse
        assert float(fields[4]) == pytest.approx(rise / 0.6, rel=1e-3)
        # the mid-crossing stays half a period in, where the ramp steps are farthest away
        assert float(fields[2]) + float(fields[3]) / 2 == pytest.approx(0.5e-9, rel=1e-3)
    with pytest.raises(bench.ThresholdError):
        bench.deck(tmp_path / "h.spice", tmp_path / "n.spice", plan, stop, "t.raw", 0.5e-9)


def test_deck_solves_with_klu(tmp_path):
    plan, stop = bench.schedule([(0, 21)])
    lines = bench.deck(tmp_path / "h.spice", tmp_path / "n.spice", plan, stop, "t.raw").splitlines()
    assert lines.index(".option klu") < lines.index(".control")


# ------------------------------------------------------------------ decision instant

def decision_record(slope_v_s, delay_s, threshold_v=0.2, levels=np.linspace(0.1, 0.3, 41)):
    """One run of a slicer that decides on its input delay_s after each clock mid-crossing."""
    period = bench.PERIOD_S
    edges = (np.arange(levels.size) + 0.5) * period
    time = np.arange(0.0, levels.size * period, 1e-12)
    index = np.minimum((time // period).astype(int), levels.size - 1)
    differential = levels[index] + slope_v_s * (time - edges[index])
    decisions = (np.interp(edges + delay_s, time, differential) > threshold_v).astype(int)
    return time, differential, edges, decisions


def test_decision_instant_known_answer():
    records = [decision_record(slope, 20e-12) for slope in (0.0, 2.4e9, -2.4e9)]
    delay, threshold, gap, strays = bench.separating_instant(records)
    assert delay == pytest.approx(20e-12, abs=3e-12)
    assert threshold == pytest.approx(0.2, abs=3e-3)
    assert gap > 0 and strays == 0


def test_decision_before_the_edge_reads_a_negative_instant():
    records = [decision_record(slope, -15e-12, 0.25) for slope in (0.0, 2.4e9, -2.4e9)]
    delay, threshold, _, _ = bench.separating_instant(records)
    assert delay == pytest.approx(-15e-12, abs=3e-12)
    assert threshold == pytest.approx(0.25, abs=3e-3)


def test_decision_instant_does_not_depend_on_the_order_of_the_runs():
    records = [decision_record(2.4e9, 30e-12), decision_record(0.0, 30e-12), decision_record(-2.4e9, 30e-12)]
    assert bench.separating_instant(records) == bench.separating_instant(records[::-1])


def test_held_inputs_alone_do_not_fix_the_instant():
    with pytest.raises(bench.ThresholdError, match="do not fix"):
        bench.separating_instant([decision_record(0.0, 20e-12), decision_record(0.0, 20e-12)])


def test_stray_decisions_near_the_threshold_are_counted_not_fatal():
    time, differential, edges, decisions = decision_record(0.0, 20e-12)
    flipped = decisions.copy()
    first_one = int(np.argmax(decisions))
    flipped[first_one], flipped[first_one - 1] = 0, 1
    records = [(time, differential, edges, flipped), decision_record(2.4e9, 20e-12), decision_record(-2.4e9, 20e-12)]
    delay, threshold, _, strays = bench.separating_instant(records)
    assert strays >= 1
    assert delay == pytest.approx(20e-12, abs=5e-12)
    assert threshold == pytest.approx(0.2, abs=6e-3)


def test_best_split_in_both_orders():
    inputs = np.array([0.1, 0.2, 0.3, 0.4])
    assert bench.best_split(inputs, np.array([0, 0, 1, 1])) == (0, pytest.approx(0.25), pytest.approx(0.1))
    assert bench.best_split(inputs[::-1].copy(), np.array([1, 1, 0, 0])) == (0, pytest.approx(0.25), pytest.approx(0.1))
    assert bench.best_split(inputs, np.array([0, 1, 0, 1]))[0] == 1


def test_run_without_a_flip_fails():
    time, differential, edges, decisions = decision_record(2.4e9, 20e-12)
    with pytest.raises(bench.ThresholdError, match="both kinds"):
        bench.separating_instant([decision_record(0.0, 20e-12), (time, differential, edges, np.zeros_like(decisions))])


def test_decisions_that_no_threshold_separates_fail():
    time, differential, edges, decisions = decision_record(0.0, 20e-12)
    scrambled = (time, differential, edges, decisions[::-1])
    with pytest.raises(bench.ThresholdError, match="separates"):
        bench.separating_instant([scrambled, decision_record(2.4e9, 20e-12)])


def test_garbled_decision_records_fail():
    time, differential, edges, decisions = decision_record(0.0, 20e-12)
    with pytest.raises(bench.ThresholdError):
        bench.separating_instant([(time, differential, edges, decisions[:-1]), decision_record(2.4e9, 20e-12)])
    with pytest.raises(bench.ThresholdError):
        bench.separating_instant([(time, differential[:-1], edges, decisions), decision_record(2.4e9, 20e-12)])
    with pytest.raises(bench.ThresholdError):
        bench.separating_instant([decision_record(0.0, 20e-12)])


def test_moving_segment_ramps_through_each_mid_crossing():
    plan, _ = bench.schedule([(0, 42)], np.array([0.1, 0.2]), -2.4e9)
    points = bench.differential_pwl(plan)
    second = plan[0]["start"] + (bench.SETTLE_PERIODS + 1) * bench.PERIOD_S
    edge = second + bench.STEP_DELAY * bench.PERIOD_S
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    assert np.interp(edge, times, values) == pytest.approx(0.2)
    assert np.interp(edge + 10e-12, times, values) == pytest.approx(0.2 - 0.024)
    assert np.interp(edge - bench.DECISION_SPAN_S, times, values) == pytest.approx(0.2 + 0.144)
