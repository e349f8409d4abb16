"""Equations of 'Frequency-Tunable Bandpass Filter Design Using Active Inductor'.

Equations (1), (2), (7) and (8) of section 2 and (9) to (12) of section 3 are
coded exactly as the paper prints them, errors included, with the paper's
symbols as keyword-only arguments in SI units. Beside them, the circuits of
Fig. 3 and Fig. 4 are solved with sympy so that the printed forms can be held
against what the circuits give.
"""

import cmath
import math
import numbers
from functools import cache

import sympy

# Printed constants of eq (9), in rad/s
EQ9_BANDWIDTH = 1.89e10
EQ9_OMEGA = 1.17e10

# Argument rules by symbol
POSITIVE = ("Cgs1", "Cgs2", "gm1", "gm2", "Ca", "Ceq", "Rx", "L")
NOT_NEGATIVE = ("go1", "R", "Rs")
NONZERO = ("Req",)

# Sympy symbols under the paper's names
SYMBOLS = {
    "s": sympy.Symbol("s"),
    **{name: sympy.Symbol(name, positive=True) for name in POSITIVE},
    **{name: sympy.Symbol(name, nonnegative=True) for name in NOT_NEGATIVE},
    "Req": sympy.Symbol("Req", real=True, nonzero=True),
    **{name: sympy.Symbol(name) for name in ("v1", "v2", "v3", "i1")},
}

