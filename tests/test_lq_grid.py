"""The L and Q grid: its scorer, its gate and its file."""

import math
import os
from fractions import Fraction
from pathlib import Path

import pytest

from armgyrator import lq_grid, nodal

REPOSITORY = Path(__file__).resolve().parents[1]
GRID = REPOSITORY / lq_grid.GRID_FILE

SIMULATED = (2.0e-9, 10.0)


# Scorer

@pytest.mark.parametrize("factor", [1.29, 0.71])
def test_inductance_at_29_percent_hits(factor):
    assert lq_grid.hits((SIMULATED[0] * factor, SIMULATED[1]), SIMULATED)


@pytest.mark.parametrize("factor", [1.31, 0.69])
def test_inductance_at_31_percent_misses(factor):
    assert not lq_grid.hits((SIMULATED[0] * factor, SIMULATED[1]), SIMULATED)


@pytest.mark.parametrize("factor", [1.29, 0.71])
def test_quality_at_29_percent_hits(factor):
    assert lq_grid.hits((SIMULATED[0], SIMULATED[1] * factor), SIMULATED)


@pytest.mark.parametrize("factor", [1.31, 0.69])
def test_quality_at_31_percent_misses(factor):
    assert not lq_grid.hits((SIMULATED[0], SIMULATED[1] * factor), SIMULATED)


def test_error_against_a_negative_simulated_q():
    assert lq_grid.error(-7.0, -10.0) == pytest.approx(0.3)
    assert not lq_grid.hits((SIMULATED[0], 10.0), (SIMULATED[0], -10.0))


@pytest.mark.parametrize("predicted, simulated", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_error_without_a_finite_reference_misses(predicted, simulated):
    assert lq_grid.error(predicted, simulated) == math.inf


# Gate

def test_hit_rate_of_79_percent_fails_the_gate():
    assert not lq_grid.passes(79, 100)
    assert not lq_grid.passes(143, 180)


def test_hit_rate_of_80_percent_passes_the_gate():
    assert lq_grid.passes(80, 100)
    assert lq_grid.passes(144, 180)


def test_gate_without_points_fails():
    with pytest.raises(lq_grid.GridError, match="no point was scored"):
        lq_grid.passes(0, 0)


def test_points_reported_apart():
    assert lq_grid.apart(-3.0) == "simulated Q negative"
    assert lq_grid.apart(50.1) == "simulated |Q| above 50"
    assert lq_grid.apart(50.0) is None


def result(name, simulated, predicted):
    point = lq_grid.read(GRID)[0]
    return lq_grid.Result(lq_grid.Point(name, point.corner, point.frequency_ghz, point.gyrator),
                          simulated, predicted, (simulated[0] * 3, simulated[1] * 3))


def test_summary_prints_rates_apart_and_every_miss():
    results = [result("a", (2e-9, 10.0), (2.1e-9, 11.0)),
               result("b", (2e-9, 60.0), (2.0e-9, 30.0)),
               result("c", (2e-9, -4.0), (2.0e-9, -4.2))]
    lines, counts = lq_grid.summary(results)
    assert counts == {"nodal": 2, "paper": 0}
    assert lines[0] == "lq-grid: nodal model hits 2 of 3 points (66.7%), gate 80%: UNMET"
    assert lines[1] == "lq-grid: equations (7) and (8) hit 0 of 3 points (0.0%), printed and not gated"
    assert "lq-grid: apart, simulated |Q| above 50: 1 points, nodal model hits 0: b" in lines
    assert "lq-grid: apart, simulated Q negative: 1 points, nodal model hits 1: c" in lines
    misses = [line for line in lines if " miss " in line]
    assert len(misses) == 4
    assert any(line.startswith("lq-grid: nodal miss b ") and line.endswith("Q 60.000 -50.0%") for line in misses)


# Grid file

def test_committed_grid_names_its_generator_and_spans_the_corners():
    first = GRID.read_text(encoding="utf-8").splitlines()[0]
    assert "armgyrator lq-grid --write" in first
    points = lq_grid.read(GRID)
    assert len(points) >= 150
    assert {point.corner for point in points} == set(lq_grid.CORNERS)
    assert {point.frequency_ghz for point in points} == set(lq_grid.FREQUENCIES_GHZ)


def rewrite(tmp_path, change):
    lines = GRID.read_text(encoding="utf-8").splitlines()
    path = tmp_path / "grid.csv"
    path.write_text("\n".join(change(lines)) + "\n", encoding="utf-8")
    return path


def without_column(lines, name):
    header = lines[1].split(",")
    index = header.index(name)
    return [lines[0]] + [",".join(field for k, field in enumerate(line.split(",")) if k != index)
                         for line in lines[1:]]


def garbled(lines):
    fields = lines[2].split(",")
    fields[lq_grid.COLUMNS.index("i1_ma")] = "0.9.1"
    return lines[:2] + [",".join(fields)] + lines[3:]


@pytest.mark.parametrize("change, reason", [
    (lambda lines: without_column(lines, "rf_l_um"), "has no column 'rf_l_um'"),
    (garbled, "row 2: i1_ma '0.9.1' is not a number"),
    (lambda lines: lines[:2], "has no rows"),
    (lambda lines: lines[:1], "has no header"),
    (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0]], "row 2 does not have 18 fields"),
    (lambda lines: lines[:2] + [lines[2].replace("tt_27c", "tt_0c").replace("ss_27c", "tt_0c")
                                .replace("ff_27c", "tt_0c")], "corner 'tt_0c' is not one of"),
    (lambda lines: lines[:3] + [lines[2]], "appears twice"),
    (lambda lines: lines[:2] + [lines[2].replace(",0.13,", ",-0.13,").replace(",0.18,", ",-0.18,")],
     "l_um must be positive and finite"),
])
def test_broken_grid_file_fails(tmp_path, change, reason):
    with pytest.raises(lq_grid.GridError, match=reason.replace("(", r"\(").replace(".", r"\.")):
        lq_grid.read(rewrite(tmp_path, change))


