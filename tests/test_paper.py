"""The paper's equations as printed, and the circuits of Fig. 3 and Fig. 4 solved with sympy."""

import math

import pytest
import sympy

from armgyrator import paper

S = paper.SYMBOLS
s, Cgs1, Cgs2, gm1, gm2, go1, R = (S[name] for name in ("s", "Cgs1", "Cgs2", "gm1", "gm2", "go1", "R"))
Ca, Ceq, Rx, Rs, Req, L = (S[name] for name in ("Ca", "Ceq", "Rx", "Rs", "Req", "L"))

# Inductor of the hand values, with 1 + R go1 = 1.5
INDUCTOR = {"Cgs1": 100e-15, "Cgs2": 200e-15, "go1": 0.5e-3, "R": 1e3}


# Section 2

def test_eq1_inductance():
    value = paper.eq1_inductance(Cgs1=100e-15, gm1=2e-3, gm2=8e-3)
    assert value == pytest.approx(100e-15 / (2e-3 * 8e-3), rel=1e-12)


def test_eq2_quality_on_unequal_gm_in_both_orders():
    for first, second, expected in ((2e-3, 8e-3, (8e-3 * 100e-15 / (2e-3 * 200e-15)) ** 0.5),
                                    (8e-3, 2e-3, (2e-3 * 100e-15 / (8e-3 * 200e-15)) ** 0.5)):
        value = paper.eq2_quality(Cgs1=100e-15, Cgs2=200e-15, gm1=first, gm2=second)
        assert value == pytest.approx(expected, rel=1e-12), (
            f"eq (2) with gm1 = {first * 1e3:g} mS and gm2 = {second * 1e3:g} mS gives Q = {value:.4g}, "
            f"not {expected:.4g}")


def test_eq7_inductance():
    value = paper.eq7_inductance(Cgs2=200e-15, gm1=2e-3, gm2=8e-3, go1=0.5e-3, R=1e3)
    assert value == pytest.approx(200e-15 * (1 + 1e3 * 0.5e-3) / (8e-3 * 2e-3), rel=1e-12)


def test_eq8_quality_on_unequal_gm_in_both_orders():
    for first, second, expected in ((2e-3, 8e-3, (8e-3 * 100e-15 * (1 + 1e3 * 0.5e-3) / (2e-3 * 200e-15)) ** 0.5),
                                    (8e-3, 2e-3, (2e-3 * 100e-15 * (1 + 1e3 * 0.5e-3) / (8e-3 * 200e-15)) ** 0.5)):
        value = paper.eq8_quality(gm1=first, gm2=second, **INDUCTOR)
        assert value == pytest.approx(expected, rel=1e-12), (
            f"eq (8) with gm1 = {first * 1e3:g} mS and gm2 = {second * 1e3:g} mS gives Q = {value:.4g}, "
            f"not {expected:.4g}")


def test_eq1_is_not_the_r_zero_limit_of_eq7():
    printed = paper.eq1_inductance(Cgs1=100e-15, gm1=2e-3, gm2=8e-3)
    limit = paper.eq7_inductance(Cgs2=200e-15, gm1=2e-3, gm2=8e-3, go1=0.5e-3, R=0.0)
    assert limit == pytest.approx(200e-15 / (2e-3 * 8e-3), rel=1e-12)
    assert printed == pytest.approx(limit / 2, rel=1e-12)


def test_no_labelling_of_fig1_fits_both_eq1_and_eq2():
    # R = 0 elements of the circuit, then the same with M1 and M2 relabelled
    inductance = Cgs2 / (gm1 * gm2)
    quality = (1 / gm1) * sympy.sqrt(Cgs1 / inductance)
    swap = {Cgs1: Cgs2, Cgs2: Cgs1, gm1: gm2, gm2: gm1}
    printed_eq1 = Cgs1 / (gm1 * gm2)
    printed_eq2 = sympy.sqrt(gm2 * Cgs1 / (gm1 * Cgs2))
    assert sympy.simplify(quality - printed_eq2) == 0
    assert sympy.simplify(inductance - printed_eq1) != 0
    assert sympy.simplify(inductance.subs(swap, simultaneous=True) - printed_eq1) == 0
    assert sympy.simplify(quality.subs(swap, simultaneous=True) - printed_eq2) != 0


# Fig. 3 against the hand derivation

def test_fig3_admittance_matches_the_hand_derivation():
    hand = s * Cgs1 + (gm2 + s * Cgs2) * (gm1 + go1) / (go1 + s * Cgs2 * (1 + R * go1))
    assert sympy.simplify(paper.fig3_input_admittance() - hand) == 0


