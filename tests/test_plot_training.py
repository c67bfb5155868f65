# ------------------------------------------------------------------
# test_plot_training.py  reading of training traces
# ------------------------------------------------------------------
import pytest

from model import plot_training

HEADER = ",".join(plot_training.COLUMNS)


def write(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    return path


def test_trace_columns_in_order(tmp_path):
    path = write(tmp_path, HEADER + "\n0,3,1,32,0,5,-0.25,1,0\n16,4,2,33,1,6,0.125,0,1\n")
    trace = plot_training.read_trace(path)
    assert list(trace["gdc"]) == [3, 4]
    assert list(trace["pi_code"]) == [5, 6]
    assert list(trace["phase_error_ui"]) == [-0.25, 0.125]
    assert list(trace["word_valid"]) == [0, 1]


@pytest.mark.parametrize("text", [
    "",
    "cycle,gdc\n0,1\n16,2\n",
    HEADER + "\n0,3,1,32,0,5,-0.25,1,0\n",
    HEADER + "\n0,3,1,32,0,5,-0.25,1,0\n0,4,2,33,1,6,0.125,0,1\n",
    HEADER + "\n0,3,1,32,0,5,nan,1,0\n16,4,2,33,1,6,0.125,0,1\n",
    HEADER + "\n0,3,1,32,0,5,x,1,0\n16,4,2,33,1,6,0.125,0,1\n",
])
def test_garbled_trace_raises(tmp_path, text):
    with pytest.raises(ValueError):
        plot_training.read_trace(write(tmp_path, text))


def test_missing_trace_raises(tmp_path):
    with pytest.raises(OSError):
        plot_training.read_trace(tmp_path / "none.csv")
