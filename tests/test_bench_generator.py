"""The generator of the block's benches: each generated bench is written by its command, and a faulty design
file stops the command and keeps the committed deck."""

import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from armgyrator import benches
from armgyrator.cells import CellError

REPOSITORY = Path(__file__).resolve().parents[1]


def copy_project(tmp_path, name):
    for path in ("design/bpf.json", "design/bpf.targets.toml", "signoff/bpf.limits.toml", f"benches/{name}.sp"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPOSITORY / path, tmp_path / path)
    return tmp_path


def not_json(path):
    path.write_text("{ not json")


def no_aims(path):
    path.write_text(json.dumps({**json.loads(path.read_text()), "aims": {}}))


def no_bits(path):
    data = json.loads(path.read_text())
    del data["q_dac"]["bits"]
    path.write_text(json.dumps(data))


def rail(change):
    """A garbling of design/bpf.json that applies change to its rail entry."""
    def garble(path):
        data = json.loads(path.read_text())
        change(data["rail"])
        path.write_text(json.dumps(data))
    return garble


def no_level(entry):
    del entry["vddf_v"]["tt_0c 1.2 V"]


# The loops bench reads no trim table, so its own design entry stands in for the aims, and the mc bench
# reads the design's levels of vddf besides
MISSING = {name: (no_aims, "aims must name every Ca code") for name in benches.GENERATED}
MISSING["loops"] = (no_bits, "q_dac has no key 'bits'")
MISSING["mc"] = (rail(no_level), "rail.vddf_v has no level for tt_0c 1.2 V")


def test_every_generated_bench_is_built_and_compared():
    makefile = (REPOSITORY / "Makefile").read_text()
    listed = re.search(r"^BENCHES = (.*)$", makefile, re.MULTILINE).group(1).split()
    config = tomllib.loads((REPOSITORY / "signoff" / "bpf.toml").read_text())
    rebuilt = {entry["committed"] for entry in config["rebuilt"]}
    assert sorted(listed) == sorted(benches.GENERATED)
    assert {f"benches/{name}.sp" for name in benches.GENERATED} <= rebuilt


@pytest.mark.parametrize("name", benches.GENERATED)
def test_command_writes_the_deck(tmp_path, name):
    done = subprocess.run([sys.executable, "-m", "armgyrator", "bench", name, "--into", str(tmp_path)],
                          cwd=REPOSITORY, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / f"{name}.sp").read_text() == benches.render(name, REPOSITORY)
    assert "\nreset" not in (tmp_path / f"{name}.sp").read_text()


@pytest.mark.parametrize("name", benches.GENERATED)
@pytest.mark.parametrize("missing", [False, True], ids=["not-json", "entry-missing"])
def test_a_garbled_design_stops_the_command_and_keeps_the_deck(tmp_path, name, missing):
    garble, reason = MISSING[name] if missing else (not_json, "not valid JSON")
    stops_and_keeps(tmp_path, name, garble, reason)


def text_level(entry):
    entry["vddf_v"]["tt_85c 1.2 V"] = "0.94929"


def true_level(entry):
    entry["vddf_v"]["tt_0c 1.2 V"] = True


def nan_level(entry):
    entry["vddf_v"]["tt_0c 1.2 V"] = float("nan")


def list_of_levels(entry):
    entry["vddf_v"] = [0.91689, 0.92859, 0.94929]


def no_levels(entry):
    del entry["vddf_v"]


@pytest.mark.parametrize("change, reason", [
    (text_level, "rail.vddf_v.tt_85c 1.2 V is not a number: '0.94929'"),
    (true_level, "rail.vddf_v.tt_0c 1.2 V is not a number: True"),
    (nan_level, "rail.vddf_v.tt_0c 1.2 V is not a number: nan"),
    (list_of_levels, "rail.vddf_v is not a table of levels"),
    (no_levels, "rail has no key 'vddf_v'"),
])
def test_a_faulty_design_level_stops_the_mc_command_and_keeps_the_deck(tmp_path, change, reason):
    stops_and_keeps(tmp_path, "mc", rail(change), reason)


def stops_and_keeps(tmp_path, name, garble, reason):
    """The garbled design stops both the renderer and the command with one line, and the deck stays."""
    root = copy_project(tmp_path, name)
    garble(root / "design" / "bpf.json")
    before = (root / "benches" / f"{name}.sp").read_bytes()
    with pytest.raises(CellError, match=re.escape(reason)):
        benches.render(name, root)
    done = subprocess.run([sys.executable, "-m", "armgyrator", "bench", name], cwd=root, capture_output=True,
                          text=True)
    assert done.returncode == 1
    assert len(done.stderr.strip().splitlines()) == 1 and reason in done.stderr
    assert (root / "benches" / f"{name}.sp").read_bytes() == before


def test_unknown_bench_is_refused():
    with pytest.raises(benches.BenchError, match="no generated bench is called 'nobench'"):
        benches.render("nobench", REPOSITORY)