def test_fig3_splits_exactly_into_c_g_and_series_rl():
    parts = paper.fig3_equivalent()
    rebuilt = parts["C"] * s + parts["G"] + 1 / (parts["Rs"] + s * parts["L"])
    assert sympy.simplify(rebuilt - paper.fig3_input_admittance()) == 0
    assert sympy.simplify(parts["G"] - (gm1 + go1) / (1 + R * go1)) == 0


def test_fig3_elements_reduce_to_eq7_and_go1_over_gm1_gm2():
    # R go1 is held at rho while go1 shrinks against gm1 and gm2
    rho = sympy.Symbol("rho", positive=True)
    parts = paper.fig3_equivalent()
    held = {R: rho / go1}
    inductance = sympy.limit(parts["L"].subs(held), go1, 0)
    assert sympy.simplify(inductance - Cgs2 * (1 + rho) / (gm1 * gm2)) == 0
    resistance = sympy.limit((parts["Rs"] / go1).subs(held), go1, 0)
    assert sympy.simplify(resistance - 1 / (gm1 * gm2)) == 0


def test_eq8_is_the_q_of_cgs1_and_rp_at_self_resonance():
    rp = (1 + R * go1) / gm1
    inductance = Cgs2 * (1 + R * go1) / (gm1 * gm2)
    printed_eq8 = sympy.sqrt(gm2 * Cgs1 * (1 + R * go1) / (gm1 * Cgs2))
    printed_eq2 = sympy.sqrt(gm2 * Cgs1 / (gm1 * Cgs2))
    assert sympy.simplify(rp * sympy.sqrt(Cgs1 / inductance) - printed_eq8) == 0
    assert sympy.simplify(printed_eq8.subs(R, 0) - printed_eq2) == 0


def test_printed_eq3_omits_cgs1():
    kcl = paper.fig3_kcl()[0]
    i1 = sympy.solve(kcl, S["i1"])[0]
    assert sympy.expand(i1 - paper.printed_eq3() - s * Cgs1 * S["v1"]) == 0


def test_printed_eq5_and_eq6_mix_units():
    eq5 = {paper.scaling_power(term) for term in sympy.Add.make_args(sympy.expand(paper.printed_eq5()))}
    assert eq5 == {1, 2}
    for kcl in paper.fig3_kcl():
        assert {paper.scaling_power(term) for term in sympy.Add.make_args(sympy.expand(kcl))} == {1}
    assert [paper.scaling_power(term) for term in paper.printed_eq6_terms()] == [-1, -1, -2, -3]


# Section 3

def test_eq9_bandwidth_is_3_ghz_not_90_mhz():
    # -3 dB edges of b s / (s^2 + b s + w0^2) lie at sqrt(b^2 / 4 + w0^2) -+ b / 2
    middle = (1.89e10 ** 2 / 4 + 1.17e10 ** 2) ** 0.5
    low, high = middle - 1.89e10 / 2, middle + 1.89e10 / 2
    for edge in (low, high):
        assert abs(paper.eq9_transfer(1j * edge)) == pytest.approx(2 ** -0.5, rel=1e-9)
    assert abs(paper.eq9_transfer(1j * 1.17e10)) == pytest.approx(1.0, rel=1e-12)

    bandwidth = (high - low) / (2 * math.pi)
    assert bandwidth == pytest.approx(3.008e9, rel=1e-3)
    assert bandwidth > 30 * 90e6


def test_eq10_coefficients():
    numerator, denominator = paper.eq10_coefficients(Ca=10e-12, Rx=110.0, Rs=1.0, Req=1e3, L=0.5e-9)
    assert numerator == pytest.approx((1 / (10e-12 * 1.0), 0.0), rel=1e-12)
    assert denominator == pytest.approx(
        (1.0,
         1 / (10e-12 * 110) + 1.0 / 0.5e-9 + 1 / (10e-12 * 1e3),
         1 / (0.5e-9 * 10e-12) + 1.0 / (110 * 0.5e-9 * 10e-12)), rel=1e-12)


def test_eq11_omega():
    value = paper.eq11_omega(Ceq=4e-12, Ca=10e-12, L=0.5e-9)
    assert value == pytest.approx(1 / (14e-12 * 0.5e-9) ** 0.5, rel=1e-12)


def test_eq12_gain():
    assert paper.eq12_gain(Rs=12.0, Req=6.0, Rx=4.0) == pytest.approx(4 / (4 + 4), rel=1e-12)
    assert paper.eq12_gain(Rs=2.0, Req=-3.0, Rx=3.0) == pytest.approx(6 / (3 + 6), rel=1e-12)
    assert paper.eq12_gain(Rs=0.0, Req=6.0, Rx=4.0) == 0.0


