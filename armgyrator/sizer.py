"""The corner-aware sizer of the filter bpf.

The sizer searches the gyrator's widths, length and branch currents, the
coupling capacitors of the Rf ladder and the rsil share of Rf with scipy's
differential evolution, on the tank's own loss g with the trim set at 27 C
and 1.2 V and held over temperature and supply. It then builds the Ca bank,
the Rf and Rx ladders and the trim table for the best candidate and
evaluates every row at every corner, temperature, supply and Ca code. Each
row carries a margin scaled to its own limit, and the design's figure of
merit is the worst of them.
"""

import json
import math
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, differential_evolution

from . import __version__, bias, check, design, filter as tank_model, kit, nodal, passives, spice, switches, tables
from .netlist import write_atomic

TARGETS_FILE = Path("design") / "bpf.targets.toml"
LIMITS_FILE = Path("signoff") / "bpf.limits.toml"
DESIGN_FILE = Path("design") / "bpf.json"
GENERATOR = "armgyrator size bpf"
PROCESSES = ("tt", "ss", "ff")
SWITCH_JOBS = 3

# Saturation voltage taken near and below threshold, about 4 kT/q
WEAK_SATURATION_V = 0.1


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


def read_limits(path=LIMITS_FILE):
    """The specification's numbers that the sizer works to."""
    data = _toml(path, "limits file")
    rows = {row.get("name"): row for row in data.get("spec", []) if isinstance(row, dict)}
    wanted = {"fc_lowest": "max", "fc_highest": "min", "q_loaded": "min", "gain": "min",
              "idd": "max", "psrr_fc": "min"}
    for name, side in wanted.items():
        if name not in rows:
            raise SizerError(f"the limits file {path} has no spec row '{name}'")
        if side not in rows[name]:
            raise SizerError(f"the limits file's row '{name}' has no {side}")
    if "max" not in rows["gain"]:
        raise SizerError("the limits file's row 'gain' has no max")
    value = lambda name, side: _number(rows[name], side, f"limits file's row '{name}'")
    return Limits(value("fc_lowest", "max"), value("fc_highest", "min"), value("q_loaded", "min"),
                  value("gain", "min"), value("gain", "max"), value("idd", "max"), value("psrr_fc", "min"))


TARGET_KEYS = (
    "supply.levels_v", "supply.trim_v", "temperature.levels_c", "temperature.trim_c",
    "window.g_low", "window.g_high", "window.drift", "window.rf_step", "window.rx_step",
    "headroom.servo_v", "headroom.saturation_v", "budget.typical_ma", "budget.bias_ma",
    "rail.r_ohm", "rail.decap_pf", "rail.damping_ohm", "rail.rc_ns", "servo.path_gain", "servo.settle_hz",
    "gyrator.n2_v", "gyrator.finger_um", "gyrator.m1_lengths_um", "gyrator.m2_lengths_um", "gyrator.w1_um",
    "gyrator.w2_um", "gyrator.i1_ma", "gyrator.i2_ma", "gyrator.coupling_pf", "gyrator.bias_l_um",
    "gyrator.bias_density_ua_um", "gyrator.rb.w_um", "gyrator.rb.l_um", "ladders.rf_bits", "ladders.rx_bits",
    "ladders.rf_w_um", "ladders.rx_w_um", "ladders.switch.l_um", "ladders.switch.ron_share",
    "ladders.tie.w_um", "ladders.tie.l_um", "ladders.rsil_share", "bank.units", "bank.switch.w_um",
    "bank.switch.l_um", "bank.switch.fingers", "bank.hold.w_um", "bank.hold.l_um",
    "search.seed", "search.population", "search.generations", "search.start.w1_um", "search.start.w2_um",
    "search.start.l1_um", "search.start.l2_um", "search.start.i1_ma", "search.start.i2_ma",
    "search.start.coupling_pf", "search.start.rsil_share",
)


# Targets that are lists; every other target is one number
TARGET_LISTS = {"supply.levels_v": None, "temperature.levels_c": None, "gyrator.m1_lengths_um": None,
                "gyrator.m2_lengths_um": None, "gyrator.w1_um": 2, "gyrator.w2_um": 2, "gyrator.i1_ma": 2,
                "gyrator.i2_ma": 2, "gyrator.coupling_pf": 2,
                "ladders.rsil_share": 2, "servo.path_gain": 2}


def read_targets(path=TARGETS_FILE):
    """Our own design targets, every key present and a number, or a list of numbers where one is due."""
    data = _toml(path, "targets file")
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
    m2_sat = max(op.m2.vgs - op.m2.vth, WEAK_SATURATION_V) + targets["headroom.saturation_v"]
    load_sat = max(op.load.vgs - op.load.vth, WEAK_SATURATION_V) + targets["headroom.saturation_v"]
    return [
        Row("headroom", where, op.n3, vdd - targets["headroom.servo_v"], "max", 0.1),
        Row("saturation_m2", where, op.vddf - op.out, m2_sat, "min", 0.1),
        Row("saturation_load", where, op.vddf - op.gyrator.n2_v, load_sat, "min", 0.1),
    ]


