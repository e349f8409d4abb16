"""The reference of the regulated rail vddf, from the device tables and the kit's passives.

The reference is the sum of a PTAT current from a beta multiplier and a CTAT
current from a VGS/R cell in one rppd sum bar, and the CTAT current's share
sets its temperature coefficient. The model solves both cells and the sum at a
corner with every device looked up at its own VDS and VSB, and a bench runs the
same reference alone in ngspice at 0, 27 and 85 C.
"""

import functools
import math
import numbers
from dataclasses import dataclass, replace
from pathlib import Path

from scipy.optimize import brentq

from . import design as drawing, kit, nodal, passives, spice
from . import tables as device_tables
from .filter import FilterError, Segment, bar
from .netlist import environment

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# The bias length of every device of the reference
L_UM = 1.0
FINGER_UM = device_tables.FINGER_UM

# Fixed cells. Ma, Mc and Md are two fingers, Mb is K of Ma, and the four
# PMOS of the cells' mirrors are alike.
K = 4
UNIT = nodal.Mos(w_um=2 * FINGER_UM, l_um=L_UM, fingers=2)
WIDE = nodal.Mos(w_um=2 * K * FINGER_UM, l_um=L_UM, fingers=2 * K)
CTAT = nodal.Mos(w_um=2 * FINGER_UM, l_um=L_UM, fingers=2)
FOLLOWER = nodal.Mos(w_um=2 * FINGER_UM, l_um=L_UM, fingers=2)
MIRROR = nodal.Mos(w_um=8 * FINGER_UM, l_um=L_UM, fingers=8)

# rppd bars of the cells, about 5 uA each at tt, 27 C and 1.2 V
BAR_W_UM = 1.0
PTAT_BAR = Segment("rppd", BAR_W_UM, 48.0, 1)
CTAT_BAR = Segment("rppd", BAR_W_UM, 88.0, 2)

# The summed current at tt, 27 C that the sum bar is drawn for
SUM_CURRENT_A = 10e-6
OUTPUT_FINGER_UM = FINGER_UM

VDD = 1.2
DESIGN_PROCESS = "tt"
DESIGN_TEMP = 27.0
COEFFICIENT_TEMPS = (0.0, 85.0)

# The tables' VDS range bounds the diodes and the outputs
LEAST_VDS = float(device_tables.VDS[0])
MOST_VDS = float(device_tables.VDS[-1])
MOST_VSB = float(device_tables.VSB[-1])

# Brackets: cell currents within a factor of the design current, a mirror's
# output density within a factor of its diode's
CELL_BRACKET = 3.0
MIRROR_BRACKET = 2.0
CELL_CURRENT_A = 5e-6
DIODE_PASSES = 12
LEVEL_PASSES = 8
MIRROR_PASSES = 12
MIRROR_TOLERANCE_V = 1e-9
LEVEL_TOLERANCE_V = 1e-8
DIODE_TOLERANCE_V = 1e-7
RELATIVE_TOLERANCE = 1e-10


class ReferenceError(Exception):  # noqa: A001 - shadows the weakref builtin in this module only
    """A reference that cannot be designed or solved, with a one-line reason."""


@dataclass(frozen=True)
class Tables:
    """The two device tables; any object with nmos and pmos tables will do."""
    nmos: device_tables.Table
    pmos: device_tables.Table


def load_tables(root="."):
    """The committed NMOS and PMOS tables."""
    try:
        return Tables(device_tables.load(NMOS, root), device_tables.load(PMOS, root))
    except device_tables.TableError as err:
        raise ReferenceError(str(err)) from None


@dataclass(frozen=True)
class Reference:
    """The devices and bars of the reference, and what it was designed for."""
    ptat_unit: nodal.Mos    # Ma, the diode of the beta multiplier
    ptat_wide: nodal.Mos    # Mb, K times Ma, its source on ptat_bar
    ptat_bar: Segment       # Rp
    ctat: nodal.Mos         # Mc, its VGS across ctat_bar
    follower: nodal.Mos     # Md, from Mpc down to ctat_bar
    ctat_bar: Segment       # Rc
    mirror: nodal.Mos       # Mpa, Mpb, Mpc and Mpc1, the PMOS of each cell's mirror
    ptat_out: nodal.Mos | None  # the PMOS mirroring Mpb into the sum bar, None for no PTAT share
    ctat_out: nodal.Mos | None  # the PMOS mirroring Mpc into the sum bar, None for no CTAT share
    sum_bar: Segment
    level_v: float          # the reference at tt, 27 C and vdd
    ctat_share: float       # the CTAT current's share of the sum at tt, 27 C
    vdd: float = VDD


