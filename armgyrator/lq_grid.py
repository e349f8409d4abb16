"""Score of the nodal model and of the paper's equations against ngspice.

The grid in tests/cases/lq_grid.csv holds gyrator sizes, branch currents,
Rf, frequency and corner. For each point a bench extracts Zin of the
inductor alone with ngspice AC, and the nodal model and equations (7) and (8)
predict L and Q from the device tables. A point hits when both L and Q lie
within 30% of simulation.
"""

import csv
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from fractions import Fraction
from pathlib import Path

import numpy as np
from scipy.stats import qmc

from . import __version__, design, kit, nodal, spice, tables
from .netlist import environment, render, write_atomic

GRID_FILE = Path("tests") / "cases" / "lq_grid.csv"
RUNS_FOLDER = Path("build") / "lq_grid"
REPORT_FILE = RUNS_FOLDER / "report.csv"
GENERATOR = "armgyrator lq-grid --write"

LIMIT = Fraction(30, 100)
GATE = Fraction(80, 100)

# Points reported apart, where Q is a small difference of large terms
HIGH_Q = 50.0

COLUMNS = ("point", "corner", "frequency_ghz", "l_um", "w1_um", "fingers1", "w2_um", "fingers2",
           "i1_ma", "i2_ma", "rf_w_um", "rf_l_um", "load_w_um", "load_l_um", "load_fingers",
           "sink_w_um", "sink_l_um", "sink_fingers")
WHOLE = ("fingers1", "fingers2", "load_fingers", "sink_fingers")

# Parts held fixed over the grid
CC = nodal.Plate(w_um=26.0, l_um=26.0)
RB = nodal.Bar(w_um=0.5, l_um=100.0)
RAIL = nodal.Rail(r_ohm=40.0, c_farad=80e-12, damping_ohm=6.0)
N2_V = 0.6
VDD = 1.2

# Ranges of the grid, spanning the sizer's search
CORNERS = ("tt_27c", "ss_27c", "ff_27c")
FREQUENCIES_GHZ = (1.9, 2.1, 2.3)
LENGTHS_UM = (0.13, 0.18)
W1_UM = (80.0, 640.0)
W2_UM = (160.0, 1280.0)
I1_MA = (0.6, 1.4)
I2_MA = (1.1, 2.6)
RF_OHM = (300.0, 5000.0)
FINGER_UM = tables.FINGER_UM
BIAS_L_UM = 0.26
BIAS_DENSITY_A_UM = 10e-6
RF_W_UM = 1.0
POINTS = 180
ENHANCED_SHARE = Fraction(1, 3)
ENHANCED_Q = 8.0
RF_STEPS = 40
POOL = 4000
SEED = 20261222


class GridError(Exception):
    """A grid file or a run that cannot be scored, with a one-line reason."""


@dataclass(frozen=True)
class Point:
    name: str
    corner: str
    frequency_ghz: float
    gyrator: nodal.Gyrator

    @property
    def frequency_hz(self):
        return self.frequency_ghz * 1e9


def gyrator(row):
    """The circuit of one grid row."""
    return nodal.Gyrator(
        m1=nodal.Mos(row["w1_um"], row["l_um"], row["fingers1"]),
        m2=nodal.Mos(row["w2_um"], row["l_um"], row["fingers2"]),
        load=nodal.Mos(row["load_w_um"], row["load_l_um"], row["load_fingers"]),
        sink=nodal.Mos(row["sink_w_um"], row["sink_l_um"], row["sink_fingers"]),
        i1_a=row["i1_ma"] * 1e-3, i2_a=row["i2_ma"] * 1e-3,
        rf=nodal.Bar(row["rf_w_um"], row["rf_l_um"]), cc=CC, rb=RB, rail=RAIL, n2_v=N2_V, vdd=VDD)


# Grid file

