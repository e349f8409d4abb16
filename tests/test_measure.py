"""Measures of tank loss and response against hand calculations and ideal tanks in ngspice."""

import math

import numpy as np
import pytest

from armgyrator import measure, spice

# Ideal tank: 3 nH at 2.1 GHz gives omega L = 39.58 ohm and C = 1.915 pF
FC = 2.1e9
OMEGA = 2 * math.pi * FC
L = 3e-9
C = 1 / (OMEGA ** 2 * L)

# x = 0.07 counts the whole path from the source's EMF to out, 565.5 ohm,
# of which 50 ohm is the source and 515.5 ohm is Rx
X = 0.07
SOURCE_OHM = 50.0
RX_OHM = OMEGA * L / X - SOURCE_OHM

# Steps of 0.5 MHz, offset so that fc falls between two samples
POINTS = 801
START, STOP = 1.9001e9, 2.3001e9


def parallel(g):
    """Rp of the ideal tank for loss g; negative where g is."""
    return OMEGA * L / g


def tank(name, g, out):
    return (f"l{name} {out} 0 {L!r}\n"
            f"c{name} {out} 0 {C!r}\n"
            f"r{name} {out} 0 {parallel(g)!r}\n")


def vectors(cases):
    return [f"{part}_{case}" for case in cases for part in ("re", "im")]


def written(cases, file):
    """Control lines that write v(out_case) of each case as real and imaginary columns."""
    lets = "".join(f"let re_{case} = real(v(out_{case}))\nlet im_{case} = imag(v(out_{case}))\n"
                   for case in cases)
    return lets + f"wrdata {file} {' '.join(vectors(cases))}\n"


def sweep(path, cases):
    columns = {name: np.array(column) for name, column in spice.wrdata(path, vectors(cases), POINTS).items()}
    return columns["scale"], {case: columns[f"re_{case}"] + 1j * columns[f"im_{case}"] for case in cases}


# Ideal tank driven by 1 A AC into out

@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("measure") / "ideal"
    deck = ("* Ideal parallel tank at out, 1 A AC into out\n"
            + tank("tank", 0.020, "out_tank")
            + "iin 0 out_tank dc 0 ac 1\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt = 12\n"
            + f"ac lin {POINTS} {START!r} {STOP!r}\n"
            + written(["tank"], "damped.dat")
            + f"alter rtank resistance = {parallel(-0.17)!r}\n"
            + f"ac lin {POINTS} {START!r} {STOP!r}\n"
            + written(["tank"], "gaining.dat")
            + ".endc\n.end\n")
    spice.run(deck, folder)
    frequency, damped = sweep(folder / "damped.dat", ["tank"])
    _, gaining = sweep(folder / "gaining.dat", ["tank"])
    return frequency, 1 / damped["tank"], 1 / gaining["tank"]


def test_ideal_tank_against_hand_calculation(ideal):
    frequency, damped, _ = ideal
    measured = measure.tank_loss(frequency, damped)
    assert measured.fc_hz == pytest.approx(FC, rel=0.01)
    assert measured.c_farad == pytest.approx(C, rel=0.01)
    assert measured.l_henry == pytest.approx(L, rel=0.01)
    assert measured.g == pytest.approx(0.020, rel=0.01)


def test_tank_with_net_gain_reads_negative(ideal):
    frequency, _, gaining = ideal
    measured = measure.tank_loss(frequency, gaining)
    assert measured.g < 0
    assert measured.g == pytest.approx(-0.17, rel=0.01)
    assert measured.fc_hz == pytest.approx(FC, rel=0.01)


# R15: damped and gaining tanks from 50 ohm through Rx, and the same tanks with in open

R15_TANKS = {"damped": 0.03, "gaining": -0.17}


