"""The netlist and layout commands, run as a user runs them."""

import json
import shutil
import stat
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
DESIGN = Path("design") / "bpf.json"
CELLS = ("gyrator", "ca_bank", "rx_ladder", "q_dac", "bias", "servo", "regulator", "bpf")
GDS_HEADER = bytes.fromhex("00060002")

# What each command is run on
TARGETS = {"netlist": "bpf", "layout": "gyrator"}


def snapshot(root):
    """Every file and folder under root, with file contents."""
    return {path.relative_to(root).as_posix(): path.read_bytes() if path.is_file() else None
            for path in sorted(root.rglob("*"))}


def lay_down_earlier_outputs(root):
    """Outputs of an earlier run, which a failed run must leave alone."""
    shutil.copytree(REPOSITORY / "netlist", root / "netlist")
    for name, text in (("layout/gyrator.tcl", "# earlier run\n"),
                       ("gds/gyrator.gds", "earlier run\n"),
                       ("netlist/gyrator.spice", "* earlier run\n")):
        path = root / "build" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def check_failed(result, command, reason):
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"armgyrator {command}: ")
    assert reason in lines[0]
    assert result.stdout == ""


# Design faults

def remove_design(root):
    (root / DESIGN).unlink()


def write_design(text):
    def setup(root):
        (root / DESIGN).write_bytes(text(root / DESIGN))
    return setup