def window_rows(g, where, targets):
    return [Row("g_low", where, g, targets["window.g_low"], "min", targets["window.drift"]),
            Row("g_high", where, g, targets["window.g_high"], "max", targets["window.drift"])]


def split_rows(drift, rf_step_g, rx_step, where, targets):
    return [Row("drift", where, drift, targets["window.drift"], "max", targets["window.drift"]),
            Row("rf_step", where, rf_step_g, targets["window.rf_step"], "max", targets["window.rf_step"]),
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


def psrr_row(transfer, where, limits):
    rejection = -20 * math.log10(abs(transfer)) if transfer != 0 else math.inf
    return Row("psrr_fc", where, rejection, limits.psrr_fc_min_db, "min", limits.psrr_fc_min_db)


def servo_row(tau_s, path_gain, settle_hz, where):
    """The servo's highest unity-gain frequency that keeps the Cc loop damped, against the one it needs."""
    highest = 1 / (path_gain * (1 + path_gain) * tau_s) / (2 * math.pi)
    return Row("servo", where, highest, settle_hz, "min", settle_hz)


# Candidates

def _mos(fingers, l_um, targets):
    return nodal.Mos(fingers * targets["gyrator.finger_um"], l_um, int(fingers))


def _bias_device(current_a, targets):
    """A mirror device of the bias length at the bias density, in an even count of fingers."""
    finger = targets["gyrator.finger_um"]
    count = max(2, 2 * round(current_a / (targets["gyrator.bias_density_ua_um"] * 1e-6) / (2 * finger)))
    return nodal.Mos(count * finger, targets["gyrator.bias_l_um"], count)


PLATE_MIN_UM, PLATE_MAX_UM = design.LIMITS["cmim"]["w_um"]


def _plates(farad):
    """Equal square cmim plates that make about the given capacitance at typ and 27 C: (plate, count)."""
    largest = passives.cmim(PLATE_MAX_UM, PLATE_MAX_UM, "typ", 27.0)
    count = max(1, math.ceil(farad / largest))
    side = math.sqrt(farad / count / passives.cap_carea["typ"])
    side = max(PLATE_MIN_UM, min(PLATE_MAX_UM, design.to_grid(side)))
    return nodal.Plate(side, side), count


@dataclass(frozen=True)
class Candidate:
    """The variables of the search, at tt, 27 C and 1.2 V."""
    fingers1: int
    fingers2: int
    l1_um: float
    l2_um: float
    i1_a: float
    i2_a: float
    coupling_pf: float
    rsil_share: float

    def coupling(self):
        """The plate and count of each coupling capacitor, and its capacitance at typ and 27 C."""
        plate, count = _plates(self.coupling_pf * 1e-12)
        return plate, count, count * passives.cmim(plate.w_um, plate.l_um, "typ", 27.0)


def gyrator(candidate, targets):
    return nodal.Gyrator(
        m1=_mos(candidate.fingers1, candidate.l1_um, targets), m2=_mos(candidate.fingers2, candidate.l2_um, targets),
        load=_bias_device(candidate.i1_a, targets), sink=_bias_device(candidate.i2_a, targets),
        i1_a=candidate.i1_a, i2_a=candidate.i2_a, rf=nodal.Bar(targets["ladders.rf_w_um"], 4.0),
        cc=candidate.coupling()[0],
        rb=nodal.Bar(targets["gyrator.rb.w_um"], targets["gyrator.rb.l_um"]),
        rail=nodal.Rail(targets["rail.r_ohm"], targets["rail.decap_pf"] * 1e-12, targets["rail.damping_ohm"]),
        n2_v=targets["gyrator.n2_v"], vdd=targets["supply.trim_v"])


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
        self._reference = (None, None)

    def corner(self, process, temp_c):
        name = f"{process}_{int(temp_c)}c"
        if name not in self.corners:
            raise SizerError(f"the tables hold no corner {name}")
        return self.corners[name]

    def operating_point(self, circuit, process, temp_c, vdd):
        corner = self.corner(process, temp_c)
        key = (circuit.m1, circuit.m2, circuit.i1_a, circuit.i2_a)
        if self._reference[0] != key:
            self._reference = (key, bias.reference_gm(circuit, self.corners, self.nmos, self.pmos))
        biased = bias.at_corner(circuit, self.corners, corner, vdd, self.nmos, self.pmos, self._reference[1])
        return nodal.operating_point(biased, corner, self.nmos, self.pmos)


# Bars of a given resistance

# Bars shorter than SHORTEST_BAR_UM get a wider bar, up to the generator's widest
SHORTEST_BAR_UM = 2.0
LEAST_BAR_UM = design.LIMITS["rppd"]["l_um"][0]
WIDEST_BAR_UM = design.LIMITS["rppd"]["w_um"][1]


def bar(kind, ohm, w_um=None):
    """Bars of about ohm at typ and 27 C: the width widened for short values, and equal bars in series for
    values longer than the generator's longest bar."""
    if ohm <= 0:
        raise SizerError(f"a {kind} bar of {ohm:.3g} ohm cannot be drawn")
    width = w_um or 1.0
    for _ in range(8):
        length = passives.length_for(kind, width, ohm)
        if length >= SHORTEST_BAR_UM or width >= WIDEST_BAR_UM:
            break
        width = min(WIDEST_BAR_UM, design.to_grid(width * 2))
    if length < LEAST_BAR_UM:
        raise SizerError(f"a {kind} bar of {ohm:.3g} ohm would be {length:.3g} um long at {width:g} um wide, "
                         f"shorter than {LEAST_BAR_UM:g} um")
    count = math.ceil(length / LONGEST_BAR_UM)
    if count > 1:
        length = passives.length_for(kind, width, ohm / count)
    return tank_model.Segment(kind, width, design.to_grid(length), count)


LONGEST_BAR_UM = design.LIMITS["rppd"]["l_um"][1]


# Search proxy

def with_rf(op, ohm, share, section, coupling_farad=None):
    """The operating point with Rf of ohm at typ and 27 C, a share of it rsil, at the corner's section
    and temperature; coupling_farad, where given, is each of the two capacitors around it."""
    ratio = {kind: passives.resistor(kind, 1.0, 10.0, section, op.temp_c).r
             / passives.resistor(kind, 1.0, 10.0, "typ", 27.0).r for kind in ("rppd", "rsil")}
    r = ohm * ((1 - share) * ratio["rppd"] + share * ratio["rsil"])
    changed = replace(op, rf=passives.Resistor(r=r, c_end=op.rf.c_end, r_body=r, r_heads=0.0))
    return changed if coupling_farad is None else replace(changed, cc_farad=coupling_farad / 2)


def loss(op, frequency_hz):
    """1/Q of the inductor alone, NaN where it is not inductive."""
    inductance, quality = nodal.inductor(op, frequency_hz)
    if inductance <= 0:
        return math.nan
    return 1 / quality


def trim_ohm(op, target, share, section, frequency_hz, coupling_farad=None, lowest=200.0, highest=6000.0):
    """(Rf, g there): where g falls through target on its way down, else where g is least."""
    def g_at(r):
        return loss(with_rf(op, r, share, section, coupling_farad), frequency_hz)

    values = np.geomspace(lowest, highest, 48)
    gs = np.array([g_at(r) for r in values])
    for k in range(len(values) - 1):
        if math.isfinite(gs[k]) and math.isfinite(gs[k + 1]) and gs[k] > target >= gs[k + 1]:
            ohm = brentq(lambda r: g_at(r) - target, values[k], values[k + 1], xtol=0.01)
            return ohm, target
    finite = np.where(np.isfinite(gs), gs, np.inf)
    least = int(np.argmin(finite))
    return float(values[least]), float(finite[least])


# The search trims Rf at each end of the band on its own, as the trim table does per Ca code
PROXY_HZ = (1.9e9, 2.3e9)


def conditions(ctx, circuit, process):
    """(corner, vdd, where, operating point) at each temperature and supply of a process."""
    t = ctx.targets
    for temp in t["temperature.levels_c"]:
        corner = ctx.corner(process, temp)
        for vdd in t["supply.levels_v"]:
            yield corner, vdd, f"{corner.name} {vdd:g} V", ctx.operating_point(circuit, process, temp, vdd)


def proxy_rows(candidate, ctx):
    """Rows of the search: headroom and idd everywhere, and g at each end of the band with Rf trimmed per
    process."""
    t = ctx.targets
    circuit = gyrator(candidate, t)
    coupling = candidate.coupling()[2]
    centre = (t["window.g_low"] + t["window.g_high"]) / 2
    rows = []
    for process in PROCESSES:
        trim_corner = ctx.corner(process, t["temperature.trim_c"])
        op = ctx.operating_point(circuit, process, t["temperature.trim_c"], t["supply.trim_v"])
        section = kit.PASSIVES[trim_corner.res]
        trims = []
        for frequency in PROXY_HZ:
            ohm, reached = trim_ohm(op, centre, candidate.rsil_share, section, frequency, coupling)
            rows.append(Row("trim", f"{process} 27 C {frequency / 1e9:g} GHz", reached, centre, "max",
                            t["window.drift"]))
            trims.append((frequency, ohm, []))
        for corner, vdd, where, here in conditions(ctx, circuit, process):
            rows += headroom_rows(here, where, t)
            for frequency, ohm, gs in trims:
                g = loss(with_rf(here, ohm, candidate.rsil_share, kit.PASSIVES[corner.res], coupling), frequency)
                gs.append(g if math.isfinite(g) else math.inf)
                rows += window_rows(g, f"{where} {frequency / 1e9:g} GHz", t)
            if corner.name == "ff_85c" and vdd == t["supply.trim_v"]:
                rows.append(idd_row(idd_ma(here, circuit, t), where, ctx.limits))
        for frequency, _, gs in trims:
            rows.append(Row("drift", f"{process} {frequency / 1e9:g} GHz", max(gs) - min(gs), t["window.drift"],
                            "max", t["window.drift"]))
    return rows


def idd_ma(op, reference, targets):
    """Branch currents and the bias and servo, which scale with the branch currents."""
    branches = op.gyrator.i1_a + op.gyrator.i2_a
    scale = branches / (reference.i1_a + reference.i2_a)
    return branches * 1e3 + targets["budget.bias_ma"] * scale


# Search

def _candidate(vector, targets):
    finger = targets["gyrator.finger_um"]
    fingers1 = max(2, 2 * round(vector[0] / (2 * finger)))
    fingers2 = max(2, 2 * round(vector[1] / (2 * finger)))

    def pick(lengths, where):
        return lengths[min(len(lengths) - 1, int(where * len(lengths)))]

    return Candidate(fingers1, fingers2, pick(targets["gyrator.m1_lengths_um"], vector[2]),
                     pick(targets["gyrator.m2_lengths_um"], vector[3]), round(vector[4], 6) * 1e-3,
                     round(vector[5], 6) * 1e-3, round(vector[6], 2), round(vector[7], 3))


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
            start("coupling_pf"), start("rsil_share")]


