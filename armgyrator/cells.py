"""The cells of the filter block bpf, sized from the sizer's design.

design/bpf.json is read strictly: a missing entry, an unknown key or a value
that is not a drawable size stops the command before anything is written.
The sizer gives the tank, the rail's reference and regulator, the Q DAC and
the ladders; the bias mirrors, the start-up, the servo and the code inverters
are drawn here from those sizes and a few fixed devices.
"""

import json
import math
import os
from pathlib import Path


from . import design, netlist, passives
from . import filter as tank_model
from .design import DesignError

DESIGN_FILE = Path("design") / "bpf.json"

# The order in which the cells are rendered; bpf instantiates the others
CELLS = ("gyrator", "ca_bank", "rx_ladder", "q_dac", "bias", "servo", "regulator", "bpf")

# Entries of design/bpf.json by kind; "any" is read by the sizer's tests and not by the cells
MOS = {"w_um": "size", "l_um": "size", "fingers": "count"}
PLATE = {"w_um": "size", "l_um": "size"}
SEGMENT = {"kind": "resistor", "w_um": "size", "l_um": "size", "count": "count"}
BAR = {"w_um": "size", "l_um": "size"}

SCHEMA = {
    "generator": "text", "cell": "text", "kit_version": "text",
    "gyrator": {"m1": MOS, "m2": MOS, "load": MOS, "sink": MOS, "rb": BAR, "n2_v": "volts",
                "bypass": {"plate": PLATE, "count": "count"}},
    "currents_ma": {"i1": "current", "i2": "current", "bias_and_servo": "current"},
    "rf": {"ohm": "number", "rsil_share": "fraction", "segments": [SEGMENT]},
    "coupling": {"plate": PLATE, "count": "count"},
    "rail": {
        "level_v": "volts", "ctat_share": "fraction",
        "reference": {"level_v": "volts", "ctat_share": "fraction", "ptat_unit": MOS, "ptat_wide": MOS,
                      "ptat_bar": SEGMENT, "ctat": MOS, "follower": MOS, "ctat_bar": SEGMENT, "mirror": MOS,
                      "ptat_out": MOS, "ctat_out": MOS, "sum_bar": SEGMENT},
        "regulator": {"pass": MOS, "pair": MOS, "mirror": MOS, "tail": MOS, "tail_ua": "current",
                      "bias_ua": "current", "gate_pf": "number", "decap_pf": "number", "esr_ohm": "number",
                      "ratio": "fraction", "divider_kohm": "number"},
        "vddf_v": "any",
    },
    "q_dac": {"low": "number", "lsb": "number", "bits": "count"},
    "rx_ladder": {"base": [SEGMENT], "across": SEGMENT, "steps": [SEGMENT], "switches": [MOS], "tie": BAR},
    "cin": PLATE,
    "bank": {"fixed": PLATE, "fixed_count": "count", "units": [PLATE], "counts": ["count"], "switches": [MOS],
             "hold": BAR},
    "power_up": {"q": "code", "rx": "code"},
    "aims": "any", "trim": "any", "worst": "any", "unmet": "any",
}

RESISTORS = ("rppd", "rsil", "rhigh")

# Fixed devices drawn here, in um: (w, l, fingers)
INVERTER_N = (1.0, 0.13, 1)
INVERTER_P = (2.0, 0.13, 1)
STARTUP_PULL_UP = (0.15, 10.0, 1)    # always on, a few hundred nA into the start node
STARTUP_SENSE = (16.0, 1.0, 2)
STARTUP_KICK = (2.0, 1.0, 1)
DAC_UNIT = (2.0, 4.0, 1)             # one LSB of the Q DAC
DAC_SWITCH = (2.0, 0.13, 1)
DAC_REFERENCE_UA = 10.0              # from the bias into the DAC's diode
LOAD_DIODE_FINGERS = 2               # of M1's load, in its mirror's diode

# The servo: a PMOS pair under a PMOS tail, an NMOS mirror, and an NMOS gain stage with a PMOS load, so
# that its output reaches within a few mV of vdd. The tail's tens of nA set the integrator's gm.
SERVO_PAIR = (4.0, 2.0, 1)
SERVO_MIRROR = (0.5, 8.0, 1)
SERVO_TAIL_UA = 0.04
SERVO_LOAD_UA = 0.5
SERVO_HZ = 2.2e3


