# ------------------------------------------------------------------
# test_train.py  logic harness, its trace checks and one training
# ------------------------------------------------------------------
import dataclasses

import numpy as np
import pytest

from benches import train
from benches.logic import checks
from model import parameters
from model.transmitter import prbs7


def word(data, error):
    return sum(bit << k for k, bit in enumerate(data)) | sum(bit << (8 + k) for k, bit in enumerate(error))


# ------------------------------------------------------------------
# trace checks
# ------------------------------------------------------------------

def test_runs_and_binary_searches():
    assert checks.runs([3, 3, 1, 1, 1, 2]) == [(0, 2), (2, 3), (5, 1)]
    assert checks.is_binary_search([32, 48, 40, 36, 34, 33])
    assert checks.is_binary_search([32, 16, 8, 4, 2, 1])
    assert checks.is_binary_search([32, 16, 24, 20, 18, 17])
    assert not checks.is_binary_search([32, 16, 48, 4, 2, 1])
    assert not checks.is_binary_search([16, 8, 4, 2, 1, 0])
    with pytest.raises(ValueError):
        checks.runs([])


def scan_trace(trials, dlev=20, start=50, glitch=None):
    state = np.zeros(start + 1 + 12 * 35 + 20, dtype=int)
    state[start:start + 1 + 12 * 35] = checks.SCAN_STATE
    dac = np.full(state.size, dlev)
    for step, trial in enumerate(trials):
        first = start + 1 + 70 * step
        dac[first:first + 35] = trial
        dac[first + 35:first + 70] = dlev + (np.arange(35) % 3)
    if glitch is not None:
        dac[start + 1] = glitch
    return state, dac


def test_scan_slots_found_in_a_trace():
    trials = [32, 16, 24, 28, 30, 29]
    state, dac = scan_trace(trials)
    searches, unsteady = checks.scan_searches(state, dac)
    assert searches == [[51 + 70 * step for step in range(6)]]
    assert unsteady == []
    _, unsteady = checks.scan_searches(*scan_trace(trials, glitch=1))
    assert unsteady == [51]
    with pytest.raises(ValueError):
        checks.scan_searches(*scan_trace([32, 48, 8, 4, 2, 1]))


def test_kept_words_follow_the_latency():
    kept = checks.kept_records(100, latency_words=2)
    assert kept[0] == 102 and kept[-1] == 133 and kept.size == 32
    assert checks.kept_records(100, latency_words=1, discard=0)[0] == 100


def test_slot_pass_and_search_replay():
    one_high = word([1, 0, 1, 0, 0, 0, 0, 0], [1, 1, 0, 0])
    one_low = word([1, 0, 1, 0, 0, 0, 0, 0], [1, 0, 0, 0])
    assert checks.slot_passes([one_high, one_high])
    assert not checks.slot_passes([one_high, one_low])

    # slots at 10 and 80 with latency 2: the 32 kept words of each start 2 cycles after the slot
    words = np.full(200, one_high)
    words[80 + 2 + 5] = one_low
    assert checks.replay_search(words, [10, 80], [32, 48], 2) == 32
    words[10 + 1] = one_low
    assert checks.replay_search(words, [10, 80], [32, 48], 2) == 32
    assert checks.replay_search(words, [10, 80], [32, 48], 2, discard=0) == 0
    with pytest.raises(ValueError):
        checks.replay_search(words[:50], [10, 80], [32, 48], 2)


def test_positions_seen_by_a_slot():
    even = (np.arange(32 * 4) * 2).reshape(32, 4)
    assert checks.positions_seen(even, np.arange(32)) == 127
    assert checks.positions_seen(even, np.arange(16)) == 64


