"""The constant-gm bias over corners and supply, on the committed tables."""

from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from armgyrator import bias, lq_grid, nodal, tables

REPOSITORY = Path(__file__).resolve().parents[1]
CORNER_NAMES = [corner.name for corner in tables.corners(REPOSITORY)]
SUPPLIES = (1.08, 1.2, 1.32)
POINT = "p000"


@pytest.fixture(scope="module")
def kit_tables():
    return SimpleNamespace(corners={corner.name: corner for corner in tables.corners(REPOSITORY)},
                           nmos=tables.load("sg13_lv_nmos", REPOSITORY),
                           pmos=tables.load("sg13_lv_pmos", REPOSITORY))


@pytest.fixture(scope="module")
def circuit():
    points = {point.name: point for point in lq_grid.read(REPOSITORY / lq_grid.GRID_FILE)}
    assert points[POINT].corner == bias.REFERENCE_CORNER
    return replace(points[POINT].gyrator, vdd=bias.REFERENCE_VDD)


@pytest.fixture(scope="module")
def reference(circuit, kit_tables):
    """gm1 and gm2 of the grid point at tt, 27 C and 1.2 V, from the nodal model alone."""
    corner = kit_tables.corners[bias.REFERENCE_CORNER]
    op = nodal.operating_point(circuit, corner, kit_tables.nmos, kit_tables.pmos)
    return op.m1.gm, op.m2.gm


def biased(circuit, kit_tables, name, vdd=bias.REFERENCE_VDD, reference=None):
    return bias.at_corner(circuit, kit_tables.corners, kit_tables.corners[name], vdd, kit_tables.nmos,
                          kit_tables.pmos, reference)


# gm times R

@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("name", CORNER_NAMES)
def test_gm_times_r_holds_at_every_corner_and_supply(name, vdd, circuit, kit_tables, reference):
    corner = kit_tables.corners[name]
    op = nodal.operating_point(biased(circuit, kit_tables, name, vdd), corner, kit_tables.nmos, kit_tables.pmos)
    resistance = bias.resistance(corner)
    at_reference = bias.resistance(kit_tables.corners[bias.REFERENCE_CORNER])

    assert op.gyrator.vdd == vdd
    assert op.m1.gm * resistance == pytest.approx(reference[0] * at_reference, rel=1e-3)
    assert op.m2.gm * resistance == pytest.approx(reference[1] * at_reference, rel=1e-3)


def test_reference_corner_keeps_the_currents(circuit, kit_tables):
    same = biased(circuit, kit_tables, bias.REFERENCE_CORNER)

    assert same.i1_a == pytest.approx(circuit.i1_a, rel=1e-4)
    assert same.i2_a == pytest.approx(circuit.i2_a, rel=1e-4)


# Currents over corners

def test_currents_at_ff_85c_exceed_those_at_tt_27c(circuit, kit_tables):
    fast = biased(circuit, kit_tables, "ff_85c")
    typical = biased(circuit, kit_tables, "tt_27c")

    assert fast.i1_a > typical.i1_a
    assert fast.i2_a > typical.i2_a


@pytest.mark.parametrize("order", [("ss_0c", "ff_85c"), ("ff_85c", "ss_0c")])
def test_currents_at_ss_0c_lie_below_those_at_ff_85c(order, circuit, kit_tables):
    # ss_0c has the wcs rppd, so a lower gm to reach, and cold devices give
    # more gm per ampere; both lower its currents against ff_85c's
    currents = {name: biased(circuit, kit_tables, name) for name in order}
    slow, fast = currents["ss_0c"], currents["ff_85c"]

    assert slow.i1_a < fast.i1_a
    assert slow.i2_a < fast.i2_a


# Refusals

# A 170 ohm rail still biases at 1.2 V and starves M2 only at 1.08 V
@pytest.mark.parametrize("rail_ohm, vdd, given", [(170.0, 1.08, False), (1000.0, 1.2, True)])
def test_m2_without_headroom_is_refused(rail_ohm, vdd, given, circuit, kit_tables, reference):
    starved = replace(circuit, rail=replace(circuit.rail, r_ohm=rail_ohm))

    with pytest.raises(bias.BiasError, match="M2") as caught:
        biased(starved, kit_tables, "tt_27c", vdd, reference if given else None)
    assert "\n" not in str(caught.value)


def test_m2_without_headroom_at_the_reference_is_refused(circuit, kit_tables):
    starved = replace(circuit, rail=replace(circuit.rail, r_ohm=1000.0))

    with pytest.raises(bias.BiasError, match="M2"):
        biased(starved, kit_tables, "tt_27c")


@pytest.mark.parametrize("device", ["m1", "m2"])
def test_a_gm_no_current_reaches_is_refused(device, circuit, kit_tables, reference):
    # Two fingers carry the full gm only far above the tables' densities
    narrow = replace(circuit, **{device: nodal.Mos(16.0, getattr(circuit, device).l_um, 2)})

    with pytest.raises(bias.BiasError, match=device.upper()) as caught:
        biased(narrow, kit_tables, "ff_85c", 1.2, reference)
    assert "\n" not in str(caught.value)