@dataclass(frozen=True)
class Ptat:
    """The beta multiplier's solution at one corner and supply."""
    current_a: float    # Mb, Mpb and Rp
    unit_a: float       # Ma and Mpa
    gate_v: float       # na, Ma's gate and drain
    source_v: float     # sb, Mb's source
    vsg_v: float        # Mpb's source-gate voltage, vdd - pb


@dataclass(frozen=True)
class Ctat:
    """The VGS/R cell's solution at one corner and supply."""
    current_a: float    # Rc, Md and Mpc
    ctat_a: float       # Mc and Mpc1
    gate_v: float       # gc, Mc's gate and Md's source
    drain_v: float      # dc, Mc's drain and Md's gate
    vsg_v: float        # Mpc's source-gate voltage, vdd - pc


@dataclass(frozen=True)
class Currents:
    """The reference at one corner and supply, with its currents in A."""
    voltage_v: float
    ptat_a: float       # the PTAT output into the sum bar
    ctat_a: float       # the CTAT output into the sum bar
    quiescent_a: float  # everything the reference draws from vdd
    ptat_cell: Ptat
    ctat_cell: Ctat

    @property
    def share(self):
        return self.ctat_a / (self.ptat_a + self.ctat_a)


# Inputs

def _tables(tables):
    try:
        nmos, pmos = tables.nmos, tables.pmos
    except AttributeError:
        raise ReferenceError("tables must carry the nmos and pmos tables") from None
    if nmos.device != NMOS or pmos.device != PMOS:
        raise ReferenceError(f"the tables are of {nmos.device} and {pmos.device}, not {NMOS} and {PMOS}")
    return nmos, pmos


def _corner_list(corners):
    values = corners.values() if isinstance(corners, dict) else corners
    found = list(values)
    if not all(isinstance(corner, device_tables.Corner) for corner in found):
        raise ReferenceError("corners must be tables.Corner objects")
    return found


def find_corner(corners, process, temp):
    """The corner of a process at a temperature in C."""
    for corner in _corner_list(corners):
        if corner.process == process and math.isclose(corner.temp, temp, abs_tol=1e-9):
            return corner
    raise ReferenceError(f"no corner of process '{process}' at {temp:g} C")


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ReferenceError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _check_level(level_v, vdd):
    level = _number("level_v", level_v)
    if not LEAST_VDS <= level <= vdd - LEAST_VDS:
        raise ReferenceError(f"level_v = {level:g} V lies outside {LEAST_VDS:g} to {vdd - LEAST_VDS:g} V "
                             f"(the outputs need {LEAST_VDS:g} V below vdd = {vdd:g} V)")
    return level


def _check_share(share):
    value = _number("ctat_share", share)
    if not 0.0 <= value <= 1.0:
        raise ReferenceError(f"ctat_share = {value:g} lies outside 0 to 1")
    return value


# Passives

def bar_ohm(segment, corner):
    """A bar's resistance at a corner's resistor section and temperature."""
    try:
        one = passives.resistor(segment.kind, segment.w_um, segment.l_um, kit.PASSIVES[corner.res], corner.temp)
    except passives.PassiveError as err:
        raise ReferenceError(str(err)) from None
    return segment.count * one.r


def _bar(ohm):
    """Equal rppd bars in series of BAR_W_UM that come to ohm at typ, 27 C."""
    try:
        return bar("rppd", ohm, BAR_W_UM)
    except FilterError as err:
        raise ReferenceError(str(err)) from None


# Table lookups

def _lookup(table, corner, mos, current, vds, vsb, label):
    if not current > 0:
        raise ReferenceError(f"{label} carries no current ({current!r} A) at {corner.name}")
    try:
        return table.at_density(corner.name, l_um=mos.l_um, id_per_um=current / mos.w_um, vds=vds, vsb=vsb,
                                fingers=mos.fingers)
    except device_tables.TableError as err:
        raise ReferenceError(f"{label} at {corner.name}: {err}") from None