VARIABLES = 8


def search_size(targets):
    """Candidates that the search draws: its population and each generation's."""
    return int(targets["search.population"]) * VARIABLES * (int(targets["search.generations"]) + 1)


def search(ctx, progress=print):
    """Differential evolution over the candidate's variables; return (best candidate, its worst margin)."""
    t = ctx.targets
    bounds = [tuple(t["gyrator.w1_um"]), tuple(t["gyrator.w2_um"]), (0.0, 1.0), (0.0, 1.0),
              tuple(t["gyrator.i1_ma"]), tuple(t["gyrator.i2_ma"]), tuple(t["gyrator.coupling_pf"]),
              tuple(t["ladders.rsil_share"])]
    seen = {}

    def objective(vector):
        candidate = _candidate(vector, t)
        if candidate not in seen:
            ctx.evaluations += 1
            try:
                seen[candidate] = worst(proxy_rows(candidate, ctx)).margin
            except (bias.BiasError, nodal.NodalError, tank_model.FilterError, tables.TableError):
                seen[candidate] = -1e3
            if not math.isfinite(seen[candidate]):
                seen[candidate] = -1e3
        return -seen[candidate]

    population = int(t["search.population"])
    result = differential_evolution(objective, bounds, seed=int(t["search.seed"]), popsize=population,
                                    maxiter=int(t["search.generations"]), polish=False, tol=0, init="latinhypercube",
                                    updating="immediate", x0=start_vector(t))
    best = _candidate(result.x, t)
    progress(f"size bpf: search done, {ctx.evaluations} candidates, best worst margin {seen[best]:+.3f}")
    return best, seen[best]


