"""Small-signal model of the whole tank: the gyrator, the Ca bank, the Rf and Rx ladders and Cin.

The tank node out carries the active inductor, whose feedback path is now the
switched Rf ladder between two coupling capacitors, the three switched cmim
units of the Ca bank with a fixed capacitor, the 50 fF load, and the Rx
ladder behind Cin towards in. Both ladders sit at ground potential and every
switch is an NMOS. The model gives the tank's own loss g with in open, fc,
and x, loaded Q and gain with in driven from 50 ohm.
"""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from . import kit, nodal, passives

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
    """One resistor bar of a ladder."""
    kind: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Ladder:
    """A fixed base and switched steps in series, at ground potential.

    A code bit of 1 turns a step's switch off, so that the step adds to the
    ladder; the switches are driven inverted, and with every code bit low
    the ladder is at its smallest.
    """
    base: tuple
    steps: tuple
    switches: tuple  # nodal.Mos of each step's switch
    tie: nodal.Bar  # rhigh from the ladder to vss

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
    coupling: nodal.Plate  # each of the two capacitors around the Rf ladder
    rf: Ladder
    rx: Ladder
    cin: nodal.Plate
    bank: Bank


@dataclass(frozen=True)
class Codes:
    ca: int
    rf: int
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


def _bars(ladder, code, section, temp):
    """The ladder's bars and switch states for a code, in order along the ladder."""
    parts = [(passives.resistor(s.kind, s.w_um, s.l_um, section, temp), None) for s in ladder.base]
    for index, (step, switch) in enumerate(zip(ladder.steps, ladder.switches)):
        bar = passives.resistor(step.kind, step.w_um, step.l_um, section, temp)
        parts.append((bar, (switch, not (code >> index) & 1)))
    return parts


def resistance(ladder, code, section, temp, switch_model, corner, vdd):
    """The ladder's resistance at DC for a code, the switches' on-resistance included."""
    total = 0.0
    for bar, switch in _bars(ladder, code, section, temp):
        if switch is None or not switch[1]:
            total += bar.r
        else:
            on = switch_model.on(corner, vdd, switch[0].w_um, switch[0].fingers)
            total += bar.r * on.r_on / (bar.r + on.r_on)
    return total


def _ladder(net, name, ladder, code, start, end, section, temp, switch_model, corner, vdd):
    """Stamp a ladder between two nodes, with its tie to vss at the start."""
    tie = passives.resistor("rhigh", ladder.tie.w_um, ladder.tie.l_um, section, temp)
    net.conductance(start, GROUND, 1 / tie.r)
    net.capacitance(start, GROUND, tie.c_end)
    parts = _bars(ladder, code, section, temp)
    here = start
    for index, (bar, switch) in enumerate(parts):
        there = end if index == len(parts) - 1 else net.node(f"{name}.{index + 1}")
        net.conductance(here, there, 1 / bar.r)
        net.capacitance(here, GROUND, bar.c_end)
        net.capacitance(there, GROUND, bar.c_end)
        if switch is not None:
            mos, on = switch
            state = (switch_model.on(corner, vdd, mos.w_um, mos.fingers) if on
                     else switch_model.off(corner, mos.w_um, mos.fingers))
            if on:
                net.conductance(here, there, 1 / state.r_on)
            for node in (here, there):
                net.capacitance(node, GROUND, state.c_gate + state.c_bulk)
        here = there


def network(tank, op, corner, codes, switch_model, driven):
    """The tank's network at an operating point; driven puts 50 ohm from in to vss, else 1 Gohm."""
    section, cap = kit.PASSIVES[corner.res], kit.PASSIVES[corner.cap]
    temp, vdd = corner.temp, op.gyrator.vdd

    # The ladder replaces the gyrator cell's own feedback node
    net = nodal.Network((*(name for name in nodal.NODES if name != "nfb"), nodal.SUPPLY))
    nodal.stamp_core(net, op)
    coupling = passives.cmim(tank.coupling.w_um, tank.coupling.l_um, cap, temp)

    # Rf ladder between its coupling capacitors
    start, end = net.node("rf.0"), net.node("rf.end")
    net.capacitance("n2", start, coupling)
    net.capacitance(end, "n3", coupling)
    _ladder(net, "rf", tank.rf, codes.rf, start, end, section, temp, switch_model, corner.name, vdd)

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
