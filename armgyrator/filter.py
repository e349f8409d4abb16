"""Small-signal model of the whole tank: the gyrator, the Ca bank, the Rx ladder and Cin.

The tank node out carries the active inductor, whose feedback path is a fixed
Rf of rppd and rsil bars in series with the coupling capacitor Cc, the three
switched cmim units of the Ca bank with a fixed capacitor, the 50 fF load,
and the Rx ladder behind Cin towards in. The ladder sits at ground potential
and every switch is an NMOS. The Q code sets M1's current and so arrives
with the operating point. The model gives the tank's own loss g with in
open, fc, and x, loaded Q and gain with in driven from 50 ohm.
"""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from . import design, kit, nodal, passives

GROUND = nodal.GROUND
SOURCE_OHM = 50.0
LOAD_FARAD = 50e-15
OPEN_OHM = 1e9

# The search for fc
LOWEST_HZ = 0.8e9
HIGHEST_HZ = 5e9
SCAN_POINTS = 24


class FilterError(Exception):
    """A tank that the model cannot solve, with a one-line reason."""


@dataclass(frozen=True)
class Segment:
    """Equal resistor bars of a ladder in series, one bar unless a value needs more than the longest."""
    kind: str
    w_um: float
    l_um: float
    count: int = 1


@dataclass(frozen=True)
class Ladder:
    """A base in series with one segment that switched steps shunt, at ground potential.

    Each step is a bar in series with its switch, across the shunted segment.
    A code bit of 1 turns a step's switch off and takes its shunt away, so the
    ladder grows. With every code bit low it is at its smallest. A ladder
    without steps has no shunted segment.
    """
    base: tuple
    across: Segment | None
    steps: tuple
    switches: tuple  # nodal.Mos of each step's switch
    tie: nodal.Bar  # rhigh from the ladder to vss

    def __post_init__(self):
        if len(self.steps) != len(self.switches):
            raise FilterError(f"a ladder has {len(self.steps)} steps and {len(self.switches)} switches")
        if self.steps and self.across is None:
            raise FilterError("a ladder with steps needs the segment that they shunt")

    def bits(self):
        return len(self.steps)


@dataclass(frozen=True)
class Bank:
    """The Ca bank: a fixed capacitor and switched units, unit k set by ca[k].

    Each unit and the fixed part are a count of equal cmim plates in parallel.
    """
    fixed: nodal.Plate
    fixed_count: int
    units: tuple  # nodal.Plate
    counts: tuple  # plates of each unit
    switches: tuple  # nodal.Mos
    hold: nodal.Bar  # rhigh that holds each bottom plate


@dataclass(frozen=True)
class Tank:
    gyrator: nodal.Gyrator
    rf: tuple  # Segments of Rf in series from n2
    coupling: nodal.Plate  # plate of Cc
    coupling_count: int  # plates of Cc in parallel
    rx: Ladder
    cin: nodal.Plate
    bank: Bank


@dataclass(frozen=True)
class Codes:
    ca: int
    rx: int


@dataclass(frozen=True)
class Figures:
    fc_hz: float
    c_farad: float
    g: float
    x: float

    @property
    def q_loaded(self):
        total = self.x + self.g
        return 1 / total if total > 0 else -math.inf

    @property
    def gain_db(self):
        total = self.x + self.g
        return 20 * math.log10(self.x / total) if total > 0 and self.x > 0 else -math.inf


# Bars shorter than SHORTEST_BAR_UM get a wider bar, up to the generator's widest
SHORTEST_BAR_UM = 2.0
LEAST_BAR_UM = design.LIMITS["rppd"]["l_um"][0]
LONGEST_BAR_UM = design.LIMITS["rppd"]["l_um"][1]
WIDEST_BAR_UM = design.LIMITS["rppd"]["w_um"][1]


