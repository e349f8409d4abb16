"""The sizer's check in ngspice: its picks, its unmet rows and its deck, without ngspice."""

import math
import re
from pathlib import Path

import pytest

from armgyrator import check, lq_grid, nodal, regulator, sizer, tables
from armgyrator import filter as tank_model

REPOSITORY = Path(__file__).resolve().parents[1]


# Picks

@pytest.mark.parametrize("gs, index", [([0.030, 0.018, 0.010], 1), ([0.010, 0.018, 0.030], 1),
                                       ([0.020, 0.010], 0), ([0.010, 0.020], 1)])
def test_nearest_g_in_either_order(gs, index):
    assert check.nearest(gs, 0.017) == index


def test_nearest_takes_the_signed_g_not_its_size():
    assert check.nearest([-0.016, 0.014], 0.017) == 1


def test_nearest_never_takes_a_missing_g_and_keeps_the_first_tie():
    assert check.nearest([math.nan, 0.25, 0.75], 0.5) == 1


def test_nearest_of_no_readable_g_fails():
    with pytest.raises(check.CheckError, match="no code"):
        check.nearest([math.nan, math.nan], 0.017)


@pytest.mark.parametrize("figures, index", [([(12.0, -1.0), (20.0, -2.5)], 0), ([(20.0, -2.5), (12.0, -1.0)], 1)])
def test_best_rx_in_either_order(figures, index):
    assert check.best(figures, 10.0, -3.0) == index


def test_best_rx_never_takes_a_code_without_a_band():
    assert check.best([(math.nan, math.nan), (9.0, -4.0)], 10.0, -3.0) == 1


def test_best_of_nothing_fails():
    with pytest.raises(check.CheckError):
        check.best([], 10.0, -3.0)


# Unmet rows

def row(**changes):
    values = {"corner": "tt_27c", "temp_c": 27, "vdd": 1.2, "ca_code": 3, "q_code": 5, "rx_code": 2,
              "fc_ghz": 2.1, "q_loaded": 12.0, "gain_db": -1.0, "g_model": 0.017, "g_ngspice": 0.017}
    return {**values, **changes}


@pytest.mark.parametrize("changes, listed", [
    ({}, False),
    ({"g_ngspice": 0.0051}, False), ({"g_ngspice": 0.0049}, True),
    ({"g_ngspice": 0.0289}, False), ({"g_ngspice": 0.0291}, True),
    ({"q_loaded": 10.01}, False), ({"q_loaded": 9.99}, True),
    ({"gain_db": -2.99}, False), ({"gain_db": -3.01}, True),
    ({"gain_db": 2.99}, False), ({"gain_db": 3.01}, True),
    ({"g_ngspice": math.nan}, True), ({"q_loaded": math.nan}, True), ({"gain_db": math.nan}, True),
])
def test_unmet_rows_just_past_each_limit(changes, listed, targets, limits):
    assert bool(check.unmet([row(**changes)], targets, limits)) is listed


def test_the_check_file_names_its_generator_and_columns():
    text = check.text([row()])
    lines = text.splitlines()
    assert check.GENERATOR in lines[0]
    assert lines[1].split(",") == list(check.COLUMNS)
    assert lines[2].startswith("tt_27c,27,1.2,3,5,2,2.1,12,-1,0.017,0.017")


# Deck

@pytest.mark.parametrize("code, inverted, levels", [(0, True, [1.2, 1.2, 1.2]), (5, True, [0.0, 1.2, 0.0]),
                                                    (0, False, [0.0, 0.0, 0.0]), (6, False, [0.0, 1.2, 1.2])])
def test_code_levels(code, inverted, levels):
    # A ladder bit of 1 turns its switch off; a Ca bit of 1 turns its unit's switch on
    assert check._levels(code, 3, 1.2, inverted) == levels


