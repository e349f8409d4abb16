"""The corner-aware sizer of the filter bpf.

A differential evolution ranks candidates of the gyrator, Rf, Cc and the
regulated rail's reference on a proxy of the tank's loss trimmed by M1's
current. The start and the best few are built in full (the Ca bank along the
trim table, the Q DAC, the Rx ladder and one aim per Ca code) and every row is
evaluated at every corner, temperature, supply and Ca code with the codes held.
"""

import functools
import json
import math
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, differential_evolution

from . import (__version__, bias, check, design, filter as tank_model, kit, nodal, passives, reference, regulator,
               spice, switches, tables)
from .filter import bar
from .netlist import write_atomic

TARGETS_FILE = Path("design") / "bpf.targets.toml"
LIMITS_FILE = Path("signoff") / "bpf.limits.toml"
DESIGN_FILE = Path("design") / "bpf.json"
GENERATOR = "armgyrator size bpf"
PROCESSES = ("tt", "ss", "ff")
SWITCH_JOBS = 3


class SizerError(Exception):
    """A sizing that cannot start or cannot be written, with a one-line reason."""


# Inputs

def _toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as err:
        raise SizerError(f"cannot read the {what} {path}: {err.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise SizerError(f"the {what} {path} is not valid TOML: {err}") from None


def _number(table, dotted, what):
    value = table
    for key in dotted.split("."):
        if not isinstance(value, dict) or key not in value:
            raise SizerError(f"the {what} has no '{dotted}'")
        value = value[key]
    values = value if isinstance(value, list) else [value]
    for item in values:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise SizerError(f"the {what}'s '{dotted}' is not a number: {value!r}")
    return [float(item) for item in values] if isinstance(value, list) else float(value)


@dataclass(frozen=True)
class Limits:
    fc_lowest_max_ghz: float
    fc_highest_min_ghz: float
    q_min: float
    gain_min_db: float
    gain_max_db: float
    idd_max_ma: float
    psrr_fc_min_db: float
    psrr_lf_min_db: float


def read_limits(path=LIMITS_FILE):
    """The specification's numbers that the sizer works to."""
    data = _toml(path, "limits file")
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    wanted = {"fc_lowest": "max", "fc_highest": "min", "q_loaded": "min", "gain": "min",
              "idd": "max", "psrr_fc": "min", "psrr_lf": "min"}
    for name, side in wanted.items():
        if name not in rows:
            raise SizerError(f"the limits file {path} has no spec row '{name}'")
        if side not in rows[name]:
            raise SizerError(f"the limits file's row '{name}' has no {side}")
    if "max" not in rows["gain"]:
        raise SizerError("the limits file's row 'gain' has no max")
    value = lambda name, side: _number(rows[name], side, f"limits file's row '{name}'")
    return Limits(value("fc_lowest", "max"), value("fc_highest", "min"), value("q_loaded", "min"),
                  value("gain", "min"), value("gain", "max"), value("idd", "max"), value("psrr_fc", "min"),
                  value("psrr_lf", "min"))


TARGET_KEYS = (
    "supply.levels_v", "supply.trim_v", "temperature.levels_c", "temperature.trim_c",
    "window.g_low", "window.g_high", "window.drift", "window.line", "window.q_step", "window.rx_step",
    "headroom.servo_v", "headroom.saturation_v", "budget.largest_ma", "budget.bias_ma",
    "rail.level_v", "rail.ctat_share", "rail.line_mv", "rail.phase_margin_deg", "rail.quiescent_ma",
    "rail.low_hz", "rail.pass_w_um", "rail.pass_l_um", "rail.decap_pf", "rail.esr_ohm", "rail.level_step",
    "rail.level_bits",
    "servo.path_gain", "servo.settle_hz",
    "gyrator.n2_v", "gyrator.finger_um", "gyrator.m1_lengths_um", "gyrator.m2_lengths_um", "gyrator.w1_um",
    "gyrator.w2_um", "gyrator.i1_ma", "gyrator.i2_ma", "gyrator.cc_pf", "gyrator.rf_ohm", "gyrator.rf_w_um",
    "gyrator.rsil_share", "gyrator.bias_l_um", "gyrator.bias_density_ua_um", "gyrator.bypass_pf",
    "gyrator.rb.w_um", "gyrator.rb.l_um",
    "dac.lsb", "dac.margin_lsb", "dac.factor",
    "ladders.rx_bits", "ladders.rx_w_um", "ladders.switch.l_um", "ladders.switch.ron_share",
    "ladders.tie.w_um", "ladders.tie.l_um", "bank.units", "bank.switch_l_um", "bank.cap_q", "bank.cap_q_hz",
    "bank.hold.w_um", "bank.hold.l_um",
    "search.seed", "search.population", "search.generations", "search.finalists", "search.start.w1_um",
    "search.start.w2_um", "search.start.l1_um", "search.start.l2_um", "search.start.i1_ma", "search.start.i2_ma",
    "search.start.cc_pf", "search.start.rf_ohm", "search.start.rsil_share", "search.start.level_v",
    "search.start.ctat_share",
)


# Targets that are lists; every other target is one number
TARGET_LISTS = {"supply.levels_v": None, "temperature.levels_c": None, "gyrator.m1_lengths_um": None,
                "gyrator.m2_lengths_um": None, "gyrator.w1_um": 2, "gyrator.w2_um": 2, "gyrator.i1_ma": 2,
                "gyrator.i2_ma": 2, "gyrator.cc_pf": 2, "gyrator.rf_ohm": 2, "gyrator.rsil_share": 2,
                "rail.level_v": 2, "rail.ctat_share": 2, "rail.low_hz": 2, "dac.factor": 2, "servo.path_gain": 2}

# Keys of the Rf ladder, which left the design with the Q trim by current
RETIRED = ("ladders.rf_bits", "ladders.rf_w_um", "ladders.rsil_share", "gyrator.coupling_pf", "window.rf_step")


def _keys(table, prefix=""):
    for key, value in table.items():
        dotted = f"{prefix}{key}"
        if isinstance(value, dict):
            yield from _keys(value, dotted + ".")
        else:
            yield dotted


def read_targets(path=TARGETS_FILE):
    """Our own design targets, every key present and a number, or a list of numbers where one is due."""
    data = _toml(path, "targets file")
    for key in _keys(data):
        if key in RETIRED:
            raise SizerError(f"the targets file {path} names '{key}' of the Rf ladder, which left the design")
        if key not in TARGET_KEYS:
            raise SizerError(f"the targets file {path} has an unknown key '{key}'")
    targets = {}
    for key in TARGET_KEYS:
        value = _number(data, key, "targets file")
        if key in TARGET_LISTS:
            length = TARGET_LISTS[key]
            if not isinstance(value, list) or not value or (length and len(value) != length):
                raise SizerError(f"the targets file {path}: '{key}' must be a list of "
                                 f"{length or 'one or more'} numbers, not {value!r}")
        elif isinstance(value, list):
            raise SizerError(f"the targets file {path}: '{key}' must be one number, not a list")
        targets[key] = value
    return targets


# Rows and margins

@dataclass(frozen=True)
class Row:
    """One figure against one limit; margin is positive inside, in units of scale."""
    name: str
    where: str
    value: float
    limit: float
    sense: str  # "min" or "max"
    scale: float

    @property
    def margin(self):
        if math.isnan(self.value):
            return -math.inf
        slack = self.value - self.limit if self.sense == "min" else self.limit - self.value
        return slack / self.scale

    @property
    def holds(self):
        return self.margin >= 0


def worst(rows):
    """The row of least margin; of equal margins, the first."""
    if not rows:
        raise SizerError("no row was evaluated")
    return min(rows, key=lambda row: row.margin)


def worst_by_name(rows):
    found = {}
    for row in rows:
        if row.name not in found or row.margin < found[row.name].margin:
            found[row.name] = row
    return found


def headroom_rows(op, where, targets):
    """The servo must reach n3, and M2 and M1's load must stay saturated below vddf."""
    vdd = op.gyrator.vdd
    m2_sat = nodal.saturation_v(op.m2) + targets["headroom.saturation_v"]
    load_sat = nodal.saturation_v(op.load) + targets["headroom.saturation_v"]
    return [
        Row("headroom", where, op.n3, vdd - targets["headroom.servo_v"], "max", 0.1),
        Row("saturation_m2", where, op.vddf - op.out, m2_sat, "min", 0.1),
        Row("saturation_load", where, op.vddf - op.gyrator.n2_v, load_sat, "min", 0.1),
    ]


def window_rows(g, where, targets):
    return [Row("g_low", where, g, targets["window.g_low"], "min", targets["window.drift"]),
            Row("g_high", where, g, targets["window.g_high"], "max", targets["window.drift"])]


def split_rows(drift, q_step_g, rx_step, where, targets):
    return [Row("drift", where, drift, targets["window.drift"], "max", targets["window.drift"]),
            Row("q_step", where, q_step_g, targets["window.q_step"], "max", targets["window.q_step"]),
            Row("rx_step", where, rx_step, targets["window.rx_step"], "max", targets["window.rx_step"])]


def loaded_rows(figures, where, limits):
    return [Row("q_loaded", where, figures.q_loaded, limits.q_min, "min", limits.q_min),
            Row("gain_low", where, figures.gain_db, limits.gain_min_db, "min", 3.0),
            Row("gain_high", where, figures.gain_db, limits.gain_max_db, "max", 3.0)]


def band(fc, q):
    """The -3 dB edges of a parallel resonator of loaded Q, which sit a little above fc -+ fc / 2Q."""
    centre = math.sqrt(1 + 1 / (4 * q * q))
    return fc * (centre - 1 / (2 * q)), fc * (centre + 1 / (2 * q))


def coverage_row(name, target_hz, bands, where):
    """How far inside the best code's -3 dB band a frequency lies, in MHz; bands are (fc, q) pairs."""
    inside = -math.inf
    for fc, q in bands:
        if q > 0 and math.isfinite(q):
            low, high = band(fc, q)
            inside = max(inside, min(target_hz - low, high - target_hz))
    return Row(name, where, inside / 1e6, 0.0, "min", 100.0)


def idd_row(idd_ma, where, limits):
    return Row("idd", where, idd_ma, limits.idd_max_ma, "max", limits.idd_max_ma)


def rejection_db(transfer):
    return -20 * math.log10(abs(transfer)) if transfer != 0 else math.inf


def psrr_row(transfer, where, limits, name="psrr_fc"):
    minimum = limits.psrr_fc_min_db if name == "psrr_fc" else limits.psrr_lf_min_db
    return Row(name, where, rejection_db(transfer), minimum, "min", minimum)


def servo_row(tau_s, path_gain, settle_hz, where):
    """The servo's highest unity-gain frequency that keeps the Cc loop damped, against the one it needs."""
    highest = 1 / (path_gain * (1 + path_gain) * tau_s) / (2 * math.pi)
    return Row("servo", where, highest, settle_hz, "min", settle_hz)


def rail_rows(point, where, targets):
    """The regulator's rows at one corner and supply: it regulates, and its loop has its margin."""
    return [Row("dropout", where, point.dropout_v, 0.0, "min", 0.05),
            Row("pass_gate", where, point.gate_v, 0.0, "min", 0.05),
            Row("phase_margin", where, point.phase_margin_deg, targets["rail.phase_margin_deg"], "min", 10.0)]


def line_row(line_mv, where, targets):
    return Row("line", where, line_mv, targets["rail.line_mv"], "max", targets["rail.line_mv"])


def quiescent_row(quiescent_ma, targets):
    return Row("rail_quiescent", "tt_27c 1.2 V", quiescent_ma, targets["rail.quiescent_ma"], "max",
               targets["rail.quiescent_ma"])


def reach_row(needed, dac, where, side):
    """How many LSBs the DAC reaches beyond the factor that a trim needs, on one side."""
    if side == "low":
        spare = (needed - dac.factor(0)) / dac.lsb
    else:
        spare = (dac.factor(dac.codes() - 1) - needed) / dac.lsb
    return Row(f"dac_{side}", where, spare, 0.0, "min", 1.0)


# Candidates

def _mos(fingers, l_um, targets):
    return nodal.Mos(fingers * targets["gyrator.finger_um"], l_um, int(fingers))


def _bias_device(current_a, targets):
    """A mirror device of the bias length at the bias density, in an even count of fingers."""
    finger = targets["gyrator.finger_um"]
    count = max(2, 2 * round(current_a / (targets["gyrator.bias_density_ua_um"] * 1e-6) / (2 * finger)))
    return nodal.Mos(count * finger, targets["gyrator.bias_l_um"], count)


_plates = tank_model.plates


@dataclass(frozen=True)
class Candidate:
    """The variables of the search, at tt, 27 C and 1.2 V; i1_a is M1's current at a DAC factor of 1."""
    fingers1: int
    fingers2: int
    l1_um: float
    l2_um: float
    i1_a: float
    i2_a: float
    cc_pf: float
    rf_ohm: float
    rsil_share: float
    level_v: float
    ctat_share: float

    def coupling(self):
        """The plate and count of Cc, and its capacitance at typ and 27 C."""
        plate, count = _plates(self.cc_pf * 1e-12)
        return plate, count, count * passives.cmim(plate.w_um, plate.l_um, "typ", 27.0)


def gyrator(candidate, targets):
    """The gyrator of a candidate; M1's load is sized for the most current that the DAC may ask."""
    return nodal.Gyrator(
        m1=_mos(candidate.fingers1, candidate.l1_um, targets), m2=_mos(candidate.fingers2, candidate.l2_um, targets),
        load=_bias_device(candidate.i1_a * max(targets["dac.factor"]), targets),
        sink=_bias_device(candidate.i2_a, targets),
        i1_a=candidate.i1_a, i2_a=candidate.i2_a, rf=nodal.Bar(targets["gyrator.rf_w_um"], 4.0),
        cc=candidate.coupling()[0],
        rb=nodal.Bar(targets["gyrator.rb.w_um"], targets["gyrator.rb.l_um"]),
        rail=nodal.Rail(1.0, targets["rail.decap_pf"] * 1e-12, targets["rail.esr_ohm"]),
        n2_v=targets["gyrator.n2_v"], vdd=targets["supply.trim_v"], vddf=candidate.level_v)


class Context:
    """Tables, corners, switch model, targets and limits of one sizing run."""

    def __init__(self, targets, limits, nmos, pmos, corners, switch_model):
        self.targets = targets
        self.limits = limits
        self.nmos = nmos
        self.pmos = pmos
        self.corners = corners
        self.switches = switch_model
        self.evaluations = 0
        self._references = {}
        self._biased = {}

    def corner(self, process, temp_c):
        name = f"{process}_{int(temp_c)}c"
        if name not in self.corners:
            raise SizerError(f"the tables hold no corner {name}")
        return self.corners[name]

    def biased(self, circuit, process, temp_c, vdd, nominal_vddf):
        """The gyrator with the bias's branch currents at a corner, at a DAC factor of 1.

        The bias holds gm1 and gm2 at their values at tt, 27 C and 1.2 V, where the rail sits at
        nominal_vddf, whatever vddf the circuit carries at its own corner.
        """
        reference_key = (circuit.m1, circuit.m2, circuit.i1_a, circuit.i2_a, nominal_vddf)
        if reference_key not in self._references:
            nominal = replace(circuit, vddf=nominal_vddf)
            self._references[reference_key] = bias.reference_gm(nominal, self.corners, self.nmos, self.pmos)
        key = (circuit, process, temp_c, vdd, nominal_vddf)
        if key not in self._biased:
            self._biased[key] = bias.at_corner(circuit, self.corners, self.corner(process, temp_c), vdd, self.nmos,
                                               self.pmos, self._references[reference_key])
        return self._biased[key]

    def operating_point(self, circuit, process, temp_c, vdd, factor=1.0, *, nominal_vddf):
        """The operating point with M1's current at a DAC factor of the bias's current."""
        biased = self.biased(circuit, process, temp_c, vdd, nominal_vddf)
        if factor != 1.0:
            biased = replace(biased, i1_a=biased.i1_a * factor)
        return nodal.operating_point(biased, self.corner(process, temp_c), self.nmos, self.pmos)


# The regulated rail

class Supply:
    """The regulated rail of one candidate: its reference over corners and the regulator around it.

    The regulator senses vddf through its divider, so the reference is drawn at the divided level and
    vddf follows it at the divider's inverse ratio. The CTAT current carries the process's VGS, about
    7% each way at the shares the temperature window wants, so the sum bar is trimmed at 27 C in steps
    of rail.level_step to bring each die to the level.
    """

    def __init__(self, ctx, level_v, ctat_share):
        t = ctx.targets
        self.ctx = ctx
        self.level_v = level_v
        self.regulator = regulator.typical(pass_w_um=t["rail.pass_w_um"], pass_l_um=t["rail.pass_l_um"],
                                           decap_farad=t["rail.decap_pf"] * 1e-12, esr_ohm=t["rail.esr_ohm"])
        try:
            self.reference = reference.design(level_v * self.regulator.ratio, ctat_share, ctx, ctx.corners)
        except reference.ReferenceError as err:
            raise SizerError(f"the rail's reference: {err}") from None
        self._untrimmed = {}

    def untrimmed(self, process, temp_c):
        """The reference at a corner and 1.2 V with the sum bar at its middle code."""
        key = (process, temp_c)
        if key not in self._untrimmed:
            try:
                self._untrimmed[key] = reference.voltage(self.reference, self.ctx, self.ctx.corner(process, temp_c))
            except reference.ReferenceError as err:
                raise SizerError(f"the rail's reference at {process}, {temp_c:g} C: {err}") from None
        return self._untrimmed[key]

    def level_code(self, process):
        """The sum bar's code at a process, nearest the level at 27 C and within the trim's codes."""
        t = self.ctx.targets
        codes, step = 2 ** int(t["rail.level_bits"]), t["rail.level_step"]
        wanted = self.level_v * self.regulator.ratio / self.untrimmed(process, t["temperature.trim_c"])
        return min(codes - 1, max(0, round((wanted - 1) / step) + codes // 2))

    def vref(self, process, temp_c):
        """The trimmed reference at a corner."""
        t = self.ctx.targets
        scale = 1 + t["rail.level_step"] * (self.level_code(process) - 2 ** int(t["rail.level_bits"]) // 2)
        return self.untrimmed(process, temp_c) * scale

    def level(self, process, temp_c):
        """vddf at a corner with no error of the loop."""
        return self.vref(process, temp_c) / self.regulator.ratio

    def point(self, process, temp_c, vdd, load_a, load_siemens):
        return regulator.point(self.regulator, self.ctx.nmos, self.ctx.pmos, self.ctx.corner(process, temp_c).name,
                               vdd, self.vref(process, temp_c), load_a, load_siemens)

    def line_mv(self, process, temp_c, load_a, load_siemens):
        levels = self.ctx.targets["supply.levels_v"]
        return regulator.line_mv(self.regulator, self.ctx.nmos, self.ctx.pmos, self.ctx.corner(process, temp_c).name,
                                 self.vref(process, temp_c), load_a, load_siemens, min(levels), max(levels))

    @functools.cached_property
    def quiescent_a(self):
        """The reference, the OTA and its bias, and the divider at tt, 27 C."""
        found = reference.currents(self.reference, self.ctx, self.ctx.corner("tt", 27))
        return found.quiescent_a + self.regulator.quiescent_a(self.level("tt", 27))


def rail_load(op):
    """The gyrator's current from vddf and its conductance there: M2's drain and M1's load, whose gate
    follows vddf."""
    return op.gyrator.i1_a + op.gyrator.i2_a, op.m2.gds + op.load.gds


def rf_segments(ohm, share, targets):
    """Rf as an rppd bar with an rsil section in series, a share of the value rsil."""
    segments = [bar("rppd", ohm * (1 - share), targets["gyrator.rf_w_um"])]
    if share > 0:
        segments.append(bar("rsil", ohm * share))
    return tuple(segments)


# Search proxy

def with_rf(op, ohm, share, section, cc_farad):
    """The operating point with Rf of ohm at typ and 27 C, a share of it rsil, at the corner's section and
    temperature, and Cc of cc_farad."""
    ratio = {kind: passives.resistor(kind, 1.0, 10.0, section, op.temp_c).r
             / passives.resistor(kind, 1.0, 10.0, "typ", 27.0).r for kind in ("rppd", "rsil")}
    r = ohm * ((1 - share) * ratio["rppd"] + share * ratio["rsil"])
    return replace(op, rf=passives.Resistor(r=r, c_end=op.rf.c_end, r_body=r, r_heads=0.0), cc_farad=cc_farad)


def loss(op, frequency_hz):
    """1/Q of the inductor alone, NaN where it is not inductive."""
    inductance, quality = nodal.inductor(op, frequency_hz)
    if inductance <= 0:
        return math.nan
    return 1 / quality


# Failures of the model that a scan counts as no value at that point
UNREADABLE = (nodal.NodalError, tables.TableError, tank_model.FilterError)


def _scan(function, low, high, points):
    """function on a geometric grid from low to high, NaN where the model cannot give it."""
    grid = np.geomspace(low, high, points)
    values = []
    for x in grid:
        try:
            values.append(function(x))
        except UNREADABLE:
            values.append(math.nan)
    return grid, values


def _first_fall(function, grid, values, level, xtol):
    """The first point of the scan where function falls through level, or None."""
    for k in range(len(grid) - 1):
        if math.isfinite(values[k]) and math.isfinite(values[k + 1]) and values[k] > level >= values[k + 1]:
            return brentq(lambda x: function(x) - level, grid[k], grid[k + 1], xtol=xtol)
    return None


def falling_factor(function, target, low, high, points=7):
    """The DAC factor where function falls through target, else the end of the range nearest it: (factor,
    value there). More of M1's current cancels more loss, so g falls as the factor rises."""
    factors, values = _scan(function, low, high, points)
    found = _first_fall(function, factors, values, target, 1e-4)
    if found is not None:
        return found, target
    finite = [(abs(v - target), f, v) for f, v in zip(factors, values) if math.isfinite(v)]
    if not finite:
        return math.nan, math.nan
    _, factor, value = min(finite)
    return float(factor), value


def proxy_hz(ctx, process):
    """The lowest, middle and highest code's frequency at a process, with the bank sized at the binding
    corners. L follows R squared under the constant-gm bias, so fc scales as 1 / (R sqrt(C))."""
    def scale(name):
        corner = ctx.corner(name, ctx.targets["temperature.trim_c"])
        section, cap = kit.PASSIVES[corner.res], kit.PASSIVES[corner.cap]
        return 1 / (passives.rsh_rppd[section] * math.sqrt(passives.cap_carea[cap]))

    here = scale(process)
    bottom = ctx.limits.fc_lowest_max_ghz * 1e9 / FC_MARGIN * here / scale("ff")
    top = ctx.limits.fc_highest_min_ghz * 1e9 * FC_MARGIN * here / scale("ss")
    return bottom, math.sqrt(bottom * top), top


POSITIONS = ("lowest", "middle", "highest")


def proxy_rows(candidate, ctx):
    """Rows of the search: headroom, the rail and idd at every process and temperature, and g at three
    frequencies with one aim for every process and M1's current trimmed per process."""
    t = ctx.targets
    circuit = gyrator(candidate, t)
    supply = Supply(ctx, candidate.level_v, candidate.ctat_share)
    coupling = candidate.coupling()[2]
    centre = (t["window.g_low"] + t["window.g_high"]) / 2
    trim_c, trim_v, low_v = t["temperature.trim_c"], t["supply.trim_v"], min(t["supply.levels_v"])
    bounds = t["dac.factor"]
    rows, offsets, factors = [], {}, {}
    for process in PROCESSES:
        circuits = {temp: replace(circuit, vddf=supply.level(process, temp)) for temp in t["temperature.levels_c"]}

        def g_at(temp, frequency, factor, top):
            op = ctx.operating_point(circuits[temp], process, temp, trim_v, factor, nominal_vddf=candidate.level_v)
            section = kit.PASSIVES[ctx.corner(process, temp).res]
            return loss(with_rf(op, candidate.rf_ohm, candidate.rsil_share, section, coupling), frequency) \
                + bank_loss(frequency, top, t)

        frequencies = proxy_hz(ctx, process)
        for position, frequency in zip(POSITIONS, frequencies):
            factor, reached = falling_factor(lambda f: g_at(trim_c, frequency, f, frequencies[-1]), centre, *bounds)
            where = f"{process} 27 C {frequency / 1e9:.3g} GHz"
            rows.append(Row("trim", where, reached, centre, "max", t["window.drift"]))
            if not math.isfinite(factor):
                continue
            factors[(process, position)] = factor
            gs = [g_at(temp, frequency, factor, frequencies[-1]) for temp in t["temperature.levels_c"]]
            offsets[(process, position)] = [(temp, frequency, g - reached)
                                            for temp, g in zip(t["temperature.levels_c"], gs)]
            rows.append(Row("drift", where, max(gs) - min(gs), t["window.drift"], "max", t["window.drift"]))

        # Headroom at the lowest supply, where the servo has least room, with the most current of M1
        most = max((f for (p, _), f in factors.items() if p == process), default=1.0)
        for temp in t["temperature.levels_c"]:
            op = ctx.operating_point(circuits[temp], process, temp, trim_v, most, nominal_vddf=candidate.level_v)
            rows += headroom_rows(at_supply(op, low_v), f"{process}_{int(temp)}c {low_v:g} V", t)
            if temp != trim_c:
                load = rail_load(op)
                point = supply.point(process, temp, low_v, *load)
                rows += rail_rows(point, f"{process}_{int(temp)}c {low_v:g} V", t)

    # One aim per code for every process, centring the drift of all of them
    for position in POSITIONS:
        spread = [offset for (_, here), values in offsets.items() if here == position for *_, offset in values]
        if not spread:
            continue
        aim = centre - (max(spread) + min(spread)) / 2
        for (process, here), values in offsets.items():
            if here == position:
                for temp, frequency, offset in values:
                    rows += window_rows(aim + offset, f"{process}_{int(temp)}c {frequency / 1e9:.3g} GHz", t)

    # Current at the DAC's top, which reaches a little beyond the largest trim
    top = max(factors.values(), default=bounds[1]) + t["dac.margin_lsb"] * t["dac.lsb"]
    for process, temp in (("ff", 85), ("tt", 27)):
        op = ctx.operating_point(replace(circuit, vddf=supply.level(process, temp)), process, temp, trim_v, top,
                                 nominal_vddf=candidate.level_v)
        idd = idd_ma(op, circuit, t, supply)
        if process == "ff":
            rows.append(idd_row(idd, f"ff_85c {trim_v:g} V, factor {top:.2f}", ctx.limits))
        else:
            rows.append(Row("idd_largest", f"tt_27c {trim_v:g} V, factor {top:.2f}", idd, t["budget.largest_ma"],
                            "max", t["budget.largest_ma"]))
    return rows


def bank_loss(frequency_hz, top_hz, targets):
    """The loss that the bank's switches add at a frequency, from the share of the tank's capacitance that
    the bank puts on at the Q of its units, counted from the highest code's frequency."""
    share = max(0.0, 1 - (frequency_hz / top_hz) ** 2)
    return share / targets["bank.cap_q"]


def at_supply(op, vdd):
    """The same operating point read against another supply; with the rail regulated only the servo's
    reach moves."""
    return replace(op, gyrator=replace(op.gyrator, vdd=vdd))


def idd_ma(op, reference_circuit, targets, supply):
    """Branch currents, the bias and servo, which scale with the bias's current, and the regulator."""
    branches = op.gyrator.i1_a + op.gyrator.i2_a
    scale = op.gyrator.i2_a / reference_circuit.i2_a
    return branches * 1e3 + targets["budget.bias_ma"] * scale + supply.quiescent_a * 1e3


# Search

def _candidate(vector, targets):
    finger = targets["gyrator.finger_um"]
    fingers1 = max(2, 2 * round(vector[0] / (2 * finger)))
    fingers2 = max(2, 2 * round(vector[1] / (2 * finger)))

    def pick(lengths, where):
        return lengths[min(len(lengths) - 1, int(where * len(lengths)))]

    value = [float(item) for item in vector]
    return Candidate(fingers1, fingers2, pick(targets["gyrator.m1_lengths_um"], value[2]),
                     pick(targets["gyrator.m2_lengths_um"], value[3]), round(value[4], 6) * 1e-3,
                     round(value[5], 6) * 1e-3, round(value[6], 2), round(value[7], 1), round(value[8], 3),
                     round(value[9], 4), round(value[10], 3))


def _position(lengths, l_um):
    """Where a length sits on the search's axis of a length list, the middle of its share."""
    for index, value in enumerate(lengths):
        if abs(value - l_um) < 1e-9:
            return (index + 0.5) / len(lengths)
    raise SizerError(f"the search's start length {l_um:g} um is not one of {lengths}")


def start_vector(targets):
    """The search's start as a vector of its variables."""
    start = lambda name: targets[f"search.start.{name}"]
    return [start("w1_um"), start("w2_um"), _position(targets["gyrator.m1_lengths_um"], start("l1_um")),
            _position(targets["gyrator.m2_lengths_um"], start("l2_um")), start("i1_ma"), start("i2_ma"),
            start("cc_pf"), start("rf_ohm"), start("rsil_share"), start("level_v"), start("ctat_share")]


def search_bounds(targets):
    t = targets
    return [tuple(t["gyrator.w1_um"]), tuple(t["gyrator.w2_um"]), (0.0, 1.0), (0.0, 1.0),
            tuple(t["gyrator.i1_ma"]), tuple(t["gyrator.i2_ma"]), tuple(t["gyrator.cc_pf"]),
            tuple(t["gyrator.rf_ohm"]), tuple(t["gyrator.rsil_share"]), tuple(t["rail.level_v"]),
            tuple(t["rail.ctat_share"])]


VARIABLES = 11


def search_size(targets):
    """Candidates that the search draws: its population and each generation's."""
    return int(targets["search.population"]) * VARIABLES * (int(targets["search.generations"]) + 1)


FAILED = (bias.BiasError, nodal.NodalError, tank_model.FilterError, tables.TableError, reference.ReferenceError,
          regulator.RegulatorError, SizerError)


# Each kind of row counts at most this far outside its limit in the search's score
FLOOR = -5.0


def rows_score(rows):
    """The score of a set of rows: the worst margin where every row holds, and otherwise the sum over the
    kinds of row of each kind's worst shortfall, so that the search still sees the rows it can mend while
    one stays out of reach."""
    margins = [row.margin for row in worst_by_name(rows).values()]
    if all(margin >= 0 for margin in margins):
        return min(margins)
    return sum(max(FLOOR, min(0.0, margin)) if math.isfinite(margin) else FLOOR for margin in margins)


def score(candidate, ctx):
    """The search's score of a candidate's proxy rows, -1000 where it cannot be evaluated."""
    try:
        return rows_score(proxy_rows(candidate, ctx))
    except FAILED:
        return -1e3


def search(ctx, progress=print):
    """Differential evolution over the candidate's variables; return the candidates that it evaluated
    with their scores, best first, and of equal scores the first evaluated."""
    t = ctx.targets
    seen = {}

    def objective(vector):
        candidate = _candidate(vector, t)
        if candidate not in seen:
            ctx.evaluations += 1
            seen[candidate] = score(candidate, ctx)
        return -seen[candidate]

    differential_evolution(objective, search_bounds(t), seed=int(t["search.seed"]),
                           popsize=int(t["search.population"]), maxiter=int(t["search.generations"]),
                           polish=False, tol=0, init="latinhypercube", updating="immediate", x0=start_vector(t))
    ranked = sorted(seen.items(), key=lambda item: -item[1])
    progress(f"size bpf: search done, {ctx.evaluations} candidates, best score {ranked[0][1]:+.3f}")
    return ranked


def finalists(ranked, ctx):
    """The search's start and its best search.finalists candidates, without repeats.

    The proxy ranks the candidates but misses the bank, the Rx branch and the regulator, so these are
    built in full and the best built design is kept.
    """
    start = _candidate(start_vector(ctx.targets), ctx.targets)
    chosen = [start]
    for candidate, _ in ranked:
        if len(chosen) > int(ctx.targets["search.finalists"]):
            break
        if candidate not in chosen:
            chosen.append(candidate)
    return chosen


# The Q DAC

@dataclass(frozen=True)
class Dac:
    """A binary current DAC in the reference of M1's load mirror; code 0 gives the least current."""
    low: float  # factor of the bias's current at code 0
    lsb: float
    bits: int

    def codes(self):
        return 2 ** self.bits

    def factor(self, code):
        if not 0 <= code < self.codes():
            raise SizerError(f"Q code {code} is outside the DAC's {self.codes()} codes")
        return self.low + code * self.lsb

    def nearest(self, factor):
        return min(self.codes() - 1, max(0, round((factor - self.low) / self.lsb)))


LEAST_FACTOR = 0.2


def dac_for(needed, targets):
    """The fewest bits at the LSB that reach every needed factor with a margin at both ends. The spare
    reach goes below, on the damped side, where it costs no current."""
    if not needed or not all(math.isfinite(f) for f in needed):
        raise SizerError("the trim needs a DAC factor that the model could not find")
    lsb, margin = targets["dac.lsb"], targets["dac.margin_lsb"] * targets["dac.lsb"]
    high, low = max(needed) + margin, min(needed) - margin
    bits = max(1, math.ceil(math.log2((high - low) / lsb + 1)))
    bottom = high - (2 ** bits - 1) * lsb
    if bottom < LEAST_FACTOR:
        raise SizerError(f"a DAC reaching {low:.3f} to {high:.3f} at an LSB of {lsb:g} starts below "
                         f"{LEAST_FACTOR:g} of the bias's current")
    return Dac(round(bottom, 6), lsb, bits)


# A fall of g smaller than this between two Q codes counts as flat
LEAST_FALL = 1e-9


def monotone_row(gs, where, targets):
    """g must fall as the Q code rises, so that the trim can walk the codes toward its aim."""
    fall, code = check.least_fall(gs)
    return Row("monotone", f"{where} Q code {code}", fall, LEAST_FALL, "min", targets["window.q_step"])


def check_aims(table):
    """A trim table holds one aim for each Ca code, the same at every process."""
    aims = {}
    for process, entries in table.items():
        for entry in entries:
            aim = aims.setdefault(entry["ca"], entry["aim"])
            if aim != entry["aim"]:
                raise SizerError(f"Ca code {entry['ca']} has two aims, {aim:+.5f} and {entry['aim']:+.5f} "
                                 f"at {process}")
    return aims


# Construction of the bank, the DAC, the Rx ladder and the trim table

CODES = 8
BANK_PASSES = 4
FC_MARGIN = 1.03
CAP_WCS = 1.1
CAP_BCS = 0.9

# The Rx ladder reaches a little beyond the values that the trim needs
RANGE_MARGIN = (0.97, 1.03)


@dataclass
class Design:
    candidate: Candidate
    circuit: nodal.Gyrator
    tank: tank_model.Tank
    dac: Dac
    trim: dict  # process: list of {"ca", "q", "rx", "aim", "g27", ...}
    supply: Supply
    rails: dict  # (process, temp, vdd): regulator.RailPoint
    rows: list
    bypass: dict  # plate and count of the capacitor on M1's load mirror gate


class Builder:
    """The pieces of one candidate's design at every condition: its rail, operating points and tank."""

    def __init__(self, candidate, ctx):
        self.candidate = candidate
        self.ctx = ctx
        self.targets = ctx.targets
        self.circuit = gyrator(candidate, ctx.targets)
        self.supply = Supply(ctx, candidate.level_v, candidate.ctat_share)
        self.rf = rf_segments(candidate.rf_ohm, candidate.rsil_share, ctx.targets)
        self.rails = {}
        for process in PROCESSES:
            for temp in self.targets["temperature.levels_c"]:
                for vdd in self.targets["supply.levels_v"]:
                    self.rails[(process, temp, vdd)] = self._rail(process, temp, vdd)

    def _rail(self, process, temp, vdd):
        start = replace(self.circuit, vddf=self.supply.level(process, temp))
        op = self.ctx.operating_point(start, process, temp, vdd, nominal_vddf=self.candidate.level_v)
        return self.supply.point(process, temp, vdd, *rail_load(op))

    def op(self, process, temp, vdd, factor):
        circuit = regulator.on_rail(self.circuit, self.rails[(process, temp, vdd)])
        return self.ctx.operating_point(circuit, process, temp, vdd, factor, nominal_vddf=self.candidate.level_v)

    def tank(self, bank, rx, cin):
        plate, count, _ = self.candidate.coupling()
        return tank_model.Tank(gyrator=self.circuit, rf=self.rf, coupling=plate, coupling_count=count, rx=rx,
                               cin=cin, bank=bank)

    def figures(self, tank, process, temp, vdd, factor, codes):
        op = self.op(process, temp, vdd, factor)
        return tank_model.figures(tank, op, self.ctx.corner(process, temp), codes, self.ctx.switches)


def _tie(targets):
    return nodal.Bar(targets["ladders.tie.w_um"], targets["ladders.tie.l_um"])


def _fixed(ohm, width, targets):
    """A ladder of one fixed rppd value without steps."""
    return tank_model.Ladder(base=(bar("rppd", ohm, width),), across=None, steps=(), switches=(), tie=_tie(targets))


def _fewest_fingers(ctx, most, enough):
    """(fingers, on-resistance) of the fewest even fingers up to most whose on-resistance at tt, 27 C and
    1.2 V is enough, or None."""
    finger = switches.FINGER_UM
    for fingers in range(2, most + 1, 2):
        on = ctx.switches.on("tt_27c", ctx.targets["supply.trim_v"], fingers * finger, fingers).r_on
        if enough(on):
            return fingers, on
    return None


def _switch_for(branch_ohm, ctx):
    """The fewest even fingers whose on-resistance is within its share of the branch: (switch, on)."""
    t = ctx.targets
    found = _fewest_fingers(ctx, 2 * MAX_SWITCH_FINGERS, lambda on: on <= t["ladders.switch.ron_share"] * branch_ohm)
    if found is None:
        raise SizerError(f"no switch of up to {2 * MAX_SWITCH_FINGERS} fingers has its on-resistance within "
                         f"{t['ladders.switch.ron_share']:g} of a {branch_ohm:.0f} ohm branch")
    fingers, on = found
    return nodal.Mos(fingers * switches.FINGER_UM, t["ladders.switch.l_um"], fingers), on


MAX_SWITCH_FINGERS = 64

# The shunt bars are long, so they are drawn at the narrowest width to keep their capacitance down
STEP_W_UM = design.LIMITS["rppd"]["w_um"][0]

# Rppd left in the base below this value goes into the shunted segment instead
LEAST_BASE_OHM = 30.0


def shunted(low, high, bits, width, ctx):
    """A ladder from about low ohm (every step on) to high ohm (every step off) at tt and 27 C.

    The steps are binary conductances across one segment of about twice the
    span, so that each step of the code moves the ladder by a few ohm with
    bars of hundreds of ohm and more.
    """
    t = ctx.targets
    span = high - low
    if span <= 0 or low <= 0:
        raise SizerError(f"a ladder from {low:.0f} to {high:.0f} ohm cannot be built")
    across = min(2 * span, max(1.2 * span, high))
    rppd = high - across
    if rppd < LEAST_BASE_OHM:
        across, rppd = across + rppd, 0.0
    if across < 1.1 * span:
        raise SizerError(f"a ladder from {low:.0f} to {high:.0f} ohm leaves its shunted segment too small")

    # Binary conductances that take the shunted segment down by the span
    total = span / (across * (across - span))
    steps, devices = [], []
    for k in range(bits):
        branch = (2 ** bits - 1) / (total * 2 ** k)
        device, on = _switch_for(branch, ctx)
        steps.append(bar("rppd", branch - on, STEP_W_UM))
        devices.append(device)
    base = (bar("rppd", rppd, width),) if rppd > 0 else ()
    return tank_model.Ladder(base=base, across=bar("rppd", across, width), steps=tuple(steps),
                             switches=tuple(devices), tie=_tie(t))


def bank_switch(farad, ctx):
    """The fewest even fingers whose on-resistance keeps a unit's Q at its target."""
    t = ctx.targets
    most = 2 * round(BANK_SWITCH_MOST_UM / (2 * switches.FINGER_UM))
    found = _fewest_fingers(ctx, most, lambda on: on * 2 * math.pi * t["bank.cap_q_hz"] * farad * t["bank.cap_q"] <= 1)
    if found is None:
        raise SizerError(f"no switch of up to {most * switches.FINGER_UM:g} um keeps a {farad * 1e15:.0f} fF unit "
                         f"at Q {t['bank.cap_q']:g}")
    return nodal.Mos(found[0] * switches.FINGER_UM, t["bank.switch_l_um"], found[0])


BANK_SWITCH_MOST_UM = 4096.0


def _bank(fixed_farad, unit_farads, ctx):
    t = ctx.targets
    fixed, fixed_count = _plates(max(fixed_farad, 20e-15))
    plates = [_plates(farad) for farad in unit_farads]
    return tank_model.Bank(fixed=fixed, fixed_count=fixed_count, units=tuple(p for p, _ in plates),
                           counts=tuple(c for _, c in plates),
                           switches=tuple(bank_switch(farad, ctx) for farad in unit_farads),
                           hold=nodal.Bar(t["bank.hold.w_um"], t["bank.hold.l_um"]))


def _kept(farad, ctx):
    """The share of a unit that stays on the tank with its switch off, in series with the switch's own
    capacitance to vss."""
    mos = bank_switch(farad, ctx)
    state = ctx.switches.off("tt_27c", mos.w_um, mos.fingers)
    off = state.c_gate + state.c_bulk
    return off / (farad + off)


def bank_weights(ratio):
    """Three unit weights whose eight sums spread the frequency most evenly over a C ratio.

    Capacitance runs from 1 to ratio; the weights are searched on a grid for
    the least largest step in 1/sqrt(C).
    """
    best = None
    for a in np.linspace(0.05, 0.5, 46):
        for b in np.linspace(a, 0.9, 86):
            c = 1.0 - a - b
            if c < b:
                continue
            levels = sorted(1 + (ratio - 1) * (x * a + y * b + z * c)
                            for x in (0, 1) for y in (0, 1) for z in (0, 1))
            frequencies = 1 / np.sqrt(levels)
            step = float(np.max(frequencies[:-1] / frequencies[1:]))
            if best is None or step < best[0]:
                best = (step, (a, b, c))
    return best[1], best[0]


def falling_root(function, low, high, points=16, xtol=0.5):
    """The first point between low and high where function falls through zero, or None."""
    grid, values = _scan(function, low, high, points)
    return _first_fall(function, grid, values, 0.0, xtol)


def _size_bank(builder, rx, cin, factors, progress):
    """The bank from the tank's own capacitance at the binding corners, ss with the trim of the top code for
    2.3 GHz and ff with the trim of the bottom code for 1.9 GHz."""
    ctx, t = builder.ctx, builder.targets
    empty = _bank(20e-15, [20e-15] * int(t["bank.units"]), ctx)
    tank = builder.tank(empty, rx, cin)
    own = {}
    for process, code in (("ss", 0), ("ff", CODES - 1)):
        figures = builder.figures(tank, process, t["temperature.trim_c"], t["supply.trim_v"],
                                  factors[(process, code)], tank_model.Codes(0, 0))
        own[process] = (figures.c_farad, 1 / ((2 * math.pi * figures.fc_hz) ** 2 * figures.c_farad))
    high = 1 / ((2 * math.pi * ctx.limits.fc_highest_min_ghz * 1e9 * FC_MARGIN) ** 2 * own["ss"][1])
    low = 1 / ((2 * math.pi * ctx.limits.fc_lowest_max_ghz * 1e9 / FC_MARGIN) ** 2 * own["ff"][1])
    fixed = max(20e-15, (high - own["ss"][0]) / CAP_WCS)
    span = max(60e-15, (low - own["ff"][0]) / CAP_BCS - fixed)
    weights, step = bank_weights((fixed + span + own["ff"][0]) / (fixed + own["ff"][0]))

    # An off unit keeps a share of itself on the tank, so each unit grows to give its step, and the
    # fixed part gives way to what the off units keep. Two passes settle the shares.
    units = [span * w for w in weights]
    for _ in range(2):
        kept = [_kept(farad, ctx) for farad in units]
        units = [span * w / (1 - k) for w, k in zip(weights, kept)]
    fixed = max(20e-15, fixed - sum(k * farad for k, farad in zip(kept, units)))
    progress(f"size bpf: bank fixed {fixed * 1e15:.0f} fF, units "
             f"{', '.join(f'{farad * 1e15:.0f}' for farad in units)} fF, largest step {100 * (step - 1):.1f}%")
    return _bank(fixed, units, ctx)


def _continuous_trim(builder, tank, progress):
    """The aim of each Ca code, one for every process, and the DAC factor that reaches it at each process."""
    t = builder.targets
    centre = (t["window.g_low"] + t["window.g_high"]) / 2
    trim_c, trim_v = t["temperature.trim_c"], t["supply.trim_v"]
    bounds = t["dac.factor"]

    def g_at(process, temp, vdd, ca, factor):
        return builder.figures(tank, process, temp, vdd, factor, tank_model.Codes(ca, 0)).g

    aims, factors, misses = {}, {}, {}
    for ca in range(CODES):
        spread = []
        for process in PROCESSES:
            factor, here = falling_factor(lambda f: g_at(process, trim_c, trim_v, ca, f), centre, *bounds)
            if not math.isfinite(factor):
                raise SizerError(f"the tank has no readable g from a DAC factor of {bounds[0]:g} to {bounds[1]:g} "
                                 f"at {process} ca {ca}")
            spread += [g_at(process, temp, vdd, ca, factor) - here
                       for temp in t["temperature.levels_c"] for vdd in t["supply.levels_v"]]
        aims[ca] = round(centre - (max(spread) + min(spread)) / 2, 5)
        for process in PROCESSES:
            factor, reached = falling_factor(lambda f: g_at(process, trim_c, trim_v, ca, f), aims[ca], *bounds)
            factors[(process, ca)] = factor
            misses[(process, ca)] = Row("trim", f"{process} 27 C ca {ca}, factor {factor:.3f}", reached, aims[ca],
                                        "max", t["window.q_step"])
    return aims, factors, misses


def _rx_ladder(builder, tank, factors):
    t, ctx = builder.targets, builder.ctx
    x_aim = best_x(t["window.g_high"], ctx.limits.q_min, ctx.limits.gain_min_db)
    width = t["ladders.rx_w_um"]

    def x_less_aim(process, ca):
        def error(ohm):
            trial = replace(tank, rx=_fixed(ohm, width, t))
            return builder.figures(trial, process, t["temperature.trim_c"], t["supply.trim_v"],
                                   factors[(process, ca)], tank_model.Codes(ca, 0)).x - x_aim
        return error

    needed = []
    for process in PROCESSES:
        for ca in range(CODES):
            ohm = falling_root(x_less_aim(process, ca), 50.0, 20000.0, xtol=1.0)
            if ohm is not None:
                needed.append(ohm)
    if not needed:
        raise SizerError("no Rx gives the aimed x at any process and Ca code")
    return shunted(RANGE_MARGIN[0] * min(needed), RANGE_MARGIN[1] * max(needed), int(t["ladders.rx_bits"]), width,
                   ctx)


# The x that balances Q and gain at the top of the g window
def best_x(g_high, q_min, gain_min_db):
    """The x of the largest worst margin of Q and gain at g_high."""
    xs = np.linspace(0.005, 0.3, 2951)
    q = 1 / (xs + g_high)
    gain = 20 * np.log10(xs / (xs + g_high))
    margin = np.minimum((q - q_min) / q_min, (gain - gain_min_db) / 3.0)
    return float(xs[int(np.argmax(margin))])


def _trim(builder, tank, dac, process, aims, factors):
    """The trim table of one process at 27 C and 1.2 V: for each Ca code the Q code nearest its aim, then Rx."""
    t, ctx = builder.targets, builder.ctx
    trim_c, trim_v = t["temperature.trim_c"], t["supply.trim_v"]
    x_aim = best_x(t["window.g_high"], ctx.limits.q_min, ctx.limits.gain_min_db)
    table, monotone = [], []
    for ca in range(CODES):
        gs = [builder.figures(tank, process, trim_c, trim_v, dac.factor(code), tank_model.Codes(ca, 0)).g
              for code in range(dac.codes())]
        q = check.nearest(gs, aims[ca])
        monotone.append(monotone_row(gs, f"{process} ca {ca}", t))
        gs = dict(enumerate(gs))
        steps = [abs(gs[code] - gs[q]) for code in (q - 1, q + 1) if code in gs]
        xs = [builder.figures(tank, process, trim_c, trim_v, dac.factor(q), tank_model.Codes(ca, code)).x
              for code in range(2 ** tank.rx.bits())]
        rx = int(np.argmin([abs(x - x_aim) for x in xs]))
        rx_steps = [abs(xs[k] - xs[rx]) / xs[rx] for k in (rx - 1, rx + 1) if 0 <= k < len(xs)]
        power_up = builder.figures(tank, process, trim_c, trim_v, dac.factor(0), tank_model.Codes(ca, 0))
        table.append({"ca": ca, "q": q, "rx": rx, "aim": aims[ca], "g27": gs[q], "factor": factors[(process, ca)],
                      "q_step_g": max(steps) if steps else math.inf,
                      "rx_step": max(rx_steps) if rx_steps else math.inf,
                      "power_up_g": power_up.g, "power_up_x": xs[0], "x27": xs[rx]})
    return table, monotone


def build(candidate, ctx, progress=print):
    """The bank, the DAC, the Rx ladder and the trim table for a candidate, and every row evaluated."""
    t = ctx.targets
    builder = Builder(candidate, ctx)
    rx0 = _fixed(1000.0, t["ladders.rx_w_um"], t)
    cin = _plates(1.0e-12)[0]

    # Bank along the trim table, until the two agree
    factors = {(p, ca): 1.0 for p in PROCESSES for ca in range(CODES)}
    bank = None
    for _ in range(BANK_PASSES):
        sized = _size_bank(builder, rx0, cin, factors, progress)
        if sized == bank:
            break
        bank = sized
        aims, factors, misses = _continuous_trim(builder, builder.tank(bank, rx0, cin), progress)
    else:
        progress(f"size bpf: the bank and the trim still differ after {BANK_PASSES} passes")

    dac = dac_for(list(factors.values()), t)
    progress(f"size bpf: Q DAC of {dac.bits} bits from {dac.low:.3f} in steps of {dac.lsb:g}; factors "
             f"{min(factors.values()):.3f} to {max(factors.values()):.3f}")
    rx = _rx_ladder(builder, builder.tank(bank, rx0, cin), factors)
    tank = builder.tank(bank, rx, cin)
    trimmed = {p: _trim(builder, tank, dac, p, aims, factors) for p in PROCESSES}
    trim = {p: found[0] for p, found in trimmed.items()}
    check_aims(trim)
    monotone = [row for found in trimmed.values() for row in found[1]]
    rows = list(misses.values()) + monotone + evaluate(builder, tank, dac, trim, factors, progress)
    plate, count = _plates(t["gyrator.bypass_pf"] * 1e-12)
    return Design(candidate, builder.circuit, tank, dac, trim, builder.supply, builder.rails, rows,
                  {"plate": plate, "count": count})


def evaluate(builder, tank, dac, trim, factors, progress=print):
    """Every row at every process, temperature, supply and Ca code with the trim held."""
    ctx, t, limits = builder.ctx, builder.targets, builder.ctx.limits
    rows = []
    gs = {}
    for process in PROCESSES:
        needed = [factors[(process, ca)] for ca in range(CODES)]
        rows.append(reach_row(min(needed), dac, process, "low"))
        rows.append(reach_row(max(needed), dac, process, "high"))
        for temp in t["temperature.levels_c"]:
            corner = ctx.corner(process, temp)
            load = rail_load(builder.op(process, temp, t["supply.trim_v"], 1.0))
            line = builder.supply.line_mv(process, temp, *load)
            rows.append(line_row(line, corner.name, t))
            for vdd in t["supply.levels_v"]:
                where = f"{corner.name} {vdd:g} V"
                point = builder.rails[(process, temp, vdd)]
                rows += rail_rows(point, where, t)
                bands = []
                for entry in trim[process]:
                    op = builder.op(process, temp, vdd, dac.factor(entry["q"]))
                    rows += headroom_rows(op, f"{where} ca {entry['ca']}", t)
                    codes = tank_model.Codes(entry["ca"], entry["rx"])
                    here = f"{where} ca {entry['ca']}"
                    try:
                        figures = tank_model.figures(tank, op, corner, codes, ctx.switches)
                    except tank_model.FilterError as err:
                        rows.append(Row("fc", here, -math.inf, 0.0, "min", 1.0))
                        progress(f"size bpf: {here}: {err}")
                        continue
                    gs.setdefault((process, entry["ca"]), []).append(figures.g)
                    rows += window_rows(figures.g, here, t)
                    rows += loaded_rows(figures, here, limits)
                    bands.append((figures.fc_hz, figures.q_loaded))
                    if vdd == t["supply.trim_v"]:
                        rows += _supply_rows(tank, op, corner, codes, point, figures.fc_hz, here, ctx)
                if vdd != t["supply.trim_v"]:
                    continue
                if process == "ff" and bands:
                    rows.append(coverage_row("inband_1g9", limits.fc_lowest_max_ghz * 1e9, bands, where))
                    rows.append(Row("fc_lowest", where, min(fc for fc, _ in bands) / 1e9,
                                    limits.fc_lowest_max_ghz, "max", 0.1))
                if process == "ss" and bands:
                    rows.append(coverage_row("inband_2g3", limits.fc_highest_min_ghz * 1e9, bands, where))
                    rows.append(Row("fc_highest", where, max(fc for fc, _ in bands) / 1e9,
                                    limits.fc_highest_min_ghz, "min", 0.1))

    # The window's split and the power-up state, per process and Ca code
    for process in PROCESSES:
        for entry in trim[process]:
            values = gs.get((process, entry["ca"]), [])
            drift = max(values) - min(values) if values else math.inf
            rows += split_rows(drift, entry["q_step_g"], entry["rx_step"], f"{process} ca {entry['ca']}", t)
            rows.append(Row("power_up_g", f"{process} ca {entry['ca']}", entry["power_up_g"] - entry["g27"], 0.0,
                            "min", t["window.drift"]))
            rows.append(Row("power_up_x", f"{process} ca {entry['ca']}", entry["power_up_x"] - entry["x27"], 0.0,
                            "min", 0.01))

    # Current at the DAC's top code
    top = dac.factor(dac.codes() - 1)
    for process, temp in (("ff", 85), ("tt", 27)):
        op = builder.op(process, temp, t["supply.trim_v"], top)
        idd = idd_ma(op, builder.circuit, t, builder.supply)
        where = f"{process}_{temp}c {t['supply.trim_v']:g} V, Q code {dac.codes() - 1}"
        if process == "ff":
            rows.append(idd_row(idd, where, limits))
        else:
            rows.append(Row("idd_largest", where, idd, t["budget.largest_ma"], "max", t["budget.largest_ma"]))
    rows.append(quiescent_row(builder.supply.quiescent_a * 1e3, t))

    # Servo damping at ss_0c
    corner = ctx.corner("ss", 0)
    circuit = builder.circuit
    rb = passives.resistor("rhigh", circuit.rb.w_um, circuit.rb.l_um, kit.PASSIVES[corner.res], corner.temp).r
    plate, count, _ = builder.candidate.coupling()
    cc = count * passives.cmim(plate.w_um, plate.l_um, kit.PASSIVES[corner.cap], corner.temp)
    rows.append(servo_row(rb * cc, max(t["servo.path_gain"]), t["servo.settle_hz"], corner.name))
    return rows


def _supply_rows(tank, op, corner, codes, point, fc_hz, where, ctx):
    """Rejection from vdd to out at fc and at the low frequencies: the regulator's rejection from vdd to
    vddf times the tank's transfer from vddf to out, so that every frequency sees the same regulator."""
    t, limits = ctx.targets, ctx.limits

    # vddf driven directly, through a vanishing rail resistor
    direct = replace(op, gyrator=replace(op.gyrator, rail=nodal.Rail(1e-6, op.gyrator.rail.c_farad,
                                                                        op.gyrator.rail.damping_ohm)))
    net = tank_model.network(tank, direct, corner, codes, ctx.switches, driven=True)

    def transfer(frequency):
        gain = complex(nodal.solve(net, 2 * math.pi * frequency, supply=1.0)["out"])
        return gain * regulator.rejection(point, frequency)

    rows = [psrr_row(transfer(fc_hz), where, limits)]
    for frequency in t["rail.low_hz"]:
        rows.append(psrr_row(transfer(frequency), f"{where} {frequency / 1e6:g} MHz", limits, name="psrr_lf"))
    return rows


# Design file

def _size(entry):
    return {key: (round(value, 6) if isinstance(value, float) else value)
            for key, value in entry.__dict__.items()}


def design_document(design, ctx, unmet):
    t = ctx.targets
    tank = design.tank
    candidate = design.candidate
    worst_rows = worst_by_name(design.rows)
    ladder = lambda lad: {"base": [_size(s) for s in lad.base], "across": _size(lad.across),
                          "steps": [_size(s) for s in lad.steps],
                          "switches": [_size(m) for m in lad.switches], "tie": _size(lad.tie)}
    supply = design.supply
    return {
        "generator": f"{GENERATOR} ({__version__}); a generated file, rebuilt by the sizer and never edited",
        "cell": "bpf",
        "kit_version": kit.version(),
        "gyrator": {"m1": _size(design.circuit.m1), "m2": _size(design.circuit.m2),
                    "load": _size(design.circuit.load), "sink": _size(design.circuit.sink),
                    "rb": _size(design.circuit.rb), "n2_v": design.circuit.n2_v,
                    "bypass": {"plate": _size(design.bypass["plate"]), "count": design.bypass["count"]}},
        "currents_ma": {"i1": round(design.circuit.i1_a * 1e3, 4), "i2": round(design.circuit.i2_a * 1e3, 4),
                        "bias_and_servo": t["budget.bias_ma"]},
        "rf": {"ohm": candidate.rf_ohm, "rsil_share": candidate.rsil_share,
               "segments": [_size(s) for s in tank.rf]},
        "coupling": {"plate": _size(tank.coupling), "count": tank.coupling_count},
        "rail": {"level_v": candidate.level_v, "ctat_share": candidate.ctat_share,
                 "reference": reference.document(supply.reference),
                 "regulator": regulator.document(supply.regulator),
                 "vddf_v": {f"{p}_{int(temp)}c {vdd:g} V": round(point.vddf, 5)
                            for (p, temp, vdd), point in sorted(design.rails.items())}},
        "q_dac": {"low": design.dac.low, "lsb": design.dac.lsb, "bits": design.dac.bits},
        "rx_ladder": ladder(tank.rx),
        "cin": _size(tank.cin),
        "bank": {"fixed": _size(tank.bank.fixed), "fixed_count": tank.bank.fixed_count,
                 "units": [_size(u) for u in tank.bank.units], "counts": list(tank.bank.counts),
                 "switches": [_size(m) for m in tank.bank.switches], "hold": _size(tank.bank.hold)},
        "power_up": {"q": 0, "rx": 0},
        "aims": {str(ca): aim for ca, aim in sorted(check_aims(design.trim).items())},
        "trim": {process: [{"ca": e["ca"], "q": e["q"], "rx": e["rx"], "g27": round(e["g27"], 5),
                            "factor": round(e["factor"], 4)} for e in entries]
                 for process, entries in design.trim.items()},
        "worst": {name: {"where": row.where, "value": round(row.value, 5), "limit": round(row.limit, 5),
                         "margin": round(row.margin, 4)} for name, row in sorted(worst_rows.items())},
        "unmet": unmet,
    }


def size(root=".", into=None, best=False, check_jobs=None, progress=print):
    """Run the sizer, and the check in ngspice where check_jobs is given.

    Return (folder, rows, check lines unmet, wall s, core-minutes, ngspice runs).
    """
    root = Path(root)
    start, cpu = time.monotonic(), spice.cpu_seconds()
    targets = read_targets(root / TARGETS_FILE)
    limits = read_limits(root / LIMITS_FILE)
    try:
        corners = {c.name: c for c in tables.corners(root)}
        nmos = tables.load("sg13_lv_nmos", root)
        pmos = tables.load("sg13_lv_pmos", root)
    except tables.TableError as err:
        raise SizerError(str(err)) from None

    switch_model = switches.characterise(root, jobs=SWITCH_JOBS)
    runs = len(corners)
    ctx = Context(targets, limits, nmos, pmos, corners, switch_model)
    ranked = search(ctx, progress)
    built, reasons = [], []
    for number, candidate in enumerate(finalists(ranked, ctx)):
        try:
            found = build(candidate, ctx, progress)
        except FAILED as err:
            reasons.append(str(err))
            continue
        built.append((rows_score(found.rows), -number, found))
        progress(f"size bpf: finalist {number} scores {built[-1][0]:+.3f} built: {candidate}")
    if not built:
        raise SizerError(f"none of the search's finalists can be built: {reasons[0]}")
    design = max(built, key=lambda item: item[:2])[2]
    rows = design.rows
    unmet = sorted({row.name for row in rows if not row.holds})
    binding = worst(rows)
    progress(f"size bpf: worst margin {binding.margin:+.3f} in {binding.name} at {binding.where} "
             f"({binding.value:.4g} against {binding.limit:.4g})")

    if unmet and not best:
        raise SizerError(f"no design meets every row; binding {binding.name} at {binding.where}, best margin "
                         f"{binding.margin:+.3f}")
    folder = Path(into) if into else root / DESIGN_FILE.parent
    write_atomic(folder / DESIGN_FILE.name, json.dumps(design_document(design, ctx, unmet), indent=1) + "\n")

    missed = []
    if check_jobs is not None:
        found, rising, check_runs = check.run(ctx, design, root, jobs=check_jobs)
        check.write(found, folder / check.CHECK_FILE.name)
        missed = rising + check.unmet(found, targets, limits)
        runs += check_runs
    wall = time.monotonic() - start
    return folder, rows, missed, wall, (spice.cpu_seconds() - cpu) / 60, runs
