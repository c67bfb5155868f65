# ------------------------------------------------------------------
# test_deck.py  plain block decks composed and run
# ------------------------------------------------------------------
import pytest

from benches import deck as runner

BODY = ("* divider bench\n.include ratio.inc\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 {ratio*1k}\n"
        ".control\nop\nlet level = v(b)\necho vb_v = $&level\n.endc\n.end\n")
RATIO = ".param ratio = 3\n"


@pytest.fixture
def deck_files(tmp_path):
    folder = tmp_path / "benches"
    folder.mkdir()
    (folder / "divider.sp").write_text(BODY)
    (folder / "ratio.inc").write_text(RATIO)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return folder / "divider.sp", header, netlist


def test_header_and_netlist_come_first_and_includes_are_absolute(deck_files):
    source, header, netlist = deck_files
    lines = runner.run_deck(source, header, netlist).splitlines()
    assert lines[0] == "* divider bench"
    assert lines[1:3] == [f".include {header}", f".include {netlist}"]
    assert f".include {source.parent / 'ratio.inc'}" in lines


def test_the_run_prints_the_deck_figures(deck_files, tmp_path, monkeypatch, capsys):
    source, header, netlist = deck_files
    run = tmp_path / "run"
    run.mkdir()
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", run),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    assert runner.main([str(source)]) == 0
    output = capsys.readouterr().out
    assert "vb_v = 1.35" in output            # 1.8 V over 1k and 3k
    assert "bench_cpu_s = " in output


@pytest.mark.parametrize("line", [".param vdd = 1.8", ".lib /kit/models.lib tt", ".temp 27",
                                  ".include ../ip/deser.spice", ".include missing.inc"])
def test_a_deck_with_its_own_models_or_a_missing_include_fails(deck_files, tmp_path, line):
    source, header, netlist = deck_files
    ip = source.parent.parent / "ip"
    ip.mkdir(exist_ok=True)
    (ip / "deser.spice").write_text("* cell\n")
    source.write_text(BODY.replace(".end\n", line + "\n.end\n"))
    runner.ROOT, saved = source.parent.parent, runner.ROOT
    try:
        with pytest.raises(runner.DeckError):
            runner.run_deck(source, header, netlist)
    finally:
        runner.ROOT = saved


def test_a_deck_without_a_title_fails(deck_files):
    source, header, netlist = deck_files
    source.write_text(BODY.split("\n", 1)[1])
    with pytest.raises(runner.DeckError, match="title"):
        runner.run_deck(source, header, netlist)


def test_a_missing_environment_fails(deck_files, monkeypatch):
    source, _, _ = deck_files
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(runner.DeckError, match="missing environment"):
        runner.main([str(source)])
