"""The gyrator layout flow: the EXTBlock pass and the generator's own limits."""

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from armgyrator import cells, layout

ROOT = Path(__file__).resolve().parents[1]
EXTBLOCK = Path(layout.__file__).with_name("extblock.py")
SIZES = cells.load(ROOT)["gyrator"]

# Cells, marker area and EXTBlock over the marker, by resistor kind
MEASURE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
def region(cell, layer):
    index = layout.find_layer(layer, 0)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
for kind, marker in (("rppd", 14), ("rsil", 128)):
    found = [cell for cell in layout.each_cell() if cell.name.startswith(kind)]
    body = sum((region(cell, marker) for cell in found), db.Region())
    covered = sum((region(cell, marker) & region(cell, 111) for cell in found), db.Region())
    print(kind, len(found), round(body.area() * layout.dbu ** 2, 4), round(covered.area() * layout.dbu ** 2, 4))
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


def bars(kind):
    return sum(segment["count"] for segment in SIZES["rf"] if segment["kind"] == kind)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("layout")
    (root / "design").mkdir()
    shutil.copy(ROOT / cells.DESIGN_FILE, root / "design")
    return layout.run("gyrator", root)


def test_extblock_covers_each_resistor(built):
    """The pass marks the pSD of each rppd bar; Magic itself writes EXTBlock over rsil."""
    result = subprocess.run([python(), "-c", MEASURE, str(built)], capture_output=True, text=True, check=True)
    measured = {kind: (int(count), float(body), float(covered))
                for kind, count, body, covered in (line.split() for line in result.stdout.splitlines())}
    for kind in ("rppd", "rsil"):
        count, body, covered = measured[kind]
        assert count == bars(kind), kind
        assert covered == pytest.approx(body, rel=1e-6), kind
        assert (body > 0) == (count > 0), kind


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


def edit_design(workspace, edit):
    path = workspace / cells.DESIGN_FILE
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("finger", [0.99, 1.0])
def test_finger_limit_of_the_straps(armgyrator, workspace, finger):
    def narrow(data):
        m1 = data["gyrator"]["m1"]
        m1["w_um"] = round(finger * m1["fingers"], 6)

    edit_design(workspace, narrow)
    result = armgyrator("layout", "gyrator", cwd=workspace)
    if finger < 1.0:
        assert result.returncode != 0
        assert result.stderr.strip() == (
            f"armgyrator layout: gyrator.m1 has fingers of {finger} um; the layout needs at least 1.0 um")
        assert not (workspace / "build").exists()
    else:
        assert result.returncode == 0, result.stderr
        assert (workspace / "build" / "gds" / "gyrator.gds").is_file()


def rhigh_segment(data):
    data["rf"]["segments"].append({"kind": "rhigh", "w_um": 1.0, "l_um": 4.0, "count": 1})


def short_plates(data):
    data["coupling"]["plate"]["l_um"] = 3.0


@pytest.mark.parametrize("edit, message", [
    (rhigh_segment, "gyrator.rf has a rhigh segment; the layout draws rppd and rsil only"),
    (short_plates, "gyrator.cc has plates 3.0 um long, too short for the n3 bar and the nfb strip"),
])
def test_sizes_the_generator_refuses(armgyrator, workspace, edit, message):
    edit_design(workspace, edit)
    result = armgyrator("layout", "gyrator", cwd=workspace)
    assert result.returncode != 0
    assert result.stderr.strip() == f"armgyrator layout: {message}"
    assert not (workspace / "build").exists()
