"""Small-signal nodal model of the active inductor.

The gyrator is solved as a linear network at each frequency. M1, M2, M1's
PMOS load and M2's NMOS sink carry gm, gds, gmb and their five capacitances
from the device tables at the branch currents, Rf, Cc and Rb come from the
kit's passive models, and M2's drain and the load sit on the local rail vddf
behind its resistor and damped decap. The servo holds n2 at its reference,
and its output, the far end of Rb, is an AC ground.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from . import kit, paper, passives
from .tables import FINGER_UM, TableError

NODES = ("out", "n2", "n3", "nfb", "vddf", "decap")
GROUND = "vss"
SUPPLY = "vdd"

# The servo's output swings to within this of vdd
SERVO_MARGIN_V = 0.05


# Gate contact resistance of the kit's lv devices (PSP RINT, ohm m2). With rfmode=0
# the kit sets no gate sheet resistance, so PSP's gate resistor is RINT / (W L).
GATE_CONTACT = {"sg13_lv_nmos": 1.3025e-11, "sg13_lv_pmos": 1e-12}

# Capacitances cxy = -dQx/dVy of each transistor, overlap and junctions included
CAPACITANCES = ("cgs", "cgd", "cgb", "cdb", "csb", "cdg", "cds", "csg", "csd")


class NodalError(Exception):
    """A circuit that the model cannot bias or solve, with a one-line reason."""


@dataclass(frozen=True)
class Mos:
    w_um: float
    l_um: float
    fingers: int


@dataclass(frozen=True)
class Bar:
    """A straight resistor bar of the kit."""
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Plate:
    """A cap_cmim plate."""
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Rail:
    """The vddf rail at RF: a series resistor from vdd and a decap with its damping resistor.

    For the regulated rail the resistor is the pass device's output resistance
    and the damping resistor the decap's own loss.
    """
    r_ohm: float
    c_farad: float
    damping_ohm: float


@dataclass(frozen=True)
class Gyrator:
    m1: Mos
    m2: Mos
    load: Mos
    sink: Mos
    i1_a: float
    i2_a: float
    rf: Bar
    cc: Plate
    rb: Bar
    rail: Rail
    n2_v: float = 0.6
    vdd: float = 1.2
    vddf: float | None = None  # the regulated rail's level; without one vddf is vdd less the rail's drop

    def rail_level(self):
        if self.vddf is not None:
            return self.vddf
        return self.vdd - self.rail.r_ohm * (self.i1_a + self.i2_a)


# Saturation voltage taken near and below threshold, about 4 kT/q
WEAK_SATURATION_V = 0.1


def saturation_v(device):
    """The VDS a device needs to stay saturated: its overdrive, or WEAK_SATURATION_V near threshold."""
    return max(device.vgs - device.vth, WEAK_SATURATION_V)


@dataclass(frozen=True)
class SmallSignal:
    """One transistor's small-signal values, magnitudes for the pmos."""
    gm: float
    gds: float
    gmb: float
    cgs: float
    cgd: float
    cgb: float
    cdb: float
    csb: float
    cdg: float
    cds: float
    csg: float
    csd: float
    rg: float
    vth: float
    vgs: float
    vds: float
    vsb: float
    gm_id: float

    @classmethod
    def from_table(cls, point, mos, device, vds, vsb):
        scaled = {name: point[name] * mos.w_um for name in CAPACITANCES + ("gm", "gds", "gmb")}
        rg = GATE_CONTACT[device] / (mos.w_um * 1e-6 * mos.l_um * 1e-6)
        return cls(**scaled, rg=rg, vth=point["vth"], vgs=point["vgs"], vds=vds, vsb=vsb, gm_id=point["gm_id"])


@dataclass
class OperatingPoint:
    gyrator: Gyrator
    corner: str
    temp_c: float
    vddf: float
    out: float
    n3: float
    m1: SmallSignal
    m2: SmallSignal
    load: SmallSignal
    sink: SmallSignal
    rf: passives.Resistor
    rb: passives.Resistor
    cc_farad: float
    headroom_v: float = field(init=False)

    def __post_init__(self):
        self.headroom_v = self.gyrator.vdd - SERVO_MARGIN_V - self.n3


