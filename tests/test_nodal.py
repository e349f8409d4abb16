"""The nodal model of the active inductor against hand calculations and ngspice."""

import math
from pathlib import Path

import numpy as np
import pytest

from armgyrator import lq_grid, nodal, paper, passives, spice, tables

REPOSITORY = Path(__file__).resolve().parents[1]

ZERO = dict(gm=0.0, gds=0.0, gmb=0.0, cgs=0.0, cgd=0.0, cgb=0.0, cdb=0.0, csb=0.0,
            cdg=0.0, cds=0.0, csg=0.0, csd=0.0, rg=1e-3, vth=0.4, vgs=0.5, vds=0.6, vsb=0.0, gm_id=10.0)

# Shorts and opens far enough from the circuit's impedances, yet mild enough
# that the network stays well conditioned
SHORT = passives.Resistor(r=1e-3, c_end=0.0, r_body=1e-3, r_heads=0.0)
OPEN = passives.Resistor(r=1e12, c_end=0.0, r_body=1e12, r_heads=0.0)
COUPLING = 1e-6


def reduced(m1, m2, rail=nodal.Rail(r_ohm=1e-3, c_farad=COUPLING, damping_ohm=1e-3), load=None, sink=None):
    """An operating point of the gyrator reduced to the given devices, Rf shorted and Cc a short."""
    circuit = nodal.Gyrator(m1=nodal.Mos(8, 0.13, 1), m2=nodal.Mos(8, 0.13, 1), load=nodal.Mos(8, 0.26, 1),
                            sink=nodal.Mos(8, 0.26, 1), i1_a=1e-3, i2_a=1e-3, rf=nodal.Bar(1, 1),
                            cc=nodal.Plate(2, 2), rb=nodal.Bar(1, 1), rail=rail)
    quiet = nodal.SmallSignal(**ZERO)
    return nodal.OperatingPoint(circuit, "tt_27c", 27.0, 1.2, 0.5, 1.0, m1, m2, load or quiet, sink or quiet,
                                SHORT, OPEN, COUPLING)


def device(**values):
    return nodal.SmallSignal(**{**ZERO, **values})


# Hand calculations

CGS1, CGS2, GM1, GM2 = 150e-15, 400e-15, 8e-3, 20e-3


def test_reduced_gyrator_against_equations_1_and_2():
    op = reduced(device(gm=GM1, cgs=CGS1, csg=CGS1), device(gm=GM2, cgs=CGS2, csg=CGS2))

    # Y = s Cgs1 + gm1 + gm1 gm2 / (s Cgs2), the parallel C, G and L of the circuit
    for frequency in (0.5e9, 2.1e9, 6e9):
        s = 2j * math.pi * frequency
        hand = 1 / (s * CGS1 + GM1 + GM1 * GM2 / (s * CGS2))
        assert abs(nodal.zin(op, frequency) - hand) < 0.01 * abs(hand)

    # Eq (1) names Cgs1 where the circuit of Fig. 2 has Cgs2; eq (7) at R = 0 gives the circuit's L
    low = 1e6
    inductance = nodal.zin(op, low).imag / (2 * math.pi * low)
    assert inductance == pytest.approx(paper.eq7_inductance(Cgs2=CGS2, gm1=GM1, gm2=GM2, go1=0, R=0), rel=0.01)
    assert inductance == pytest.approx(paper.eq1_inductance(Cgs1=CGS2, gm1=GM1, gm2=GM2), rel=0.01)

    # Eq (2) is the Q of the parallel tank at self-resonance
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * CGS1))
    step = resonance * 1e-3
    admittance = [1 / nodal.zin(op, f) for f in (resonance - step, resonance, resonance + step)]
    capacitance = (admittance[2].imag - admittance[0].imag) / (2 * 2 * math.pi * step) / 2
    quality = 2 * math.pi * resonance * capacitance / admittance[1].real
    assert abs(admittance[1].imag) < 0.01 * admittance[1].real
    assert quality == pytest.approx(paper.eq2_quality(Cgs1=CGS1, Cgs2=CGS2, gm1=GM1, gm2=GM2), rel=0.01)


def test_supply_transfer_of_the_rail_alone():
    rail = nodal.Rail(r_ohm=40.0, c_farad=80e-12, damping_ohm=6.0)
    op = reduced(device(), device(), rail=rail)
    frequency = 2e9
    shunt = 6.0 + 1 / (2j * math.pi * frequency * 80e-12)
    tank = nodal.Load(c_farad=1e-12, g_siemens=1e-3)
    transfer = nodal.supply_transfer(op, frequency, tank)

    # With no device out hangs on its tank alone, so the rail's ripple must not reach it
    assert abs(transfer) < 1e-6
    net = nodal.network(op, tank)
    vddf = nodal.solve(net, 2 * math.pi * frequency, supply=1.0)["vddf"]
    assert vddf == pytest.approx(shunt / (40.0 + shunt), rel=1e-4)


