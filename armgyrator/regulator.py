"""DC and small-signal model of the regulator that makes the tank rail vddf.

A PMOS pass device runs from vdd to vddf, and a five-transistor OTA on vdd
drives its gate from a divider of vddf against the reference. A capacitor from
the pass gate to vdd sets the dominant pole, and a decap with a small ESR holds
vddf at RF. Every device is biased from the tables, and the loop gain, line
regulation, rejection, output impedance and phase margin all come from one
nodal network.
"""

import math
import numbers
from dataclasses import dataclass, replace
from functools import cached_property

import numpy as np
from scipy.optimize import brentq

from . import nodal
from .nodal import GROUND, SUPPLY
from .tables import FINGER_UM, TableError

# The loop is swept from 1 Hz to 100 GHz, 40 points a decade
SWEEP_HZ = np.logspace(0, 11, 441)

ITERATIONS = 60
TOLERANCE_V = 1e-9


class RegulatorError(Exception):
    """A regulator that the model cannot bias or whose loop it cannot judge, with a one-line reason."""


def _finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Regulator:
    """Sizes of the regulator; pair, mirror and tail are each one device of the OTA.

    bias_a is the branch that sets the tail current. The OTA senses vddf through
    a divider of divider_ohm in all that gives ratio of vddf, and vref is the
    divided level.
    """
    pass_device: nodal.Mos
    pair: nodal.Mos
    mirror: nodal.Mos
    tail: nodal.Mos
    tail_a: float
    bias_a: float
    gate_farad: float
    decap_farad: float
    esr_ohm: float
    ratio: float
    divider_ohm: float

    def __post_init__(self):
        for name in ("tail_a", "gate_farad", "decap_farad", "esr_ohm", "divider_ohm"):
            value = getattr(self, name)
            if not _finite(value) or value <= 0:
                raise RegulatorError(f"the regulator's {name} must be a positive number, not {value!r}")
        if not _finite(self.bias_a) or self.bias_a < 0:
            raise RegulatorError(f"the regulator's bias_a must be a number of at least 0, not {self.bias_a!r}")
        if not _finite(self.ratio) or not 0 < self.ratio < 1:
            raise RegulatorError(f"the regulator's ratio must lie between 0 and 1, not {self.ratio!r}")
        for name in ("pass_device", "pair", "mirror", "tail"):
            mos = getattr(self, name)
            if not isinstance(mos, nodal.Mos):
                raise RegulatorError(f"the regulator's {name} must be a nodal.Mos, not {mos!r}")
            if abs(mos.w_um - mos.fingers * FINGER_UM) > 1e-9:
                raise RegulatorError(f"the regulator's {name}: W = {mos.w_um:g} um is not {mos.fingers} "
                                     f"fingers of {FINGER_UM:g} um")

    def quiescent_a(self, vddf):
        """The OTA's tail and bias and the divider's current at a level of vddf."""
        return self.tail_a + self.bias_a + vddf / self.divider_ohm


# The OTA's NMOS pair cannot sit at 0.95 V under a PMOS mirror on 1.08 V, so the
# regulator senses vddf through a divider and its reference is the divided level
RATIO = 0.65
DIVIDER_OHM = 120e3


def typical(pass_w_um=2048.0, pass_l_um=0.13, decap_farad=150e-12, esr_ohm=0.3):
    """Starting sizes for a load of 2 to 4 mA on a rail of 0.9 to 0.95 V, with the pass device and decap given."""
    fingers = round(pass_w_um / FINGER_UM)
    return Regulator(
        pass_device=nodal.Mos(w_um=fingers * FINGER_UM, l_um=pass_l_um, fingers=fingers),
        pair=nodal.Mos(w_um=16.0, l_um=1.0, fingers=2),
        mirror=nodal.Mos(w_um=16.0, l_um=1.0, fingers=2),
        tail=nodal.Mos(w_um=16.0, l_um=1.0, fingers=2),
        tail_a=20e-6,
        bias_a=10e-6,
        gate_farad=50e-12,
        decap_farad=decap_farad,
        esr_ohm=esr_ohm,
        ratio=RATIO,
        divider_ohm=DIVIDER_OHM,
    )


