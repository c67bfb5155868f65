# ------------------------------------------------------------------
# test_logic_bench.py  corner runs and case checks of the logic bench
# ------------------------------------------------------------------
import dataclasses
import importlib.util
import pathlib

import numpy as np
import pytest

from benches import train
from benches.logic import checks
from model import parameters
from model.transmitter import prbs7

ROOT = pathlib.Path(__file__).resolve().parents[1]
LENGTH = 1200
TRACK = 300


def logic_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def word(data, error):
    return sum(bit << k for k, bit in enumerate(data)) | sum(bit << (8 + k) for k, bit in enumerate(error))


EARLY = word([1, 0, 0, 0, 0, 0, 0, 1], [1, 0, 0, 0])
LATE  = word([1, 0, 0, 0, 0, 0, 0, 1], [0, 0, 0, 0])
QUIET = word([0] * 8, [0] * 4)


def voting_lane(lag, count=LENGTH, seed=3):
    """Words with random votes, and codes that take each vote's step lag cycles later."""
    rng = np.random.default_rng(seed)
    samples = rng.choice([EARLY, LATE, QUIET, QUIET], count)
    votes = checks.votes(samples)
    steps = np.zeros(count, dtype=np.int64)
    steps[lag:] = votes[:count - lag]
    return np.cumsum(steps) % checks.CODES, samples


def prbs_words(count):
    bits = prbs7(count * 16).reshape(count, 16).astype(np.int64)
    return (bits << np.arange(16)).sum(axis=1)


def trained_result(folder, lag=5, **changes):
    """A run in folder that trained and tracked cleanly, with a loop latency of lag cycles."""
    codes, samples = voting_lane(lag)
    cycles = np.arange(0, LENGTH, 2)
    words = np.stack([cycles, prbs_words(cycles.size), np.ones(cycles.size, dtype=np.int64)], axis=1)
    trace = {name: np.zeros(LENGTH, dtype=np.int32) for name in
             ("pd", "half", "gdc", "gdc2", "dac", "dac_range", "word_valid", "status", "rdata")}
    trace["pi"] = codes.astype(np.int32)
    fields = dict(
        folder=folder, state=11, trained=True, failed=False, cause="none", prbs_inverted=False,
        word_valid=True, gdc=4, gdc2=2, dlev=20, dlev_range=0, pi_code=int(codes[-1]), phase_fraction=0,
        eye=12, eye_range=0, expected_eye=12, prbs_errors=0, train_cycles=TRACK - 20, frequency=0,
        events={"train": 10, "train_end": TRACK - 10, "track": TRACK, "track_end": LENGTH, "prbs_errors_track": 0},
        trace=trace, phase_error_ui=np.zeros((LENGTH, 3)), bits=np.zeros((LENGTH, 4), dtype=np.int16),
        settled=np.ones(LENGTH, dtype=bool), samples=samples, words=words, latency_words=2)
    fields.update(changes)
    np.savez(folder / "lane.npz", sample_jitter=np.zeros((LENGTH, 3), dtype=np.float32))
    return train.TrainResult(**fields)


def failed_result(folder, cause):
    return dataclasses.replace(trained_result(folder), trained=False, failed=True, cause=cause,
                               events={"train": 10, "train_end": 300})


def case_of(bench, results, name):
    return next(case for case in bench.evaluate(results) if case.name == name)


# ------------------------------------------------------------------
# loop latency
# ------------------------------------------------------------------

@pytest.mark.parametrize("lag", [3, 5, 6])
def test_loop_latency_known_answer(lag):
    assert checks.loop_latency_cycles(*voting_lane(lag)) == lag


def test_loop_latency_takes_frequency_steps_only_as_a_minority():
    codes, samples = voting_lane(4)
    drift = np.arange(LENGTH) // 8
    assert checks.loop_latency_cycles((codes - drift) % checks.CODES, samples) == 4
    rng = np.random.default_rng(5)
    wander = np.cumsum(rng.choice([-1, 1], LENGTH))
    with pytest.raises(ValueError, match="account"):
        checks.loop_latency_cycles((codes + wander) % checks.CODES, samples)


