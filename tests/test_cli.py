"""The netlist and layout commands, run as a user runs them."""

import json
import shutil
import stat
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DESIGN = Path("design") / "gyrator.json"
GDS_HEADER = bytes.fromhex("00060002")


def snapshot(root):
    """Every file and folder under root, with file contents."""
    return {path.relative_to(root).as_posix(): path.read_bytes() if path.is_file() else None
            for path in sorted(root.rglob("*"))}


def lay_down_earlier_outputs(root):
    """Outputs of an earlier run, which a failed run must leave alone."""
    (root / "netlist").mkdir()
    shutil.copy(REPOSITORY / "netlist" / "gyrator.spice", root / "netlist")
    for name, text in (("layout/gyrator.tcl", "# earlier run\n"),
                       ("gds/gyrator.gds", "earlier run\n"),
                       ("netlist/gyrator.spice", "* earlier run\n")):
        path = root / "build" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


# Design faults

def remove_design(root):
    (root / DESIGN).unlink()


def use_case(name):
    def setup(root):
        shutil.copy(CASES / name, root / DESIGN)
    return setup


def edit_design(change):
    def setup(root):
        data = json.loads((root / DESIGN).read_text())
        change(data)
        (root / DESIGN).write_text(json.dumps(data, indent=2) + "\n")
    return setup


def set_size(device, key, value):
    def change(data):
        data[device][key] = value
    return edit_design(change)


def keep_design(root):
    pass


FAULTS = [
    pytest.param(remove_design, "gyrator", "design/gyrator.json does not exist",
                 id="missing-file"),
    pytest.param(use_case("gyrator_truncated.json"), "gyrator", "is not valid JSON",
                 id="truncated-json"),
    # A Latin-1 file from an editor is not UTF-8, so the command must say which file it cannot use
    pytest.param(use_case("gyrator_latin1.json"), "gyrator", "design file design/gyrator.json",
                 id="latin1-bytes"),
    pytest.param(edit_design(lambda data: data.pop("rf")), "gyrator", "has no key 'rf'",
                 id="missing-device"),
    pytest.param(edit_design(lambda data: data["m2"].pop("l_um")), "gyrator",
                 "gyrator.m2 has no key 'l_um'", id="missing-size"),
    pytest.param(set_size("cc", "w_um", 0), "gyrator", "gyrator.cc.w_um must be positive",
                 id="zero-width"),
    pytest.param(set_size("rf", "l_um", -3.6), "gyrator", "gyrator.rf.l_um must be positive",
                 id="negative-length"),
    pytest.param(set_size("m1", "fingers", 0), "gyrator", "gyrator.m1.fingers must be a whole number",
                 id="zero-fingers"),
    pytest.param(set_size("m1", "w_um", "40u"), "gyrator", "gyrator.m1.w_um is not a number",
                 id="text-width"),
    pytest.param(set_size("m2", "fingers", "20"), "gyrator", "gyrator.m2.fingers must be a whole number",
                 id="text-fingers"),
    pytest.param(keep_design, "gyrater", "unknown cell 'gyrater'", id="unknown-cell"),
]


@pytest.mark.parametrize("command", ["netlist", "layout"])
@pytest.mark.parametrize("earlier", [False, True], ids=["fresh", "earlier-outputs"])
@pytest.mark.parametrize("setup, cell, reason", FAULTS)
def test_bad_design_stops_command(armgyrator, workspace, command, earlier, setup, cell, reason):
    if earlier:
        lay_down_earlier_outputs(workspace)
    setup(workspace)
    before = snapshot(workspace)

    result = armgyrator(command, cell, cwd=workspace)

    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"armgyrator {command}: ")
    assert reason in lines[0]
    assert result.stdout == ""
    assert snapshot(workspace) == before


# Successful runs

@pytest.mark.parametrize("options, folder", [([], "netlist"), (["--into", "build/netlist"], "build/netlist")],
                         ids=["default", "into"])
def test_netlist_writes_one_file(armgyrator, workspace, options, folder):
    result = armgyrator("netlist", "gyrator", *options, cwd=workspace)

    assert result.returncode == 0, result.stderr
    assert result.stdout == f"wrote {folder}/gyrator.spice\n"
    files = {name for name, content in snapshot(workspace).items() if content is not None}
    designs = {f"design/{path.name}" for path in (REPOSITORY / "design").iterdir()}
    assert files == designs | {f"{folder}/gyrator.spice"}


def test_netlist_mode_follows_umask(armgyrator, workspace):
    reference = workspace / "reference.txt"
    reference.write_text("")

    result = armgyrator("netlist", "gyrator", cwd=workspace)

    assert result.returncode == 0, result.stderr
    netlist = workspace / "netlist" / "gyrator.spice"
    assert stat.filemode(netlist.stat().st_mode) == stat.filemode(reference.stat().st_mode)


def test_layout_writes_script_and_gds(armgyrator, workspace):
    result = armgyrator("layout", "gyrator", cwd=workspace)

    assert result.returncode == 0, result.stderr + result.stdout
    assert result.stdout == "wrote build/layout/gyrator.tcl and build/gds/gyrator.gds\n"
    script = workspace / "build" / "layout" / "gyrator.tcl"
    gds = workspace / "build" / "gds" / "gyrator.gds"
    assert script.read_text().splitlines()[0].startswith("# Generated by armgyrator layout gyrator")
    assert gds.read_bytes().startswith(GDS_HEADER)
    assert sorted(path.name for path in workspace.iterdir()) == ["build", "design"]