@pytest.fixture(scope="module")
def rendered():
    point = {p.name: p for p in lq_grid.read(REPOSITORY / lq_grid.GRID_FILE)}["p1111"]
    corner = {c.name: c for c in tables.corners(REPOSITORY)}[point.corner]
    nmos, pmos = tables.load("sg13_lv_nmos", REPOSITORY), tables.load("sg13_lv_pmos", REPOSITORY)
    op = nodal.operating_point(point.gyrator, corner, nmos, pmos)
    tie = nodal.Bar(0.5, 100.0)
    rf = (tank_model.Segment("rppd", 1.0, 3.0), tank_model.Segment("rsil", 1.0, 40.0, 2))
    rx = tank_model.Ladder(base=(tank_model.Segment("rppd", 2.0, 4.0),), across=tank_model.Segment("rppd", 1.0, 3.0),
                           steps=(tank_model.Segment("rppd", 0.5, 80.0, 3), tank_model.Segment("rppd", 0.5, 40.0)),
                           switches=(nodal.Mos(16.0, 0.13, 2), nodal.Mos(32.0, 0.13, 4)), tie=tie)
    bank = tank_model.Bank(fixed=nodal.Plate(20.0, 20.0), fixed_count=2, units=(nodal.Plate(10.0, 10.0),) * 3,
                           counts=(1, 1, 2), switches=(nodal.Mos(32.0, 0.13, 4),) * 3, hold=tie)
    tank = tank_model.Tank(gyrator=op.gyrator, rf=rf, coupling=nodal.Plate(28.0, 28.0), coupling_count=2, rx=rx,
                           cin=nodal.Plate(25.0, 25.0), bank=bank)
    rail = regulator.point(regulator.typical(), nmos, pmos, corner.name, 1.2, 0.6, 2.5e-3, 0.0)
    dac = sizer.Dac(low=0.8, lsb=0.01, bits=5)
    bypass = {"plate": nodal.Plate(30.0, 30.0), "count": 3}
    sweeps = [check.Sweep("a", 5, 1, 0, False), check.Sweep("b", 2, 20, 3, True)]
    return check.deck(tank, op, corner, 1.2, rail, 0.6e-3, dac, sweeps, bypass), tank, rail, op


def test_the_deck_draws_every_part_of_the_tank(rendered):
    text, tank, rail, op = rendered
    assert len(re.findall(r"^xccin\d", text, re.M)) == 0
    assert len(re.findall(r"^xcc\d nfb n3 cap_cmim", text, re.M)) == 2
    assert len(re.findall(r"^xcfix\d", text, re.M)) == 2
    assert len(re.findall(r"^xca2_\d", text, re.M)) == 2
    assert len(re.findall(r"^xbypass\d lgate vddf cap_cmim w=30u l=30u$", text, re.M)) == 3

    # Rf: one rppd bar, then two rsil bars in series, from n2 to nfb
    assert re.findall(r"^xrfb\d_\d (\S+) (\S+) 0 (\w+)", text, re.M) == [
        ("n2", "rfn1", "rppd"), ("rfn1", "rfb1_1", "rsil"), ("rfb1_1", "nfb", "rsil")]

    # Three bars of 80 um in series for the Rx ladder's first step, then its switch to the ladder's end
    assert re.findall(r"^xrxs0_\d (\S+) (\S+) 0 rppd w=0.5u l=80u", text, re.M) == [
        ("rxtop", "rxs0_1"), ("rxs0_1", "rxs0_2"), ("rxs0_2", "rxm0")]
    assert re.search(r"^xrxsw1 rxm1 rxg1 rxend 0 sg13_lv_nmos w=32u l=0.13u ng=4$", text, re.M)
    assert " m=" not in text


def test_the_deck_takes_the_rail_from_the_regulator_model(rendered):
    text, _, rail, _ = rendered
    assert re.search(rf"^vreg reg 0 {rail.vddf}$", text, re.M)
    assert re.search(rf"^rpass reg vddf {1 / rail.circuit.pass_device.gds}$", text, re.M)
    assert re.search(r"^resr vddf decap 0.3$", text, re.M)
    assert re.search(r"^cdecap decap 0 1.5e-10$", text, re.M)


def test_the_deck_sets_each_sweep_s_codes_drive_and_q_current(rendered):
    text, _, _, op = rendered
    first, second = text.split("ac lin")[:2]
    ratio = check.DIODE_FINGERS / op.gyrator.load.fingers
    assert f"alter iref dc = {0.6e-3 * 0.81 * ratio}" in first
    assert "alter vcag0 dc = 1.2" in first and "alter vcag1 dc = 0.0" in first and "alter vcag2 dc = 1.2" in first
    assert "alter vrxg0 dc = 1.2" in first and "alter rsource = 1000000000.0" in first
    assert f"alter iref dc = {0.6e-3 * 1.0 * ratio}" in second
    assert "alter vrxg0 dc = 0.0" in second and "alter vrxg1 dc = 0.0" in second
    assert "alter rsource = 50.0" in second and "alter @vsource[acmag] = 1" in second