def test_missing_grid_file_fails(tmp_path):
    with pytest.raises(lq_grid.GridError, match="cannot read"):
        lq_grid.read(tmp_path / "absent.csv")


def test_grid_text_reads_back():
    points = lq_grid.read(GRID)
    assert lq_grid.parse(lq_grid.text(points), "text") == points


def test_command_fails_on_a_broken_grid(tmp_path, armgyrator):
    path = rewrite(tmp_path, lambda lines: lines[:2])
    done = armgyrator("lq-grid", "--grid", str(path), cwd=REPOSITORY)
    assert done.returncode == 1
    assert done.stderr.strip() == f"armgyrator lq-grid: {path} has no rows"


# The whole grid against ngspice

JOBS = max(1, min(4, os.cpu_count() or 1))


def test_nodal_model_holds_the_gate_on_the_grid(tmp_path, capsys):
    results, wall, core_minutes = lq_grid.run(lq_grid.read(GRID), REPOSITORY, jobs=JOBS,
                                              progress=lambda line: None, folder=tmp_path / "runs")
    lines, counts = lq_grid.summary(results)

    # CI shows the rates and every miss even when pytest captures output
    with capsys.disabled():
        print()
        for line in lines:
            print(line)
        print(f"lq-grid: {len(results)} points in {wall:.1f} s wall, {core_minutes:.2f} core-minutes")
    assert lq_grid.passes(counts["nodal"], len(results)), lines[0]


def test_committed_grid_is_what_its_generator_writes(tmp_path, armgyrator):
    path = tmp_path / "grid.csv"
    done = armgyrator("lq-grid", "--write", "--grid", str(path), cwd=REPOSITORY)
    assert done.returncode == 0, done.stderr
    assert path.read_text(encoding="utf-8") == GRID.read_text(encoding="utf-8")
