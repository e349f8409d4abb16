"""The op and line benches of bpf, run in ngspice on the committed netlists and held to second simulations."""

import json
import math
import re
from pathlib import Path

import pytest

from armgyrator import benches, cells, passives

REPOSITORY = Path(__file__).resolve().parents[1]

START_UP = ("XMsup", "XMsa", "XMsb", "XMska", "XMskc")


def netlists(bias=None):
    return benches.netlists(REPOSITORY, {"bias": bias} if bias else None)


def run(name, process, temp, folder, vdd=1.2, cell_text=None, names=None):
    return benches.run(name, process, temp, folder, names, vdd=vdd, cell_text=cell_text, root=REPOSITORY)


# Deck assembly

def test_deck_fills_the_supply_and_models():
    text = benches.deck("* title\nvdd vdd 0 {vdd}\n.end\n", "ss", 85, 1.08, "* cells\n")
    assert text.splitlines()[0] == "* title"
    assert "vdd vdd 0 1.08" in text
    assert ".lib cornerMOSlv.lib mos_ss" in text and ".lib cornerRES.lib res_wcs" in text
    assert ".temp 85" in text and "{vdd}" not in text


def test_deck_without_a_seed_draws_no_mismatch():
    assert benches.header("tt", 0) == (".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n"
                                       ".lib cornerCAP.lib cap_typ\n.temp 0\n")


def test_deck_with_a_seed_draws_one_mismatch_sample():
    text = benches.deck("* title\nvdd vdd 0 {vdd}\n.end\n", "tt", 0, 1.2, "* cells\n", seed=7)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch\n.lib cornerRES.lib res_typ_mismatch\n" in text
    assert ".lib cornerCAP.lib cap_typ_mismatch\n.option seed=7\n.temp 0\n" in text


@pytest.mark.parametrize("seed", [0, -1, True, "1", 1.0])
def test_deck_refuses_a_seed_that_is_not_a_whole_number_from_1(seed):
    with pytest.raises(benches.BenchError, match="a mismatch seed is a whole number from 1"):
        benches.deck("* title\n.end\n", "tt", 27, 1.2, "", seed=seed)


def test_deck_refuses_an_unknown_process():
    with pytest.raises(KeyError):
        benches.deck("* title\n.end\n", "nokit", 27, 1.2, "")


# Line regulation against two operating points

def test_line_figure_against_two_operating_points(tmp_path):
    """The line bench's movement of vddf at ss_85c, the corner that moves most, against vddf from two
    separate .op runs at the ends of the sweep."""
    line = run("line", "ss", 85, tmp_path / "line", names=("vddf_line_mv", "vddf_low_v", "vddf_high_v"))
    ends = [run("op", "ss", 85, tmp_path / f"op{vdd}", vdd=vdd, names=("vddf_v",))["vddf_v"]
            for vdd in (1.08, 1.32)]
    moved_mv = (ends[1] - ends[0]) * 1e3
    assert moved_mv > 0, "vddf falls as vdd rises"
    assert line["vddf_line_mv"] == pytest.approx(moved_mv, rel=0.02)
    assert line["vddf_low_v"] == pytest.approx(ends[0], abs=1e-4)
    assert line["vddf_high_v"] == pytest.approx(ends[1], abs=1e-4)


# Temperature coefficient of vddf

def coefficient(low, high):
    return (high - low) / 85.0


def within_share(measured, designed, share=0.2):
    return abs(measured - designed) <= share * abs(designed)


@pytest.mark.parametrize("measured, holds", [(1.0, True), (1.2, True), (0.8, True), (1.2001, False),
                                             (0.7999, False), (-1.0, False)])
def test_coefficient_share_at_its_edges(measured, holds):
    assert within_share(measured, 1.0) is holds


def test_vddf_coefficient_at_tt_against_the_design(tmp_path):
    """vddf at 0 C and 85 C at tt and 1.2 V against the coefficient that the sizer designed."""
    levels = json.loads((REPOSITORY / "design" / "bpf.json").read_text())["rail"]["vddf_v"]
    designed = coefficient(levels["tt_0c 1.2 V"], levels["tt_85c 1.2 V"])
    measured = coefficient(*(run("op", "tt", temp, tmp_path / f"tt{temp}", names=("vddf_v",))["vddf_v"]
                             for temp in (0, 85)))
    assert designed > 0
    assert within_share(measured, designed), f"{measured * 1e3:+.3f} mV/K against {designed * 1e3:+.3f} mV/K"


# Start-up

def without_start_up(text):
    kept = [line for line in text.splitlines() if line.split()[:1] not in ([name] for name in START_UP)]
    assert len(text.splitlines()) - len(kept) == len(START_UP), "the start-up devices were not all found"
    return "\n".join(kept) + "\n"


def test_start_up_removal_takes_out_every_device():
    bias = (REPOSITORY / "netlist" / "bias.spice").read_text()
    stripped = without_start_up(bias)
    assert not any(re.match(rf"{name}\s", line) for line in stripped.splitlines() for name in START_UP)
    with pytest.raises(AssertionError):
        without_start_up(stripped)


@pytest.mark.xfail(strict=True, reason="listed miss: ngspice's operating point reaches the working state "
                   "without the start-up devices (2.86 mA at tt 27 C), also from a .nodeset of the bias's off "
                   "state and with source stepping alone, so the op bench cannot show a missing start-up")
def test_block_without_start_up_draws_no_current(tmp_path):
    """With the start-up circuit cut out of a copy of the bias, the op bench finds the block off."""
    names = ("idd_ma", "vddf_v")
    intact = run("op", "tt", 27, tmp_path / "intact", names=names)
    bias = without_start_up((REPOSITORY / "netlist" / "bias.spice").read_text())
    dead = run("op", "tt", 27, tmp_path / "dead", cell_text=netlists(bias=bias), names=names)
    assert intact["idd_ma"] > 2.0
    assert dead["idd_ma"] < 0.05, f"the block draws {dead['idd_ma']:.3f} mA without its start-up"


# Servo


def test_servo_unity_gain_against_gm_over_miller_capacitor(tmp_path):
    """At ss_0c, where the damping rule binds, the servo's unity gain against gm / (2 pi Cm) from its sense
    device's gm and the Miller plates at the corner, and within the window of settling and damping."""
    unity, gm_us = benches.servo_gain("ss", 0, tmp_path / "servo", root=REPOSITORY)
    gm = gm_us * 1e-6

    miller = cells.load(REPOSITORY)["servo"]["miller"]
    farad = miller["count"] * passives.cmim(miller["w_um"], miller["l_um"], "wcs", 0.0)
    assert unity == pytest.approx(gm / (2 * math.pi * farad), rel=0.15)

    servo = json.loads((REPOSITORY / "design" / "bpf.json").read_text())["worst"]["servo"]
    assert servo["where"] == "ss_0c"
    assert servo["limit"] <= unity <= servo["value"], f"{unity:.0f} Hz"