def test_supply_transfer_through_a_follower_drain():
    rail = nodal.Rail(r_ohm=40.0, c_farad=80e-12, damping_ohm=6.0)
    gds = 2e-3
    op = reduced(device(), device(gds=gds), rail=rail)
    frequency = 2e9
    tank = nodal.Load(c_farad=0.0, g_siemens=20e-3)

    # vddf drives out through the follower's gds into the tank, and the tank loads vddf back
    shunt = 1 / (6.0 + 1 / (2j * math.pi * frequency * 80e-12))
    divider = gds * 20e-3 / (gds + 20e-3)
    vddf = (1 / 40.0) / (1 / 40.0 + shunt + divider)
    hand = vddf * gds / (gds + 20e-3)
    assert nodal.supply_transfer(op, frequency, tank) == pytest.approx(hand, rel=1e-4)


def test_charge_matrix_sums_and_places_unequal_transcapacitances():
    net = nodal.Network(("d", "g", "s", "b", "inner"))
    values = device(cgs=3e-15, cgd=0.5e-15, cgb=0.7e-15, cdb=1.1e-15, csb=1.3e-15,
                    cdg=2.0e-15, cds=-1.5e-15, csg=2.9e-15, csd=0.2e-15, rg=10.0)
    net.transistor("d", "g", "s", "b", values, "inner")
    rows = [net.index[name] for name in ("d", "inner", "s", "b")]
    matrix = net.c[np.ix_(rows, rows)]
    assert np.allclose(matrix.sum(axis=0), 0, atol=1e-27)
    assert np.allclose(matrix.sum(axis=1), 0, atol=1e-27)
    assert matrix[0, 1] == pytest.approx(-2.0e-15) and matrix[1, 0] == pytest.approx(-0.5e-15)
    assert matrix[2, 1] == pytest.approx(-2.9e-15) and matrix[1, 2] == pytest.approx(-3e-15)
    assert net.g[net.index["g"], net.index["inner"]] == pytest.approx(-1 / 10.0)


def test_paper_equations_take_the_load_in_go1():
    op = reduced(device(gm=GM1, cgs=CGS1, gds=0.3e-3), device(gm=GM2, cgs=CGS2),
                 load=device(gds=0.2e-3))
    inductance, quality = nodal.paper_inductor(op)
    assert inductance == pytest.approx(CGS2 * (1 + SHORT.r * 0.5e-3) / (GM1 * GM2), rel=1e-9)
    assert quality == pytest.approx(paper.eq8_quality(Cgs1=CGS1, Cgs2=CGS2, gm1=GM1, gm2=GM2,
                                                      go1=0.5e-3, R=SHORT.r), rel=1e-9)


# Operating point

@pytest.fixture(scope="module")
def devices():
    return tables.load("sg13_lv_nmos", REPOSITORY), tables.load("sg13_lv_pmos", REPOSITORY)


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in tables.corners(REPOSITORY)}


def grid_point(name):
    return {point.name: point for point in lq_grid.read(REPOSITORY / lq_grid.GRID_FILE)}[name]


def test_negative_branch_current_fails(devices, corners):
    import dataclasses
    circuit = dataclasses.replace(grid_point(FIRST).gyrator, i2_a=-1e-3)
    with pytest.raises(nodal.NodalError, match="branch currents must be positive"):
        nodal.operating_point(circuit, corners["tt_27c"], *devices)


def test_current_beyond_the_tables_names_the_device(devices, corners):
    import dataclasses
    circuit = dataclasses.replace(grid_point(FIRST).gyrator, i2_a=1e-15)
    with pytest.raises(nodal.NodalError, match="^M2: ID/W"):
        nodal.operating_point(circuit, corners["tt_27c"], *devices)


def test_gate_resistance_against_the_op(tmp_path):
    deck = """* rg of the kit's lv nmos
.lib cornerMOSlv.lib mos_tt
vg g 0 0.55
vd d 0 0.6
x1 d g 0 0 sg13_lv_nmos w=160u l=0.18u ng=20
.control
op
let rg = @n.x1.nsg13_lv_nmos[rg]
print rg
.endc
.end
"""
    simulated = spice.values(spice.run(deck, tmp_path / "rg").log, ("rg",))["rg"]
    point = {name: 1.0 for name in tables.OUTPUTS}
    point.update(vgs=0.55, gm_id=10.0)
    modelled = nodal.SmallSignal.from_table(point, nodal.Mos(160, 0.18, 20), "sg13_lv_nmos", 0.6, 0.0).rg
    assert modelled == pytest.approx(simulated, rel=1e-3)


# Supply transfer at fc against ngspice

FIRST = "p000"
# A plain point at tt and at ss, and the Q-enhanced point of the highest Q in the model
SUPPLY_POINTS = ["p000", "p004", "p982"]


@pytest.mark.parametrize("name", SUPPLY_POINTS)
def test_supply_transfer_against_ngspice(name, tmp_path):
    predicted, simulated = lq_grid.supply_transfer(grid_point(name), REPOSITORY, tmp_path / name)
    assert abs(predicted - simulated) <= 1.0, f"{name}: model {predicted:.2f} dB, ngspice {simulated:.2f} dB"
