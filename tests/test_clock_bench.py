# ------------------------------------------------------------------
# test_clock_bench.py  clock bench spacing measurement on ideal clocks
# ------------------------------------------------------------------
import pathlib
import re
import shutil

import pytest

from benches.spice import run_batch

ROOT = pathlib.Path(__file__).resolve().parents[1]
MEASUREMENT = ROOT / "benches" / "clock_spacing.inc"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def ideal_deck(spacing_ps, skew_ps, odd_stops_ns=None):
    """Pulse clocks at 1 GHz: clk_o 1 UI + spacing_ps after clk_e, clk_x skew_ps after it."""
    odd_delay = 600e-12 + spacing_ps * 1e-12
    error_delay = 100e-12 + skew_ps * 1e-12
    odd = f"pulse(0 1.8 {odd_delay:.6e} 60p 60p 440p 1n)"
    if odd_stops_ns is not None:
        odd = (f"pwl(0 0 {odd_delay:.6e} 0 {odd_delay + 60e-12:.6e} 1.8 "
               f"{odd_delay + 500e-12:.6e} 1.8 {odd_delay + 560e-12:.6e} 0)")
    return "\n".join([
        "* ideal clocks for the spacing measurement",
        ".csparam clock_level  = 0.9",
        ".csparam clock_period = 1n",
        ".csparam measure_from = 8n",
        "ve clk_e 0 pulse(0 1.8 100p 60p 60p 440p 1n)",
        f"vo clk_o 0 {odd}",
        f"vx clk_x 0 pulse(0 1.8 {error_delay:.6e} 60p 60p 440p 1n)",
        ".control",
        "set num_threads=1",
        "tran 1p 13n 0 1p",
        ".endc",
        f".include {MEASUREMENT}",
        ".end",
        ""])


def figures(log):
    found = dict(re.findall(r"(?m)^(spacing_error_ps|clk_x_skew_ps) = (\S+)\s*$", log))
    return {name: float(value) for name, value in found.items()}


# known spacing and skew

@pytest.mark.parametrize("spacing_ps, skew_ps", [(3.0, 0.0), (-3.0, 0.0), (3.0, -2.0), (-3.0, 4.0)])
def test_known_spacing_and_skew(tmp_path, spacing_ps, skew_ps):
    log = run_batch(ideal_deck(spacing_ps, skew_ps), tmp_path, "ideal")
    found = figures(log)
    assert found["spacing_error_ps"] == pytest.approx(spacing_ps, abs=0.2)
    assert found["clk_x_skew_ps"] == pytest.approx(skew_ps, abs=0.2)


# missing edges

def test_missing_odd_edge_fails_the_run(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_batch(ideal_deck(0.0, 0.0, odd_stops_ns=1), tmp_path, "missing")
    log = (tmp_path / "missing.log").read_text()
    assert "spacing_error_ps" not in figures(log)