# Construction of the bank, the ladders and the trim table

CODES = 8


def _tank(circuit, candidate, rf, rx, cin, bank):
    plate, count, _ = candidate.coupling()
    return tank_model.Tank(gyrator=circuit, coupling=plate, coupling_count=count, rf=rf, rx=rx, cin=cin, bank=bank)


def _tie(targets):
    return nodal.Bar(targets["ladders.tie.w_um"], targets["ladders.tie.l_um"])


def _base(ohm, share, width, targets):
    """A ladder of one fixed value without steps, a share of it rsil."""
    segments = []
    if share > 0:
        segments.append(bar("rsil", ohm * share))
    if share < 1:
        segments.append(bar("rppd", ohm * (1 - share), width))
    return tank_model.Ladder(base=tuple(segments), across=None, steps=(), switches=(), tie=_tie(targets))


def _switch_for(branch_ohm, ctx):
    """The fewest even fingers whose on-resistance at tt, 27 C and 1.2 V is within its share of the branch."""
    t = ctx.targets
    finger = switches.FINGER_UM
    for fingers in range(2, 2 * MAX_SWITCH_FINGERS + 1, 2):
        on = ctx.switches.on("tt_27c", t["supply.trim_v"], fingers * finger, fingers).r_on
        if on <= t["ladders.switch.ron_share"] * branch_ohm:
            return nodal.Mos(fingers * finger, t["ladders.switch.l_um"], fingers), on
    raise SizerError(f"no switch of up to {2 * MAX_SWITCH_FINGERS} fingers has its on-resistance within "
                     f"{t['ladders.switch.ron_share']:g} of a {branch_ohm:.0f} ohm branch")


MAX_SWITCH_FINGERS = 64

# The shunt bars are long, so they are drawn at the narrowest width to keep their capacitance down
STEP_W_UM = design.LIMITS["rppd"]["w_um"][0]

