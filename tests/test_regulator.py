"""The regulator model of vddf against hand calculations, its phase margin and its refusals."""

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from armgyrator import regulator, tables

REPOSITORY = Path(__file__).resolve().parents[1]
CORNER = "ss_0c"
VREF = 0.6
LOAD_A = 2.5e-3
LOAD_SIEMENS = 2e-3


@pytest.fixture(scope="module")
def devices():
    return tables.load("sg13_lv_nmos", REPOSITORY), tables.load("sg13_lv_pmos", REPOSITORY)


@pytest.fixture(scope="module")
def rail(devices):
    return regulator.point(regulator.typical(pass_w_um=1024.0, decap_farad=100e-12), *devices, CORNER, 1.2, VREF,
                           LOAD_A, LOAD_SIEMENS)


# Hand calculations at ss, 0 C

def test_line_regulation_by_hand_from_the_loop_gain(rail):
    c, r = rail.circuit, rail.regulator
    m, f, o, q, t = c.mirror, c.feedback_input, c.output_load, c.reference_input, c.tail

    # KCL at the mirror's diode, the pass gate and the tail for 1 V on vdd, both pair gates at AC ground
    a = np.array([
        [m.gm + m.gds + f.gds, 0.0, -(f.gds + f.gm + f.gmb)],
        [o.gm, o.gds + q.gds, -(q.gm + q.gmb + q.gds)],
        [f.gds, q.gds, -(f.gds + f.gm + f.gmb + q.gds + q.gm + q.gmb + t.gds)],
    ])
    _, gate, _ = np.linalg.solve(a, np.array([m.gm + m.gds, o.gm + o.gds, 0.0]))

    # The pass device's current into vddf with the loop open, then closed by 1 + T
    load = c.pass_device.gds + rail.load_siemens + 1 / r.divider_ohm
    opened = (c.pass_device.gds + c.pass_device.gm * (1 - gate)) / load
    loop_gain = rail.ota_gain * c.pass_device.gm * r.ratio / load

    assert rail.loop_gain == pytest.approx(loop_gain, rel=0.02)
    assert rail.line == pytest.approx(opened / (1 + loop_gain), rel=0.05)


def test_line_in_mv_is_the_small_signal_line_over_the_supply_range(rail, devices):
    found = regulator.line_mv(rail.regulator, *devices, CORNER, VREF, LOAD_A, LOAD_SIEMENS, 1.08, 1.32)

    # 240 mV of supply times the line at 1.2 V; measured 2.00 against 1.94 mV
    assert found == pytest.approx(240.0 * rail.line, rel=0.1)


def test_rail_impedance_at_fc_by_hand(rail):
    c, r = rail.circuit, rail.regulator
    frequency = 2.2e9
    omega = 2 * math.pi * frequency

    # Far above the loop's unity gain the pass device's output resistance, the divider and the decap
    # with its ESR are all that hold vddf
    decap = r.esr_ohm + 1 / (1j * omega * r.decap_farad)
    by_hand = 1 / (c.pass_device.gds + 1 / r.divider_ohm + 1 / decap + 1j * omega * c.pass_device.cdb)

    assert abs(c.impedance(frequency)) == pytest.approx(abs(by_hand), rel=0.05)
    assert rail.unity_hz < frequency / 100


def test_rail_for_the_tank_carries_the_pass_resistance_and_the_decap(rail):
    found = regulator.rail(rail)

    assert found.r_ohm == pytest.approx(1 / rail.circuit.pass_device.gds)
    assert (found.c_farad, found.damping_ohm) == (100e-12, 0.3)


# Phase margin

def two_poles(gain, first_hz, second_hz):
    return lambda f: gain / ((1 + 1j * np.asarray(f) / first_hz) * (1 + 1j * np.asarray(f) / second_hz))


@pytest.mark.parametrize("gain, first_hz, second_hz", [(1000.0, 1e4, 2e7), (300.0, 3e3, 5e5), (100.0, 1e5, 1e8)])
def test_margin_of_a_two_pole_loop_within_two_degrees(gain, first_hz, second_hz):
    loop = two_poles(gain, first_hz, second_hz)
    unity = 10 ** np.interp(0.0, -np.log(np.abs(loop(regulator.SWEEP_HZ))), np.log10(regulator.SWEEP_HZ))
    exact = 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz))

    found, crossing = regulator.margin(loop)

    assert found == pytest.approx(exact, abs=2.0)
    assert abs(loop(crossing)) == pytest.approx(1.0, rel=1e-6)