def bar(kind, ohm, w_um=None):
    """Bars of about ohm at typ and 27 C: the width widened for short values, and equal bars in series for
    values longer than the generator's longest bar."""
    if ohm <= 0:
        raise FilterError(f"a {kind} bar of {ohm:.3g} ohm cannot be drawn")
    width = w_um or 1.0
    for _ in range(8):
        length = passives.length_for(kind, width, ohm)
        if length >= SHORTEST_BAR_UM or width >= WIDEST_BAR_UM:
            break
        width = min(WIDEST_BAR_UM, design.to_grid(width * 2))
    if length < LEAST_BAR_UM:
        raise FilterError(f"a {kind} bar of {ohm:.3g} ohm would be {length:.3g} um long at {width:g} um wide, "
                          f"shorter than {LEAST_BAR_UM:g} um")
    count = math.ceil(length / LONGEST_BAR_UM)
    if count > 1:
        length = passives.length_for(kind, width, ohm / count)
    return Segment(kind, width, design.to_grid(length), count)


PLATE_MIN_UM, PLATE_MAX_UM = design.LIMITS["cmim"]["w_um"]


def plates(farad):
    """Equal square cmim plates that make about the given capacitance at typ and 27 C: (plate, count)."""
    largest = passives.cmim(PLATE_MAX_UM, PLATE_MAX_UM, "typ", 27.0)
    count = max(1, math.ceil(farad / largest))
    side = math.sqrt(farad / count / passives.cap_carea["typ"])
    side = max(PLATE_MIN_UM, min(PLATE_MAX_UM, design.to_grid(side)))
    return nodal.Plate(side, side), count


def _resistor(segment, section, temp):
    one = passives.resistor(segment.kind, segment.w_um, segment.l_um, section, temp)
    n = segment.count
    return passives.Resistor(r=one.r * n, c_end=one.c_end * n, r_body=one.r_body * n, r_heads=one.r_heads * n)


def _branches(ladder, code, section, temp, switch_model, corner, vdd):
    """Each step's bar and its switch, on or off, with the switch's state."""
    for index, (step, mos) in enumerate(zip(ladder.steps, ladder.switches)):
        on = not (code >> index) & 1
        state = switch_model.on(corner, vdd, mos.w_um, mos.fingers) if on else switch_model.off(corner, mos.w_um,
                                                                                                  mos.fingers)
        yield _resistor(step, section, temp), on, state


def resistance(ladder, code, section, temp, switch_model, corner, vdd):
    """The ladder's resistance at DC for a code, the switches' on-resistance included."""
    total = sum(_resistor(s, section, temp).r for s in ladder.base)
    if ladder.across is None:
        return total
    conductance = 1 / _resistor(ladder.across, section, temp).r
    for bar, on, state in _branches(ladder, code, section, temp, switch_model, corner, vdd):
        if on:
            conductance += 1 / (bar.r + state.r_on)
    return total + 1 / conductance


def _bar(net, a, b, resistor):
    net.conductance(a, b, 1 / resistor.r)
    net.capacitance(a, GROUND, resistor.c_end)
    net.capacitance(b, GROUND, resistor.c_end)


def _series(net, name, segments, start, end, section, temp):
    """Stamp segments in series from start to end."""
    here = start
    for index, segment in enumerate(segments):
        there = end if index == len(segments) - 1 else net.node(f"{name}.{index + 1}")
        _bar(net, here, there, _resistor(segment, section, temp))
        here = there


def rf_ohm(tank, section, temp):
    return sum(_resistor(segment, section, temp).r for segment in tank.rf)


def _ladder(net, name, ladder, code, start, end, section, temp, switch_model, corner, vdd):
    """Stamp a ladder between two nodes, with its tie to vss at the start."""
    tie = passives.resistor("rhigh", ladder.tie.w_um, ladder.tie.l_um, section, temp)
    net.conductance(start, GROUND, 1 / tie.r)
    net.capacitance(start, GROUND, tie.c_end)

    # Base in series
    if ladder.across is None:
        _series(net, name, ladder.base, start, end, section, temp)
        return
    here = net.node(f"{name}.{len(ladder.base)}") if ladder.base else start
    _series(net, name, ladder.base, start, here, section, temp)

    # Shunted segment and its switched steps
    _bar(net, here, end, _resistor(ladder.across, section, temp))
    for index, (resistor, on, state) in enumerate(_branches(ladder, code, section, temp, switch_model, corner,
                                                           vdd)):
        middle = net.node(f"{name}.step{index}")
        _bar(net, here, middle, resistor)
        if on:
            net.conductance(middle, end, 1 / state.r_on)
        for node in (middle, end):
            net.capacitance(node, GROUND, state.c_gate + state.c_bulk)