def test_loop_latency_of_steps_against_the_votes_or_none_fails():
    codes, samples = voting_lane(5)
    with pytest.raises(ValueError, match="follow"):
        checks.loop_latency_cycles((-codes) % checks.CODES, samples)
    with pytest.raises(ValueError):
        checks.loop_latency_cycles(np.zeros(LENGTH, dtype=int), samples)
    with pytest.raises(ValueError):
        checks.loop_latency_cycles(codes[:10], samples[:10])
    with pytest.raises(ValueError):
        checks.loop_latency_cycles(codes[:-1], samples)


# ------------------------------------------------------------------
# frequency register
# ------------------------------------------------------------------

def test_offset_frequency_known_answer():
    # 300 ppm of 8 UI a cycle is 2.4e-3 UI, 0.0768 code of 1/32 UI, 9.83 units of 1/128 code, earlier
    assert checks.offset_frequency(300.0) == pytest.approx(-9.8304)
    assert checks.offset_frequency(-150.0) == pytest.approx(4.9152)
    with pytest.raises(ValueError):
        checks.offset_frequency(float("nan"))


def test_signed_register_and_share():
    assert checks.signed_register([0xFFF6, 10, 0x8000]).tolist() == [-10, 10, -32768]
    with pytest.raises(ValueError):
        checks.signed_register([0x10000])
    with pytest.raises(ValueError):
        checks.signed_register([])
    assert checks.within_share(-7.0, -9.83, 0.3) and checks.within_share(-12.7, -9.83, 0.3)
    assert not checks.within_share(-6.8, -9.83, 0.3) and not checks.within_share(-12.9, -9.83, 0.3)
    assert not checks.within_share(9.83, -9.83, 0.3) and not checks.within_share(-4.9, -9.83, 0.3)
    with pytest.raises(ValueError):
        checks.within_share(1.0, 0.0, 0.3)


@pytest.mark.parametrize("held, passes", [(-10, True), (-9, True), (-5, False), (-20, False), (10, False)])
def test_ppm_case_holds_the_register_near_the_offset(held, passes, tmp_path):
    bench = logic_bench()
    result = trained_result(tmp_path)
    result.trace["rdata"][:] = held & 0xFFFF
    case = case_of(bench, {"ppm": result}, "ppm_300")
    assert case.passed == passes, case.problems
    assert case.figures["ppm_frequency_mean"] == pytest.approx(held)


def test_ppm_case_takes_the_mean_and_fails_without_its_trace(tmp_path):
    bench = logic_bench()
    result = trained_result(tmp_path)
    result.trace["rdata"][:] = np.where(np.arange(LENGTH) % 2, -16, -4) & 0xFFFF
    assert case_of(bench, {"ppm": result}, "ppm_300").passed
    del result.trace["rdata"]
    assert not case_of(bench, {"ppm": result}, "ppm_300").passed


# ------------------------------------------------------------------
# jitter and failure causes
# ------------------------------------------------------------------

def test_jitter_case_passes_a_clean_run_and_prints_its_latency(tmp_path):
    bench = logic_bench()
    case = case_of(bench, {"jitter_full": trained_result(tmp_path)}, "jitter_full_rate")
    assert case.passed, case.problems
    assert case.figures["loop_latency_cycles_full"] == 5
    assert case.figures["logic_latency_cycles_full"] == 2
    assert case.figures["prbs_errors_full"] == 0


def test_jitter_case_fails_on_prbs_errors_a_slow_loop_or_a_wide_error(tmp_path):
    bench = logic_bench()
    broken = trained_result(tmp_path)
    broken.words[200, 1] ^= 1 << 5
    assert not case_of(bench, {"jitter_full": broken}, "jitter_full_rate").passed
    read = trained_result(tmp_path)
    read.events["prbs_errors_track"] = 3
    assert not case_of(bench, {"jitter_full": read}, "jitter_full_rate").passed
    late = case_of(bench, {"jitter_half": trained_result(tmp_path, lag=6)}, "jitter_half_rate")
    assert not late.passed and late.figures["logic_latency_cycles_half"] == 3
    wide = trained_result(tmp_path)
    wide.phase_error_ui[TRACK + 5, 0] = 0.4
    assert not case_of(bench, {"jitter_full": wide}, "jitter_full_rate").passed