def _device(table, corner, mos, current, vds, vsb, label):
    if abs(mos.w_um - mos.fingers * FINGER_UM) > 1e-9:
        raise NodalError(f"{label}: W = {mos.w_um:g} um is not {mos.fingers} fingers of {FINGER_UM:g} um, "
                         "the finger of the tables")
    try:
        point = table.at_density(corner, l_um=mos.l_um, id_per_um=current / mos.w_um, vds=vds, vsb=vsb,
                                 fingers=mos.fingers)
    except TableError as err:
        raise NodalError(f"{label}: {err}") from None
    return SmallSignal.from_table(point, mos, table.device, vds, vsb)


def operating_point(gyrator, corner, nmos, pmos):
    """Bias every device from the tables at a corner (a tables.Corner)."""
    g = gyrator
    if g.i1_a <= 0 or g.i2_a <= 0:
        raise NodalError(f"branch currents must be positive, not {g.i1_a} A and {g.i2_a} A")
    vddf = g.rail_level()

    m1 = _device(nmos, corner.name, g.m1, g.i1_a, g.n2_v, 0.0, "M1")
    out = m1.vgs
    m2 = _device(nmos, corner.name, g.m2, g.i2_a, vddf - out, out, "M2")
    load = _device(pmos, corner.name, g.load, g.i1_a, vddf - g.n2_v, 0.0, "M1's load")
    sink = _device(nmos, corner.name, g.sink, g.i2_a, out, 0.0, "M2's sink")

    section = kit.PASSIVES[corner.res]
    try:
        rf = passives.resistor("rppd", g.rf.w_um, g.rf.l_um, section, corner.temp)
        rb = passives.resistor("rhigh", g.rb.w_um, g.rb.l_um, section, corner.temp)
        cc = passives.cmim(g.cc.w_um, g.cc.l_um, kit.PASSIVES[corner.cap], corner.temp)
    except passives.PassiveError as err:
        raise NodalError(str(err)) from None
    return OperatingPoint(g, corner.name, corner.temp, vddf, out, out + m2.vgs, m1, m2, load, sink, rf, rb, cc)


class Network:
    """Admittance stamps on named nodes, solved at one angular frequency."""

    def __init__(self, nodes):
        self.nodes = list(nodes)
        self.index = {name: k for k, name in enumerate(self.nodes)}
        size = len(self.nodes)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))

    def node(self, name):
        """Add a node if it is new; return its name."""
        if name != GROUND and name not in self.index:
            self.index[name] = len(self.nodes)
            self.nodes.append(name)
            self.g = np.pad(self.g, ((0, 1), (0, 1)))
            self.c = np.pad(self.c, ((0, 1), (0, 1)))
        return name

    def _row(self, name):
        """The matrix index of a node, None for vss; a name never added is a mistake, not ground."""
        if name == GROUND:
            return None
        if name not in self.index:
            raise NodalError(f"node '{name}' is not in the network")
        return self.index[name]

    def _add(self, matrix, a, b, value):
        i, j = self._row(a), self._row(b)
        if i is not None:
            matrix[i, i] += value
        if j is not None:
            matrix[j, j] += value
        if i is not None and j is not None:
            matrix[i, j] -= value
            matrix[j, i] -= value

    def conductance(self, a, b, value):
        self._add(self.g, a, b, value)

    def capacitance(self, a, b, value):
        self._add(self.c, a, b, value)

    def transconductance(self, into, away, plus, minus, value):
        """A current value * (v(plus) - v(minus)) drawn from node into and delivered to node away."""
        for node, sign in ((into, 1.0), (away, -1.0)):
            row = self._row(node)
            if row is None:
                continue
            for control, polarity in ((plus, 1.0), (minus, -1.0)):
                column = self._row(control)
                if column is not None:
                    self.g[row, column] += sign * polarity * value

    def transistor(self, d, g, s, b, ss, inner):
        """A transistor whose charges and gm sit on the inner gate node behind its gate resistor."""
        self.conductance(g, self.node(inner), 1 / ss.rg)
        g = inner
        self.transconductance(d, s, g, s, ss.gm)
        self.transconductance(d, s, b, s, ss.gmb)
        self.conductance(d, s, ss.gds)

        # Charge matrix: rows and columns of the four terminals each sum to zero
        terminals = (d, g, s, b)
        off = {("d", "g"): ss.cdg, ("d", "s"): ss.cds, ("d", "b"): ss.cdb,
               ("g", "d"): ss.cgd, ("g", "s"): ss.cgs, ("g", "b"): ss.cgb,
               ("s", "d"): ss.csd, ("s", "g"): ss.csg, ("s", "b"): ss.csb}
        names = ("d", "g", "s", "b")
        own = {x: sum(off[(x, y)] for y in names if y != x) for x in "dgs"}
        for y in "dgs":
            off[("b", y)] = own[y] - sum(off[(x, y)] for x in "dgs" if x != y)
        own["b"] = sum(off[("b", y)] for y in "dgs")
        for x, node in zip(names, terminals):
            row = self._row(node)
            if row is None:
                continue
            for y, other in zip(names, terminals):
                column = self._row(other)
                if column is not None:
                    self.c[row, column] += own[x] if x == y else -off[(x, y)]

    def matrix(self, omega):
        return self.g + 1j * omega * self.c