def read(path):
    """The points of a grid file; every column must be present and every value a number."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as err:
        raise GridError(f"cannot read {path}: {err.strerror}") from None
    return parse(text, path)


def parse(text, path):
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise GridError(f"{path} has no header")
    reader = csv.DictReader(lines)
    header = reader.fieldnames or []
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise GridError(f"{path} has no column '{missing[0]}'")
    unknown = [name for name in header if name not in COLUMNS]
    if unknown:
        raise GridError(f"{path} has an unknown column '{unknown[0]}'")

    points = []
    names = set()
    for number, raw in enumerate(reader, start=2):
        if None in raw or any(value is None for value in raw.values()):
            raise GridError(f"{path} row {number} does not have {len(COLUMNS)} fields")
        row = {}
        for name in COLUMNS:
            text = raw[name].strip()
            if name in ("point", "corner"):
                row[name] = text
                continue
            try:
                value = int(text) if name in WHOLE else float(text)
            except ValueError:
                raise GridError(f"{path} row {number}: {name} '{text}' is not a number") from None
            if not math.isfinite(value) or value <= 0:
                raise GridError(f"{path} row {number}: {name} must be positive and finite, not {text}")
            row[name] = value
        if row["corner"] not in CORNERS:
            raise GridError(f"{path} row {number}: corner '{row['corner']}' is not one of {', '.join(CORNERS)}")
        if row["point"] in names:
            raise GridError(f"{path} row {number}: point '{row['point']}' appears twice")
        names.add(row["point"])
        points.append(Point(row["point"], row["corner"], row["frequency_ghz"], gyrator(row)))
    if not points:
        raise GridError(f"{path} has no rows")
    return points


def _row(point):
    g = point.gyrator
    return {"point": point.name, "corner": point.corner, "frequency_ghz": f"{point.frequency_ghz:g}",
            "l_um": f"{g.m1.l_um:g}", "w1_um": f"{g.m1.w_um:g}", "fingers1": g.m1.fingers,
            "w2_um": f"{g.m2.w_um:g}", "fingers2": g.m2.fingers,
            "i1_ma": f"{g.i1_a * 1e3:.4f}", "i2_ma": f"{g.i2_a * 1e3:.4f}",
            "rf_w_um": f"{g.rf.w_um:g}", "rf_l_um": f"{g.rf.l_um:g}",
            "load_w_um": f"{g.load.w_um:g}", "load_l_um": f"{g.load.l_um:g}", "load_fingers": g.load.fingers,
            "sink_w_um": f"{g.sink.w_um:g}", "sink_l_um": f"{g.sink.l_um:g}", "sink_fingers": g.sink.fingers}


def text(points):
    lines = [f"# L and Q grid of the gyrator. Generated by `{GENERATOR}` ({__version__}); "
             "a committed test input, never edited."]
    rows = [",".join(COLUMNS)]
    for point in points:
        row = _row(point)
        rows.append(",".join(str(row[name]) for name in COLUMNS))
    return "\n".join(lines + rows) + "\n"


# Grid generation

def _fingers(width_um):
    """The nearest even count of whole fingers, since an odd count changes the drain junction."""
    count = max(2, 2 * round(width_um / (2 * FINGER_UM)))
    return count * FINGER_UM, count


def _bias_device(current_a):
    width, count = _fingers(current_a / BIAS_DENSITY_A_UM)
    return nodal.Mos(width, BIAS_L_UM, count)


def _rf_bar(r_ohm):
    """An rppd bar of RF_W_UM with about r_ohm at typ and 27 C, its length on the drawing grid."""
    shortest = design.LIMITS["rppd"]["l_um"][0]
    return nodal.Bar(RF_W_UM, design.to_grid(max(shortest, nodal.passives.length_for("rppd", RF_W_UM, r_ohm))))


def candidate(unit, index):
    """A point from a row of the unit hypercube; corner and frequency cycle with the index."""
    w1, count1 = _fingers(W1_UM[0] * (W1_UM[1] / W1_UM[0]) ** unit[0])
    w2, count2 = _fingers(W2_UM[0] * (W2_UM[1] / W2_UM[0]) ** unit[1])
    i1 = (I1_MA[0] + (I1_MA[1] - I1_MA[0]) * unit[2]) * 1e-3
    i2 = (I2_MA[0] + (I2_MA[1] - I2_MA[0]) * unit[3]) * 1e-3
    rf = _rf_bar(RF_OHM[0] * (RF_OHM[1] / RF_OHM[0]) ** unit[4])
    length = LENGTHS_UM[min(int(unit[5] * len(LENGTHS_UM)), len(LENGTHS_UM) - 1)]
    circuit = nodal.Gyrator(
        m1=nodal.Mos(w1, length, count1), m2=nodal.Mos(w2, length, count2),
        load=_bias_device(i1), sink=_bias_device(i2), i1_a=round(i1, 7), i2_a=round(i2, 7),
        rf=rf, cc=CC, rb=RB, rail=RAIL, n2_v=N2_V, vdd=VDD)
    corner = CORNERS[index % len(CORNERS)]
    frequency = FREQUENCIES_GHZ[(index // len(CORNERS)) % len(FREQUENCIES_GHZ)]
    return Point(f"p{index:03d}", corner, frequency, circuit)


# Bench

def _subckt(circuit):
    """The block's gyrator cell at the point's sizes, with one rppd bar and one plate."""
    sizes = {"m1": circuit.m1, "m2": circuit.m2,
             "rf": [{"kind": "rppd", "w_um": circuit.rf.w_um, "l_um": circuit.rf.l_um, "count": 1}],
             "cc": {"w_um": circuit.cc.w_um, "l_um": circuit.cc.l_um, "count": 1}}
    text = render("cells/gyrator.spice.j2", sizes)
    return "\n".join(line for line in text.splitlines() if not line.startswith("*"))


def bench(point, corner, op, supply=False, tank=None):
    """The ngspice deck of one point: Zin at out, or v(out) from vdd into a tank when supply is set."""
    g = point.gyrator
    guess = {"out": op.out, "n3": op.n3, "vsg_load": op.load.vgs, "vgs_sink": op.sink.vgs}
    return environment(trim=True).get_template("lq_bench.sp.j2").render(
        point=point, corner=corner, sections=corner.sections, gyrator_subckt=_subckt(g),
        vdd=g.vdd, rail=g.rail, load=g.load, sink=g.sink, rb=g.rb, i1_a=g.i1_a, i2_a=g.i2_a,
        n2_v=g.n2_v, supply=supply, tank=tank, guess=guess, frequency_hz=point.frequency_hz,
        bias_steps=BIAS_STEPS)


SIMULATED = ("i1_op", "i2_op", "n2_op", "out_op", "n3_op", "vddf_op", "re_out", "im_out")

# Newton steps of the bench on the bias gates; the tables' guess is within a few percent
BIAS_STEPS = 4

# The bench's bias must settle to these before its AC result counts
SETTLED_CURRENT = 1e-3
SETTLED_V = 1e-3


def simulate(point, corner, op, folder, supply=False, tank=None):
    """Run one bench; return v(out) (Zin, or the supply transfer) and the operating point."""
    run = spice.run(bench(point, corner, op, supply, tank), folder, name=f"{point.name}.sp")
    found = spice.values(run.log, SIMULATED)
    reason = unsettled(found, point.gyrator)
    if reason:
        raise GridError(f"{point.name}: {reason}")
    return complex(found["re_out"], found["im_out"]), found


def unsettled(found, gyrator):
    """Why a bench's bias and servo have not settled to the gyrator's currents and n2, or None."""
    for name, wanted in (("i1_op", gyrator.i1_a), ("i2_op", gyrator.i2_a)):
        if abs(found[name] - wanted) > SETTLED_CURRENT * wanted:
            return f"the bench's {name} is {found[name]:.6g} A, not {wanted:.6g} A"
    if abs(found["n2_op"] - gyrator.n2_v) > SETTLED_V:
        return f"the bench's servo left n2 at {found['n2_op']:.4f} V, not {gyrator.n2_v} V"
    return None


def _peak_rf(point, op, corner):
    """The point with Rf set where the model's Q peaks over the Rf range, and that Q.

    Rf carries no DC current, so only the bar changes in the operating point.
    """
    section = kit.PASSIVES[corner.res]
    best = (None, -math.inf)
    for r_ohm in np.geomspace(RF_OHM[0], RF_OHM[1], RF_STEPS):
        bar = _rf_bar(r_ohm)
        trial = Point(point.name, point.corner, point.frequency_ghz, replace(point.gyrator, rf=bar))
        changed = replace(op, gyrator=trial.gyrator,
                          rf=nodal.passives.resistor("rppd", bar.w_um, bar.l_um, section, corner.temp))
        inductance, quality = nodal.inductor(changed, trial.frequency_hz)
        if inductance > 0 and quality > best[1]:
            best = (trial, quality)
    return best


def generate(nmos, pmos, corners):
    """The grid: plain points of the hypercube, and Q-enhanced ones with Rf where Q peaks.

    Every point is biased within the tables, has headroom and is inductive in
    the model at its frequency.
    """
    pool = qmc.LatinHypercube(d=6, seed=SEED).random(POOL)
    enhanced_count = int(POINTS * ENHANCED_SHARE)
    plain, enhanced = [], []
    for index, unit in enumerate(pool):
        point = candidate(unit, index)
        corner = corners[point.corner]
        try:
            op = nodal.operating_point(point.gyrator, corner, nmos, pmos)
            if op.headroom_v < 0:
                continue
            if len(enhanced) < enhanced_count:
                peak, quality = _peak_rf(point, op, corner)
                if peak is not None and quality >= ENHANCED_Q:
                    enhanced.append(peak)
                    continue
        except nodal.NodalError:
            continue
        inductance, quality = nodal.inductor(op, point.frequency_hz)
        if inductance > 0 and quality > 0 and len(plain) < POINTS - enhanced_count:
            plain.append(point)
        if len(plain) + len(enhanced) == POINTS:
            return sorted(plain + enhanced, key=lambda p: p.name)
    raise GridError(f"the pool of {POOL} candidates gave {len(plain)} plain and {len(enhanced)} "
                    f"Q-enhanced points, not {POINTS - enhanced_count} and {enhanced_count}")


# Scoring

@dataclass(frozen=True)
class Result:
    point: Point
    simulated: tuple  # (L, Q)
    nodal: tuple
    paper: tuple


def error(predicted, simulated):
    """Relative error of a prediction against simulation."""
    if simulated == 0 or not math.isfinite(simulated) or not math.isfinite(predicted):
        return math.inf
    return abs(predicted - simulated) / abs(simulated)


def hits(predicted, simulated, limit=LIMIT):
    """Both L and Q within the limit of simulation."""
    return all(error(p, s) <= limit for p, s in zip(predicted, simulated))


def passes(hit_count, total, gate=GATE):
    if total <= 0:
        raise GridError("no point was scored")
    return Fraction(hit_count, total) >= gate


def apart(simulated_q):
    """Why a point is also reported apart, or None."""
    if simulated_q < 0:
        return "simulated Q negative"
    if abs(simulated_q) > HIGH_Q:
        return f"simulated |Q| above {HIGH_Q:g}"
    return None


# Running the grid

def _score_point(point, corner, nmos, pmos, folder):
    op = nodal.operating_point(point.gyrator, corner, nmos, pmos)
    z, _ = simulate(point, corner, op, folder)
    omega = 2 * math.pi * point.frequency_hz
    simulated = (z.imag / omega, z.imag / z.real)
    return Result(point, simulated, nodal.inductor(op, point.frequency_hz), nodal.paper_inductor(op))


def run(points, root=".", jobs=1, progress=print, folder=None):
    """Simulate and predict every point; return (results, wall s, core-minutes).

    A point that the model cannot bias or whose bench fails stops the run,
    since its score would be unknown.
    """
    root = Path(root)
    if jobs < 1:
        raise GridError(f"-j must be at least 1, not {jobs}")
    known = {corner.name: corner for corner in tables.corners(root)}
    nmos = tables.load("sg13_lv_nmos", root)
    pmos = tables.load("sg13_lv_pmos", root)
    work = Path(folder) if folder else root / RUNS_FOLDER / "runs"

    def one(point):
        try:
            return _score_point(point, known[point.corner], nmos, pmos, work / point.name)
        except (nodal.NodalError, spice.SpiceError, GridError) as err:
            raise GridError(f"{point.name}: {err}") from None

    start = time.monotonic()
    cpu = spice.cpu_seconds()
    results = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for count, result in enumerate(pool.map(one, points), start=1):
            results.append(result)
            if count % 30 == 0 or count == len(points):
                progress(f"lq-grid: {count} of {len(points)} points simulated")
    return results, time.monotonic() - start, (spice.cpu_seconds() - cpu) / 60


REPORT_COLUMNS = ("point", "corner", "frequency_ghz", "l_sim_nh", "q_sim", "l_nodal_nh", "q_nodal",
                  "l_error_nodal", "q_error_nodal", "hit_nodal", "l_paper_nh", "q_paper",
                  "l_error_paper", "q_error_paper", "hit_paper", "apart")


def report_rows(results):
    rows = []
    for r in results:
        row = {"point": r.point.name, "corner": r.point.corner, "frequency_ghz": f"{r.point.frequency_ghz:g}",
               "l_sim_nh": f"{r.simulated[0] * 1e9:.4f}", "q_sim": f"{r.simulated[1]:.4f}",
               "apart": apart(r.simulated[1]) or ""}
        for label, predicted in (("nodal", r.nodal), ("paper", r.paper)):
            row[f"l_{label}_nh"] = f"{predicted[0] * 1e9:.4f}"
            row[f"q_{label}"] = f"{predicted[1]:.4f}"
            row[f"l_error_{label}"] = f"{error(predicted[0], r.simulated[0]):.4f}"
            row[f"q_error_{label}"] = f"{error(predicted[1], r.simulated[1]):.4f}"
            row[f"hit_{label}"] = "yes" if hits(predicted, r.simulated) else "no"
        rows.append(row)
    return rows


def _signed(predicted, simulated):
    if simulated == 0:
        return "inf"
    return f"{100 * (predicted - simulated) / abs(simulated):+.1f}%"


def summary(results):
    """Printed lines: both hit rates, the points reported apart and every miss of each model."""
    total = len(results)
    if total == 0:
        raise GridError("no point was scored")
    lines = []
    counts = {}
    for label, pick in (("nodal", lambda r: r.nodal), ("paper", lambda r: r.paper)):
        counts[label] = sum(hits(pick(r), r.simulated) for r in results)
    verdict = "PASS" if passes(counts["nodal"], total) else "UNMET"
    lines.append(f"lq-grid: nodal model hits {counts['nodal']} of {total} points "
                 f"({100 * counts['nodal'] / total:.1f}%), gate {float(GATE) * 100:.0f}%: {verdict}")
    lines.append(f"lq-grid: equations (7) and (8) hit {counts['paper']} of {total} points "
                 f"({100 * counts['paper'] / total:.1f}%), printed and not gated")

    reasons = {}
    for r in results:
        reason = apart(r.simulated[1])
        if reason:
            reasons.setdefault(reason, []).append(r)
    for reason, group in sorted(reasons.items()):
        inside = sum(hits(r.nodal, r.simulated) for r in group)
        lines.append(f"lq-grid: apart, {reason}: {len(group)} points, nodal model hits {inside}: "
                     + " ".join(r.point.name for r in group))
    if not reasons:
        lines.append(f"lq-grid: apart: no point has a simulated Q above {HIGH_Q:g} in magnitude or below 0")

    for label, pick in (("nodal", lambda r: r.nodal), ("paper", lambda r: r.paper)):
        for r in results:
            predicted = pick(r)
            if hits(predicted, r.simulated):
                continue
            g = r.point.gyrator
            lines.append(
                f"lq-grid: {label} miss {r.point.name} {r.point.corner} {r.point.frequency_ghz:g} GHz "
                f"W1 {g.m1.w_um:g} W2 {g.m2.w_um:g} L {g.m1.l_um:g} um I1 {g.i1_a * 1e3:.3f} "
                f"I2 {g.i2_a * 1e3:.3f} mA Rf {g.rf.l_um:g} um: "
                f"L {r.simulated[0] * 1e9:.3f} nH {_signed(predicted[0], r.simulated[0])}, "
                f"Q {r.simulated[1]:.3f} {_signed(predicted[1], r.simulated[1])}")
    return lines, counts


def write_report(results, path):
    rows = report_rows(results)
    lines = [",".join(REPORT_COLUMNS)] + [",".join(row[name] for name in REPORT_COLUMNS) for row in rows]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, "\n".join(lines) + "\n")


# Supply transfer at fc

# The tank around the inductor resonates at the point's frequency with the
# model's L, and Rx with the 50 ohm source sets x = 0.07, the top of the g window.
SUPPLY_X = 0.07
SOURCE_OHM = 50.0


def supply_tank(op, frequency_hz):
    omega = 2 * math.pi * frequency_hz
    inductance, _ = nodal.inductor(op, frequency_hz)
    if inductance <= 0:
        raise GridError(f"the model's inductor is not inductive at {frequency_hz / 1e9:g} GHz")
    rx = omega * inductance / SUPPLY_X
    return nodal.Load(c_farad=1 / (omega ** 2 * inductance), g_siemens=1 / (rx + SOURCE_OHM))


def supply_transfer(point, root=".", folder=None):
    """v(out)/v(vdd) in dB at the point's frequency from the nodal model and from ngspice."""
    root = Path(root)
    corner = {c.name: c for c in tables.corners(root)}[point.corner]
    op = nodal.operating_point(point.gyrator, corner, tables.load("sg13_lv_nmos", root),
                               tables.load("sg13_lv_pmos", root))
    tank = supply_tank(op, point.frequency_hz)
    predicted = nodal.supply_transfer(op, point.frequency_hz, tank)
    simulated, _ = simulate(point, corner, op, folder or root / RUNS_FOLDER / "supply" / point.name,
                            supply=True, tank=tank)
    return 20 * math.log10(abs(predicted)), 20 * math.log10(abs(simulated))
