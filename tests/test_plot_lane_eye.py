# ------------------------------------------------------------------
# test_plot_lane_eye.py  folding of the lane's slicer inputs
# ------------------------------------------------------------------
import numpy as np
import pytest

from model import plot_lane_eye

UI = 500e-12


def write_lane(folder, odd_delay_ui=1.0, points=20000):
    """A lane record whose input is a 250 MHz square at +-200 mV, clk_e every 2 UI from 0.3 UI."""
    time = np.linspace(0.0, 200 * UI, points)
    difference = 0.2 * np.sign(np.sin(2 * np.pi * time / (4 * UI)))
    clock_e = 1.8 * (np.mod(time - 0.3 * UI, 2 * UI) < UI)
    clock_o = 1.8 * (np.mod(time - (0.3 + odd_delay_ui) * UI, 2 * UI) < UI)
    table = np.column_stack([time, 0.9 + difference / 2, 0.9 - difference / 2, clock_e, clock_o])
    header = "time v(xlane.slp) v(xlane.sln) v(xlane.clk_e) v(xlane.clk_o)"
    np.savetxt(folder / "lane.txt", table, header=header, comments="")


def test_folding_centres_on_clk_e_and_finds_clk_o(tmp_path):
    for delay in (1.0, 0.9):
        write_lane(tmp_path, delay)
        axis, folded, odd = plot_lane_eye.traces(tmp_path)
        assert odd == pytest.approx(delay, abs=0.02)
        assert axis[0] == pytest.approx(-1.0) and axis[-1] == pytest.approx(1.0)
        assert np.max(np.abs(folded)) == pytest.approx(200.0, abs=1e-6)


def test_missing_or_short_record_raises(tmp_path):
    with pytest.raises(ValueError):
        plot_lane_eye.traces(tmp_path)
    write_lane(tmp_path, points=20000)
    (tmp_path / "lane.txt").write_text("\n".join((tmp_path / "lane.txt").read_text().splitlines()[:3000]))
    with pytest.raises(ValueError):
        plot_lane_eye.traces(tmp_path)