# Rppd left in the base below this value goes into the shunted segment instead
LEAST_BASE_OHM = 30.0


def shunted(low, high, bits, share, width, ctx):
    """A ladder from about low ohm (every step on) to high ohm (every step off) at tt and 27 C.

    The steps are binary conductances across one segment of twice the span,
    so that each step of the code moves the ladder by a fraction of an ohm to
    a few ohm with bars of hundreds of ohm and more. A share of the mean value
    goes into an rsil bar in the base.
    """
    t = ctx.targets
    span = high - low
    if span <= 0 or low <= 0:
        raise SizerError(f"a ladder from {low:.0f} to {high:.0f} ohm cannot be built")
    rsil = share * (low + high) / 2
    across = min(2 * span, max(1.2 * span, high - rsil))
    rsil = max(0.0, min(rsil, high - across))
    rppd = high - across - rsil
    if rppd < LEAST_BASE_OHM:
        across, rppd = across + rppd, 0.0
    if across < 1.1 * span:
        raise SizerError(f"a ladder from {low:.0f} to {high:.0f} ohm leaves its shunted segment too small")

    # Binary conductances that take the shunted segment down by the span
    total = span / (across * (across - span))
    base = ([bar("rsil", rsil)] if rsil > 0 else []) + ([bar("rppd", rppd, width)] if rppd > 0 else [])
    steps, devices = [], []
    for k in range(bits):
        branch = (2 ** bits - 1) / (total * 2 ** k)
        device, on = _switch_for(branch, ctx)
        steps.append(bar("rppd", branch - on, STEP_W_UM))
        devices.append(device)
    return tank_model.Ladder(base=tuple(base), across=bar("rppd", across, width), steps=tuple(steps),
                             switches=tuple(devices), tie=_tie(t))


def _bank(fixed_farad, unit_farads, targets):
    switch = nodal.Mos(targets["bank.switch.w_um"], targets["bank.switch.l_um"], int(targets["bank.switch.fingers"]))
    fixed, fixed_count = _plates(max(fixed_farad, 20e-15))
    plates = [_plates(farad) for farad in unit_farads]
    return tank_model.Bank(fixed=fixed, fixed_count=fixed_count, units=tuple(p for p, _ in plates),
                           counts=tuple(c for _, c in plates), switches=tuple(switch for _ in plates),
                           hold=nodal.Bar(targets["bank.hold.w_um"], targets["bank.hold.l_um"]))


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


@dataclass
class Design:
    candidate: Candidate
    circuit: nodal.Gyrator
    tank: tank_model.Tank
    trim: dict  # process: list of {"ca", "rf", "rx", "g27", "target"}
    rows: list


def _figures(ctx, tank, op, process, temp_c, codes):
    corner = ctx.corner(process, temp_c)
    return tank_model.figures(tank, op, corner, codes, ctx.switches)


def _offsets(ctx, candidate, circuit, process, ohms, coupling):
    """g at every temperature and supply less g at 27 C and 1.2 V, from the inductor alone with Rf trimmed at
    each end of the band."""
    t = ctx.targets
    offsets = []
    gs = {}
    for corner, vdd, _, op in conditions(ctx, circuit, process):
        for frequency, ohm in zip(PROXY_HZ, ohms):
            gs[(corner.temp, vdd, frequency)] = loss(
                with_rf(op, ohm, candidate.rsil_share, kit.PASSIVES[corner.res], coupling), frequency)
    for (temp, vdd, frequency), g in gs.items():
        offsets.append(g - gs[(t["temperature.trim_c"], t["supply.trim_v"], frequency)])
    return offsets


def falling_root(function, low, high, points=16, xtol=0.5):
    """The first point between low and high where function falls through zero, or None."""
    values = np.geomspace(low, high, points)
    signs = []
    for value in values:
        try:
            signs.append(function(value))
        except tank_model.FilterError:
            signs.append(math.nan)
    for k in range(points - 1):
        if math.isfinite(signs[k]) and math.isfinite(signs[k + 1]) and signs[k] > 0 >= signs[k + 1]:
            return brentq(function, values[k], values[k + 1], xtol=xtol)
    return None


