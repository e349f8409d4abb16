"""The tank model: its ladders, its fixed Rf, its x from the Rx branch and its power-up state."""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from armgyrator import filter as tank_model
from armgyrator import lq_grid, nodal, passives, tables

REPOSITORY = Path(__file__).resolve().parents[1]


@dataclass(frozen=True)
class State:
    r_on: float
    c_gate: float
    c_bulk: float


class Switches:
    """A switch model of fixed values, 600 ohm um on and 0.7 fF/um off."""

    def on(self, corner, vdd, w_um, fingers):
        return State(600.0 / w_um * (1.2 / vdd), 0.45e-15 * w_um, 0.25e-15 * w_um)

    def off(self, corner, w_um, fingers):
        return State(math.inf, 0.45e-15 * w_um, 0.25e-15 * w_um)


SWITCH = nodal.Mos(16.0, 0.13, 2)
TIE = nodal.Bar(0.5, 100.0)


def ladder(base_um, steps_um, across_um=4.0):
    """A ladder of rppd bars 1 um wide; without steps it has no shunted segment."""
    bar = lambda length: tank_model.Segment("rppd", 1.0, length)
    return tank_model.Ladder(base=(bar(base_um),), across=bar(across_um) if steps_um else None,
                             steps=tuple(bar(length) for length in steps_um),
                             switches=tuple(SWITCH for _ in steps_um), tie=TIE)


def test_ladder_resistance_by_hand():
    rx = ladder(10.0, (20.0, 40.0))
    base, across, first, second = (passives.resistor("rppd", 1.0, l, "typ", 27.0).r for l in (10.0, 4.0, 20.0, 40.0))
    on = 37.5  # 600 ohm um over 16 um
    shunt = lambda *branches: base + 1 / (1 / across + sum(1 / (r + on) for r in branches))

    # Code 0 turns every switch on, code 3 turns both off; bit 0 belongs to the first step
    values = [tank_model.resistance(rx, code, "typ", 27.0, Switches(), "tt_27c", 1.2) for code in range(4)]
    assert values[0] == pytest.approx(shunt(first, second), rel=1e-9)
    assert values[1] == pytest.approx(shunt(second), rel=1e-9)
    assert values[2] == pytest.approx(shunt(first), rel=1e-9)
    assert values[3] == pytest.approx(base + across, rel=1e-9)
    assert values[0] < values[2] < values[1] < values[3]


def test_bars_in_series_count_each_bar():
    one = passives.resistor("rppd", 1.0, 50.0, "typ", 27.0)
    three = tank_model.Ladder(base=(tank_model.Segment("rppd", 1.0, 50.0, 3),), across=None, steps=(), switches=(),
                              tie=TIE)
    assert tank_model.resistance(three, 0, "typ", 27.0, Switches(), "tt_27c", 1.2) == pytest.approx(3 * one.r)


def test_a_ladder_of_steps_without_a_shunted_segment_is_refused():
    with pytest.raises(tank_model.FilterError, match="shunt"):
        tank_model.Ladder(base=(), across=None, steps=(tank_model.Segment("rppd", 1.0, 5.0),), switches=(SWITCH,),
                          tie=TIE)


def test_a_ladder_of_unequal_steps_and_switches_is_refused():
    with pytest.raises(tank_model.FilterError, match="2 steps and 1 switches"):
        tank_model.Ladder(base=(), across=tank_model.Segment("rppd", 1.0, 5.0),
                          steps=(tank_model.Segment("rppd", 1.0, 5.0),) * 2, switches=(SWITCH,), tie=TIE)


@pytest.fixture(scope="module")
def operating():
    point = {p.name: p for p in lq_grid.read(REPOSITORY / lq_grid.GRID_FILE)}["p1111"]
    corner = {c.name: c for c in tables.corners(REPOSITORY)}[point.corner]
    op = nodal.operating_point(point.gyrator, corner, tables.load("sg13_lv_nmos", REPOSITORY),
                               tables.load("sg13_lv_pmos", REPOSITORY))
    return op, corner


RF = (tank_model.Segment("rppd", 1.0, 8.0), tank_model.Segment("rsil", 1.0, 12.0))


def tank(op, rx):
    bank = tank_model.Bank(fixed=nodal.Plate(20.0, 20.0), fixed_count=1, units=(nodal.Plate(10.0, 10.0),) * 3,
                           counts=(1, 1, 1), switches=(nodal.Mos(32.0, 0.13, 4),) * 3, hold=TIE)
    return tank_model.Tank(gyrator=op.gyrator, coupling=nodal.Plate(28.0, 28.0), coupling_count=1,
                           rf=RF,
                           rx=rx, cin=nodal.Plate(25.0, 25.0), bank=bank)


