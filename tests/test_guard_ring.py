"""Guard-ring check on the built gyrator and on faulty copies of it."""

import os
import random
import shutil
import subprocess
from pathlib import Path

import pytest

from armgyrator import cells, layout
from armgyrator.checks import guard_ring

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "armgyrator" / "checks" / "guard_ring.py"
EDIT = Path(__file__).with_name("gds_edit.py")
SIZES = cells.load(ROOT)["gyrator"]

PASS = "guard ring: pass: "
FAIL = "guard ring: FAIL: "
GATES = SIZES["m1"]["fingers"] + SIZES["m2"]["fingers"]
NO_RING = "no closed p+ ring with contacts and Metal1 encloses the gates"

# Bare stretches this far either side of the check's limit
CONTACT_LIMIT_UM = 2 * guard_ring.CONTACT_REACH_UM
CONTACT_MARGIN_UM = 0.02


def python():
    return os.environ["PYTHON_EXE"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("gyrator")
    (root / "design").mkdir()
    shutil.copy(ROOT / cells.DESIGN_FILE, root / "design")
    return layout.run("gyrator", root)


def run_check(gds, *options):
    result = subprocess.run([python(), str(CHECK), str(gds), *options],
                            capture_output=True, text=True, timeout=120)
    lines = (result.stdout + result.stderr).splitlines()
    assert len(lines) == 1, lines
    return result.returncode, lines[0]


def edited(source, folder, edit, *options):
    target = folder / f"{edit}.gds"
    result = subprocess.run([python(), str(EDIT), edit, str(source), str(target), *options],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return target


def assert_passes(gds):
    code, line = run_check(gds)
    assert code == 0, line
    assert line.startswith(f"{PASS}{GATES} gates inside 1 ring"), line
    assert line.endswith("tied to vss"), line


def assert_fails(gds, reason, *options):
    code, line = run_check(gds, *options)
    assert code == 1, line
    assert line.startswith(FAIL + reason), line


def test_built_cell_passes(built):
    assert_passes(built)


@pytest.mark.parametrize("edit, reason", [
    ("gap", NO_RING),
    ("remove-ring", NO_RING),
    ("ring-first", f"{SIZES['m2']['fingers']} of {GATES} gates lie outside the ring"),
    ("untie", "the ring is not connected to vss"),
    ("no-gates", "no MOS gates found"),
])
def test_faulty_copy_fails(built, tmp_path, edit, reason):
    assert_fails(edited(built, tmp_path, edit), reason)


def test_label_on_metal3_passes(built, tmp_path):
    assert_passes(edited(built, tmp_path, "label-metal3"))


def test_bare_stretch_within_limit_passes(built, tmp_path):
    length = CONTACT_LIMIT_UM - CONTACT_MARGIN_UM
    assert_passes(edited(built, tmp_path, "bare-contacts", "--length", f"{length:.3f}"))


def test_bare_stretch_past_limit_fails(built, tmp_path):
    length = CONTACT_LIMIT_UM + CONTACT_MARGIN_UM
    gds = edited(built, tmp_path, "bare-contacts", "--length", f"{length:.3f}")
    assert_fails(gds, f"the ring has a stretch longer than {CONTACT_LIMIT_UM:.2f} um without contacts")


def test_other_net_fails(built):
    assert_fails(built, "the ring is not connected to out", "--net", "out")


def test_missing_cell_fails(built):
    assert_fails(built, "cell nosuch not found", "--cell", "nosuch")


def test_missing_file_fails(tmp_path):
    assert_fails(tmp_path / "absent.gds", "file not found")


def test_random_bytes_fail(tmp_path):
    gds = tmp_path / "random.gds"
    gds.write_bytes(random.Random(1).randbytes(4096))
    assert_fails(gds, "cannot read GDS")


def test_random_records_fail(tmp_path):
    gds = tmp_path / "records.gds"
    gds.write_bytes(guard_ring.GDS_HEADER + random.Random(2).randbytes(4096))
    assert_fails(gds, "cannot read GDS")


def test_truncated_gds_fails(built, tmp_path):
    gds = tmp_path / "truncated.gds"
    data = built.read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    assert_fails(gds, "cannot read GDS")