def stamp_core(net, op):
    """M1, M2, the load, the sink, Rb and the rail: everything of the gyrator but its feedback path."""
    net.transistor("n2", "out", GROUND, GROUND, op.m1, "m1.gate")
    net.transistor("vddf", "n3", "out", GROUND, op.m2, "m2.gate")
    net.transistor("n2", "vddf", "vddf", "vddf", op.load, "load.gate")
    net.transistor("out", GROUND, GROUND, GROUND, op.sink, "sink.gate")
    net.conductance("n3", GROUND, 1 / op.rb.r)
    net.capacitance("n3", GROUND, op.rb.c_end)

    # Rail
    rail = op.gyrator.rail
    net.conductance(SUPPLY, "vddf", 1 / rail.r_ohm)
    net.conductance("vddf", "decap", 1 / rail.damping_ohm)
    net.capacitance("decap", GROUND, rail.c_farad)


def network(op, load=None):
    """The gyrator's network with vdd as a node, so that it can be driven or grounded."""
    net = Network((*NODES, SUPPLY))
    stamp_core(net, op)

    # Feedback path, with the bars' end capacitance to the substrate
    net.conductance("n2", "nfb", 1 / op.rf.r)
    net.capacitance("n2", GROUND, op.rf.c_end)
    net.capacitance("nfb", GROUND, op.rf.c_end)
    net.capacitance("nfb", "n3", op.cc_farad)

    if load is not None:
        net.conductance("out", GROUND, load.g_siemens)
        net.capacitance("out", GROUND, load.c_farad)
    return net


@dataclass(frozen=True)
class Load:
    """A shunt load at out, standing for the tank around the inductor."""
    c_farad: float
    g_siemens: float


def solve(net, omega, currents=None, supply=0.0, held=None):
    """Node voltages with vdd held at supply, the nodes of held {node: volts} held too, and the given
    currents {node: amperes} injected."""
    fixed = {SUPPLY: supply, **(held or {})}
    nodes = [name for name in net.nodes if name not in fixed]
    rows = [net.index[name] for name in nodes]
    y = net.matrix(omega)
    a = y[np.ix_(rows, rows)]
    rhs = np.zeros(len(nodes), dtype=complex)
    for name, volts in fixed.items():
        if volts:
            rhs -= volts * y[rows, net.index[name]]
    for node, current in (currents or {}).items():
        rhs[nodes.index(node)] += current
    try:
        solution = np.linalg.solve(a, rhs)
    except np.linalg.LinAlgError:
        raise NodalError(f"the network is singular at {omega / (2 * math.pi):.4g} Hz") from None
    return dict(zip(nodes, solution))


def zin(op, frequency_hz):
    """The impedance at out with vdd grounded."""
    return complex(solve(network(op), 2 * math.pi * frequency_hz, currents={"out": 1.0})["out"])


def inductor(op, frequency_hz):
    """(L in henry, Q) at out, L = Im(Zin)/omega and Q = Im(Zin)/Re(Zin)."""
    z = zin(op, frequency_hz)
    return z.imag / (2 * math.pi * frequency_hz), z.imag / z.real


def supply_transfer(op, frequency_hz, load=None):
    """v(out)/v(vdd), complex, with out loaded as given."""
    return complex(solve(network(op, load), 2 * math.pi * frequency_hz, supply=1.0)["out"])


def paper_inductor(op):
    """L and Q of equations (7) and (8) of the paper from the same operating point.

    Cgs includes the overlap, go1 is the conductance at M1's drain (its gds and
    the load's), and R is Rf.
    """
    values = dict(Cgs1=op.m1.cgs, Cgs2=op.m2.cgs, gm1=op.m1.gm, gm2=op.m2.gm,
                  go1=op.m1.gds + op.load.gds, R=op.rf.r)
    inductance = paper.eq7_inductance(**{k: values[k] for k in ("Cgs2", "gm1", "gm2", "go1", "R")})
    return inductance, paper.eq8_quality(**values)