def build(candidate, ctx, progress=print):
    """The bank, the ladders and the trim table for a candidate, and every row evaluated."""
    t = ctx.targets
    circuit = gyrator(candidate, t)
    coupling = candidate.coupling()[2]
    centre = (t["window.g_low"] + t["window.g_high"]) / 2
    trim_c, trim_v = t["temperature.trim_c"], t["supply.trim_v"]
    ops = {p: ctx.operating_point(circuit, p, trim_c, trim_v) for p in PROCESSES}

    # Aim of g at 27 C for each process, centring its predicted drift in the window
    aim, first = {}, {}
    for process in PROCESSES:
        section = kit.PASSIVES[ctx.corner(process, trim_c).res]
        ohms = [trim_ohm(ops[process], centre, candidate.rsil_share, section, f, coupling)[0] for f in PROXY_HZ]
        offsets = _offsets(ctx, candidate, circuit, process, ohms, coupling)
        aim[process] = centre - (max(offsets) + min(offsets)) / 2
        first[process] = math.sqrt(ohms[0] * ohms[1])

    # Bank from the tank with a plain Rf, then the Rf ladder around the bank
    rx0 = _base(1000.0, 0.0, t["ladders.rx_w_um"], t)
    cin = _plates(1.0e-12)[0]
    plain = {p: _base(first[p], candidate.rsil_share, t["ladders.rf_w_um"], t) for p in PROCESSES}
    bank = _size_bank(ctx, circuit, candidate, plain, rx0, cin, ops, progress)
    rf = _rf_ladder(ctx, circuit, candidate, bank, rx0, cin, ops, aim, first, progress)

    # Rx ladder for the x that balances Q and gain over the predicted g
    rx = _rx_ladder(ctx, circuit, candidate, rf, cin, bank, ops)
    tank = _tank(circuit, candidate, rf, rx, cin, bank)

    trim = {p: _trim(ctx, tank, ops[p], p, aim[p]) for p in PROCESSES}
    rows = evaluate(ctx, candidate, circuit, tank, trim, progress)
    return Design(candidate, circuit, tank, trim, rows)


def _size_bank(ctx, circuit, candidate, ladders, rx, cin, ops, progress):
    """The bank from the tank's own capacitance at the binding corners, ss for 2.3 GHz and ff for 1.9 GHz."""
    t = ctx.targets
    empty = _bank(20e-15, [20e-15] * int(t["bank.units"]), t)
    own = {}
    for process in ("ss", "ff"):
        tank = _tank(circuit, candidate, ladders[process], rx, cin, empty)
        figures = _figures(ctx, tank, ops[process], process, t["temperature.trim_c"], tank_model.Codes(0, 0, 0))
        own[process] = (figures.c_farad, 1 / ((2 * math.pi * figures.fc_hz) ** 2 * figures.c_farad))
    high = 1 / ((2 * math.pi * ctx.limits.fc_highest_min_ghz * 1e9 * FC_MARGIN) ** 2 * own["ss"][1])
    low = 1 / ((2 * math.pi * ctx.limits.fc_lowest_max_ghz * 1e9 / FC_MARGIN) ** 2 * own["ff"][1])
    fixed = max(20e-15, (high - own["ss"][0]) / CAP_WCS)
    span = max(60e-15, (low - own["ff"][0]) / CAP_BCS - fixed)
    weights, step = bank_weights((fixed + span + own["ff"][0]) / (fixed + own["ff"][0]))
    progress(f"size bpf: bank fixed {fixed * 1e15:.0f} fF, units "
             f"{', '.join(f'{span * w * 1e15:.0f}' for w in weights)} fF, largest step {100 * (step - 1):.1f}%")
    return _bank(fixed, [span * w for w in weights], t)


def _rf_ladder(ctx, circuit, candidate, bank, rx, cin, ops, aim, first, progress):
    """The Rf ladder that spans the Rf of every process and Ca code, and its middle code."""
    t = ctx.targets

    def g_less_aim(process, ca):
        def error(ohm):
            tank = _tank(circuit, candidate, _base(ohm, candidate.rsil_share, t["ladders.rf_w_um"], t), rx, cin,
                         bank)
            return _figures(ctx, tank, ops[process], process, t["temperature.trim_c"],
                            tank_model.Codes(ca, 0, 0)).g - aim[process]
        return error

    needed = []
    for process in PROCESSES:
        for ca in range(CODES):
            ohm = falling_root(g_less_aim(process, ca), first[process] * 0.4, first[process] * 2.5)
            if ohm is not None:
                needed.append(ohm)
    if not needed:
        needed = list(first.values())
        progress("size bpf: no Rf brings g to its aim at any process and Ca code; the ladder spans the search's trim")
    bits = int(t["ladders.rf_bits"])
    low, high = RANGE_MARGIN[0] * min(needed), RANGE_MARGIN[1] * max(needed)

    # The switches' capacitance moves g at a given resistance, so the ends are widened until the
    # first code lies above the aim and the last below it at every process and Ca code
    for _ in range(WIDENING_PASSES):
        ladder = shunted(low, high, bits, candidate.rsil_share, t["ladders.rf_w_um"], ctx)
        tank = _tank(circuit, candidate, ladder, rx, cin, bank)
        ends = []
        for process in PROCESSES:
            for ca in range(CODES):
                ends.append([_figures(ctx, tank, ops[process], process, t["temperature.trim_c"],
                                      tank_model.Codes(ca, code, 0)).g - aim[process]
                             for code in (0, 2 ** bits - 1)])
        short_low = min(first for first, _ in ends) < 0
        short_high = max(last for _, last in ends) > 0
        if not (short_low or short_high):
            break
        low, high = low / (WIDENING if short_low else 1.0), high * (WIDENING if short_high else 1.0)
    progress(f"size bpf: Rf needed {min(needed):.0f} to {max(needed):.0f} ohm at {len(needed)} of "
             f"{len(PROCESSES) * CODES} codes, ladder {low:.0f} to {high:.0f} ohm")
    return ladder