def test_loop_error_leaves_the_random_jitter_out(tmp_path):
    bench = logic_bench()
    rng = np.random.default_rng(11)
    loop = 0.15 * np.sin(np.arange(LENGTH) * 2 * np.pi / 500)
    jitter = 0.02 * rng.standard_normal((LENGTH, 3))
    result = trained_result(tmp_path, phase_error_ui=loop[:, None] - jitter)
    np.savez(tmp_path / "lane.npz", sample_jitter=jitter.astype(np.float32))
    assert bench.loop_error_ui(result) == pytest.approx(loop, abs=1e-6)
    case = case_of(bench, {"jitter_full": result}, "jitter_full_rate")
    assert case.figures["loop_error_pp_full_ui"] == pytest.approx(0.3, abs=2e-3)
    assert case.figures["phase_error_pp_full_ui"] > 0.35

    # without the kept jitter, or with it of another length, the case cannot pass
    np.savez(tmp_path / "lane.npz", sample_jitter=jitter[:-1].astype(np.float32))
    assert not case_of(bench, {"jitter_full": result}, "jitter_full_rate").passed
    (tmp_path / "lane.npz").unlink()
    with pytest.raises(OSError):
        bench.loop_error_ui(result)


def test_data_stuck_at_zero_needs_no_signal(tmp_path):
    bench = logic_bench()
    assert case_of(bench, {"data_stuck": failed_result(tmp_path, "no_signal")}, "data_stuck_zero").passed
    for cause in ("no_lock", "no_eye", "prbs"):
        assert not case_of(bench, {"data_stuck": failed_result(tmp_path, cause)}, "data_stuck_zero").passed


# ------------------------------------------------------------------
# corner sets
# ------------------------------------------------------------------

CORNER_RUNS = ["preset_a_{}", "preset_b_{}", "jitter_full_{}", "jitter_half_{}"]


def test_corner_runs_take_both_rates_with_random_jitter(tmp_path):
    bench = logic_bench()
    sets = {"full": parameters.nominal(), "half": parameters.nominal(baud=parameters.FULL_RATE_BAUD / 2)}
    path = tmp_path / "slow.json"
    parameters.write_file(path, sets, "slow", "make logic-parameters")
    plan = bench.run_plan({"slow": path})
    runs = [name.format("slow") for name in CORNER_RUNS]
    assert all(name in plan for name in runs)
    for name in runs:
        assert plan[name]["stimulus"].random_jitter_ui == pytest.approx(0.01)
    assert plan["jitter_half_slow"]["parameters"].half and not plan["jitter_full_slow"]["parameters"].half
    assert plan["jitter_full_slow"]["tracking_tones"] == bench.TONES
    assert "tracking_tones" not in plan["preset_b_slow"]


def test_missing_or_garbled_corner_sets_fail_their_cases(tmp_path, monkeypatch):
    bench = logic_bench()
    garbled = tmp_path / "fast.json"
    garbled.write_text("{\"generated\": ")
    monkeypatch.setattr(bench, "PARAMETER_FILES", {"slow": tmp_path / "missing.json", "fast": garbled})
    names = [name.format(corner) for corner in ("slow", "fast") for name in CORNER_RUNS]
    results = bench.run_all(tmp_path / "runs", None, names)
    assert set(results) == set(names)
    assert all(isinstance(result, bench.BenchError) for result in results.values())
    cases = {case.name: case for case in bench.evaluate(results)}
    for corner in ("slow", "fast"):
        for name in ("lock_preset_a", "lock_preset_b", "jitter_full_rate", "jitter_half_rate"):
            case = cases[f"{name}_{corner}"]
            assert not case.passed and "parameter file" in case.problems[0]