def _diode(table, corner, mos, current, vsb, label):
    """VGS of a diode (VDS = VGS) at a current, by passes on VDS.

    A diode voltage below the tables' least VDS is looked up there, which
    keeps the sign of a cell's equation at the ends of its bracket; a cell
    whose solution lies there is refused by _in_tables.
    """
    vgs = _lookup(table, corner, mos, current, 0.5, vsb, label)["vgs"]
    for _ in range(DIODE_PASSES):
        again = _lookup(table, corner, mos, current, min(max(vgs, LEAST_VDS), MOST_VDS), vsb, label)["vgs"]
        if abs(again - vgs) < DIODE_TOLERANCE_V:
            return again
        vgs = again
    raise ReferenceError(f"{label} at {corner.name}: its diode voltage does not settle")


def _in_tables(corner, label, vds):
    if not LEAST_VDS <= vds <= MOST_VDS:
        raise ReferenceError(f"{label} at {corner.name}: its diode voltage {vds:.3f} V lies outside "
                             f"the tables' VDS ({LEAST_VDS:g} to {MOST_VDS:g} V)")


def _mirrored(table, corner, mos, vgs, vds, density, label):
    """The current of a device at a VGS and VDS (VSB = 0), near the density of its diode."""
    if not LEAST_VDS - 1e-9 <= vds <= MOST_VDS + 1e-9:
        raise ReferenceError(f"{label} at {corner.name}: VDS = {vds:.3f} V lies outside the tables "
                             f"({LEAST_VDS:g} to {MOST_VDS:g} V)")
    vds = min(max(vds, LEAST_VDS), MOST_VDS)

    # Newton steps on the log of the density, whose slope against VGS is gm/ID
    centre = math.log(density)
    span = math.log(MIRROR_BRACKET)
    log_density = centre
    for _ in range(MIRROR_PASSES):
        found = _lookup(table, corner, mos, mos.w_um * math.exp(log_density), vds, 0.0, label)
        error = vgs - found["vgs"]
        if abs(error) < MIRROR_TOLERANCE_V:
            break
        log_density += error * found["gm_id"]
        if abs(log_density - centre) > span:
            raise ReferenceError(f"{label} at {corner.name}: its current at VDS = {vds:.3f} V lies beyond a "
                                 f"factor of {MIRROR_BRACKET:g} of its diode's, out of saturation")
    else:
        raise ReferenceError(f"{label} at {corner.name}: its current at VDS = {vds:.3f} V does not settle")
    return mos.w_um * math.exp(log_density)


# The cells

def _cell_bracket(function, label, corner):
    low, high = CELL_CURRENT_A / CELL_BRACKET, CELL_CURRENT_A * CELL_BRACKET
    try:
        return brentq(function, low, high, xtol=1e-15, rtol=RELATIVE_TOLERANCE)
    except ValueError:
        raise ReferenceError(f"the {label} has no solution between {low * 1e6:.3g} and {high * 1e6:.3g} uA "
                             f"at {corner.name}") from None


# The beta multiplier: the unit NMOS Ma is a diode, Mb of K units has its gate on Ma's and its source on
# Rp, and the PMOS mirror (Mpb the diode on Mb's drain, Mpa into Ma) holds both branches equal, so that
# VGS_a(I) = VGS_b(I, VSB = I Rp) + I Rp. In weak inversion I Rp is near n VT ln K.
@functools.lru_cache(maxsize=512)
def _ptat(nmos, pmos, corner, unit, wide, mirror, bar, vdd):
    r = bar_ohm(bar, corner)

    def state(current):
        vsg = _diode(pmos, corner, mirror, current, 0.0, "Mpb")
        gate = _diode(nmos, corner, unit, current, 0.0, "Ma")
        unit_a = current
        for _ in range(2):
            unit_a = _mirrored(pmos, corner, mirror, vsg, vdd - gate, current / mirror.w_um, "Mpa")
            gate = _diode(nmos, corner, unit, unit_a, 0.0, "Ma")
        source = current * r
        if source > MOST_VSB:
            raise ReferenceError(f"Mb at {corner.name}: VSB = {source:.3f} V lies beyond the tables' "
                                 f"{MOST_VSB:g} V")
        vgs_b = _lookup(nmos, corner, wide, current, vdd - vsg - source, source, "Mb")["vgs"]
        return Ptat(current, unit_a, gate, source, vsg), gate - vgs_b - source

    current = _cell_bracket(lambda i: state(i)[1], "beta multiplier", corner)
    solved = state(current)[0]
    _in_tables(corner, "Ma", solved.gate_v)
    _in_tables(corner, "Mpb", solved.vsg_v)
    return solved