# How each symbol scales when every admittance is multiplied by k
SCALING = {
    "gm1": 1, "gm2": 1, "go1": 1, "Cgs1": 1, "Cgs2": 1, "Ca": 1, "Ceq": 1, "i1": 1,
    "R": -1, "Rx": -1, "Rs": -1, "Req": -1, "L": -1,
    "s": 0, "v1": 0, "v2": 0, "v3": 0,
}


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, not {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return number


def _check(**values):
    checked = {}
    for name, value in values.items():
        number = _real(name, value)
        if name in POSITIVE and number <= 0:
            raise ValueError(f"{name} must be positive, not {value!r}")
        if name in NOT_NEGATIVE and number < 0:
            raise ValueError(f"{name} must not be negative, not {value!r}")
        if name in NONZERO and number == 0:
            raise ValueError(f"{name} must be nonzero, not {value!r}")
        checked[name] = number
    return checked


def _frequency(s):
    if isinstance(s, bool) or not isinstance(s, numbers.Complex):
        raise ValueError(f"s must be a number, not {s!r}")
    value = complex(s)
    if not cmath.isfinite(value):
        raise ValueError(f"s must be finite, not {s!r}")
    return value


# Section 2, the active inductor

def eq1_inductance(*, Cgs1, gm1, gm2):
    """Eq (1), L of the grounded active inductor of Fig. 1, in H."""
    v = _check(Cgs1=Cgs1, gm1=gm1, gm2=gm2)
    return v["Cgs1"] / (v["gm1"] * v["gm2"])


def eq2_quality(*, Cgs1, Cgs2, gm1, gm2):
    """Eq (2), Q of the grounded active inductor of Fig. 1."""
    v = _check(Cgs1=Cgs1, Cgs2=Cgs2, gm1=gm1, gm2=gm2)
    return math.sqrt(v["gm2"] * v["Cgs1"] / (v["gm1"] * v["Cgs2"]))


def eq7_inductance(*, Cgs2, gm1, gm2, go1, R):
    """Eq (7), L of the inductor of Fig. 2 with the feedback resistor R, in H."""
    v = _check(Cgs2=Cgs2, gm1=gm1, gm2=gm2, go1=go1, R=R)
    return v["Cgs2"] * (1 + v["R"] * v["go1"]) / (v["gm2"] * v["gm1"])


def eq8_quality(*, Cgs1, Cgs2, gm1, gm2, go1, R):
    """Eq (8), Q of the inductor of Fig. 2 with the feedback resistor R."""
    v = _check(Cgs1=Cgs1, Cgs2=Cgs2, gm1=gm1, gm2=gm2, go1=go1, R=R)
    return math.sqrt(v["gm2"] * v["Cgs1"] * (1 + v["R"] * v["go1"]) / (v["gm1"] * v["Cgs2"]))


# Section 3, the filter

def eq9_transfer(s):
    """Eq (9), the target bandpass function, at complex frequency s in rad/s."""
    s = _frequency(s)
    return EQ9_BANDWIDTH * s / (s * s + EQ9_BANDWIDTH * s + EQ9_OMEGA ** 2)


def eq10_coefficients(*, Ca, Rx, Rs, Req, L):
    """Eq (10) as (numerator, denominator) in falling powers of s, denominator monic."""
    v = _check(Ca=Ca, Rx=Rx, Rs=Rs, Req=Req, L=L)
    Ca, Rx, Rs, Req, L = (v[name] for name in ("Ca", "Rx", "Rs", "Req", "L"))
    if Rs == 0:
        raise ValueError("Rs must be positive in eq (10), whose numerator divides by it")
    numerator = (1 / (Ca * Rs), 0.0)
    denominator = (1.0, 1 / (Ca * Rx) + Rs / L + 1 / (Ca * Req), 1 / (L * Ca) + Rs / (Rx * L * Ca))
    return numerator, denominator


def eq10_transfer(s, *, Ca, Rx, Rs, Req, L):
    """Eq (10), Vout / Vin of Fig. 4 as printed, at complex frequency s in rad/s."""
    s = _frequency(s)
    numerator, denominator = eq10_coefficients(Ca=Ca, Rx=Rx, Rs=Rs, Req=Req, L=L)
    return _polynomial(numerator, s) / _polynomial(denominator, s)


def eq11_omega(*, Ceq, Ca, L):
    """Eq (11), the centre frequency in rad/s."""
    v = _check(Ceq=Ceq, Ca=Ca, L=L)
    return 1 / math.sqrt((v["Ceq"] + v["Ca"]) * v["L"])


def eq12_gain(*, Rs, Req, Rx):
    """Eq (12), the gain at the centre frequency as a ratio, with Rs || Req."""
    v = _check(Rs=Rs, Req=Req, Rx=Rx)
    if v["Rs"] == 0:
        return 0.0

    # Form the parallel by conductance. Rs = -Req is then an open, not a division by zero.
    conductance = 1 / v["Rs"] + 1 / v["Req"]
    if 1 + v["Rx"] * conductance == 0:
        raise ValueError(f"eq (12) has a pole at Rs || Req = -Rx = {-v['Rx']!r}")
    return 1 / (1 + v["Rx"] * conductance)


def _polynomial(coefficients, s):
    value = 0j
    for coefficient in coefficients:
        value = value * s + coefficient
    return value


# Fig. 3 solved from its circuit

def fig3_kcl():
    """KCL at v1, v2 and v3 of Fig. 3, each as an expression equal to zero.

    i1 is the test current into v1 (out). Cgs1 runs from v1 to ground, Cgs2
    from v3 to v1, and M2 injects gm2 (v3 - v1) into v1. M1 draws gm1 v1 from
    v2, where go1 runs to ground, and R joins v2 to v3. Cgd is neglected, as
    the paper does.
    """
    s, Cgs1, Cgs2, gm1, gm2, go1, R, v1, v2, v3, i1 = (
        SYMBOLS[name] for name in ("s", "Cgs1", "Cgs2", "gm1", "gm2", "go1", "R", "v1", "v2", "v3", "i1"))
    return [
        i1 + (gm2 + s * Cgs2) * (v3 - v1) - s * Cgs1 * v1,
        go1 * v2 + gm1 * v1 + (v2 - v3) / R,
        s * Cgs2 * (v3 - v1) + (v3 - v2) / R,
    ]


@cache
def fig3_input_admittance():
    """Yin = i1 / v1 of Fig. 3, solved from fig3_kcl."""
    v1, v2, v3, i1 = (SYMBOLS[name] for name in ("v1", "v2", "v3", "i1"))
    solution = sympy.solve(fig3_kcl(), [i1, v2, v3], dict=True)[0]
    return sympy.factor(sympy.simplify(solution[i1] / v1))


@cache
def fig3_equivalent():
    """Exact elements of Fig. 3 as Cgs1 || G || (Rs + s L), as a dict of expressions.

    The split holds without any approximation while Cgd is neglected. With
    gm1 >> go1 and gm2 (1 + R go1) >> go1, L becomes eq (7) and Rs becomes
    go1 / (gm1 gm2).
    """
    s, Cgs1 = SYMBOLS["s"], SYMBOLS["Cgs1"]
    rest = fig3_input_admittance() - s * Cgs1
    conductance = sympy.factor(sympy.limit(rest, s, sympy.oo))
    branch = sympy.cancel(1 / sympy.together(rest - conductance))
    inductance = sympy.factor(sympy.diff(branch, s))
    resistance = sympy.factor(branch.subs(s, 0))
    return {"C": Cgs1, "G": conductance, "Rs": resistance, "L": inductance}


def printed_eq3():
    """The right side of printed eq (3), i1 in terms of the node voltages."""
    s, Cgs2, gm2, v1, v3 = (SYMBOLS[name] for name in ("s", "Cgs2", "gm2", "v1", "v3"))
    return -gm2 * (v3 - v1) + s * Cgs2 * (v1 - v3)


def printed_eq5():
    """The right side of printed eq (5), unexpanded."""
    s, Cgs2, R, v1, v2, v3 = (SYMBOLS[name] for name in ("s", "Cgs2", "R", "v1", "v2", "v3"))
    return s * Cgs2 * (v3 - v1 + (v3 - v2) / R)


def printed_eq6_terms():
    """The four terms whose sum printed eq (6) inverts to give Zin."""
    s, Cgs2, gm1, gm2, go1, R = (SYMBOLS[name] for name in ("s", "Cgs2", "gm1", "gm2", "go1", "R"))
    return [
        1 / ((1 + R * go1) * gm1),
        go1 / (s * Cgs2 * gm1),
        1 / (gm2 * gm1),
        1 / (s * Cgs2 * (1 + R * go1) * gm2 * gm1),
    ]


def scaling_power(expression):
    """The power n such that expression scales as k**n when every admittance scales by k.

    An admittance gives 1, an impedance -1 and a voltage 0. Terms of one sum
    with different powers have different units, which marks a misprint.
    """
    k = sympy.Symbol("k", positive=True)
    scaled = expression.subs({SYMBOLS[name]: k ** power * SYMBOLS[name] for name, power in SCALING.items()},
                             simultaneous=True)
    ratio = sympy.simplify(scaled / expression)
    if ratio.free_symbols - {k}:
        raise ValueError(f"{expression} does not scale as a single power")
    power = sympy.simplify(sympy.log(ratio) / sympy.log(k))
    if not power.is_integer:
        raise ValueError(f"{expression} does not scale as a whole power")
    return int(power)


# Fig. 4 solved from its circuit

@cache
def fig4_transfer():
    """Vout / Vin of Fig. 4 from KCL at out.

    The source drives out through Rx. Cin only blocks DC and is a short at RF,
    so it is left out. At out sit Ca, Ceq and Req to ground and the inductor's
    series branch Rs + s L to ground.
    """
    s, Ca, Ceq, Rx, Rs, Req, L = (SYMBOLS[name] for name in ("s", "Ca", "Ceq", "Rx", "Rs", "Req", "L"))
    vin, vout = sympy.symbols("vin vout")
    kcl = (vin - vout) / Rx - vout * (s * (Ca + Ceq) + 1 / Req + 1 / (Rs + s * L))
    solution = sympy.solve(kcl, vout)[0]
    return sympy.factor(sympy.simplify(solution / vin))


@cache
def _fig4_polynomials():
    s = SYMBOLS["s"]
    numerator, denominator = sympy.fraction(sympy.cancel(fig4_transfer()))
    numerator, denominator = sympy.Poly(numerator, s), sympy.Poly(denominator, s)
    lead = denominator.LC()
    names = [SYMBOLS[name] for name in ("Ca", "Ceq", "Rx", "Rs", "Req", "L")]
    functions = []
    for polynomial in (numerator, denominator):
        coefficients = [sympy.simplify(c / lead) for c in polynomial.all_coeffs()]
        functions.append([sympy.lambdify(names, c) for c in coefficients])
    return functions


def fig4_coefficients(*, Ca, Ceq, Rx, Rs, Req, L):
    """fig4_transfer as (numerator, denominator) in falling powers of s, denominator monic."""
    v = _check(Ca=Ca, Ceq=Ceq, Rx=Rx, Rs=Rs, Req=Req, L=L)
    values = [v[name] for name in ("Ca", "Ceq", "Rx", "Rs", "Req", "L")]
    numerator, denominator = _fig4_polynomials()
    return (tuple(float(f(*values)) for f in numerator),
            tuple(float(f(*values)) for f in denominator))


def fig4_response(s, *, Ca, Ceq, Rx, Rs, Req, L):
    """fig4_transfer at complex frequency s in rad/s."""
    s = _frequency(s)
    numerator, denominator = fig4_coefficients(Ca=Ca, Ceq=Ceq, Rx=Rx, Rs=Rs, Req=Req, L=L)
    return _polynomial(numerator, s) / _polynomial(denominator, s)


def series_to_parallel(*, Rs, L, omega):
    """The parallel resistance of Rs + j omega L at omega, Rs (1 + QL**2) with QL = omega L / Rs."""
    v = _check(Rs=Rs, L=L)
    omega = _real("omega", omega)
    if omega <= 0:
        raise ValueError(f"omega must be positive, not {omega!r}")
    if v["Rs"] == 0:
        return math.inf
    quality = omega * v["L"] / v["Rs"]
    return v["Rs"] * (1 + quality ** 2)
