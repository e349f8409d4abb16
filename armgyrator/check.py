"""The sizer's design checked in ngspice at every corner, temperature, supply and Ca code.

For each process, one deck at 27 C and 1.2 V sweeps the admittance at out with
in open for every Ca and Rf code, and we take the Rf code whose signed g lies
nearest the sizer's aim. A second deck sweeps the transfer from a 50 ohm
source for every Rx code at those Rf codes, and we take the Rx code of the
best worst margin of loaded Q and gain. One deck per process, temperature and
supply then holds the codes and sweeps every Ca code.
"""

import csv
import io
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import __version__, filter as tank_model, lq_grid, measure, spice
from .netlist import environment, write_atomic

CHECK_FILE = Path("design") / "bpf.check.csv"
RUNS_FOLDER = Path("build") / "size_check"
GENERATOR = "armgyrator size bpf --check"
COLUMNS = ("corner", "temp_c", "vdd", "ca_code", "rf_code", "rx_code", "fc_ghz", "q_loaded", "gain_db", "g_model",
           "g_ngspice")

# Sweep around the band, fine enough that the interpolation of fc and C stays within 1%
START_HZ, STOP_HZ, POINTS = 1.0e9, 4.0e9, 301

PROCESSES = ("tt", "ss", "ff")
BIAS_STEPS = lq_grid.BIAS_STEPS


class CheckError(Exception):
    """A check that cannot run or whose bench did not settle, with a one-line reason."""


@dataclass(frozen=True)
class Sweep:
    name: str
    ca: int
    rf: int
    rx: int
    driven: bool


def _levels(code, bits, vdd, inverted):
    """Gate levels of a code's switches, bit 0 first; an inverted bit of 1 turns its switch off."""
    return [(0.0 if inverted else vdd) if (code >> bit) & 1 else (vdd if inverted else 0.0) for bit in range(bits)]


def deck(tank, op, corner, vdd, sweeps):
    levels = [{"name": s.name, "driven": s.driven, "ca": _levels(s.ca, len(tank.bank.units), vdd, False),
               "rf": _levels(s.rf, tank.rf.bits(), vdd, True), "rx": _levels(s.rx, tank.rx.bits(), vdd, True)}
              for s in sweeps]
    guess = {"out": op.out, "n3": op.n3, "vsg_load": op.load.vgs, "vgs_sink": op.sink.vgs}
    return environment(trim=True).get_template("tank_check.sp.j2").render(
        corner=corner, sections=corner.sections, vdd=vdd, g=op.gyrator, tank=tank, guess=guess, sweeps=levels,
        bias_steps=BIAS_STEPS, source_ohm=tank_model.SOURCE_OHM, open_ohm=tank_model.OPEN_OHM,
        load_farad=tank_model.LOAD_FARAD, points=POINTS, start_hz=START_HZ, stop_hz=STOP_HZ)


def simulate(tank, op, corner, vdd, sweeps, folder):
    """Run one deck; return {sweep name: (frequency, complex v(out))}."""
    run = spice.run(deck(tank, op, corner, vdd, sweeps), folder, name="check.sp")
    found = spice.values(run.log, ("i1_op", "i2_op", "n2_op"))
    reason = lq_grid.unsettled(found, op.gyrator)
    if reason:
        raise CheckError(f"{corner.name} {vdd} V: {reason}")
    result = {}
    for sweep in sweeps:
        columns = spice.wrdata(Path(folder) / f"{sweep.name}.dat", ("re_out", "im_out"), POINTS)
        result[sweep.name] = (np.array(columns["scale"]),
                              np.array(columns["re_out"]) + 1j * np.array(columns["im_out"]))
    return result


def signed_g(frequency, voltage):
    """g and fc from v(out) for 1 A into out with in open, or NaN where no resonance can be read."""
    try:
        tank = measure.tank_loss(frequency, 1 / voltage)
    except measure.MeasureError:
        return math.nan, math.nan
    return tank.g, tank.fc_hz


def loaded(frequency, transfer):
    """Loaded Q and peak gain in dB of the transfer from the source, or NaN where there is no band."""
    try:
        response = measure.response(frequency, transfer)
    except measure.MeasureError:
        return math.nan, math.nan
    return response.q, response.peak_db


def nearest(gs, aim):
    """The index of the g nearest the aim; NaN is never chosen, and of equal distances the first wins."""
    distance = [abs(g - aim) if math.isfinite(g) else math.inf for g in gs]
    if not distance or min(distance) == math.inf:
        raise CheckError("no code gives a resonance whose g can be read")
    return distance.index(min(distance))


def best(figures, q_min, gain_min_db):
    """The index of the (loaded Q, gain in dB) pair of the largest worst margin; of equal ones the first."""
    def score(pair):
        q, gain_db = pair
        if not (math.isfinite(q) and math.isfinite(gain_db)):
            return -math.inf
        return min((q - q_min) / q_min, (gain_db - gain_min_db) / 3.0)

    scores = [score(pair) for pair in figures]
    if not scores:
        raise CheckError("no Rx code was swept")
    return scores.index(max(scores))