def test_x_follows_the_rx_branch(operating):
    op, corner = operating
    rx = ladder(20.0, ())
    figures = tank_model.figures(tank(op, rx), op, corner, tank_model.Codes(0, 0), Switches())

    # x is what the 50 ohm source adds to the Rx branch's conductance at fc, over omega C. With in
    # open the branch still loads out through the bar's and the tie's capacitance at in.
    omega = 2 * math.pi * figures.fc_hz
    bar = passives.resistor("rppd", 1.0, 20.0, corner.res, corner.temp)
    tie = passives.resistor("rhigh", TIE.w_um, TIE.l_um, corner.res, corner.temp)
    cin = passives.cmim(25.0, 25.0, corner.cap, corner.temp)

    def branch(source_ohm):
        at_in = 1 / (1j * omega * (bar.c_end + tie.c_end) + 1 / tie.r + 1 / source_ohm)
        at_cin = 1 / (1j * omega * bar.c_end + 1 / (bar.r + at_in))
        return 1 / (1 / (1j * omega * cin) + at_cin)

    added = branch(tank_model.SOURCE_OHM) - branch(tank_model.OPEN_OHM)
    assert figures.x == pytest.approx(added.real / (omega * figures.c_farad), rel=0.01)
    assert figures.q_loaded == pytest.approx(1 / (figures.x + figures.g), rel=1e-12)


def test_a_larger_rx_gives_a_smaller_x(operating):
    op, corner = operating
    xs = [tank_model.figures(tank(op, ladder(length, ())), op, corner, tank_model.Codes(0, 0), Switches()).x
          for length in (10.0, 40.0)]
    assert xs[0] > xs[1] > 0


def test_power_up_codes_give_the_smallest_ladders(operating):
    op, corner = operating
    rx = ladder(10.0, (20.0, 40.0))
    values = [tank_model.resistance(rx, code, "typ", 27.0, Switches(), corner.name, 1.2) for code in range(4)]
    assert values[0] == min(values)
    figures = [tank_model.figures(tank(op, rx), op, corner, tank_model.Codes(0, code), Switches()).x
               for code in range(4)]
    assert figures[0] == max(figures)


def test_loaded_figures_of_a_tank_with_net_gain():
    figures = tank_model.Figures(fc_hz=2e9, c_farad=2e-12, g=-0.17, x=0.07)
    assert figures.q_loaded == -math.inf
    assert figures.gain_db == -math.inf
    damped = replace(figures, g=0.03)
    assert damped.q_loaded == pytest.approx(10.0)
    assert damped.gain_db == pytest.approx(20 * math.log10(0.7))


def test_rf_is_its_bars_in_series(operating):
    op, corner = operating
    by_hand = sum(passives.resistor(s.kind, s.w_um, s.l_um, corner.res, corner.temp).r for s in RF)
    assert tank_model.rf_ohm(tank(op, ladder(20.0, ())), corner.res, corner.temp) == pytest.approx(by_hand, rel=1e-12)


def test_a_tank_without_rf_is_refused(operating):
    op, corner = operating
    bare = replace(tank(op, ladder(20.0, ())), rf=())
    with pytest.raises(tank_model.FilterError, match="Rf"):
        tank_model.figures(bare, op, corner, tank_model.Codes(0, 0), Switches())


# Resistor bars

def test_a_kilohm_bar_comes_within_one_percent():
    segment = tank_model.bar("rppd", 1000.0)
    ohm = passives.resistor("rppd", segment.w_um, segment.l_um, "typ", 27.0).r

    assert segment.kind == "rppd"
    assert ohm == pytest.approx(1000.0, rel=0.01)


@pytest.mark.parametrize("kind", [
    pytest.param("rppd", marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: even the widest rppd bar, 20 um, has 3.5 ohm of heads and 13 ohm a um of body, "
        "so a 20 ohm bar comes out 1.3 um long"))),
    "rsil",
])
def test_a_short_value_gets_a_wider_bar_at_least_two_um_long(kind):
    segment = tank_model.bar(kind, 20.0)
    ohm = passives.resistor(kind, segment.w_um, segment.l_um, "typ", 27.0).r

    assert segment.w_um > 1.0
    assert segment.l_um >= tank_model.SHORTEST_BAR_UM
    assert ohm == pytest.approx(20.0, rel=0.01)


def test_a_value_no_bar_can_give_is_refused_or_met():
    try:
        segment = tank_model.bar("rppd", 5.0)
    except tank_model.FilterError:
        return
    ohm = passives.resistor("rppd", segment.w_um, segment.l_um, "typ", 27.0).r
    assert ohm == pytest.approx(5.0, rel=0.01)


@pytest.mark.parametrize("ohm", [0.0, -50.0])
def test_a_bar_of_no_resistance_is_refused(ohm):
    with pytest.raises(tank_model.FilterError, match="cannot be drawn"):
        tank_model.bar("rppd", ohm)


def test_a_long_value_becomes_equal_bars_in_series():
    segment = tank_model.bar("rppd", 70000.0, 0.5)
    assert segment.count > 1
    assert segment.l_um <= tank_model.LONGEST_BAR_UM
    one = passives.resistor("rppd", segment.w_um, segment.l_um, "typ", 27.0).r
    assert segment.count * one == pytest.approx(70000.0, rel=0.01)