class CellError(DesignError):
    """A bpf design file that cannot be drawn, with a one-line reason."""


# Reading

def _check(path, value, kind):
    where = ".".join(path)
    if kind == "any":
        return value
    if isinstance(kind, dict):
        if not isinstance(value, dict):
            raise CellError(f"{where} is not an object")
        for key in kind:
            if key not in value:
                raise CellError(f"{where} has no key '{key}'" if path else f"the design has no key '{key}'")
        for key in value:
            if key not in kind:
                raise CellError(f"{where} has an unknown key '{key}'" if path else
                                f"the design has an unknown key '{key}'")
        return {key: _check(path + (key,), value[key], kind[key]) for key in kind}
    if isinstance(kind, list):
        if not isinstance(value, list):
            raise CellError(f"{where} is not a list")
        return [_check(path + (str(index),), item, kind[0]) for index, item in enumerate(value)]
    if kind == "text":
        if not isinstance(value, str):
            raise CellError(f"{where} is not text: {value!r}")
        return value
    if kind == "resistor":
        if value not in RESISTORS:
            raise CellError(f"{where} names no resistor of the kit: {value!r}")
        return value
    if kind in ("count", "code"):
        least = 0 if kind == "code" else 1
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise CellError(f"{where} is not a whole number of at least {least}: {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CellError(f"{where} is not a number: {value!r}")
    value = float(value)
    if kind == "fraction" and not 0 <= value <= 1:
        raise CellError(f"{where} = {value} lies outside 0 to 1")
    if kind in ("size", "current", "volts", "number") and value <= 0:
        raise CellError(f"{where} must be positive, not {value!r}")
    if kind == "size" and not design._on_grid(value):
        raise CellError(f"{where} = {value} is not on the {design.GRID_UM} um grid")
    return value


def read(root="."):
    """The design file, checked against the schema."""
    path = Path(root) / DESIGN_FILE
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CellError(f"design file {path} does not exist") from None
    except UnicodeDecodeError as err:
        raise CellError(f"design file {path} is not UTF-8 text: {err.reason} at byte {err.start}") from None
    except OSError as err:
        raise CellError(f"design file {path} cannot be read: {err.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise CellError(f"design file {path} is not valid JSON: {err.msg} at line {err.lineno}") from None
    if not isinstance(data, dict):
        raise CellError(f"design file {path} does not hold an object")
    try:
        data = _check((), data, SCHEMA)
    except CellError as err:
        raise CellError(f"design file {path}: {err}") from None
    if data["cell"] != "bpf":
        raise CellError(f"design file {path} names cell {data['cell']!r}, not 'bpf'")
    return data


# Devices

def mos(entry, where):
    """A transistor entry with its finger width, checked against the generator's limits. A finger off the
    drawing grid is let through, since only the gyrator is drawn yet, and the sizer's PTAT output has one."""
    w, l, fingers = entry["w_um"], entry["l_um"], entry["fingers"]
    design._in_range("bpf", where, "l_um", l, design.LIMITS["mos"]["l_um"])
    finger = round(w / fingers, 6)
    low, high = design.LIMITS["mos"]["finger_um"]
    if not low <= finger <= high:
        raise CellError(f"bpf.{where}.w_um / fingers = {finger} lies outside {low} to {high} um")
    return {"w_um": w, "l_um": l, "fingers": fingers, "finger_um": finger}


def fixed(sizes):
    w, l, fingers = sizes
    return {"w_um": w, "l_um": l, "fingers": fingers, "finger_um": w / fingers}


def scaled(like, ratio, where):
    """A device of like's length whose width is ratio times like's, in fingers of like's finger where it can."""
    width = like["w_um"] * ratio
    finger = like["w_um"] / like["fingers"]
    fingers = max(1, round(width / finger))
    finger = design.to_grid(width / fingers)
    return mos({"w_um": round(finger * fingers, 6), "l_um": like["l_um"], "fingers": fingers}, where)


def _drawable(kind, w_um, l_um):
    (w_low, w_high), (l_low, l_high) = design.LIMITS[kind]["w_um"], design.LIMITS[kind]["l_um"]
    return w_low <= w_um <= w_high and l_low <= l_um <= l_high


def segment(entry, where):
    """Bars of a resistor in series; the kit's resistor generators share rppd's limits."""
    if not _drawable("rppd", entry["w_um"], entry["l_um"]):
        raise CellError(f"bpf.{where} of {entry['w_um']} by {entry['l_um']} um cannot be drawn")
    return dict(entry)


def segments(entries, where, least=0):
    if len(entries) < least:
        raise CellError(f"bpf.{where} holds {len(entries)} segments, not at least {least}")
    return [segment(entry, f"{where}.{index}") for index, entry in enumerate(entries)]


def bar(entry, where):
    """One rhigh bar from the design file."""
    if not _drawable("rppd", entry["w_um"], entry["l_um"]):
        raise CellError(f"bpf.{where} of {entry['w_um']} by {entry['l_um']} um cannot be drawn")
    return dict(entry)


def plate(entry, where, count=1):
    """A cmim plate from the design file, with the count of plates in parallel."""
    if not _drawable("cmim", entry["w_um"], entry["l_um"]):
        raise CellError(f"bpf.{where} of {entry['w_um']} by {entry['l_um']} um cannot be drawn")
    return {"w_um": entry["w_um"], "l_um": entry["l_um"], "count": count}


def plates(farad):
    """Equal square cmim plates of about farad at typ and 27 C: {w_um, l_um, count}."""
    found, count = tank_model.plates(farad)
    return {"w_um": found.w_um, "l_um": found.l_um, "count": count}


def bar_of(kind, ohm, w_um, where):
    """Equal bars of one kind in series that make about ohm at typ and 27 C."""
    try:
        found = tank_model.bar(kind, ohm, w_um)
    except tank_model.FilterError as err:
        raise CellError(f"{where}: {err}") from None
    return {"kind": found.kind, "w_um": found.w_um, "l_um": found.l_um, "count": found.count}


# Cells

def gyrator(d):
    g = d["gyrator"]
    return {"m1": mos(g["m1"], "gyrator.m1"), "m2": mos(g["m2"], "gyrator.m2"),
            "rf": segments(d["rf"]["segments"], "rf.segments", least=1),
            "cc": plate(d["coupling"]["plate"], "coupling.plate", d["coupling"]["count"])}


def ca_bank(d):
    b = d["bank"]
    units = len(b["units"])
    if not len(b["counts"]) == len(b["switches"]) == units == 3:
        raise CellError(f"bpf.bank has {units} units, {len(b['counts'])} counts and {len(b['switches'])} switches, "
                        f"not 3 of each")
    return {"fixed": plate(b["fixed"], "bank.fixed", b["fixed_count"]),
            "units": [plate(unit, f"bank.units.{i}", count)
                      for i, (unit, count) in enumerate(zip(b["units"], b["counts"]))],
            "switches": [mos(s, f"bank.switches.{i}") for i, s in enumerate(b["switches"])],
            "hold": bar(b["hold"], "bank.hold")}


def rx_ladder(d):
    r = d["rx_ladder"]
    if len(r["steps"]) != len(r["switches"]) or not r["steps"]:
        raise CellError(f"bpf.rx_ladder has {len(r['steps'])} steps and {len(r['switches'])} switches")
    return {"base": segments(r["base"], "rx_ladder.base"), "across": segment(r["across"], "rx_ladder.across"),
            "steps": segments(r["steps"], "rx_ladder.steps"),
            "switches": [mos(s, f"rx_ladder.switches.{i}") for i, s in enumerate(r["switches"])],
            "tie": bar(r["tie"], "rx_ladder.tie"), "cin": plate(d["cin"], "cin"),
            "inverter_n": fixed(INVERTER_N), "inverter_p": fixed(INVERTER_P)}


def load_diode(d):
    """The diode of M1's load mirror, LOAD_DIODE_FINGERS fingers of the load."""
    load = d["gyrator"]["load"]
    return scaled(load, LOAD_DIODE_FINGERS / load["fingers"], "bias.load_diode")


def q_dac(d):
    """Unit sinks of one LSB of the load mirror's reference, a base of the DAC's code 0 and binary bits."""
    q = d["q_dac"]
    unit = fixed(DAC_UNIT)
    if q["low"] / q["lsb"] < 1:
        raise CellError(f"bpf.q_dac.low = {q['low']} is less than one LSB")
    return {"bits": q["bits"], "unit": unit, "switch": fixed(DAC_SWITCH),
            "base": scaled(unit, q["low"] / q["lsb"], "q_dac.base"),
            "weights": [2 ** bit for bit in range(q["bits"])],
            "diode": scaled(unit, DAC_REFERENCE_UA / lsb_current_ua(d), "q_dac.diode")}


def lsb_current_ua(d):
    """One LSB of the load diode's reference at tt, 27 C: 1% of I1 over the mirror's ratio."""
    load = d["gyrator"]["load"]
    return d["currents_ma"]["i1"] * 1e3 * d["q_dac"]["lsb"] * LOAD_DIODE_FINGERS / load["fingers"]


def cell_current_ua(d):
    """The beta multiplier's current at tt and 27 C. The PTAT output carries its share of the sum bar's
    current and mirrors the cell's diode at the ratio of their widths."""
    r = d["rail"]["reference"]
    bar = r["sum_bar"]
    ohm = bar["count"] * passives.resistor(bar["kind"], bar["w_um"], bar["l_um"], "typ", 27.0).r
    total_ua = r["level_v"] / ohm * 1e6
    return (1 - r["ctat_share"]) * total_ua * r["mirror"]["w_um"] / r["ptat_out"]["w_um"]


def bias(d):
    """The constant-gm and CTAT cells of the rail's reference with their start-up, the mirrors from the
    beta multiplier's PMOS gate, and both branch mirrors of the gyrator."""
    r, g = d["rail"]["reference"], d["gyrator"]
    cell = cell_current_ua(d)
    mirror = mos(r["mirror"], "rail.reference.mirror")
    sink = mos(g["sink"], "gyrator.sink")
    sink_diode = scaled(sink, 1 / sink["fingers"], "bias.sink_diode")
    sink_diode_ua = d["currents_ma"]["i2"] * 1e3 / sink["fingers"]
    devices = {name: mos(r[name], f"rail.reference.{name}")
               for name in ("ptat_unit", "ptat_wide", "ctat", "follower", "ptat_out", "ctat_out")}
    return {
        **devices, "mirror": mirror,
        "ptat_bar": segment(r["ptat_bar"], "rail.reference.ptat_bar"),
        "ctat_bar": segment(r["ctat_bar"], "rail.reference.ctat_bar"),
        "pull_up": fixed(STARTUP_PULL_UP), "sense": fixed(STARTUP_SENSE), "kick": fixed(STARTUP_KICK),
        "dac_out": scaled(mirror, DAC_REFERENCE_UA / cell, "bias.dac_out"),
        "regulator_out": scaled(mirror, d["rail"]["regulator"]["bias_ua"] / cell, "bias.regulator_out"),
        "sink_out": scaled(mirror, sink_diode_ua / cell, "bias.sink_out"),
        "sink_diode": sink_diode, "sink": sink,
        "load": mos(g["load"], "gyrator.load"), "load_diode": load_diode(d),
        "bypass": plate(g["bypass"]["plate"], "gyrator.bypass.plate", g["bypass"]["count"]),
        "cell_ua": cell,
    }


def servo(d):
    """A two-stage integrator on vdd, Miller-compensated for its unity gain at SERVO_HZ."""
    r = d["rail"]["reference"]
    cell = cell_current_ua(d)
    mirror = mos(r["mirror"], "rail.reference.mirror")
    stage = fixed(SERVO_MIRROR)
    gain = scaled(stage, SERVO_LOAD_UA / (SERVO_TAIL_UA / 2), "servo.gain")
    # The pair sits in weak inversion, so gm is half the tail over n Ut, with n about 1.4
    gm = SERVO_TAIL_UA / 2 * 1e-6 / (1.4 * 0.02585)
    return {"tail": scaled(mirror, SERVO_TAIL_UA / cell, "servo.tail"), "pair": fixed(SERVO_PAIR),
            "mirror": stage, "gain": gain, "load": scaled(mirror, SERVO_LOAD_UA / cell, "servo.load"),
            "miller": plates(gm / (2 * math.pi * SERVO_HZ)), "rb": bar(d["gyrator"]["rb"], "gyrator.rb")}


def divider(d):
    """The regulator's divider from vddf: its feedback tap at the regulator's ratio and the servo's
    reference tap at n2's level over the rail's."""
    reg = d["rail"]["regulator"]
    total = reg["divider_kohm"] * 1e3
    fb = reg["ratio"]
    n2 = d["gyrator"]["n2_v"] / d["rail"]["level_v"]
    if not 0 < n2 < fb:
        raise CellError(f"n2's reference tap {n2:.4f} (gyrator.n2_v over rail.level_v) must lie below the feedback "
                        f"tap {fb:.4f} (rail.regulator.ratio) of vddf")
    where = "the divider of rail.regulator.ratio and gyrator.n2_v"
    return {"top": bar_of("rhigh", total * (1 - fb), 1.0, where),
            "middle": bar_of("rhigh", total * (fb - n2), 1.0, where),
            "bottom": bar_of("rhigh", total * n2, 1.0, where)}


def regulator(d):
    reg, r = d["rail"]["regulator"], d["rail"]["reference"]
    tail = mos(reg["tail"], "rail.regulator.tail")
    return {"pass": mos(reg["pass"], "rail.regulator.pass"), "pair": mos(reg["pair"], "rail.regulator.pair"),
            "mirror": mos(reg["mirror"], "rail.regulator.mirror"), "tail": tail,
            "tail_diode": scaled(tail, reg["bias_ua"] / reg["tail_ua"], "regulator.tail_diode"),
            "gate": plates(reg["gate_pf"] * 1e-12), "decap": plates(reg["decap_pf"] * 1e-12),
            "sum_bar": segment(r["sum_bar"], "rail.reference.sum_bar"), **divider(d)}


def bpf(d):
    return {"ca_bits": len(d["bank"]["units"]), "q_bits": d["q_dac"]["bits"], "rx_bits": len(d["rx_ladder"]["steps"])}


BUILDERS = {"gyrator": gyrator, "ca_bank": ca_bank, "rx_ladder": rx_ladder, "q_dac": q_dac, "bias": bias,
            "servo": servo, "regulator": regulator, "bpf": bpf}


def load(root="."):
    """The sizes of every cell of bpf, by cell."""
    d = read(root)
    try:
        return {cell: BUILDERS[cell](d) for cell in CELLS}
    except DesignError as err:
        raise CellError(f"design file {Path(root) / DESIGN_FILE}: {err}") from None


# Netlists

def render(root="."):
    """Every cell of bpf rendered from design/bpf.json, by cell."""
    sizes = load(root)
    return {cell: netlist.render(f"cells/{cell}.spice.j2", sizes[cell]) for cell in CELLS}


def write(block, root=".", into="netlist"):
    """Write netlist/CELL.spice for every cell of the block. Every cell is rendered and every file staged
    beside its target before the first one is replaced, so a fault leaves the earlier netlists in place."""
    if block != "bpf":
        raise CellError(f"the netlists are drawn for the block bpf only, not '{block}'")
    rendered = render(root)
    folder = Path(root) / into
    staged = []
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for cell, text in rendered.items():
            path = folder / f"{cell}.spice"
            if path.exists() and not path.is_file():
                raise IsADirectoryError(21, "Is not a file", str(path))
            staged.append((netlist.stage(path, text), path))
    except OSError as err:
        for temporary, _ in staged:
            os.unlink(temporary)
        raise CellError(f"cannot write the netlists into {err.filename or folder}: {err.strerror}") from None
    for temporary, path in staged:
        os.replace(temporary, path)
    return [path for _, path in staged]