def network(tank, op, corner, codes, switch_model, driven):
    """The tank's network at an operating point; driven puts 50 ohm from in to vss, else 1 Gohm."""
    section, cap = kit.PASSIVES[corner.res], kit.PASSIVES[corner.cap]
    temp, vdd = corner.temp, op.gyrator.vdd

    net = nodal.Network((*nodal.NODES, nodal.SUPPLY))
    nodal.stamp_core(net, op)

    # Rf from n2 and Cc to n3
    if not tank.rf:
        raise FilterError("the tank has no Rf")
    _series(net, "rf", tank.rf, "n2", "nfb", section, temp)
    coupling = tank.coupling_count * passives.cmim(tank.coupling.w_um, tank.coupling.l_um, cap, temp)
    net.capacitance("nfb", "n3", coupling)

    # Rx ladder from in, and Cin to out
    source, tail = net.node("in"), net.node("rx.end")
    _ladder(net, "rx", tank.rx, codes.rx, source, tail, section, temp, switch_model, corner.name, vdd)
    net.capacitance(tail, "out", passives.cmim(tank.cin.w_um, tank.cin.l_um, cap, temp))
    net.conductance(source, GROUND, 1 / (SOURCE_OHM if driven else OPEN_OHM))

    # Ca bank and load
    bank = tank.bank
    net.capacitance("out", GROUND, bank.fixed_count * passives.cmim(bank.fixed.w_um, bank.fixed.l_um, cap, temp))
    hold = passives.resistor("rhigh", bank.hold.w_um, bank.hold.l_um, section, temp)
    for index, (unit, count, mos) in enumerate(zip(bank.units, bank.counts, bank.switches)):
        plate = net.node(f"ca.{index}")
        net.capacitance("out", plate, count * passives.cmim(unit.w_um, unit.l_um, cap, temp))
        net.conductance(plate, GROUND, 1 / hold.r)
        on = bool((codes.ca >> index) & 1)
        state = (switch_model.on(corner.name, vdd, mos.w_um, mos.fingers) if on
                 else switch_model.off(corner.name, mos.w_um, mos.fingers))
        if on:
            net.conductance(plate, GROUND, 1 / state.r_on)
        net.capacitance(plate, GROUND, state.c_gate + state.c_bulk)
    net.capacitance("out", GROUND, LOAD_FARAD)
    return net


def admittance(net, frequency_hz):
    """The admittance looking into out, with vdd at AC ground."""
    voltage = nodal.solve(net, 2 * math.pi * frequency_hz, currents={"out": 1.0})["out"]
    return 1 / complex(voltage)


def figures(tank, op, corner, codes, switch_model):
    """fc, C, g with in open, and x with in driven from 50 ohm."""
    open_net = network(tank, op, corner, codes, switch_model, driven=False)

    def imaginary(frequency):
        return admittance(open_net, frequency).imag

    # fc is the first rise of Im(Y) through zero above the lowest frequency
    grid = [LOWEST_HZ * (HIGHEST_HZ / LOWEST_HZ) ** (k / (SCAN_POINTS - 1)) for k in range(SCAN_POINTS)]
    values = [imaginary(f) for f in grid]
    crossing = next((k for k in range(len(grid) - 1) if values[k] < 0 <= values[k + 1]), None)
    if crossing is None:
        raise FilterError(f"the tank has no resonance between {LOWEST_HZ / 1e9:g} and {HIGHEST_HZ / 1e9:g} GHz "
                          f"at {corner.name}, codes {codes}")
    fc = brentq(imaginary, grid[crossing], grid[crossing + 1], xtol=1e3)
    omega = 2 * math.pi * fc
    step = fc * 1e-4
    slope = (imaginary(fc + step) - imaginary(fc - step)) / (2 * 2 * math.pi * step)
    if slope <= 0:
        raise FilterError(f"Im(Y) falls through fc at {corner.name}, codes {codes}")
    capacitance = slope / 2
    own = admittance(open_net, fc).real
    driven = admittance(network(tank, op, corner, codes, switch_model, driven=True), fc).real
    return Figures(fc, capacitance, own / (omega * capacitance), (driven - own) / (omega * capacitance))
