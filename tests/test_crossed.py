# ------------------------------------------------------------------
# test_crossed.py  figures, decks and verdicts of the crossed-corner runner
# ------------------------------------------------------------------
import importlib.util
import pathlib
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossed_run", ROOT / "char" / "crossed" / "run.py")
crossed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossed)


def check(low, high, basis="budget"):
    return crossed.Check("rx_term", "term_dc", "rdiff_ohm", low, high, basis, "")


# ------------------------------------------------------------------ corners
def test_crossed_corners_take_the_locked_supplies_and_temperatures():
    limits = tomllib.loads((ROOT / "signoff" / "asabaudlink.limits.toml").read_text())
    locked = {corner["name"]: corner for corner in limits["corner"]}
    slow, fast = locked["slow"], locked["fast"]
    assert crossed.CROSSED["ss_cold"] == ("ss", "high", "high", slow["vdd"], fast["temp"])
    assert crossed.CROSSED["ff_hot"] == ("ff", "low", "low", slow["vdd"], slow["temp"])
    assert crossed.CROSSED["ss_rc_low"] == ("ss", "low", "low", slow["vdd"], slow["temp"])
    assert crossed.CROSSED["ff_rc_high"] == ("ff", "high", "high", fast["vdd"], fast["temp"])


def test_crossed_header_swaps_passives_against_transistors(monkeypatch):
    for name, corner in crossed.CROSSED.items():
        monkeypatch.setitem(crossed.kit_header.CORNERS, name, corner)
    text = crossed.kit_header.header("ss_rc_low")
    assert "parameters_fet_ss.spice" in text
    assert "res_low__cap_low.spice" in text
    assert ".temp 125" in text and ".param vdd=1.71" in text


# ------------------------------------------------------------------ figures
def test_figures_are_read_by_name_and_other_lines_skipped():
    text = ("clk_to_q_rise       =  1.38e-10 targ=  2.1e-09 trig=  2.0e-09\n"
            "cpad_ff = 178.8\n"
            "rdiff_ohm = -98.5\n")
    assert crossed.parse_figures(text, ("cpad_ff", "rdiff_ohm")) == {"cpad_ff": 178.8, "rdiff_ohm": -98.5}


@pytest.mark.parametrize("text", ["", "cpad_ff = abc\n", "cpad_ff = nan\n", "cpad = 1\n"])
def test_missing_or_garbled_figure_raises(text):
    with pytest.raises(crossed.CrossedError):
        crossed.parse_figures(text, ("cpad_ff",))


def test_spice_errors_catch_failed_measures_and_errors():
    text = "meas tran x failed!\nError: no such vector y\nfine line\n"
    assert len(crossed.spice_errors(text)) == 2
    assert crossed.spice_errors("offset_mv = 0\n") == []


# ------------------------------------------------------------------ verdicts
@pytest.mark.parametrize("value, mark", [(79.0, "miss"), (121.0, "miss"), (80.0, "pass"), (100.0, "pass")])
def test_verdict_holds_both_bounds(value, mark):
    assert crossed.verdict(check(80, 120), value) == mark


def test_verdict_of_one_sided_bounds_and_unjudged_bases():
    assert crossed.verdict(check(None, 1.5), 1.6) == "miss"
    assert crossed.verdict(check(None, 1.5), -3.0) == "pass"
    assert crossed.verdict(check(10, None), 9.9) == "miss"
    assert crossed.verdict(check(None, 180, "tt"), 500.0) == "ref"
    assert crossed.verdict(check(None, None, "info"), 1.0) == "ref"
    assert crossed.verdict(check(80, 120), None) == "no figure"
    assert crossed.verdict(check(80, 120), float("nan")) == "no figure"


def test_offset_statistics_known_answer_and_order():
    values = [1.0, 3.0, 5.0]
    for samples in (values, values[::-1]):
        stats = crossed.offset_statistics(samples)
        assert stats["offset_mean_mv"] == pytest.approx(3.0)
        assert stats["offset_sigma_mv"] == pytest.approx(2.0)
        assert stats["offset_low_mv"] == pytest.approx(-3.0)
        assert stats["offset_high_mv"] == pytest.approx(9.0)
    with pytest.raises(crossed.CrossedError):
        crossed.offset_statistics([1.0])
    with pytest.raises(crossed.CrossedError):
        crossed.offset_statistics([1.0, float("nan")])


