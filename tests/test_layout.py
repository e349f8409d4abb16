"""The gyrator layout flow: the EXTBlock pass and the generator's own limits."""

import json
import os
import subprocess
from pathlib import Path

import pytest

from armgyrator import layout

EXTBLOCK = Path(layout.__file__).with_name("extblock.py")

MEASURE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def area(layer):
    index = layout.find_layer(layer, 0)
    if index is None:
        return 0.0
    return db.Region(top.begin_shapes_rec(index)).merged().area() * layout.dbu ** 2
rppd = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
psd = sum(db.Region(cell.begin_shapes_rec(layout.find_layer(14, 0))).area() for cell in rppd) * layout.dbu ** 2
print(len(rppd), round(psd, 4), round(area(111), 4))
"""

NO_PSD = """
import sys
import klayout.db as db
layout = db.Layout()
top = layout.create_cell("top")
resistor = layout.create_cell("rppd_bare")
resistor.shapes(layout.layer(5, 0)).insert(db.Box(0, 0, 1000, 4000))
top.insert(db.CellInstArray(resistor.cell_index(), db.Trans()))
layout.write(sys.argv[1])
"""


def python():
    return os.environ["PYTHON_EXE"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("layout")
    (root / "design").mkdir()
    source = Path(__file__).resolve().parents[1] / "design" / "gyrator.json"
    (root / "design" / "gyrator.json").write_text(source.read_text())
    return layout.run("gyrator", root)


def test_extblock_covers_each_resistor(built):
    result = subprocess.run([python(), "-c", MEASURE, str(built)], capture_output=True, text=True, check=True)
    count, psd, extblock = result.stdout.split()
    assert int(count) == 1
    assert float(psd) > 0
    assert float(extblock) == pytest.approx(float(psd), rel=1e-6)


def test_extblock_fails_on_resistor_without_psd(tmp_path):
    source = tmp_path / "bare.gds"
    subprocess.run([python(), "-c", NO_PSD, str(source)], check=True)
    result = subprocess.run([python(), str(EXTBLOCK), str(source), str(tmp_path / "out.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "has no pSD" in result.stderr


def test_extblock_fails_on_missing_file(tmp_path):
    result = subprocess.run([python(), str(EXTBLOCK), str(tmp_path / "none.gds"), str(tmp_path / "out.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("extblock:")
    assert not (tmp_path / "out.gds").exists()


@pytest.mark.parametrize("finger", [0.99, 1.0])
def test_finger_limit_of_the_straps(armgyrator, workspace, finger):
    path = workspace / "design" / "gyrator.json"
    data = json.loads(path.read_text())
    data["m1"]["w_um"] = round(finger * data["m1"]["fingers"], 6)
    path.write_text(json.dumps(data))
    result = armgyrator("layout", "gyrator", cwd=workspace)
    if finger < 1.0:
        assert result.returncode != 0
        assert result.stderr.strip() == (
            f"armgyrator layout: gyrator.m1 has fingers of {finger} um; the layout needs at least 1.0 um")
        assert not (workspace / "build").exists()
    else:
        assert result.returncode == 0, result.stderr
        assert (workspace / "build" / "gds" / "gyrator.gds").is_file()