def test_votes_and_code_steps():
    # after a word ending in 1, d = 1 0 votes early with e = 1 and late with e = 0
    early = word([1, 0, 0, 0, 0, 0, 0, 1], [1, 0, 0, 0])
    late = word([1, 0, 0, 0, 0, 0, 0, 1], [0, 0, 0, 0])
    quiet = word([0, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0])
    assert list(checks.votes([early, early, late, quiet])) == [0, 1, -1, 0]
    words = [early] * 9 + [late] * 9
    codes = list(range(10, 19)) + list(range(18, 9, -1))
    assert checks.code_steps_per_vote(codes, words) == pytest.approx(16 / 17)
    codes = [10 + step // 2 for step in range(9)] + [14 - step // 2 for step in range(9)]
    assert checks.code_steps_per_vote(codes, words) == pytest.approx(8 / 17)
    assert checks.code_steps_per_vote([63, 0, 1], [early] * 3) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        checks.code_steps_per_vote([1, 2], [quiet, quiet])


def test_prbs7_errors_of_either_polarity():
    bits = prbs7(400)
    assert train.prbs7_errors(bits) == 0
    assert train.prbs7_errors(1 - bits) == 0
    broken = bits.copy()
    broken[200] ^= 1
    assert train.prbs7_errors(broken) == 3
    with pytest.raises(ValueError):
        train.prbs7_errors(bits[:10])


def stand_in_result(folder, phase_error_ui, sample_jitter=None):
    if sample_jitter is not None:
        np.savez(folder / "lane.npz", sample_jitter=np.asarray(sample_jitter, dtype=np.float32))
    return type("Result", (), {"folder": folder, "phase_error_ui": np.asarray(phase_error_ui, dtype=float)})()


def test_loop_error_takes_the_sample_jitter_out_of_every_slicer(tmp_path):
    rng = np.random.default_rng(3)
    loop = np.column_stack([np.full(400, 0.12), np.full(400, -0.08), np.zeros(400)])
    jitter = 0.03 * rng.standard_normal((400, 3))
    result = stand_in_result(tmp_path, loop - jitter, jitter)
    assert train.loop_error_ui(result) == pytest.approx(loop, abs=1e-6)

    # wrapped at half a UI, as the phase error is
    result = stand_in_result(tmp_path, np.full((10, 3), 0.45), np.full((10, 3), 0.1))
    assert train.loop_error_ui(result) == pytest.approx(np.full((10, 3), -0.45), abs=1e-6)


def test_loop_error_without_its_jitter_raises(tmp_path):
    with pytest.raises(OSError):
        train.loop_error_ui(stand_in_result(tmp_path, np.zeros((5, 3))))
    np.savez(tmp_path / "lane.npz", random_jitter=np.zeros((5, 3)))
    with pytest.raises(ValueError):
        train.loop_error_ui(stand_in_result(tmp_path, np.zeros((5, 3))))
    with pytest.raises(ValueError):
        train.loop_error_ui(stand_in_result(tmp_path, np.zeros((5, 3)), np.zeros((4, 3))))


def test_peak_to_peak():
    assert checks.peak_to_peak([0.1, -0.2, 0.05]) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        checks.peak_to_peak([])


# ------------------------------------------------------------------
# harness
# ------------------------------------------------------------------

def test_short_training_reaches_trained(tmp_path):
    result = train.train(parameters.nominal(), "A", tmp_path / "run", train_limit=60_000, track_cycles=300)
    assert result.trained and not result.failed and result.cause == "none"
    assert result.word_valid and result.prbs_errors == 0
    assert result.prbs_errors_seen("track", "track_end") == 0
    assert abs(result.eye - result.expected_eye) <= 3
    assert 0 < result.training_cycles_seen < 60_000
    rows = (tmp_path / "run" / "trace.csv").read_text().splitlines()
    assert rows[0].startswith("cycle,gdc,gdc2,dac")
    assert len(rows) > result.training_cycles_seen // train.TRACE_STEP


def test_garbled_parameter_file_raises(tmp_path):
    folder = tmp_path / "garbled"
    train.write_setup(folder, parameters.nominal(), "A", train.sample.Stimulus(), "train",
                      {"train": 100, "track": 10, "idle": 10, "exit": 10})
    (folder / "setup.pkl").write_bytes(b"not a pickle")
    with pytest.raises(RuntimeError):
        train.simulate(folder, timeout_s=300)
    broken = dataclasses.replace(parameters.nominal(), noise_rms_mv=float("nan"))
    with pytest.raises(ValueError):
        train.train(broken, "A", tmp_path / "broken")
    with pytest.raises(ValueError):
        train.train(parameters.nominal(), "A", tmp_path / "scenario", scenario="sleep")


def test_rtl_that_does_not_compile_raises(tmp_path):
    broken = tmp_path / "rx_logic.sv"
    broken.write_text("module rx_logic (input logic clk_div;\nendmodule\n")
    with pytest.raises(RuntimeError, match="did not compile"):
        train.train(parameters.nominal(), "A", tmp_path / "run", sources=[broken], timeout_s=300)