def test_every_check_names_a_figure_that_its_bench_gives():
    for item in crossed.CHECKS:
        given = set(crossed.JOBS[item.job].figures)
        if crossed.JOBS[item.job].kind == "mismatch":
            given = set(crossed.offset_statistics([0.0, 1.0]))
        assert item.figure in given, item
        assert item.job in {job for jobs in crossed.BLOCKS.values() for job in jobs}
        assert item.basis in ("row", "budget", "tt", "info")


# ------------------------------------------------------------------ decks
def test_localise_replaces_the_header_and_roots_the_includes(tmp_path):
    deck = (".include ../../../build/char/header_tt.spice\n"
            ".include ../../../ip/rx_pad.spice\n"
            ".include ip/rx_term.spice\n"
            "Xpad pad core vdd vss rx_pad\n")
    text = crossed.localise(deck, tmp_path / "header_x.spice")
    assert f".include {tmp_path / 'header_x.spice'}" in text
    assert f".include {ROOT / 'ip' / 'rx_pad.spice'}" in text
    assert f".include {ROOT / 'ip' / 'rx_term.spice'}" in text
    assert "header_tt" not in text


def test_localise_raises_without_header_or_with_a_missing_include(tmp_path):
    with pytest.raises(crossed.CrossedError):
        crossed.localise(".include ip/rx_pad.spice\n", tmp_path / "h.spice")
    with pytest.raises(crossed.CrossedError):
        crossed.localise(".include build/char/header_tt.spice\n.include ip/nokit.spice\n", tmp_path / "h.spice")


def test_every_deck_of_the_runner_localises(tmp_path):
    for job in crossed.JOBS.values():
        if job.kind == "deck":
            crossed.localise((ROOT / job.source).read_text(), tmp_path / "h.spice")


# ------------------------------------------------------------------ commands and configuration
def test_run_command_raises_on_failure_missing_tool_and_timeout(tmp_path):
    log = tmp_path / "run.log"
    assert crossed.run_command([sys.executable, "-c", "print('a = 1')"], log).strip() == "a = 1"
    with pytest.raises(crossed.CrossedError):
        crossed.run_command([sys.executable, "-c", "raise SystemExit(3)"], log)
    with pytest.raises(crossed.CrossedError):
        crossed.run_command(["nokit-simulator"], log)
    with pytest.raises(crossed.CrossedError):
        crossed.run_command([sys.executable, "-c", "import time; time.sleep(5)"], log, timeout=0.2)


def test_configuration_carries_the_corners_cells_and_benches(tmp_path):
    text = crossed.config_text(["tt", "ss_cold", "ff_hot"])
    config = tomllib.loads(text)
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["ff_hot"] == {"name": "ff_hot", "process": "ff", "vdd": 1.71, "temp": 125,
                                 "res": "low", "cap": "low"}
    assert "res" not in corners["tt"]
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert sorted(benches) == sorted(crossed.SIGNOFF_BENCHES)
    assert "deser" in benches["pi"]["cell"] and benches["slicer"]["cell"] == ["slicer_data"]
    assert "spec" not in config
    path = tmp_path / "crossed.toml"
    path.write_text(text)
    result = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_blocks_select_each_bench_once_and_unknown_blocks_raise():
    assert crossed.selected_jobs(["ctle_peak", "ctle_shelf"]) == ["ctle"]
    assert crossed.selected_jobs(["pi", "clkbuf", "deser"]) == ["pi", "deser_full", "deser_half"]
    with pytest.raises(crossed.CrossedError):
        crossed.selected_jobs(["nokit"])


def test_table_marks_values_misses_and_corners_not_run(tmp_path):
    results = {("term_dc", "ss_cold"): {"job": "term_dc", "corner": "ss_cold", "figures": {"rdiff_ohm": 125.0},
                                        "problems": [], "command": "ngspice -b x"},
               ("term_dc", "ff_hot"): {"job": "term_dc", "corner": "ff_hot", "figures": {"rdiff_ohm": 95.0},
                                       "problems": [], "command": "ngspice -b y"}}
    rows = dict((item.figure, cells) for item, cells in crossed.table_rows(results, ["ss_cold", "ff_hot", "tt"])
                if item.job == "term_dc")
    assert rows["rdiff_ohm"] == [("125", "miss"), ("95", "pass"), ("not run", "-")]
    crossed.write_table(results, ["ss_cold", "ff_hot"], tmp_path / "results.md")
    assert "125 miss" in (tmp_path / "results.md").read_text()
    crossed.write_list_table(results, ["ss_cold", "ff_hot"], tmp_path / "results.rst")
    text = (tmp_path / "results.rst").read_text()
    assert "     - 125 miss\n     - 95 pass\n" in text