def trim(ctx, tank, process, aims, folder):
    """Rf and Rx codes for each Ca code at 27 C and 1.2 V, from ngspice: [(ca, rf, rx)]."""
    t = ctx.targets
    temp, vdd = t["temperature.trim_c"], t["supply.trim_v"]
    corner = ctx.corner(process, temp)
    op = ctx.operating_point(tank.gyrator, process, temp, vdd)
    rf_codes = range(2 ** tank.rf.bits())
    sweeps = [Sweep(f"ca{ca}rf{rf}", ca, rf, 0, False) for ca in range(8) for rf in rf_codes]
    found = simulate(tank, op, corner, vdd, sweeps, Path(folder) / f"{process}_rf")
    chosen_rf = {}
    for ca in range(8):
        chosen_rf[ca] = nearest([signed_g(*found[f"ca{ca}rf{rf}"])[0] for rf in rf_codes], aims[process])

    sweeps = [Sweep(f"ca{ca}rx{rx}", ca, chosen_rf[ca], rx, True) for ca in range(8)
              for rx in range(2 ** tank.rx.bits())]
    found = simulate(tank, op, corner, vdd, sweeps, Path(folder) / f"{process}_rx")
    codes = []
    for ca in range(8):
        figures = [loaded(*found[f"ca{ca}rx{rx}"]) for rx in range(2 ** tank.rx.bits())]
        codes.append((ca, chosen_rf[ca], best(figures, ctx.limits.q_min, ctx.limits.gain_min_db)))
    return codes


def hold(ctx, tank, process, temp, vdd, codes, folder):
    """The rows of one process, temperature and supply with the codes held."""
    corner = ctx.corner(process, temp)
    op = ctx.operating_point(tank.gyrator, process, temp, vdd)
    sweeps = []
    for ca, rf, rx in codes:
        sweeps += [Sweep(f"ca{ca}open", ca, rf, rx, False), Sweep(f"ca{ca}driven", ca, rf, rx, True)]
    found = simulate(tank, op, corner, vdd, sweeps, folder)
    rows = []
    for ca, rf, rx in codes:
        g, fc = signed_g(*found[f"ca{ca}open"])
        q, gain = loaded(*found[f"ca{ca}driven"])
        try:
            model = tank_model.figures(tank, op, corner, tank_model.Codes(ca, rf, rx), ctx.switches).g
        except tank_model.FilterError:
            model = math.nan
        rows.append({"corner": corner.name, "temp_c": temp, "vdd": vdd, "ca_code": ca, "rf_code": rf, "rx_code": rx,
                     "fc_ghz": fc / 1e9, "q_loaded": q, "gain_db": gain, "g_model": model, "g_ngspice": g})
    return rows


def run(ctx, tank, aims, root=".", jobs=1, folder=None):
    """Trim each process in ngspice, then hold the codes at every temperature and supply; return (rows, runs)."""
    t = ctx.targets
    folder = Path(root) / (RUNS_FOLDER if folder is None else Path(folder))
    processes = PROCESSES
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        codes = dict(zip(processes, pool.map(lambda p: trim(ctx, tank, p, aims, folder / "trim"), processes)))
        tasks = [(p, temp, vdd) for p in processes for temp in t["temperature.levels_c"] for vdd in t["supply.levels_v"]]
        held = list(pool.map(lambda task: hold(ctx, tank, *task, codes[task[0]],
                                               folder / f"{task[0]}_{int(task[1])}c_{task[2]:g}v"), tasks))
    return [row for rows in held for row in rows], 2 * len(processes) + len(tasks)


def text(rows):
    out = io.StringIO()
    out.write(f"# Trim held from 27 C and 1.2 V. Generated by `{GENERATOR}` ({__version__}); never edited.\n")
    writer = csv.DictWriter(out, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value) for key, value in row.items()})
    return out.getvalue()


def write(rows, path):
    write_atomic(Path(path), text(rows))


def unmet(rows, targets, limits):
    """The rows outside the g window, below the loaded Q or outside the gain limits, as short lines."""
    lines = []
    for row in rows:
        where = f"{row['corner']} {row['vdd']:g} V ca {row['ca_code']}"
        g, q, gain = row["g_ngspice"], row["q_loaded"], row["gain_db"]
        if not targets["window.g_low"] <= g <= targets["window.g_high"]:
            lines.append(f"{where}: g {g:+.4f} outside {targets['window.g_low']} to {targets['window.g_high']}")
        if not q >= limits.q_min:
            lines.append(f"{where}: loaded Q {q:.3g} below {limits.q_min:g}")
        if not limits.gain_min_db <= gain <= limits.gain_max_db:
            lines.append(f"{where}: gain {gain:.3g} dB outside {limits.gain_min_db:g} to {limits.gain_max_db:g} dB")
    return lines
