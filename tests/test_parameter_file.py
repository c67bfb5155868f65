# ------------------------------------------------------------------
# test_parameter_file.py  lane parameter sets as JSON text
# ------------------------------------------------------------------
import dataclasses
import json
import pathlib

import numpy as np
import pytest

from model import parameters

ROOT = pathlib.Path(__file__).resolve().parents[1]


def corner_sets():
    """Full-rate and half-speed sets with unequal, irregular values in every field."""
    rng = np.random.default_rng(7)
    full = parameters.nominal()
    responses = {pair: (freq, h * (1 + 0.1 * rng.standard_normal(freq.size)) + 1e-3j * rng.standard_normal(freq.size))
                 for pair, (freq, h) in full.responses.items()}
    phases = {name: np.mod(table + rng.uniform(-0.01, 0.01, table.size), 2.0)
              for name, table in full.phases_ui.items()}
    full = dataclasses.replace(
        full, source="block simulations at slow", responses=responses, phases_ui=phases,
        threshold_mv=full.threshold_mv * 1.07 + rng.uniform(-1, 1, full.threshold_mv.shape),
        offset_sigma_mv=4.13, error_offset_sigma_mv=4.03, noise_rms_mv=1.234567890123,
        ladder_settle_ns=3.3, deser_latency_ns=4.9, wake_us={"ctle": 0.21, "slicer": 0.037},
        kickback_offset_mv=-2.5)
    half = dataclasses.replace(parameters.nominal(baud=parameters.FULL_RATE_BAUD / 2), deser_latency_ns=5.7,
                               source="block simulations at slow, half speed")
    return {"full": full, "half": half}


def same(first, second):
    for item in dataclasses.fields(parameters.LaneParameters):
        a, b = getattr(first, item.name), getattr(second, item.name)
        if item.name == "responses":
            assert a.keys() == b.keys()
            for pair in a:
                assert np.array_equal(a[pair][0], b[pair][0]) and np.array_equal(a[pair][1], b[pair][1])
        elif item.name == "phases_ui":
            assert a.keys() == b.keys() and all(np.array_equal(a[name], b[name]) for name in a)
        elif item.name == "threshold_mv":
            assert np.array_equal(a, b)
        else:
            assert a == b, item.name


def text():
    return parameters.dumps(corner_sets(), "slow", "make logic-parameters at slow")


def edited(change):
    record = json.loads(text())
    change(record)
    return json.dumps(record)


# ------------------------------------------------------------------
# round trip
# ------------------------------------------------------------------

def test_every_field_survives_the_round_trip(tmp_path):
    sets = corner_sets()
    path = tmp_path / "parameters_slow.json"
    parameters.write_file(path, sets, "slow", "make logic-parameters at slow")
    found = parameters.read_file(path, "slow")
    assert found.corner == "slow" and found.generated == "make logic-parameters at slow"
    assert found.sets.keys() == {"full", "half"}
    for rate in sets:
        same(sets[rate], found.sets[rate])
    assert parameters.dumps(found.sets, "slow", found.generated) == path.read_text()


def test_header_names_the_format_the_corner_and_the_command():
    record = json.loads(text())
    assert record["format"] == parameters.FILE_FORMAT and record["version"] == parameters.FILE_VERSION
    assert record["corner"] == "slow" and "make logic-parameters" in record["generated"]
    pair = record["sets"]["full"]["responses"][0]
    assert set(pair) == {"gdc", "gdc2", "real", "imag"} and len(pair["real"]) == len(pair["imag"])


def test_writer_refuses_a_set_it_cannot_carry():
    sets = corner_sets()
    with pytest.raises(ValueError):
        parameters.dumps({"half": sets["full"]}, "slow", "make")
    freq, h = sets["full"].responses[(0, 0)]
    odd_grid = {**sets["full"].responses, (0, 0): (freq * 1.01, h)}
    with pytest.raises(ValueError, match="frequency grid"):
        parameters.dumps({"full": dataclasses.replace(sets["full"], responses=odd_grid)}, "slow", "make")
    with pytest.raises(ValueError, match="wake"):
        parameters.dumps({"full": dataclasses.replace(sets["full"], wake_us={"ctle": 0.2})}, "slow", "make")
    with pytest.raises(ValueError):
        parameters.dumps(sets, "", "make")


