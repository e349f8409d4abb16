"""The tank model: its ladders, its x from the Rx branch and its power-up state."""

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


def ladder(base_um, steps_um):
    return tank_model.Ladder(base=(tank_model.Segment("rppd", 1.0, base_um),),
                             steps=tuple(tank_model.Segment("rppd", 1.0, l) for l in steps_um),
                             switches=tuple(SWITCH for _ in steps_um), tie=TIE)


def test_ladder_resistance_by_hand():
    rx = ladder(10.0, (2.0, 4.0))
    bars = [passives.resistor("rppd", 1.0, l, "typ", 27.0).r for l in (10.0, 2.0, 4.0)]
    shorted = [r * 37.5 / (r + 37.5) for r in bars[1:]]

    # Code 0 turns every switch on, code 3 turns both off; bit 0 belongs to the first step
    assert tank_model.resistance(rx, 0, "typ", 27.0, Switches(), "tt_27c", 1.2) == pytest.approx(
        bars[0] + shorted[0] + shorted[1], rel=1e-9)
    assert tank_model.resistance(rx, 1, "typ", 27.0, Switches(), "tt_27c", 1.2) == pytest.approx(
        bars[0] + bars[1] + shorted[1], rel=1e-9)
    assert tank_model.resistance(rx, 2, "typ", 27.0, Switches(), "tt_27c", 1.2) == pytest.approx(
        bars[0] + shorted[0] + bars[2], rel=1e-9)
    assert tank_model.resistance(rx, 3, "typ", 27.0, Switches(), "tt_27c", 1.2) == pytest.approx(sum(bars), rel=1e-9)


@pytest.fixture(scope="module")
def operating():
    point = {p.name: p for p in lq_grid.read(REPOSITORY / lq_grid.GRID_FILE)}["p1111"]
    corner = {c.name: c for c in tables.corners(REPOSITORY)}[point.corner]
    op = nodal.operating_point(point.gyrator, corner, tables.load("sg13_lv_nmos", REPOSITORY),
                               tables.load("sg13_lv_pmos", REPOSITORY))
    return op, corner


def tank(op, rx):
    bank = tank_model.Bank(fixed=nodal.Plate(20.0, 20.0), fixed_count=1, units=(nodal.Plate(10.0, 10.0),) * 3,
                           counts=(1, 1, 1), switches=(nodal.Mos(32.0, 0.13, 4),) * 3, hold=TIE)
    return tank_model.Tank(gyrator=op.gyrator, coupling=nodal.Plate(28.0, 28.0), rf=ladder(3.0, (0.5, 1.0)),
                           rx=rx, cin=nodal.Plate(25.0, 25.0), bank=bank)


def test_x_follows_the_rx_branch(operating):
    op, corner = operating
    rx = ladder(20.0, ())
    figures = tank_model.figures(tank(op, rx), op, corner, tank_model.Codes(0, 0, 0), Switches())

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
    xs = [tank_model.figures(tank(op, ladder(length, ())), op, corner, tank_model.Codes(0, 0, 0), Switches()).x
          for length in (10.0, 40.0)]
    assert xs[0] > xs[1] > 0


def test_power_up_codes_give_the_smallest_ladders(operating):
    op, corner = operating
    rx = ladder(10.0, (5.0, 10.0))
    values = [tank_model.resistance(rx, code, "typ", 27.0, Switches(), corner.name, 1.2) for code in range(4)]
    assert values[0] == min(values)
    figures = [tank_model.figures(tank(op, rx), op, corner, tank_model.Codes(0, 0, code), Switches()).x
               for code in range(4)]
    assert figures[0] == max(figures)


def test_loaded_figures_of_a_tank_with_net_gain():
    figures = tank_model.Figures(fc_hz=2e9, c_farad=2e-12, g=-0.17, x=0.07)
    assert figures.q_loaded == -math.inf
    assert figures.gain_db == -math.inf
    damped = replace(figures, g=0.03)
    assert damped.q_loaded == pytest.approx(10.0)
    assert damped.gain_db == pytest.approx(20 * math.log10(0.7))