WIDENING_PASSES = 4
WIDENING = 1.15


FC_MARGIN = 1.03
CAP_WCS = 1.1
CAP_BCS = 0.9

# Each ladder reaches a little beyond the values that the trim needs
RANGE_MARGIN = (0.97, 1.03)


# The x that balances Q and gain at the top of the g window
def best_x(g_high, q_min, gain_min_db):
    """The x of the largest worst margin of Q and gain at g_high."""
    xs = np.linspace(0.005, 0.3, 2951)
    q = 1 / (xs + g_high)
    gain = 20 * np.log10(xs / (xs + g_high))
    margin = np.minimum((q - q_min) / q_min, (gain - gain_min_db) / 3.0)
    return float(xs[int(np.argmax(margin))])


def _rx_ladder(ctx, circuit, candidate, rf, cin, bank, ops):
    t = ctx.targets
    x_aim = best_x(t["window.g_high"], ctx.limits.q_min, ctx.limits.gain_min_db)
    width = t["ladders.rx_w_um"]

    def x_less_aim(process, ca):
        def error(ohm):
            tank = _tank(circuit, candidate, rf, _base(ohm, 0.0, width, t), cin, bank)
            return _figures(ctx, tank, ops[process], process, t["temperature.trim_c"],
                            tank_model.Codes(ca, 0, 0)).x - x_aim
        return error

    needed = []
    for process in PROCESSES:
        for ca in range(CODES):
            ohm = falling_root(x_less_aim(process, ca), 50.0, 20000.0, xtol=1.0)
            if ohm is not None:
                needed.append(ohm)
    if not needed:
        raise SizerError("no Rx gives the aimed x at any process and Ca code")
    return shunted(RANGE_MARGIN[0] * min(needed), RANGE_MARGIN[1] * max(needed), int(t["ladders.rx_bits"]), 0.0,
                   width, ctx)


def _trim(ctx, tank, op, process, aim):
    """The trim table of one process at 27 C and 1.2 V: for each Ca code the Rf code nearest the aim, then Rx."""
    t = ctx.targets
    x_aim = best_x(t["window.g_high"], ctx.limits.q_min, ctx.limits.gain_min_db)
    table = []
    for ca in range(CODES):
        gs = []
        for code in range(2 ** tank.rf.bits()):
            try:
                gs.append(_figures(ctx, tank, op, process, t["temperature.trim_c"], tank_model.Codes(ca, code, 0)).g)
            except tank_model.FilterError:
                gs.append(math.nan)
        rf = int(np.nanargmin([abs(g - aim) for g in gs]))
        neighbours = [abs(gs[k] - gs[rf]) for k in (rf - 1, rf + 1) if 0 <= k < len(gs) and math.isfinite(gs[k])]
        xs = [_figures(ctx, tank, op, process, t["temperature.trim_c"], tank_model.Codes(ca, rf, code)).x
              for code in range(2 ** tank.rx.bits())]
        rx = int(np.argmin([abs(x - x_aim) for x in xs]))
        steps = [abs(xs[k] - xs[rx]) / xs[rx] for k in (rx - 1, rx + 1) if 0 <= k < len(xs)]
        table.append({"ca": ca, "rf": rf, "rx": rx, "g27": gs[rf], "aim": aim,
                      "rf_step_g": max(neighbours) if neighbours else math.inf,
                      "rx_step": max(steps) if steps else math.inf,
                      "power_up_g": gs[0], "power_up_x": xs[0], "x27": xs[rx]})
    return table