@pytest.fixture(scope="module")
def r15(tmp_path_factory):
    folder = tmp_path_factory.mktemp("measure") / "r15"
    deck = "* Tanks at g = +0.03 and -0.17 fed through Rx from 50 ohm, and the same tanks with in open\n"
    for name, g in R15_TANKS.items():
        deck += (f"* g = {g:+g} from 50 ohm\n"
                 f"vsource_{name} feed_{name} 0 dc 0 ac 1\n"
                 f"rsource_{name} feed_{name} in_{name} {SOURCE_OHM!r}\n"
                 f"rx_{name} in_{name} out_{name} {RX_OHM!r}\n"
                 + tank(f"tank_{name}", g, f"out_{name}"))
        deck += (f"* g = {g:+g} with in open\n"
                 f"rvss_open_{name} in_open_{name} 0 1e9\n"
                 f"rx_open_{name} in_open_{name} out_open_{name} {RX_OHM!r}\n"
                 f"iin_open_{name} 0 out_open_{name} dc 0 ac 1\n"
                 + tank(f"tank_open_{name}", g, f"out_open_{name}"))
    cases = [*R15_TANKS, *(f"open_{name}" for name in R15_TANKS)]
    deck += (".control\nset wr_singlescale\nset wr_vecnames\nset numdgt = 12\n"
             f"ac lin {POINTS} {START!r} {STOP!r}\n"
             + written(cases, "r15.dat")
             + ".endc\n.end\n")
    spice.run(deck, folder)
    return sweep(folder / "r15.dat", cases)


def test_magnitude_cannot_tell_damped_from_gaining(r15):
    frequency, transfer = r15
    damped = measure.response(frequency, transfer["damped"])
    gaining = measure.response(frequency, transfer["gaining"])

    # x / |x + g| = 0.700 and a band of |x + g| fc = 210 MHz for both
    for measured in (damped, gaining):
        assert 10 ** (measured.peak_db / 20) == pytest.approx(0.700, rel=0.01)
        assert measured.bandwidth_hz == pytest.approx(0.10 * FC, rel=0.01)
        assert measured.peak_hz == pytest.approx(FC, rel=0.01)
    assert 10 ** (gaining.peak_db / 20) == pytest.approx(10 ** (damped.peak_db / 20), rel=0.01)
    assert gaining.bandwidth_hz == pytest.approx(damped.bandwidth_hz, rel=0.01)
    assert gaining.q == pytest.approx(damped.q, rel=0.01)

    # Only the phase at the peak shows the sign: x / (x + g) is -0.7 for the gaining tank
    assert abs(damped.phase_deg) < 1.0
    assert 180.0 - abs(gaining.phase_deg) < 1.0


def test_open_input_tells_the_sign(r15):
    frequency, transfer = r15
    damped = measure.tank_loss(frequency, 1 / transfer["open_damped"])
    gaining = measure.tank_loss(frequency, 1 / transfer["open_gaining"])
    assert damped.g == pytest.approx(0.03, rel=0.01)
    assert gaining.g == pytest.approx(-0.17, rel=0.01)

    assert measure.loaded(damped.g, X) == pytest.approx((10.0, 0.700), rel=0.01)
    with pytest.raises(measure.MeasureError, match="net gain"):
        measure.loaded(gaining.g, X)


# Hand cases on a tank whose Im(Y) is linear in omega, so that interpolation is exact

def linear_tank(frequency, g=0.02, conductance_slope=0.0, capacitance=C):
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    conductance = g * OMEGA * capacitance
    return conductance + conductance_slope * (omega - OMEGA) + 2j * capacitance * (omega - OMEGA)


@pytest.mark.parametrize("frequency", [
    FC * np.linspace(0.99999, 1.00999, 11),
    FC * np.linspace(0.99001, 1.00001, 11),
], ids=["first_interval", "last_interval"])
def test_crossing_just_inside_the_band(frequency):
    measured = measure.tank_loss(frequency, linear_tank(frequency))
    assert measured.fc_hz == pytest.approx(FC, rel=1e-9)
    assert measured.c_farad == pytest.approx(C, rel=1e-9)
    assert measured.g == pytest.approx(0.02, rel=1e-6)