# The VGS/R cell: Mc has its gate on Rc, the follower Md (gate on Mc's drain, source on Rc) carries the
# bar's current up into the PMOS diode Mpc, and Mpc1 mirrors it back into Mc's drain, so that
# I = VGS_c(I) / Rc.
@functools.lru_cache(maxsize=512)
def _ctat(nmos, pmos, corner, ctat, follower, mirror, bar, vdd):
    r = bar_ohm(bar, corner)

    def state(current):
        vsg = _diode(pmos, corner, mirror, current, 0.0, "Mpc")
        ctat_a = current
        drain = 0.5
        for _ in range(3):
            ctat_a = _mirrored(pmos, corner, mirror, vsg, vdd - drain, current / mirror.w_um, "Mpc1")
            gate = _lookup(nmos, corner, ctat, ctat_a, drain, 0.0, "Mc")["vgs"]
            if gate > MOST_VSB:
                raise ReferenceError(f"Md at {corner.name}: VSB = {gate:.3f} V lies beyond the tables' "
                                     f"{MOST_VSB:g} V")
            drain = gate + _lookup(nmos, corner, follower, current, vdd - vsg - gate, gate, "Md")["vgs"]
        return Ctat(current, ctat_a, gate, drain, vsg), gate - current * r

    current = _cell_bracket(lambda i: state(i)[1], "VGS/R cell", corner)
    solved = state(current)[0]
    _in_tables(corner, "Mpc", solved.vsg_v)
    return solved


def cells(reference, tables, corner, vdd=None):
    """Both cells at a corner: (Ptat, Ctat)."""
    nmos, pmos = _tables(tables)
    vdd = reference.vdd if vdd is None else _number("vdd", vdd)
    ptat = _ptat(nmos, pmos, corner, reference.ptat_unit, reference.ptat_wide, reference.mirror,
                 reference.ptat_bar, vdd)
    ctat = _ctat(nmos, pmos, corner, reference.ctat, reference.follower, reference.mirror,
                 reference.ctat_bar, vdd)
    return ptat, ctat


def _outputs(reference, pmos, corner, ptat, ctat, level, vdd):
    """The two output currents with the sum bar at level."""
    vds = vdd - level
    mirror = reference.mirror
    ptat_a = 0.0 if reference.ptat_out is None else _mirrored(
        pmos, corner, reference.ptat_out, ptat.vsg_v, vds, ptat.current_a / mirror.w_um, "the PTAT output")
    ctat_a = 0.0 if reference.ctat_out is None else _mirrored(
        pmos, corner, reference.ctat_out, ctat.vsg_v, vds, ctat.current_a / mirror.w_um, "the CTAT output")
    return ptat_a, ctat_a


def currents(reference, tables, corner, vdd=None):
    """The reference voltage, both output currents and the quiescent current at a tables.Corner."""
    nmos, pmos = _tables(tables)
    vdd = reference.vdd if vdd is None else _number("vdd", vdd)
    ptat, ctat = cells(reference, tables, corner, vdd)
    if reference.ptat_out is None and reference.ctat_out is None:
        raise ReferenceError("the reference has neither output")
    r = bar_ohm(reference.sum_bar, corner)

    def error(level):
        return r * sum(_outputs(reference, pmos, corner, ptat, ctat, level, vdd)) - level

    # Passes on the level settle in a few steps while the outputs stay saturated; near the top of
    # their range the outputs' conductance times the sum bar nears 1, and a bracketed search takes over
    low, high = max(LEAST_VDS / 2, vdd - MOST_VDS), vdd - LEAST_VDS
    level, settled = min(reference.level_v, high), False
    for _ in range(LEVEL_PASSES):
        try:
            again = level + error(level)
        except ReferenceError:
            break
        settled = abs(again - level) < LEVEL_TOLERANCE_V
        level = min(max(again, low), high)
        if settled:
            break
    if not settled:
        try:
            level = brentq(error, low, high, xtol=1e-9, rtol=1e-12)
        except ValueError:
            raise ReferenceError(f"the reference at {corner.name} and {vdd:g} V would lie above {high:.3f} V, "
                                 "where its outputs leave the tables") from None
    ptat_a, ctat_a = _outputs(reference, pmos, corner, ptat, ctat, level, vdd)
    quiescent = ptat.current_a + ptat.unit_a + ctat.current_a + ctat.ctat_a + ptat_a + ctat_a
    return Currents(level, ptat_a, ctat_a, quiescent, ptat, ctat)