def test_eq12_pole_fails():
    # 2 || -1 = -2, which cancels Rx = 2
    with pytest.raises(ValueError, match="pole"):
        paper.eq12_gain(Rs=2.0, Req=-1.0, Rx=2.0)


# Fig. 4 against the hand derivation

def test_fig4_matches_the_hand_derivation():
    c = Ca + Ceq
    hand = ((s / (Rx * c) + Rs / (Rx * c * L))
            / (s ** 2 + s * (Rs / L + 1 / (c * Rx) + 1 / (c * Req))
               + 1 / (L * c) + Rs / (Rx * L * c) + Rs / (Req * L * c)))
    assert sympy.simplify(paper.fig4_transfer() - hand) == 0


def test_fig4_coefficients():
    c = 10e-12 + 4e-12
    numerator, denominator = paper.fig4_coefficients(Ca=10e-12, Ceq=4e-12, Rx=110.0, Rs=1.0, Req=1e3, L=0.5e-9)
    assert numerator == pytest.approx((1 / (110 * c), 1.0 / (110 * c * 0.5e-9)), rel=1e-12)
    assert denominator == pytest.approx(
        (1.0,
         1.0 / 0.5e-9 + 1 / (c * 110) + 1 / (c * 1e3),
         1 / (0.5e-9 * c) + 1.0 / (110 * 0.5e-9 * c) + 1.0 / (1e3 * 0.5e-9 * c)), rel=1e-12)


def test_series_to_parallel():
    assert paper.series_to_parallel(Rs=2.0, L=1e-9, omega=1e10) == pytest.approx(2.0 * (1 + (1e10 * 1e-9 / 2.0) ** 2))
    assert paper.series_to_parallel(Rs=0.0, L=1e-9, omega=1e10) == math.inf


# Arguments

@pytest.mark.parametrize("gm", [-2e-3, 0.0, math.nan, math.inf])
def test_bad_transconductance_fails(gm):
    with pytest.raises(ValueError, match=r"gm1 must be"):
        paper.eq8_quality(gm1=gm, gm2=8e-3, **INDUCTOR)


def test_missing_argument_fails():
    with pytest.raises(TypeError, match="gm2"):
        paper.eq8_quality(gm1=2e-3, **INDUCTOR)


@pytest.mark.parametrize("value", [True, "2e-3", 2e-3 + 0j, None])
def test_garbled_argument_fails(value):
    with pytest.raises(ValueError, match="gm2 must be a real number"):
        paper.eq1_inductance(Cgs1=100e-15, gm1=2e-3, gm2=value)


@pytest.mark.parametrize("name, good, bad", [
    ("Cgs1", 1e-18, 0.0),
    ("Cgs2", 1e-18, -1e-18),
    ("gm2", 1e-9, 0.0),
    ("go1", 0.0, -1e-12),
    ("R", 0.0, -1e-9),
])
def test_inductor_limits(name, good, bad):
    arguments = {"gm1": 2e-3, "gm2": 8e-3, **INDUCTOR}
    assert paper.eq8_quality(**{**arguments, name: good}) >= 0
    with pytest.raises(ValueError, match=f"{name} must"):
        paper.eq8_quality(**{**arguments, name: bad})


@pytest.mark.parametrize("name, good, bad", [
    ("Rx", 1e-9, 0.0),
    ("Rs", 0.0, -1e-9),
    ("Req", -1e3, 0.0),
    ("Req", 1e3, math.inf),
])
def test_filter_limits(name, good, bad):
    arguments = {"Rs": 1.0, "Req": 1e3, "Rx": 110.0}
    paper.eq12_gain(**{**arguments, name: good})
    with pytest.raises(ValueError, match=f"{name} must"):
        paper.eq12_gain(**{**arguments, name: bad})


@pytest.mark.parametrize("name, bad", [("Ceq", 0.0), ("Ca", math.nan), ("L", -1e-9)])
def test_tank_limits(name, bad):
    arguments = {"Ceq": 4e-12, "Ca": 10e-12, "L": 0.5e-9}
    with pytest.raises(ValueError, match=f"{name} must"):
        paper.eq11_omega(**{**arguments, name: bad})


def test_eq10_needs_positive_rs():
    with pytest.raises(ValueError, match="Rs must be positive"):
        paper.eq10_coefficients(Ca=10e-12, Rx=110.0, Rs=0.0, Req=1e3, L=0.5e-9)


@pytest.mark.parametrize("value", [math.nan, complex(math.inf, 0), "1j", False])
def test_bad_frequency_fails(value):
    with pytest.raises(ValueError, match="s must be"):
        paper.eq9_transfer(value)
