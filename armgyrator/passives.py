"""Small-signal values of the kit's resistors and MIM capacitor, without ngspice.

The values follow the kit's model cards: the rppd, rhigh and rsil subcircuits
of resistors_mod.lib on the r3_cmc model, cap_cmim of capacitors_mod.lib, and
the corner sections of cornerRES.lib and cornerCAP.lib. Sizes are drawn sizes
in um and only straight bars (b=0) are modelled.
"""

import math
import numbers
from dataclasses import dataclass

SECTIONS = ("typ", "bcs", "wcs")

# Sheet resistance in ohm/sq, cornerRES.lib
rsh_rppd = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
rsh_rhigh = {"typ": 1360.0, "bcs": 1020.0, "wcs": 1700.0}
rsh_rsil = {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}

# Head and end capacitance of every bar, resistors_mod.lib
lhead = 0.86    # um
cax = 90e-18    # F/um^2
cpx = 25e-18    # F/um

# MIM capacitance per area in F/um^2, cornerCAP.lib
cap_carea = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}

# cmim_core, capacitors_mod.lib
CJSW = 40e-18   # F/um
TC1 = 3.6e-6    # 1/K
TC2 = 2e-9      # 1/K^2
TNOM = 27.0     # C


@dataclass(frozen=True)
class Card:
    """The parts of one resistor's subcircuit and r3_cmc card that set its small-signal values.

    The kit adds xw to the drawn width twice, once in the subcircuit's weff and
    again as the card's xw, so the effective width is w + 2*xw.
    """
    xw: float       # um
    rzspec: float   # ohm*um, each head
    tc1: float      # 1/K
    tc2: float      # 1/K^2
    tc1rc: float    # 1/K
    tc2rc: float    # 1/K^2


res_rppd = Card(xw=0.006, rzspec=35.0, tc1=170e-6, tc2=0.4e-6, tc1rc=-950e-6, tc2rc=0.0)
rmod_rhigh = Card(xw=-0.04, rzspec=80.0, tc1=-2300e-6, tc2=2.1e-6, tc1rc=-2300e-6, tc2rc=2.1e-6)
rmod_rsil = Card(xw=0.01, rzspec=4.5, tc1=3100e-6, tc2=0.3e-6, tc1rc=3100e-6, tc2rc=0.3e-6)

KINDS = {
    "rppd": (res_rppd, rsh_rppd),
    "rhigh": (rmod_rhigh, rsh_rhigh),
    "rsil": (rmod_rsil, rsh_rsil),
}


class PassiveError(Exception):
    """A passive device the kit's models cannot give, with a one-line reason."""


@dataclass(frozen=True)
class Resistor:
    """A straight bar: r = r_body + r_heads in ohm, c_end in farad at each end.

    The kit puts each end's capacitance between the body terminal and the inner
    end of that head, behind r_heads/2. Read from one terminal with the other
    grounded, ngspice therefore shows about c_end*(1 - r_heads/r_body) there.
    """
    r: float
    c_end: float
    r_body: float
    r_heads: float


def _finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _size(device, name, value):
    if not _finite(value) or value <= 0:
        raise PassiveError(f"{device}: {name}={value!r} is not a positive finite number")
    return float(value)


def _section(device, section):
    if not isinstance(section, str) or section not in SECTIONS:
        raise PassiveError(f"{device}: corner section {section!r} is not one of typ, bcs or wcs")
    return section


def _delta_t(device, temp_c):
    if not _finite(temp_c):
        raise PassiveError(f"{device}: temp_c={temp_c!r} is not a finite number")
    return float(temp_c) - TNOM


def resistor(kind, w_um, l_um, corner_section, temp_c):
    """A straight bar (b=0) of rppd, rhigh or rsil at a cornerRES section and temperature in C."""
    if not isinstance(kind, str) or kind not in KINDS:
        raise PassiveError(f"resistor kind {kind!r} is not one of rppd, rhigh or rsil")
    card, rsh = KINDS[kind]
    width = _size(kind, "w_um", w_um)
    length = _size(kind, "l_um", l_um)
    section = _section(kind, corner_section)
    delta = _delta_t(kind, temp_c)

    weff = width + 2 * card.xw
    if weff <= 0:
        raise PassiveError(f"{kind}: w_um={w_um!r} leaves no effective width (w + 2*xw = {weff:g} um)")

    r_body = rsh[section] * length / weff * (1 + card.tc1 * delta + card.tc2 * delta**2)
    r_heads = 2 * card.rzspec / width * (1 + card.tc1rc * delta + card.tc2rc * delta**2)

    # One end's share of the bar and one head
    area = 0.5 * (length + lhead) * width
    perimeter = length + lhead + width
    c_end = cax * area + cpx * perimeter
    return Resistor(r_body + r_heads, c_end, r_body, r_heads)


def length_for(kind, w_um, ohm, corner_section="typ", temp_c=TNOM):
    """The length in um of a straight bar of width w_um whose resistance is ohm."""
    unit = resistor(kind, w_um, 1.0, corner_section, temp_c)
    return (ohm - unit.r_heads) / unit.r_body


def cmim(w_um, l_um, corner_section, temp_c):
    """cap_cmim's capacitance in farad at a cornerCAP section and temperature in C.

    The kit's 55 mohm series resistor is left out. cap_cpara scales only the
    kit's extracted parasitics, not the plate's fringe term CJSW.
    """
    width = _size("cap_cmim", "w_um", w_um)
    length = _size("cap_cmim", "l_um", l_um)
    section = _section("cap_cmim", corner_section)
    delta = _delta_t("cap_cmim", temp_c)
    plate = cap_carea[section] * width * length + CJSW * 2 * (width + length)
    return plate * (1 + TC1 * delta + TC2 * delta**2)
