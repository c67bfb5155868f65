# ------------------------------------------------------------------
# test_layout.py  clock path layout script and its port labels
# ------------------------------------------------------------------
import pathlib
import re
import subprocess
import sys

import gdstk
import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "clock_path.py"
METALS = {67, 68, 69, 70, 71}     # li to met4
LABEL  = 5
PIN    = 16


def subcircuit_ports(name):
    text = (ROOT / "ip" / f"{name}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    line = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
    return line[1].split()


def draw(out, cells):
    return subprocess.run([sys.executable, str(SCRIPT), "--out", str(out), "--cells", cells],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("cell", ["pi", "clkbuf"])
def test_every_port_is_labelled_on_metal_in_the_top_cell(tmp_path, cell):
    result = draw(tmp_path, cell)
    assert result.returncode == 0, result.stderr
    library = gdstk.read_gds(tmp_path / f"{cell}.gds")
    top, = library.top_level()
    assert top.name == cell

    labelled = {}
    for label in top.labels:
        if label.layer in METALS and label.texttype == LABEL:
            labelled.setdefault(label.text, []).append(label)
    ports = subcircuit_ports(cell)
    assert sorted(labelled) == sorted(ports)

    # each label sits on a pin shape and on drawn metal of its own layer
    for name, labels in labelled.items():
        for label in labels:
            for datatype in (PIN, 20):
                shapes = [p for p in top.polygons if p.layer == label.layer and p.datatype == datatype]
                assert any(gdstk.inside([label.origin], shape)[0] for shape in shapes), (name, datatype)


def test_unknown_cell_is_refused(tmp_path):
    result = draw(tmp_path, "pi,no_such_cell")
    assert result.returncode != 0
    assert "no_such_cell" in result.stderr
    assert not (tmp_path / "pi.gds").exists()