def evaluate(ctx, candidate, circuit, tank, trim, progress=print):
    """Every row at every process, temperature, supply and Ca code with the trim held."""
    t, limits = ctx.targets, ctx.limits
    rows = []
    gs = {}
    for process in PROCESSES:
        for corner, vdd, where, op in conditions(ctx, circuit, process):
            rows += headroom_rows(op, where, t)
            if corner.name == "ff_85c" and vdd == t["supply.trim_v"]:
                rows.append(idd_row(idd_ma(op, circuit, t), where, limits))
            bands = []
            for entry in trim[process]:
                codes = tank_model.Codes(entry["ca"], entry["rf"], entry["rx"])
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
                    net = tank_model.network(tank, op, corner, codes, ctx.switches, driven=True)
                    transfer = nodal.solve(net, 2 * math.pi * figures.fc_hz, supply=1.0)["out"]
                    rows.append(psrr_row(complex(transfer), here, limits))
            if process == "ff" and bands:
                rows.append(coverage_row("inband_1g9", limits.fc_lowest_max_ghz * 1e9, bands, where))
                rows.append(Row("fc_lowest", where, min(fc for fc, _ in bands) / 1e9,
                                limits.fc_lowest_max_ghz, "max", 0.1))
            if process == "ss" and bands:
                rows.append(coverage_row("inband_2g3", limits.fc_highest_min_ghz * 1e9, bands, where))
                rows.append(Row("fc_highest", where, max(fc for fc, _ in bands) / 1e9,
                                limits.fc_highest_min_ghz, "min", 0.1))

    # The window's split, per process and Ca code
    for process in PROCESSES:
        for entry in trim[process]:
            values = gs.get((process, entry["ca"]), [])
            drift = max(values) - min(values) if values else math.inf
            rows += split_rows(drift, entry["rf_step_g"], entry["rx_step"], f"{process} ca {entry['ca']}", t)
            rows.append(Row("power_up_g", f"{process} ca {entry['ca']}", entry["power_up_g"] - entry["g27"], 0.0,
                            "min", t["window.drift"]))
            rows.append(Row("power_up_x", f"{process} ca {entry['ca']}", entry["power_up_x"] - entry["x27"], 0.0,
                            "min", 0.01))

    # Rail's RC and the typical current
    rc = t["rail.r_ohm"] * t["rail.decap_pf"] * 1e-3
    rows.append(Row("rail_rc", "vddf", rc, t["rail.rc_ns"], "min", t["rail.rc_ns"]))
    typical = ctx.operating_point(circuit, "tt", t["temperature.trim_c"], t["supply.trim_v"])
    rows.append(Row("idd_typical", "tt_27c 1.2 V", idd_ma(typical, circuit, t), t["budget.typical_ma"], "max",
                    t["budget.typical_ma"]))

    # Servo damping at ss_0c
    corner = ctx.corner("ss", 0)
    rb = passives.resistor("rhigh", circuit.rb.w_um, circuit.rb.l_um, kit.PASSIVES[corner.res], corner.temp).r
    plate, count, _ = candidate.coupling()
    cc = count * passives.cmim(plate.w_um, plate.l_um, kit.PASSIVES[corner.cap], corner.temp) / 2
    rows.append(servo_row(rb * cc, max(t["servo.path_gain"]), t["servo.settle_hz"], corner.name))
    return rows


# Design file

def _size(entry):
    return {key: (round(value, 6) if isinstance(value, float) else value)
            for key, value in entry.__dict__.items()}


def design_document(design, ctx, unmet):
    t = ctx.targets
    tank = design.tank
    worst_rows = worst_by_name(design.rows)
    ladder = lambda lad: {"base": [_size(s) for s in lad.base], "across": _size(lad.across),
                          "steps": [_size(s) for s in lad.steps],
                          "switches": [_size(m) for m in lad.switches], "tie": _size(lad.tie)}
    return {
        "generator": f"{GENERATOR} ({__version__}); a generated file, rebuilt by the sizer and never edited",
        "cell": "bpf",
        "kit_version": kit.version(),
        "gyrator": {"m1": _size(design.circuit.m1), "m2": _size(design.circuit.m2),
                    "load": _size(design.circuit.load), "sink": _size(design.circuit.sink),
                    "rb": _size(design.circuit.rb), "n2_v": design.circuit.n2_v},
        "currents_ma": {"i1": round(design.circuit.i1_a * 1e3, 4), "i2": round(design.circuit.i2_a * 1e3, 4),
                        "bias_and_servo": t["budget.bias_ma"]},
        "rail": {"r_ohm": t["rail.r_ohm"], "decap_pf": t["rail.decap_pf"], "damping_ohm": t["rail.damping_ohm"]},
        "coupling": {"plate": _size(tank.coupling), "count": tank.coupling_count},
        "rf_ladder": ladder(tank.rf),
        "rx_ladder": ladder(tank.rx),
        "cin": _size(tank.cin),
        "bank": {"fixed": _size(tank.bank.fixed), "fixed_count": tank.bank.fixed_count,
                 "units": [_size(u) for u in tank.bank.units], "counts": list(tank.bank.counts),
                 "switches": [_size(m) for m in tank.bank.switches], "hold": _size(tank.bank.hold)},
        "power_up": {"rf": 0, "rx": 0},
        "trim": {process: [{"ca": e["ca"], "rf": e["rf"], "rx": e["rx"], "g27": round(e["g27"], 5),
                            "aim": round(e["aim"], 5)} for e in entries]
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
    candidate, margin = search(ctx, progress)
    design = build(candidate, ctx, progress)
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
        aims = {process: entries[0]["aim"] for process, entries in design.trim.items()}
        found, check_runs = check.run(ctx, design.tank, aims, root, jobs=check_jobs)
        check.write(found, folder / check.CHECK_FILE.name)
        missed = check.unmet(found, targets, limits)
        runs += check_runs
    wall = time.monotonic() - start
    return folder, rows, missed, wall, (spice.cpu_seconds() - cpu) / 60, runs
