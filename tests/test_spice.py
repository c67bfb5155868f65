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
