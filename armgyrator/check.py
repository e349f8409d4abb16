"""The sizer's design checked in ngspice at every corner, temperature, supply and Ca code.

For each process, one deck at 27 C and 1.2 V sweeps the admittance at out with
in open for every Ca and Q code, and we take the Q code whose signed g lies
nearest the Ca code's one aim. A second deck sweeps the transfer from a 50 ohm
source for every Rx code at those Q codes, and we take the Rx code of the best
worst margin of loaded Q and gain. One deck per process, temperature and
supply then holds the codes and sweeps every Ca code.
"""

import csv
import io
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import __version__, cells, filter as tank_model, lq_grid, measure, nodal, regulator, spice
from .netlist import environment, write_atomic

CHECK_FILE = Path("design") / "bpf.check.csv"
RUNS_FOLDER = Path("build") / "size_check"
GENERATOR = "armgyrator size bpf --check"
COLUMNS = ("corner", "temp_c", "vdd", "ca_code", "q_code", "rx_code", "fc_ghz", "q_loaded", "gain_db", "g_model",
           "g_ngspice")

# Sweep around the band, fine enough that the interpolation of fc and C stays within 1%
START_HZ, STOP_HZ, POINTS = 1.0e9, 4.0e9, 301

PROCESSES = ("tt", "ss", "ff")
BIAS_STEPS = lq_grid.BIAS_STEPS

# The bench's servo: a clamped gain behind a low-pass, which settles where an integrator may not
SERVO = {"gain": 1000.0, "high": 1.4}

# The reference diode of M1's load mirror
DIODE_FINGERS = cells.LOAD_DIODE_FINGERS

# How far M1's mirrored current may sit from the model's before the bench counts as broken
MIRROR_TOLERANCE = 0.1


class CheckError(Exception):
    """A check that cannot run or whose bench did not settle, with a one-line reason."""


@dataclass(frozen=True)
class Sweep:
    name: str
    ca: int
    q: int
    rx: int
    driven: bool


def _levels(code, bits, vdd, inverted):
    """Gate levels of a code's switches, bit 0 first; an inverted bit of 1 turns its switch off."""
    return [(0.0 if inverted else vdd) if (code >> bit) & 1 else (vdd if inverted else 0.0) for bit in range(bits)]


def diode(gyrator):
    return nodal.Mos(DIODE_FINGERS * gyrator.load.w_um / gyrator.load.fingers, gyrator.load.l_um, DIODE_FINGERS)


def deck(tank, op, corner, vdd, rail, i1_a, dac, sweeps, bypass):
    """One bench: i1_a is M1's current at a DAC factor of 1, and each sweep's Q code scales it. bypass holds
    the plate and count of the capacitor on the load mirror's gate."""
    ratio = DIODE_FINGERS / op.gyrator.load.fingers
    levels = [{"name": s.name, "driven": s.driven, "ca": _levels(s.ca, len(tank.bank.units), vdd, False),
               "rx": _levels(s.rx, tank.rx.bits(), vdd, True), "reference_a": i1_a * dac.factor(s.q) * ratio}
              for s in sweeps]
    guess = {"out": op.out, "n3": op.n3, "vgs_sink": op.sink.vgs}
    return environment(trim=True).get_template("tank_check.sp.j2").render(
        corner=corner, sections=corner.sections, vdd=vdd, g=op.gyrator, tank=tank, guess=guess, sweeps=levels,
        rail={"vddf": rail.vddf, **regulator.rail(rail).__dict__}, diode=diode(op.gyrator), bypass=bypass,
        reference_a=levels[0]["reference_a"] if levels else i1_a * ratio, servo=SERVO, bias_steps=BIAS_STEPS,
        source_ohm=tank_model.SOURCE_OHM, open_ohm=tank_model.OPEN_OHM, load_farad=tank_model.LOAD_FARAD,
        points=POINTS, start_hz=START_HZ, stop_hz=STOP_HZ)


def unsettled(found, op, i1_a):
    """Why a bench's sink, servo or mirror has not settled, or None."""
    reason = lq_grid.unsettled({**found, "i1_op": op.gyrator.i1_a}, op.gyrator)
    if reason:
        return reason
    if abs(found["i1_op"] - i1_a) > MIRROR_TOLERANCE * i1_a:
        return f"the bench's mirror gives M1 {found['i1_op']:.6g} A, not about {i1_a:.6g} A"
    return None


def simulate(design, op, corner, vdd, rail, i1_a, sweeps, folder):
    """Run one deck; return {sweep name: (frequency, complex v(out))}."""
    dac = design.dac
    text = deck(design.tank, op, corner, vdd, rail, i1_a, dac, sweeps, design.bypass)
    run = spice.run(text, folder, name="check.sp")
    found = spice.values(run.log, ("i1_op", "i2_op", "n2_op"))
    first = i1_a * dac.factor(sweeps[0].q)
    reason = unsettled(found, op, first)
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


