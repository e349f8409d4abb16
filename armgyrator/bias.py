"""Branch currents of the constant-gm bias at each corner and supply.

The bias cell holds gm in proportion to 1/R of an rppd resistor, and the
branch devices are scaled copies of its device, so gm1 and gm2 follow 1/R
from their values at tt, 27 C and 1.2 V. The currents that give those gm come
from the tables at each corner's VDS and VSB.
"""

import math
from dataclasses import replace

from scipy.optimize import brentq

from . import kit, nodal, passives
from .tables import TableError

# The reference resistor of the bias cell, a long rppd bar
REFERENCE_BAR = nodal.Bar(w_um=2.0, l_um=60.0)
REFERENCE_CORNER = "tt_27c"
REFERENCE_VDD = 1.2

# Bracketing and tolerance of the search for a branch current
GROWTH = 1.25
STEPS = 12
RELATIVE_TOLERANCE = 1e-6

POWER_STEPS = 6

# Passes over M2's current, whose VDS and VSB move with both currents
PASSES = 2


class BiasError(Exception):
    """A corner at which the bias cannot reach its gm, with a one-line reason."""


def resistance(corner):
    return passives.resistor("rppd", REFERENCE_BAR.w_um, REFERENCE_BAR.l_um, kit.PASSIVES[corner.res],
                             corner.temp).r


def _current(table, corner, mos, gm, vds, vsb, label, guess):
    def error(current):
        point = table.at_density(corner.name, l_um=mos.l_um, id_per_um=current / mos.w_um, vds=vds, vsb=vsb,
                                 fingers=mos.fingers)
        return point["gm"] * mos.w_um - gm

    # Power-law steps first, since gm grows about as ID^0.7 from weak to moderate inversion
    try:
        current = guess
        for _ in range(POWER_STEPS):
            ratio = gm / (error(current) + gm)
            if abs(ratio - 1) < RELATIVE_TOLERANCE:
                return current
            current *= ratio ** (1 / 0.7)
    except TableError:
        pass

    # Bracket from the reference current outwards, since the tables end sooner at low VDS
    try:
        low, high = guess / GROWTH, guess * GROWTH
        for _ in range(STEPS):
            if error(low) < 0:
                break
            low /= GROWTH
        for _ in range(STEPS):
            if error(high) > 0:
                break
            high *= GROWTH
        return brentq(error, low, high, xtol=1e-12, rtol=RELATIVE_TOLERANCE)
    except (ValueError, TableError) as err:
        raise BiasError(f"{label} cannot reach gm = {gm * 1e3:.3f} mS at {corner.name}: {err}") from None


def reference_gm(gyrator, corners, nmos, pmos):
    """gm1 and gm2 at tt, 27 C and 1.2 V."""
    try:
        reference = nodal.operating_point(replace(gyrator, vdd=REFERENCE_VDD), corners[REFERENCE_CORNER], nmos, pmos)
    except nodal.NodalError as err:
        raise BiasError(f"no reference at {REFERENCE_CORNER}: {err}") from None
    return reference.m1.gm, reference.m2.gm


def at_corner(gyrator, corners, corner, vdd, nmos, pmos, reference=None):
    """The gyrator with the branch currents of the bias at a corner and supply.

    gyrator carries the currents at tt, 27 C and 1.2 V. corners maps names to
    tables.Corner. reference may hold gm1 and gm2 there from reference_gm().
    """
    gm1, gm2 = reference or reference_gm(gyrator, corners, nmos, pmos)
    scale = resistance(corners[REFERENCE_CORNER]) / resistance(corner)
    gm1, gm2 = gm1 * scale, gm2 * scale

    i1 = _current(nmos, corner, gyrator.m1, gm1, gyrator.n2_v, 0.0, "M1", gyrator.i1_a)
    out = nmos.at_density(corner.name, l_um=gyrator.m1.l_um, id_per_um=i1 / gyrator.m1.w_um, vds=gyrator.n2_v,
                          vsb=0.0, fingers=gyrator.m1.fingers)["vgs"]
    i2 = gyrator.i2_a
    for _ in range(PASSES):
        vddf = replace(gyrator, vdd=vdd, i1_a=i1, i2_a=i2).rail_level()
        if vddf - out < 0.1:
            raise BiasError(f"M2 has {vddf - out:.3f} V across it at {corner.name} and {vdd} V")
        i2 = _current(nmos, corner, gyrator.m2, gm2, vddf - out, out, "M2", gyrator.i2_a)
    if not (math.isfinite(i1) and math.isfinite(i2)):
        raise BiasError(f"the bias gives no finite current at {corner.name}")
    return replace(gyrator, i1_a=i1, i2_a=i2, vdd=vdd)