def crossing_margins(loop):
    """The margin in degrees at every unity-gain crossing of a loop, from a dense sweep."""
    values = loop(np.logspace(0, 11, 200001))
    crossings = np.flatnonzero(np.diff(np.sign(np.abs(values) - 1)))
    return 180 + np.degrees(np.unwrap(np.angle(values)))[crossings]


def test_margin_takes_the_least_of_three_crossings():
    # A sharp resonance above the first crossing lifts |T| over 1 again, near -180 degrees
    base = two_poles(1000.0, 1e4, 1e9)
    f0, quality = 1e8, 40.0
    loop = lambda f: base(f) * 1 / (1 - (np.asarray(f) / f0) ** 2 + 1j * np.asarray(f) / (quality * f0))
    margins = crossing_margins(loop)

    found, crossing = regulator.margin(loop)

    assert len(margins) == 3
    assert margins[0] != margins.min()
    assert found == pytest.approx(margins.min(), abs=0.5)
    assert crossing > 5e7


def test_margin_takes_the_least_when_it_comes_first():
    # A sharp notch dips |T| under 1 and back before the last crossing; the first crossing, at the
    # notch's entry where two poles have passed, has the least margin
    f0, quality = 1e5, 40.0

    def loop(f):
        f = np.asarray(f)
        poles = (1 + 1j * f / 1e2) * (1 + 1j * f / 3e4) * (1 + 1j * f / 1e7) ** 2
        return 1e4 / poles * (1 - (f / f0) ** 2 + 1j * f / (quality * f0))

    margins = crossing_margins(loop)

    found, crossing = regulator.margin(loop)

    assert len(margins) == 3
    assert margins[0] == margins.min()
    assert found == pytest.approx(margins[0], abs=0.5)
    assert crossing < f0


def test_a_loop_without_a_crossing_fails():
    with pytest.raises(regulator.RegulatorError, match="no unity-gain crossing"):
        regulator.margin(two_poles(0.5, 1e4, 1e7))


def test_a_loop_of_positive_feedback_fails():
    with pytest.raises(regulator.RegulatorError, match="positive feedback"):
        regulator.margin(lambda f: -two_poles(100.0, 1e4, 1e7)(f))


def test_a_loop_that_is_not_finite_fails():
    with pytest.raises(regulator.RegulatorError, match="not finite"):
        regulator.margin(lambda f: np.full(np.shape(f), cmath.nan) if np.ndim(f) else cmath.nan)


# Refusals

@pytest.mark.parametrize("name, value", [("vdd", math.nan), ("vref", "0.6"), ("load_a", -1e-3),
                                         ("load_siemens", -1e-3), ("vref", 0.9)])
def test_garbled_operating_inputs_fail(name, value, devices):
    values = {"vdd": 1.2, "vref": VREF, "load_a": LOAD_A, "load_siemens": LOAD_SIEMENS, name: value}
    with pytest.raises(regulator.RegulatorError):
        regulator.point(regulator.typical(), *devices, CORNER, values["vdd"], values["vref"], values["load_a"],
                        values["load_siemens"])


def test_a_corner_missing_from_the_tables_fails(devices):
    with pytest.raises(regulator.RegulatorError, match="nokit_27c"):
        regulator.point(regulator.typical(), *devices, "nokit_27c", 1.2, VREF, LOAD_A, 0.0)


@pytest.mark.parametrize("field, value", [("decap_farad", 0.0), ("esr_ohm", math.inf), ("tail_a", "20e-6"),
                                          ("ratio", 1.0), ("ratio", 0.0), ("divider_ohm", -1.0)])
def test_garbled_sizes_fail(field, value):
    sizes = regulator.typical().__dict__ | {field: value}
    with pytest.raises(regulator.RegulatorError, match=field):
        regulator.Regulator(**sizes)