def least_fall(gs):
    """(the least fall of g from one Q code to the next, the lower code); a g that cannot be read counts
    as no fall at all."""
    if len(gs) < 2:
        raise CheckError("g over the Q codes needs at least two codes")
    falls = [(a - b if math.isfinite(a) and math.isfinite(b) else -math.inf, code)
             for code, (a, b) in enumerate(zip(gs, gs[1:]))]
    return min(falls)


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


def _operating_point(ctx, design, process, temp, vdd, factor=1.0):
    """The design's operating point on its rail at one condition and DAC factor."""
    circuit = regulator.on_rail(design.circuit, design.rails[(process, temp, vdd)])
    return ctx.operating_point(circuit, process, temp, vdd, factor, nominal_vddf=design.candidate.level_v)


def _condition(ctx, design, process, temp, vdd):
    """The operating point at DAC factor 1, the corner, the rail and M1's current there."""
    op = _operating_point(ctx, design, process, temp, vdd)
    return op, ctx.corner(process, temp), design.rails[(process, temp, vdd)], op.gyrator.i1_a


def trim(ctx, design, process, folder):
    """Q and Rx codes for each Ca code at 27 C and 1.2 V, from ngspice: ([(ca, q, rx)], lines where g does
    not fall with the Q code)."""
    t = ctx.targets
    temp, vdd = t["temperature.trim_c"], t["supply.trim_v"]
    op, corner, rail, i1_a = _condition(ctx, design, process, temp, vdd)
    aims = {entry["ca"]: entry["aim"] for entry in design.trim[process]}
    tank, dac = design.tank, design.dac
    q_codes = range(dac.codes())
    sweeps = [Sweep(f"ca{ca}q{q}", ca, q, 0, False) for ca in range(8) for q in q_codes]
    found = simulate(design, op, corner, vdd, rail, i1_a, sweeps, Path(folder) / f"{process}_q")
    chosen_q, rising = {}, []
    for ca in range(8):
        gs = [signed_g(*found[f"ca{ca}q{q}"])[0] for q in q_codes]
        chosen_q[ca] = nearest(gs, aims[ca])
        fall, code = least_fall(gs)
        if not fall > 0:
            rising.append(f"{corner.name} {vdd:g} V ca {ca}: g does not fall from Q code {code} to {code + 1} "
                          f"({gs[code]:+.5f} to {gs[code + 1]:+.5f})")

    sweeps = [Sweep(f"ca{ca}rx{rx}", ca, chosen_q[ca], rx, True) for ca in range(8)
              for rx in range(2 ** tank.rx.bits())]
    found = simulate(design, op, corner, vdd, rail, i1_a, sweeps, Path(folder) / f"{process}_rx")
    codes = []
    for ca in range(8):
        figures = [loaded(*found[f"ca{ca}rx{rx}"]) for rx in range(2 ** tank.rx.bits())]
        codes.append((ca, chosen_q[ca], best(figures, ctx.limits.q_min, ctx.limits.gain_min_db)))
    return codes, rising


def hold(ctx, design, process, temp, vdd, codes, folder):
    """The rows of one process, temperature and supply with the codes held."""
    op, corner, rail, i1_a = _condition(ctx, design, process, temp, vdd)
    tank, dac = design.tank, design.dac
    sweeps = []
    for ca, q, rx in codes:
        sweeps += [Sweep(f"ca{ca}open", ca, q, rx, False), Sweep(f"ca{ca}driven", ca, q, rx, True)]
    found = simulate(design, op, corner, vdd, rail, i1_a, sweeps, folder)
    rows = []
    for ca, q, rx in codes:
        g, fc = signed_g(*found[f"ca{ca}open"])
        response = loaded(*found[f"ca{ca}driven"])
        try:
            here = _operating_point(ctx, design, process, temp, vdd, dac.factor(q))
            model = tank_model.figures(tank, here, corner, tank_model.Codes(ca, rx), ctx.switches).g
        except (tank_model.FilterError, nodal.NodalError):
            model = math.nan
        rows.append({"corner": corner.name, "temp_c": temp, "vdd": vdd, "ca_code": ca, "q_code": q, "rx_code": rx,
                     "fc_ghz": fc / 1e9, "q_loaded": response[0], "gain_db": response[1], "g_model": model,
                     "g_ngspice": g})
    return rows


def run(ctx, design, root=".", jobs=1, folder=None):
    """Trim each process in ngspice, then hold the codes at every temperature and supply.

    Return (rows, lines where g does not fall with the Q code, runs).
    """
    t = ctx.targets
    folder = Path(root) / (RUNS_FOLDER if folder is None else Path(folder))
    processes = PROCESSES
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        trimmed = dict(zip(processes, pool.map(lambda p: trim(ctx, design, p, folder / "trim"), processes)))
        codes = {process: found[0] for process, found in trimmed.items()}
        tasks = [(p, temp, vdd) for p in processes for temp in t["temperature.levels_c"]
                 for vdd in t["supply.levels_v"]]
        held = list(pool.map(lambda task: hold(ctx, design, *task, codes[task[0]],
                                               folder / f"{task[0]}_{int(task[1])}c_{task[2]:g}v"), tasks))
    rising = [line for process in processes for line in trimmed[process][1]]
    return [row for rows in held for row in rows], rising, 2 * len(processes) + len(tasks)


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
