# ------------------------------------------------------------------
# test_spice.py  ngspice batch runs
# ------------------------------------------------------------------
import pytest

from benches.spice import run_batch


class DeckError(RuntimeError):
    pass


GOOD = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho result vb = $&v(b)\n.endc\n.end\n"


def test_good_deck_returns_its_output_and_keeps_the_log(tmp_path):
    output = run_batch(GOOD, tmp_path, "divider", DeckError)
    assert "result vb = 0.75" in output
    assert (tmp_path / "divider.log").read_text() == output
    assert (tmp_path / "divider.sp").read_text() == GOOD


def test_deck_with_an_error_raises_the_given_error(tmp_path):
    broken = GOOD.replace("r2 b 0 3k", "x1 b 0 no_such_block")
    with pytest.raises(DeckError, match="ngspice failed"):
        run_batch(broken, tmp_path, "broken", DeckError)


def test_missing_ngspice_raises_the_given_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeckError, match="not on the path"):
        run_batch(GOOD, tmp_path, "divider", DeckError)


# ------------------------------------------------------------------ timed runs of a deck file

def test_timed_run_returns_its_log_and_cpu_time(tmp_path):
    from benches.spice import run_timed
    deck = tmp_path / "divider.sp"
    deck.write_text(GOOD)
    log, cpu_s = run_timed(deck, DeckError, timeout_s=60)
    assert log == tmp_path / "divider.log"
    assert "vb = 0.75" in log.read_text()
    assert 0 <= cpu_s < 30


def test_timed_run_with_an_error_raises_the_given_error(tmp_path):
    from benches.spice import run_timed
    deck = tmp_path / "broken.sp"
    deck.write_text(GOOD.replace("r2 b 0 3k", "x1 b 0 no_such_block"))
    with pytest.raises(DeckError, match="ngspice failed"):
        run_timed(deck, DeckError, timeout_s=60)


LONG = "* long\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1p 1m\n.endc\n.end\n"


def test_timed_run_past_its_cpu_time_raises(tmp_path):
    from benches.spice import run_timed
    deck = tmp_path / "long.sp"
    deck.write_text(LONG)
    with pytest.raises(DeckError, match="CPU time"):
        run_timed(deck, DeckError, timeout_s=1)


def test_block_deck_past_its_cpu_time_raises(tmp_path):
    from benches.blocks import decks
    deck = tmp_path / "long.sp"
    deck.write_text(LONG)
    with pytest.raises(decks.BlockError, match="CPU time"):
        decks.run_ngspice(deck, timeout=1)


def test_timed_run_without_ngspice_raises(tmp_path, monkeypatch):
    from benches.spice import run_timed
    deck = tmp_path / "divider.sp"
    deck.write_text(GOOD)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeckError, match="not on the path"):
        run_timed(deck, DeckError, timeout_s=60)