def document(regulator):
    """The regulator's sizes for design/bpf.json, widths and lengths in um, currents in uA, capacitors in pF."""
    def mos(device):
        return {"w_um": device.w_um, "l_um": device.l_um, "fingers": device.fingers}

    return {
        "pass": mos(regulator.pass_device), "pair": mos(regulator.pair), "mirror": mos(regulator.mirror),
        "tail": mos(regulator.tail), "tail_ua": round(regulator.tail_a * 1e6, 6),
        "bias_ua": round(regulator.bias_a * 1e6, 6), "gate_pf": round(regulator.gate_farad * 1e12, 6),
        "decap_pf": round(regulator.decap_farad * 1e12, 6), "esr_ohm": regulator.esr_ohm,
        "ratio": regulator.ratio, "divider_kohm": round(regulator.divider_ohm * 1e-3, 6),
    }


# Small-signal circuit

@dataclass(frozen=True)
class Circuit:
    """The regulator's small-signal circuit at one operating point, PMOS values as magnitudes.

    The feedback input is the pair's device whose gate senses vddf and whose
    drain is the mirror's diode; the reference input's gate is the quiet
    reference and its drain is the pass gate, which the output load sources
    from vdd.
    """
    regulator: Regulator
    load_siemens: float
    pass_device: nodal.SmallSignal
    feedback_input: nodal.SmallSignal
    reference_input: nodal.SmallSignal
    mirror: nodal.SmallSignal
    output_load: nodal.SmallSignal
    tail: nodal.SmallSignal

    def network(self, closed=True, loaded=True):
        """The network with vdd as a node; open, the feedback gate is the driven node fb."""
        r = self.regulator
        nodes = ["vddf", "gate", "esr", "mirror", "tail", SUPPLY]
        feedback = "tap" if closed else "fb"
        net = nodal.Network(nodes)
        net.node("tap")
        if not closed:
            net.node("fb")
        net.transistor("vddf", "gate", SUPPLY, SUPPLY, self.pass_device, "pass.gate")
        net.transistor("mirror", feedback, "tail", GROUND, self.feedback_input, "feedback.gate")
        net.transistor("gate", GROUND, "tail", GROUND, self.reference_input, "reference.gate")
        net.transistor("mirror", "mirror", SUPPLY, SUPPLY, self.mirror, "mirror.gate")
        net.transistor("gate", "mirror", SUPPLY, SUPPLY, self.output_load, "output.gate")
        net.transistor("tail", GROUND, GROUND, GROUND, self.tail, "tail.gate")
        net.capacitance("gate", SUPPLY, r.gate_farad)
        net.conductance("vddf", "esr", 1 / r.esr_ohm)
        net.capacitance("esr", GROUND, r.decap_farad)
        if loaded:
            net.conductance("vddf", GROUND, self.load_siemens)
        net.conductance("vddf", "tap", 1 / ((1 - r.ratio) * r.divider_ohm))
        net.conductance("tap", GROUND, 1 / (r.ratio * r.divider_ohm))

        # The broken loop keeps the feedback gate's load on the sensed node
        if not closed:
            gate = self.feedback_input
            net.capacitance("tap", GROUND, gate.cgs + gate.cgd + gate.cgb)
        return net

    @cached_property
    def _open(self):
        return self.network(closed=False)

    @cached_property
    def _closed(self):
        return self.network()

    @cached_property
    def _unloaded(self):
        return self.network(loaded=False)

    def loop_gain(self, frequency_hz):
        """T(jw), broken at the feedback gate, positive at DC for negative feedback."""
        voltages = _solve(self._open, frequency_hz, {SUPPLY: 0.0, "fb": 1.0})
        return -voltages["tap"]

    def ota_gain(self):
        """The OTA's DC gain from the feedback gate to the pass gate."""
        return float(_solve(self._open, 0.0, {SUPPLY: 0.0, "fb": 1.0})["gate"].real)

    def supply_transfer(self, frequency_hz):
        """vddf / vdd with the loop closed, complex."""
        return _solve(self._closed, frequency_hz, {SUPPLY: 1.0})["vddf"]

    def impedance(self, frequency_hz):
        """The regulator's own output impedance at vddf, loop closed and the load left out."""
        return _solve(self._unloaded, frequency_hz, {SUPPLY: 0.0}, currents={"vddf": 1.0})["vddf"]