def truncated(path):
    text = path.read_bytes()
    return text[:len(text) // 2]


def latin1(path):
    # An editor that saves in Latin-1 writes the micro sign as one byte, which is not UTF-8
    text = path.read_text()
    assert "armgyrator size bpf" in text
    return text.replace("armgyrator size bpf", "armgyrator size bpf \u00b5", 1).encode("latin-1")


def edit_design(change):
    def setup(root):
        data = json.loads((root / DESIGN).read_text())
        change(data)
        (root / DESIGN).write_text(json.dumps(data, indent=2) + "\n")
    return setup


def set_size(cell, device, key, value):
    def change(data):
        data[cell][device][key] = value
    return edit_design(change)


FAULTS = [
    pytest.param(remove_design, "design file design/bpf.json does not exist", id="missing-file"),
    pytest.param(write_design(truncated), "design file design/bpf.json is not valid JSON", id="truncated-json"),
    pytest.param(write_design(latin1), "design file design/bpf.json is not UTF-8 text", id="latin1-bytes"),
    pytest.param(write_design(lambda path: b"[]\n"), "does not hold an object", id="list"),
    pytest.param(edit_design(lambda data: data.pop("coupling")), "the design has no key 'coupling'",
                 id="missing-entry"),
    pytest.param(edit_design(lambda data: data["gyrator"]["m2"].pop("l_um")), "gyrator.m2 has no key 'l_um'",
                 id="missing-size"),
    pytest.param(set_size("coupling", "plate", "w_um", 0), "coupling.plate.w_um must be positive",
                 id="zero-width"),
    pytest.param(edit_design(lambda data: data["rf"]["segments"][0].update(l_um=-3.6)),
                 "rf.segments.0.l_um must be positive", id="negative-length"),
    pytest.param(set_size("gyrator", "m1", "fingers", 0), "gyrator.m1.fingers is not a whole number",
                 id="zero-fingers"),
    pytest.param(set_size("gyrator", "m1", "w_um", "40u"), "gyrator.m1.w_um is not a number", id="text-width"),
    pytest.param(set_size("gyrator", "m2", "fingers", "20"), "gyrator.m2.fingers is not a whole number",
                 id="text-fingers"),
    pytest.param(set_size("gyrator", "m1", "l_um", 12.0), "gyrator.m1.l_um = 12.0 lies outside 0.13 to 10.0 um",
                 id="undrawable-length"),
]


@pytest.mark.parametrize("command", TARGETS)
@pytest.mark.parametrize("earlier", [False, True], ids=["fresh", "earlier-outputs"])
@pytest.mark.parametrize("setup, reason", FAULTS)
def test_bad_design_stops_command(armgyrator, workspace, command, earlier, setup, reason):
    if earlier:
        lay_down_earlier_outputs(workspace)
    setup(workspace)
    before = snapshot(workspace)

    result = armgyrator(command, TARGETS[command], cwd=workspace)

    check_failed(result, command, reason)
    assert snapshot(workspace) == before


@pytest.mark.parametrize("earlier", [False, True], ids=["fresh", "earlier-outputs"])
@pytest.mark.parametrize("command, name, reason", [
    ("netlist", "gyrator", "the netlists are drawn for the block bpf only, not 'gyrator'"),
    ("layout", "gyrater", "cell 'gyrater' has no layout generator"),
    ("layout", "bpf", "cell 'bpf' has no layout generator"),
], ids=["netlist-of-a-cell", "layout-misspelt", "layout-of-the-block"])
def test_unknown_name_stops_command(armgyrator, workspace, earlier, command, name, reason):
    if earlier:
        lay_down_earlier_outputs(workspace)
    before = snapshot(workspace)

    result = armgyrator(command, name, cwd=workspace)

    check_failed(result, command, reason)
    assert snapshot(workspace) == before


@pytest.mark.parametrize("command", TARGETS)
def test_unreadable_design_stops_command(armgyrator, workspace, command):
    remove_design(workspace)
    (workspace / DESIGN).mkdir()
    before = snapshot(workspace)

    result = armgyrator(command, TARGETS[command], cwd=workspace)

    check_failed(result, command, "design/bpf.json")
    assert snapshot(workspace) == before


# Faults on writing

def test_netlist_into_a_file_stops(armgyrator, workspace):
    lay_down_earlier_outputs(workspace)
    before = snapshot(workspace)

    result = armgyrator("netlist", "bpf", "--into", "design/bpf.json", cwd=workspace)

    check_failed(result, "netlist", "design/bpf.json")
    assert snapshot(workspace) == before


def test_netlist_blocked_midway_leaves_earlier_netlists(armgyrator, workspace):
    (workspace / "netlist").mkdir()
    for cell in CELLS:
        (workspace / "netlist" / f"{cell}.spice").write_text("* earlier run\n")
    (workspace / "netlist" / "servo.spice").unlink()
    (workspace / "netlist" / "servo.spice").mkdir()
    before = snapshot(workspace)

    result = armgyrator("netlist", "bpf", cwd=workspace)

    check_failed(result, "netlist", "netlist/servo.spice")
    assert snapshot(workspace) == before


# Successful runs

@pytest.mark.parametrize("options, folder", [([], "netlist"), (["--into", "build/netlist"], "build/netlist")],
                         ids=["default", "into"])
def test_netlist_writes_every_cell(armgyrator, workspace, options, folder):
    result = armgyrator("netlist", "bpf", *options, cwd=workspace)

    assert result.returncode == 0, result.stderr
    assert result.stdout == f"wrote {', '.join(f'{folder}/{cell}.spice' for cell in CELLS)}\n"
    assert result.stderr == ""
    files = {name for name, content in snapshot(workspace).items() if content is not None}
    designs = {f"design/{path.name}" for path in (REPOSITORY / "design").iterdir()}
    assert files == designs | {f"{folder}/{cell}.spice" for cell in CELLS}


def test_netlist_replaces_earlier_netlists(armgyrator, workspace):
    lay_down_earlier_outputs(workspace)
    for path in (workspace / "netlist").iterdir():
        path.write_text("* earlier run\n")

    result = armgyrator("netlist", "bpf", cwd=workspace)

    assert result.returncode == 0, result.stderr
    for cell in CELLS:
        assert (workspace / "netlist" / f"{cell}.spice").read_bytes() == \
            (REPOSITORY / "netlist" / f"{cell}.spice").read_bytes()
    assert (workspace / "build" / "netlist" / "gyrator.spice").read_text() == "* earlier run\n"


def test_netlist_mode_follows_umask(armgyrator, workspace):
    reference = workspace / "reference.txt"
    reference.write_text("")

    result = armgyrator("netlist", "bpf", cwd=workspace)

    assert result.returncode == 0, result.stderr
    for cell in CELLS:
        netlist = workspace / "netlist" / f"{cell}.spice"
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