def voltage(reference, tables, corner, vdd=None):
    """The reference voltage in V at a tables.Corner (its process, temperature and resistor section)."""
    return currents(reference, tables, corner, vdd).voltage_v


def coefficient(reference, tables, corners, process, vdd=None):
    """dV/dT in V/K of the reference from 0 C to 85 C at a process."""
    if process not in kit.PROCESSES:
        raise ReferenceError(f"process '{process}' is not one of {', '.join(kit.PROCESSES)}")
    cold, hot = (find_corner(corners, process, temp) for temp in COEFFICIENT_TEMPS)
    return (voltage(reference, tables, hot, vdd) - voltage(reference, tables, cold, vdd)) / (hot.temp - cold.temp)


# Design

# A PMOS finger of 6 um carries about 1.4% more per um than one of 8 um in ngspice (4 um: 3.8%), which
# the tables leave out, so the outputs' fingers lie as near 8 um as an even count allows
def output_device(width_um):
    """A PMOS output of a width, with an even finger count whose finger lies nearest OUTPUT_FINGER_UM."""
    width = drawing.to_grid(width_um)
    narrowest, widest = drawing.LIMITS["mos"]["finger_um"]
    counts = [n for n in range(2, int(width / narrowest) + 1, 2) if narrowest <= width / n <= widest]
    if not counts:
        raise ReferenceError(f"an output of {width:g} um cannot be drawn in an even count of fingers")
    fingers = min(counts, key=lambda n: abs(math.log(width / n / OUTPUT_FINGER_UM)))
    return nodal.Mos(w_um=width, l_um=L_UM, fingers=fingers)


def design(level_v, ctat_share, tables, corners, *, vdd=VDD, sum_current_a=SUM_CURRENT_A):
    """A Reference whose sum at tt, 27 C and vdd has the CTAT share ctat_share and lies at level_v."""
    vdd = _number("vdd", vdd)
    level = _check_level(level_v, vdd)
    share = _check_share(ctat_share)
    total = _number("sum_current_a", sum_current_a)
    if total <= 0:
        raise ReferenceError(f"sum_current_a must be positive, not {total!r}")
    _, pmos = _tables(tables)
    corner = find_corner(corners, DESIGN_PROCESS, DESIGN_TEMP)

    # The fixed cells first, whose solution the outputs do not change
    fixed = Reference(UNIT, WIDE, PTAT_BAR, CTAT, FOLLOWER, CTAT_BAR, MIRROR, None, None,
                      _bar(level / total), level, share, vdd)
    ptat, ctat = cells(fixed, tables, corner, vdd)

    # Each output's width from the current of a device like the diode at the output's VDS
    def output(target, cell, label):
        if target == 0:
            return None
        like = _mirrored(pmos, corner, MIRROR, cell.vsg_v, vdd - level, cell.current_a / MIRROR.w_um, label)
        return output_device(MIRROR.w_um * target / like)

    drawn = replace(fixed, ptat_out=output((1 - share) * total, ptat, "the PTAT output"),
                    ctat_out=output(share * total, ctat, "the CTAT output"))

    # The sum bar for the currents of the drawn widths
    ptat_a, ctat_a = _outputs(drawn, pmos, corner, ptat, ctat, level, vdd)
    return replace(drawn, sum_bar=_bar(level / (ptat_a + ctat_a)))