def _solve(net, frequency_hz, held, currents=None):
    """Node voltages at one frequency or an array of them, with the held nodes at their values and
    currents {node: A} injected; a scalar frequency gives complex scalars."""
    others = {name: volts for name, volts in held.items() if name != SUPPLY}

    def at(frequency):
        try:
            return nodal.solve(net, 2 * math.pi * frequency, currents, held.get(SUPPLY, 0.0), others)
        except nodal.NodalError:
            raise RegulatorError(f"the regulator's network is singular at {frequency:.4g} Hz") from None

    if np.ndim(frequency_hz) == 0:
        return {name: complex(value) for name, value in at(float(frequency_hz)).items()}
    frequencies = np.asarray(frequency_hz, dtype=float)
    solutions = [at(frequency) for frequency in frequencies.reshape(-1)]
    return {name: np.array([found[name] for found in solutions]).reshape(frequencies.shape)
            for name in solutions[0]}


# Phase margin

def margin(loop, frequencies=SWEEP_HZ):
    """(phase margin in degrees, unity-gain frequency in Hz) of a loop gain T(f), complex.

    Every crossing of |T| = 1 on the sweep is refined, and the crossing of
    least margin is returned.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(loop(frequencies), dtype=complex)
    if not np.all(np.isfinite(values)):
        raise RegulatorError("the loop gain is not finite on the sweep")
    if abs(np.angle(values[0])) > math.pi / 2:
        raise RegulatorError(f"the loop gives positive feedback at {frequencies[0]:.3g} Hz")
    magnitude = np.log(np.abs(values))
    if magnitude[0] <= 0:
        raise RegulatorError(f"the loop has no unity-gain crossing: |T| = {abs(values[0]):.3g} "
                             f"at {frequencies[0]:.3g} Hz")
    if magnitude[-1] >= 0:
        raise RegulatorError(f"the loop has no unity-gain crossing below {frequencies[-1]:.3g} Hz")
    phase = np.unwrap(np.angle(values))

    found = []
    for k in np.flatnonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:])):
        log_f = brentq(lambda x: math.log(abs(loop(10**x))), math.log10(frequencies[k]),
                       math.log10(frequencies[k + 1]), xtol=1e-12)
        unity = 10**log_f
        angle = np.angle(loop(unity))
        angle += 2 * math.pi * round((phase[k] - angle) / (2 * math.pi))
        found.append((180 + math.degrees(angle), unity))
    return min(found)


# Operating point

@dataclass(frozen=True)
class RailPoint:
    """The regulator at one corner, supply, reference and load.

    The load draws load_a at vddf = vref / ratio and load_siemens more per volt above.
    gate_v is the room between the pass gate and the lowest level the OTA's
    output reaches; dropout_v is the pass device's VSD less its saturation.
    """
    regulator: Regulator
    corner: str
    vdd: float
    vref: float
    load_a: float
    load_siemens: float
    vddf: float
    pass_gate_v: float
    tail_v: float
    circuit: Circuit
    ota_gain: float
    loop_gain: float
    line: float
    dropout_v: float
    gate_v: float
    phase_margin_deg: float
    unity_hz: float
    quiescent_a: float


def _device(table, corner, mos, current, vds, vsb, label):
    try:
        looked_up = table.at_density(corner, l_um=mos.l_um, id_per_um=current / mos.w_um, vds=vds, vsb=vsb,
                                     fingers=mos.fingers)
    except TableError as err:
        raise RegulatorError(f"{label}: {err}") from None
    return nodal.SmallSignal.from_table(looked_up, mos, table.device, vds, vsb)


def _check(regulator, corner_name, nmos, pmos, vdd, vref, load_a, load_siemens):
    for label, value in (("vdd", vdd), ("vref", vref), ("load_a", load_a), ("load_siemens", load_siemens)):
        if not _finite(value):
            raise RegulatorError(f"{label} must be a finite number, not {value!r}")
    if load_a <= 0:
        raise RegulatorError(f"the load current must be positive, not {load_a!r} A")
    if load_siemens < 0:
        raise RegulatorError(f"the load conductance must be at least 0, not {load_siemens!r} S")
    if vref <= 0 or vdd <= vref / regulator.ratio:
        raise RegulatorError(f"vref = {vref} V at a ratio of {regulator.ratio:g} puts vddf outside 0 to "
                             f"vdd = {vdd} V")
    for table in (nmos, pmos):
        if corner_name not in table.corners:
            raise RegulatorError(f"corner {corner_name!r} is not in the table of {table.device} "
                                 f"({', '.join(table.corners)})")


def point(regulator, nmos, pmos, corner_name, vdd, vref, load_a, load_siemens):
    """The regulator biased from the tables at a corner name, vdd, vref and load."""
    _check(regulator, corner_name, nmos, pmos, vdd, vref, load_a, load_siemens)
    r = regulator
    half = r.tail_a / 2

    # Mirror diode
    vsg = 0.5
    for _ in range(ITERATIONS):
        mirror = _device(pmos, corner_name, r.mirror, half, vsg, 0.0, "mirror")
        settled = abs(mirror.vgs - vsg) < TOLERANCE_V
        vsg = mirror.vgs
        if settled:
            break
    else:
        raise RegulatorError(f"the mirror's diode voltage does not settle at {corner_name}")
    mirror_v = vdd - mirror.vgs

    # Each half of the OTA is looked up at half the tail current and its own
    # VDS. The output load then runs at the pass device's VSG rather than at the
    # diode's, so the pair carries an imbalance delta, and the static error is
    # the input that holds it: in the linear limit (VSG pass - VSG mirror) / A.
    vddf = vref / r.ratio
    tail_v = min(max(vref - 0.5, 0.0), 0.6)
    for _ in range(ITERATIONS):
        current = load_a + load_siemens * (vddf - vref / r.ratio) + vddf / r.divider_ohm
        if current <= 0:
            raise RegulatorError(f"the pass device carries no current at vddf = {vddf:.4f} V")
        pass_device = _device(pmos, corner_name, r.pass_device, current, vdd - vddf, 0.0, "pass device")
        gate_v = vdd - pass_device.vgs
        feedback = _device(nmos, corner_name, r.pair, half, mirror_v - tail_v, tail_v, "feedback input")
        reference = _device(nmos, corner_name, r.pair, half, gate_v - tail_v, tail_v, "reference input")
        output = _device(pmos, corner_name, r.mirror, half, pass_device.vgs, 0.0, "output load")
        delta = output.gm * (output.vgs - mirror.vgs) / (1 + output.gm / mirror.gm)
        offset = feedback.vgs - reference.vgs + delta * (1 / feedback.gm + 1 / reference.gm)
        next_vddf = (vref + offset) / r.ratio
        next_tail = vref - reference.vgs + delta / reference.gm
        settled = abs(next_vddf - vddf) < TOLERANCE_V and abs(next_tail - tail_v) < TOLERANCE_V
        vddf, tail_v = next_vddf, next_tail
        if settled:
            break
    else:
        raise RegulatorError(f"the regulator's operating point does not settle at {corner_name} and {vdd} V")

    tail = _device(nmos, corner_name, r.tail, r.tail_a, tail_v, 0.0, "tail")
    circuit = Circuit(r, load_siemens, pass_device, feedback, reference, mirror, output, tail)
    gain = circuit.ota_gain()
    loop_gain = circuit.loop_gain(0.0).real
    if loop_gain <= 0:
        raise RegulatorError(f"the loop's DC gain is {loop_gain:.3g} at {corner_name}, not negative feedback")
    phase_margin, unity = margin(circuit.loop_gain)
    lowest = max(tail_v, nodal.saturation_v(tail)) + nodal.saturation_v(reference)
    return RailPoint(
        regulator=r, corner=corner_name, vdd=vdd, vref=vref, load_a=load_a, load_siemens=load_siemens,
        vddf=vddf, pass_gate_v=gate_v, tail_v=tail_v, circuit=circuit, ota_gain=gain, loop_gain=loop_gain,
        line=circuit.supply_transfer(0.0).real,
        dropout_v=vdd - vddf - nodal.saturation_v(pass_device),
        gate_v=gate_v - lowest,
        phase_margin_deg=phase_margin, unity_hz=unity,
        quiescent_a=r.quiescent_a(vddf),
    )


def rejection(rail_point, frequency_hz):
    """|vddf / vdd| with the loop closed."""
    return abs(rail_point.circuit.supply_transfer(frequency_hz))


def rail(rail_point):
    """The rail at RF for the tank's nodal model: the pass device's output resistance and the decap."""
    r = rail_point.regulator
    return nodal.Rail(r_ohm=1 / rail_point.circuit.pass_device.gds, c_farad=r.decap_farad, damping_ohm=r.esr_ohm)


def on_rail(circuit, rail_point):
    """A gyrator on the regulated rail at one condition: its level and its impedance at RF."""
    return replace(circuit, vddf=rail_point.vddf, rail=rail(rail_point))


def line_mv(regulator, nmos, pmos, corner_name, vref, load_a, load_siemens, low=1.08, high=1.32):
    """|vddf(high) - vddf(low)| in mV."""
    levels = [point(regulator, nmos, pmos, corner_name, vdd, vref, load_a, load_siemens).vddf
              for vdd in (low, high)]
    return abs(levels[1] - levels[0]) * 1e3