# ------------------------------------------------------------------
# faults
# ------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    lambda record: record.pop("generated"),
    lambda record: record["sets"]["full"].pop("noise_rms_mv"),
    lambda record: record["sets"]["full"]["wake_us"].pop("slicer"),
    lambda record: record["sets"]["half"]["phases_ui"].pop("odd"),
    lambda record: record["sets"]["full"]["responses"][3].pop("imag"),
    lambda record: record["sets"]["full"].update(gain_db=1.0),
])
def test_a_missing_or_unknown_field_fails(change):
    with pytest.raises(ValueError, match="missing|unknown"):
        parameters.loads(edited(change))


@pytest.mark.parametrize("change", [
    lambda record: record["sets"]["full"]["phases_ui"]["even"].pop(),
    lambda record: record["sets"]["full"]["threshold_mv"].pop(),
    lambda record: record["sets"]["full"]["threshold_mv"][1].append(1.0),
    lambda record: record["sets"]["full"]["responses"][0]["real"].pop(),
    lambda record: record["sets"]["half"]["freq_hz"].pop(),
    lambda record: record["sets"]["full"]["phases_ui"].update(error=[[0.0] * 64]),
])
def test_a_wrong_shape_fails(change):
    with pytest.raises(ValueError):
        parameters.loads(edited(change))


@pytest.mark.parametrize("change", [
    lambda record: record.update(version=2),
    lambda record: record.update(format="lane"),
    lambda record: record["sets"]["full"].update(baud=1e9),
    lambda record: record["sets"]["half"]["freq_hz"].reverse(),
    lambda record: record["sets"]["full"].update(noise_rms_mv="1.5"),
    lambda record: record["sets"]["full"].update(offset_sigma_mv=True),
    lambda record: record["sets"]["full"]["wake_us"].update(ctle=-0.1),
    lambda record: record["sets"]["full"]["responses"][1].update(gdc=0, gdc2=0),
    lambda record: record["sets"].update(quarter=record["sets"]["half"]),
    lambda record: record.update(sets={}),
])
def test_a_wrong_value_fails(change):
    with pytest.raises(ValueError):
        parameters.loads(edited(change))


def test_a_garbled_file_or_another_corner_fails(tmp_path):
    good = text()
    for broken in (good[:len(good) // 2], good.replace("]", "", 1), "", "[]",
                   good.replace("4.13", "NaN", 1), good.replace("4.13", "Infinity", 1)):
        with pytest.raises(ValueError):
            parameters.loads(broken)
    with pytest.raises(ValueError, match="corner"):
        parameters.loads(good, "fast")
    with pytest.raises(OSError):
        parameters.read_file(tmp_path / "missing.json", "slow")


# ------------------------------------------------------------------
# model bench
# ------------------------------------------------------------------

def test_model_bench_writes_both_rates_of_its_corner(tmp_path, monkeypatch):
    from benches import model_bench
    sets = corner_sets()
    calls = []

    def characterise(env, workdir, workers, for_lane=False):
        calls.append(for_lane)
        return sets["full"], {"offset_sigma_mv": 4.13}

    monkeypatch.setattr(model_bench, "characterise", characterise)
    monkeypatch.setattr(model_bench, "characterise_half", lambda *args: (sets["half"], {"inl_lsb_half": 1.5}))
    env = {"dir": tmp_path, "corner": "fast"}
    figures = model_bench.parameters_bench(env, workers=1)
    assert calls == [True] and figures == {"offset_sigma_mv": 4.13, "inl_lsb_half": 1.5}
    found = parameters.read_file(tmp_path / model_bench.PARAMETERS_JSON, "fast")
    assert "signoff sim signoff/asabaudlink.toml parameters --corner fast" in found.generated
    same(found.sets["half"], sets["half"])

    def broken(*args):
        raise model_bench.ModelError("half-speed block simulations failed")

    monkeypatch.setattr(model_bench, "characterise_half", broken)
    with pytest.raises(model_bench.ModelError):
        model_bench.parameters_bench(env, workers=1)
    assert not (tmp_path / model_bench.PARAMETERS_JSON).exists()


# ------------------------------------------------------------------
# committed sets
# ------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_committed_sets_are_the_model_bench_at_their_corner(corner):
    found = parameters.read_file(ROOT / "benches" / "logic" / f"parameters_{corner}.json", corner)
    assert found.sets.keys() == {"full", "half"}
    assert "make logic-parameters" in found.generated
    for rate, lane in found.sets.items():
        assert lane.baud == parameters.RATES[rate]
        assert lane.source.startswith(f"block simulations at {corner}")
        assert len(lane.responses) == 256