def document(reference):
    """The reference's devices and bars for design/bpf.json, in um."""
    def mos(device):
        return None if device is None else {"w_um": device.w_um, "l_um": device.l_um, "fingers": device.fingers}

    def drawn(segment):
        return {"kind": segment.kind, "w_um": segment.w_um, "l_um": segment.l_um, "count": segment.count}

    return {
        "level_v": round(reference.level_v, 6), "ctat_share": round(reference.ctat_share, 6),
        "ptat_unit": mos(reference.ptat_unit), "ptat_wide": mos(reference.ptat_wide),
        "ptat_bar": drawn(reference.ptat_bar), "ctat": mos(reference.ctat), "follower": mos(reference.follower),
        "ctat_bar": drawn(reference.ctat_bar), "mirror": mos(reference.mirror),
        "ptat_out": mos(reference.ptat_out), "ctat_out": mos(reference.ctat_out), "sum_bar": drawn(reference.sum_bar),
    }


# The bench in ngspice

BENCH_TEMPS = (0.0, 27.0, 85.0)
TEMPLATE = "reference.sp.j2"

# The cells count as started where both carry at least this share of CELL_CURRENT_A
STARTED = 0.2


@dataclass(frozen=True)
class Bench:
    """The bench's figures in ngspice, each {temperature in C: value}."""
    process: str
    voltages: dict      # temperature in C: the reference in V
    quiescent_a: dict   # temperature in C: the current from vdd
    ptat_a: dict        # temperature in C: Mb's current
    ctat_a: dict        # temperature in C: Md's current

    @property
    def coefficient(self):
        cold, hot = COEFFICIENT_TEMPS
        return (self.voltages[hot] - self.voltages[cold]) / (hot - cold)


def bench_corner(which, root="."):
    """The corner whose process and sections a bench takes: a corner's name or a process (at 27 C)."""
    try:
        known = device_tables.corners(root)
    except device_tables.TableError as err:
        raise ReferenceError(str(err)) from None
    for corner in known:
        if corner.name == which:
            return corner
    if which in {corner.process for corner in known}:
        return find_corner(known, which, DESIGN_TEMP)
    raise ReferenceError(f"'{which}' is neither a corner nor a process of the corners "
                         f"({', '.join(corner.name for corner in known)})")


def deck(reference, corner, vdd=None):
    """The bench of the reference alone at a corner's process and sections, .op at BENCH_TEMPS."""
    vdd = reference.vdd if vdd is None else _number("vdd", vdd)
    # A start-up away from the cells' state without current; the op finds the rest
    nodeset = {"na": 0.25, "pb": round(vdd - 0.35, 6), "sb": 0.06, "gc": 0.22, "dc": 0.45,
               "pc": round(vdd - 0.35, 6), "ref": round(reference.level_v, 6)}
    return environment(trim=True).get_template(TEMPLATE).render(
        r=reference, process=f"{corner.process} ({', '.join(corner.sections.values())})",
        sections=corner.sections, vdd=vdd, temps=BENCH_TEMPS, nodeset=nodeset)


def bench(reference, corner_name_or_process, folder, root=".", vdd=None):
    """Run the bench in ngspice; every figure at 0, 27 and 85 C."""
    corner = bench_corner(corner_name_or_process, root)
    run = spice.run(deck(reference, corner, vdd), Path(folder), name=f"reference_{corner.process}.sp")
    names = [f"{quantity}_{k}" for k in range(len(BENCH_TEMPS)) for quantity in ("vref", "idd", "iptat", "ictat")]
    found = spice.values(run.log, names)
    figures = {quantity: {temp: found[f"{quantity}_{k}"] for k, temp in enumerate(BENCH_TEMPS)}
               for quantity in ("vref", "idd", "iptat", "ictat")}
    for temp in BENCH_TEMPS:
        for quantity, label in (("iptat", "beta multiplier"), ("ictat", "VGS/R cell")):
            if figures[quantity][temp] < STARTED * CELL_CURRENT_A:
                raise ReferenceError(f"the {label} did not start in ngspice at {corner.process}, {temp:g} C "
                                     f"({figures[quantity][temp] * 1e6:.3g} uA)")
    return Bench(corner.process, figures["vref"], figures["idd"], figures["iptat"], figures["ictat"])


def simulate(reference, corner_name_or_process, folder, root=".", vdd=None):
    """The reference voltage in ngspice at 0, 27 and 85 C: {temperature in C: V}."""
    return bench(reference, corner_name_or_process, folder, root, vdd).voltages