def test_unequal_spacing_and_sloped_conductance():
    frequency = FC * np.array([0.95, 0.97, 0.999, 1.0004, 1.03, 1.031, 1.08])
    measured = measure.tank_loss(frequency, linear_tank(frequency, g=-0.05, conductance_slope=3e-13))
    assert measured.fc_hz == pytest.approx(FC, rel=1e-9)
    assert measured.c_farad == pytest.approx(C, rel=1e-9)
    assert measured.l_henry == pytest.approx(L, rel=1e-9)
    assert measured.g == pytest.approx(-0.05, rel=1e-6)


def garbled():
    frequency = FC * np.linspace(0.99, 1.01, 11)
    admittance = linear_tank(frequency)
    admittance[7] = complex(math.nan, 0.0)
    return frequency, admittance


def descending():
    frequency = FC * np.linspace(1.01, 0.99, 11)
    return frequency, linear_tank(frequency)


def two_crossings():
    frequency = FC * np.linspace(0.99, 1.01, 6)
    return frequency, 1e-3 + 1j * np.array([-1.0, 1.0, 2.0, 1.0, -1.0, -2.0]) * 1e-3


def falling():
    frequency = FC * np.linspace(0.99, 1.01, 11)
    return frequency, linear_tank(frequency).conjugate()


def above():
    frequency = FC * np.linspace(1.001, 1.02, 11)
    return frequency, linear_tank(frequency)


def short():
    frequency = FC * np.array([0.99, 1.01])
    return frequency, linear_tank(frequency)


@pytest.mark.parametrize("case, reason", [
    (above, "no crossing"),
    (two_crossings, "2 crossings of Im"),
    (garbled, "non-finite value at sample 7"),
    (descending, "not strictly ascending at sample 1"),
    (short, r"fewer than 3 points \(2\)"),
    (falling, "slope of Im\\(Y\\) is not positive"),
])
def test_tank_loss_refuses(case, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        measure.tank_loss(*case())


def test_response_without_a_band():
    # Q of 10 sampled over 2%, well inside the -3 dB band
    frequency = FC * np.linspace(0.99, 1.01, 21)
    transfer = X / (X + linear_tank(frequency, g=0.03) / (OMEGA * C))
    with pytest.raises(measure.MeasureError, match="no -3 dB point below the peak"):
        measure.response(frequency, transfer)


def test_loaded_just_past_zero():
    assert measure.loaded(-0.0699, X) == pytest.approx((1e4, 700.0), rel=1e-6)
    for g in (-0.07, -0.0701):
        with pytest.raises(measure.MeasureError, match="net gain"):
            measure.loaded(g, X)


# Unity gain

def test_unity_of_an_integrator():
    frequency = np.logspace(1, 6, 101)
    assert measure.unity_hz(frequency, 2000.0 / frequency) == pytest.approx(2000.0, rel=1e-9)


def test_unity_takes_the_first_fall_through_one():
    frequency = np.array([10.0, 100.0, 1e3, 1e4, 1e5])
    first = 10 * 10 ** (1 / (1 + math.log10(2)))
    assert measure.unity_hz(frequency, [10.0, 0.5, 4.0, 0.1, 0.01]) == pytest.approx(first, rel=1e-9)
    assert measure.unity_hz(frequency, [10.0, 10.0, 4.0, 0.5, 0.01]) < 1e4


@pytest.mark.parametrize("gain, reason", [
    ([0.5, 0.4, 0.3], "does not fall through 1"),
    ([3.0, 2.0, 1.5], "does not fall through 1"),
    ([2.0, float("nan"), 0.5], "non-finite"),
    ([2.0, 0.0, 0.5], "zero"),
])
def test_unity_refuses_a_gain_that_cannot_be_read(gain, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        measure.unity_hz([10.0, 100.0, 1000.0], gain)


def test_unity_just_either_side_of_one():
    frequency = [10.0, 100.0, 1000.0]
    share = math.log(1.001) / (math.log(1.001) - math.log(0.999))
    assert measure.unity_hz(frequency, [1.001, 0.999, 0.5]) == pytest.approx(10 * 10 ** share, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.unity_hz(frequency, [0.999, 0.99, 0.5])
