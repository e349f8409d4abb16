"""The block's benches made runnable in ngspice outside signoff, for our own tests and studies.

signoff supplies a bench deck with the corner's models, temperature and supply and with the cells. Here we
do the same from the committed netlists, so that a test can hold a bench's figure to a second simulation.
"""

import math
import re
import tomllib
from pathlib import Path

import numpy as np

from . import cells, kit, measure, netlist, sizer, spice
from .cells import CellError
from .design import DesignError

BENCHES = Path("benches")
CONFIG = Path("signoff") / "bpf.toml"
NETLISTS = Path("netlist")

# The servo's study deck, and its sweep of 20 points a decade from 10 Hz to 1 MHz
SERVO_DECK = Path("doc") / "studies" / "servo_unity.sp"
SERVO_POINTS = 101

# Passives follow the transistors, as in the specification's corners
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

# The generated benches
GENERATED = ("ac", "pz", "kick", "psrr", "aggressor", "loops", "mc")


class BenchError(DesignError):
    """A bench that cannot be generated or run as configured, with a one-line reason."""

# The ac bench's source, load and open input, as in the sizer's tank model
AC = {"source_ohm": 50, "load": "50f", "open_ohm": "1e9",
      # g is read on one sweep that holds every code's resonance at every process
      "g_points": 97, "g_start": "1.2e9", "g_stop": "3.6e9", "g_centre": "2.4e9",
      # The Rx search's window about the resonance, in steps of 0.5%
      "rx_points": 61, "rx_span": 0.15,
      # The rows' sweep, then a fine window at its peak in steps of 0.25%
      "wide_points": 100, "wide_start": "0.5e9", "wide_stop": "10e9", "fine_points": 161, "fine_span": 0.2,
      # The pz bench counts at most this many poles, read against sentinels far in the left half-plane, and
      # looks for the tank's pair in the band of the g sweep, in rad/s
      "pz_bound": 1000, "pz_sentinel": "-1e300", "pz_omega_low": "7.54e9", "pz_omega_high": "2.262e10"}

# The kick: 10 fC into out, a few mV on the tank, over well under a period at 2 GHz. Each case's windows
# lie far enough apart for its decay to show. With in open a stable tank may decay slowly (g = +0.005 at
# 1.9 GHz gives 33.5 ns), so its windows lie 30 ns apart, and from 50 ohm 10 ns apart. Trapezoidal steps of
# 15 ps read the damping about 1% low at 2 GHz, which errs towards a failing ratio, at half the cost of 10 ps.
KICK = {"kick_amps": "200u", "kick_delay": "0.2n", "kick_edge": "10p", "kick_width": "40p", "kick_step": "15p",
        "early_from": "2n", "early_to": "4n", "early_floor": "1e-5",
        "kick_cases": ({"name": "in from 50 ohm", "ohm": 50, "open": 0, "power_up": 0, "late_from": "12n",
                        "late_to": "14n"},
                       {"name": "in open", "ohm": "1e9", "open": 1, "power_up": 0, "late_from": "32n", "late_to": "34n"},
                       {"name": "in open with the power-up codes", "ohm": "1e9", "open": 1, "power_up": 1,
                        "late_from": "32n", "late_to": "34n"})}

# The psrr bench's low band, 40 points a decade
PSRR = {"lf_points": 40, "lf_start": "1e6", "lf_stop": "2e8"}

# The loops bench's sweeps, each wide enough to hold every unity crossing of its loop, and the margin that
# a loop without a crossing prints
LOOPS = {"source_ohm": 50, "load": "50f", "ldo_sweep": "dec 40 1e3 10e9", "servo_sweep": "dec 40 10 10e6",
         "failed_deg": -180}

# The loops bench's code states, each bit a copy of the supply (1) or 0 V (0)
LOOP_STATES = (
    {"title": "Every Q bit high, the Ca and Rx codes low, as in the op bench", "q": 1, "ca": 0, "rx": 0},
    {"title": "Every code low, the power-up state", "q": 0, "ca": 0, "rx": 0},
)

# The aggressor bench's bond wires, one each for vdd and vss, and its chain of inverters clocked at 100 MHz
# with 50 ps edges from 1 ns. The first rising edge starts from a quiet die, so the transient reads one clock
# period from the first falling edge. At ff_0c every later period read the same rejection within 0.002 dB.
# Against a step of 2.5 ps, one of 5 ps read it 0.003 dB high there and one of 10 ps 0.09 dB high.
AGGRESSOR = {"wire_henry": "1n", "wire_ohm": 0.1, "inverters": 16, "clock_delay": "1n", "clock_edge": "50p",
             "clock_width": "4.95n", "clock_period": "10n", "step": "5p", "skip": "6n", "stop": "16n",
             "bounce_floor_mv": 1}

# The search's share of the gain row, so that one margin of Q and one of gain weigh alike
GAIN_SPAN_DB = 3.0


def netlists(root=".", replaced=None):
    """Every cell's committed netlist in one text; replaced maps a cell to a text that stands in for it."""
    texts = {cell: (Path(root) / NETLISTS / f"{cell}.spice").read_text() for cell in cells.CELLS}
    texts.update(replaced or {})
    return "".join(texts.values())


def header(process, temp, seed=None):
    """The corner's models and temperature; a seed of 1 or more draws one mismatch sample, as signoff does."""
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise BenchError(f"a mismatch seed is a whole number from 1, not {seed!r}")
    sections = kit.sections(process, PASSIVES[process], PASSIVES[process], mismatch=seed is not None)
    drawn = f".option seed={seed}\n" if seed is not None else ""
    return (f".lib cornerMOSlv.lib {sections['mos']}\n.lib cornerRES.lib {sections['res']}\n"
            f".lib cornerCAP.lib {sections['cap']}\n{drawn}.temp {temp}\n")


def deck(bench, process, temp, vdd, cell_text, includes=(), seed=None):
    """A bench deck with the corner's models and temperature, the files of the configuration's [spice]
    include, the cells and the supply filled in, and with a seed one mismatch sample."""
    title, body = bench.split("\n", 1)
    included = "".join(f'.include "{path}"\n' for path in includes)
    return f"{title}\n{header(process, temp, seed)}{included}{cell_text}" + body.replace("{vdd}", f"{vdd:g}")


def _config(root):
    path = Path(root) / CONFIG
    try:
        return path, tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise BenchError(f"cannot read {path}: {err}") from None


def may_fail(name, root="."):
    """The measures that the bench's entry in signoff/bpf.toml lets fail."""
    path, config = _config(root)
    entries = [entry for entry in config.get("bench", []) if entry.get("name") == name]
    if len(entries) != 1:
        raise BenchError(f"{path} has {len(entries)} benches named '{name}', not 1")
    return tuple(entries[0].get("may_fail", ()))


def includes(root="."):
    """The files that signoff/bpf.toml's [spice] include adds to every deck, with $PDK_ROOT filled in; each
    must exist."""
    path, config = _config(root)
    found = []
    for entry in config.get("spice", {}).get("include", []):
        text = entry.replace("$PDK_ROOT", str(kit.root().parent)) if "$PDK_ROOT" in entry else entry
        file = Path(root).resolve() / text
        if "$" in text or not file.is_file():
            raise BenchError(f"{path}: the include {entry} is not a file")
        found.append(file)
    return found


def simulate(name, process, temp, folder, vdd=1.2, cell_text=None, root=".", bench=None, seed=None):
    """Run benches/NAME.sp, or the bench text given, at a corner, and with a seed on that mismatch sample;
    return the run."""
    bench = bench if bench is not None else (Path(root) / BENCHES / f"{name}.sp").read_text()
    text = deck(bench, process, temp, vdd, cell_text or netlists(root), includes(root), seed)
    return spice.run(text, folder, name=f"{name}.sp", may_fail=may_fail(name, root))


def run(name, process, temp, folder, names, vdd=1.2, cell_text=None, root=".", seed=None):
    """Run benches/NAME.sp at a corner, and with a seed on that mismatch sample, and return the named
    figures it prints once."""
    found = simulate(name, process, temp, folder, vdd=vdd, cell_text=cell_text, root=root, seed=seed)
    return spice.values(found.log, names)


def servo_gain(process, temp, folder, root="."):
    """The servo's unity-gain frequency in Hz in the whole block at a corner and 1.2 V, and its sense
    device's gm in uS, from the study deck."""
    text = deck((Path(root) / SERVO_DECK).read_text(), process, temp, 1.2, netlists(root, {"bpf": ""}))
    found = spice.run(text, folder, name="servo.sp")
    gm = spice.values(found.log, ("pair_gm_us",))["pair_gm_us"]
    columns = spice.wrdata(Path(folder) / "servo.dat", ("gain",), SERVO_POINTS)
    return measure.unity_hz(np.array(columns["scale"]), np.array(columns["gain"])), gm


def _code(value, codes, where):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < codes:
        raise CellError(f"{where} is not a code from 0 to {codes - 1}: {value!r}")
    return value


def trim_table(data, process="tt"):
    """The one aim of g and the process's Q and Rx codes for each Ca code, from a checked design file."""
    ca_codes = 2 ** len(data["bank"]["units"])
    q_codes = 2 ** data["q_dac"]["bits"]
    rx_codes = 2 ** len(data["rx_ladder"]["steps"])
    aims, trim = data["aims"], data["trim"]
    if not isinstance(aims, dict) or sorted(aims) != sorted(str(ca) for ca in range(ca_codes)):
        raise CellError(f"aims must name every Ca code from 0 to {ca_codes - 1} once")
    if not isinstance(trim, dict) or not isinstance(trim.get(process), list):
        raise CellError(f"trim has no table for the process {process}")
    rows = {}
    for index, entry in enumerate(trim[process]):
        where = f"trim.{process}.{index}"
        if not isinstance(entry, dict):
            raise CellError(f"{where} is not an object")
        ca = _code(entry.get("ca"), ca_codes, f"{where}.ca")
        if ca in rows:
            raise CellError(f"{where} gives Ca code {ca} a second time")
        aim = aims[str(ca)]
        if isinstance(aim, bool) or not isinstance(aim, (int, float)) or not math.isfinite(aim):
            raise CellError(f"aims.{ca} is not a number: {aim!r}")
        rows[ca] = {"ca": ca, "aim": float(aim), "q": _code(entry.get("q"), q_codes, f"{where}.q"),
                    "rx": _code(entry.get("rx"), rx_codes, f"{where}.rx")}
    if len(rows) != ca_codes:
        missing = sorted(set(range(ca_codes)) - set(rows))
        raise CellError(f"trim.{process} has no row for Ca code {missing[0]}")
    return [rows[ca] for ca in range(ca_codes)]


def rail_levels(data, temperatures, vdd, process="tt"):
    """The design's level of vddf at each temperature and one supply, from a checked design file, with the
    slope in V/K up to the next temperature (the last point carries the slope before it)."""
    levels = data["rail"]["vddf_v"]
    if not isinstance(levels, dict):
        raise CellError("rail.vddf_v is not a table of levels")
    points = []
    for temp in sorted(temperatures):
        key = f"{process}_{temp:g}c {vdd:g} V"
        if key not in levels:
            raise CellError(f"rail.vddf_v has no level for {key}")
        volts = levels[key]
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise CellError(f"rail.vddf_v.{key} is not a number: {volts!r}")
        points.append({"temp": f"{temp:g}", "celsius": temp, "volts": float(volts)})
    if len(points) < 2:
        raise CellError("rail.vddf_v needs levels at two temperatures or more")
    for point, after in zip(points, points[1:]):
        point["slope"] = (after["volts"] - point["volts"]) / (after["celsius"] - point["celsius"])
    points[-1]["slope"] = points[-2]["slope"]
    return [{"temp": point["temp"], "volts": f"{point['volts']:.9g}", "slope": f"{point['slope']:.9g}"}
            for point in points]


def render(name, root="."):
    """The text of a generated bench from design/bpf.json, and for a bench with the trim search the targets
    and the specification's limits."""
    if name not in GENERATED:
        raise BenchError(f"no generated bench is called '{name}'; there is {', '.join(GENERATED)}")
    root = Path(root)
    data = cells.read(root)
    bits = {"ca_bits": len(data["bank"]["units"]), "q_bits": data["q_dac"]["bits"],
            "rx_bits": len(data["rx_ladder"]["steps"])}
    if name == "loops":
        return _render(name, {**LOOPS, **bits, "states": LOOP_STATES})

    targets = sizer.read_targets(root / sizer.TARGETS_FILE)
    limits = sizer.read_limits(root / sizer.LIMITS_FILE)
    table = trim_table(data)

    # The in-band rows sit at the limits of fc_lowest and fc_highest, 1.9 GHz and 2.3 GHz
    values = {**AC, **KICK, **PSRR, **AGGRESSOR, **bits, "table": table, "codes": 2 ** bits["ca_bits"],
              "q_codes": 2 ** bits["q_bits"], "rx_codes": 2 ** bits["rx_bits"],
              "trim_temp": f"{targets['temperature.trim_c']:g}", "trim_vdd": f"{targets['supply.trim_v']:g}",
              "supply_low": f"{min(targets['supply.levels_v']):g}", "supply_high": f"{max(targets['supply.levels_v']):g}",
              "q_min": f"{limits.q_min:g}", "gain_min_db": f"{limits.gain_min_db:g}",
              "gain_span_db": f"{GAIN_SPAN_DB:g}", "band_low_hz": f"{limits.fc_lowest_max_ghz * 1e9:g}",
              "band_high_hz": f"{limits.fc_highest_min_ghz * 1e9:g}"}
    if name == "mc":
        values["middle"] = values["codes"] // 2
        values["levels"] = rail_levels(data, targets["temperature.levels_c"], targets["supply.trim_v"])
    return _render(name, values)


def _render(name, values):
    text = netlist.environment(trim=True).get_template(f"benches/{name}.sp.j2").render(**values)
    return re.sub(r"\n{3,}", "\n\n", text)


def write(name, root=".", into=BENCHES):
    """Write benches/NAME.sp from the design, whole or not at all."""
    path = Path(root) / into / f"{name}.sp"
    text = render(name, root)
    try:
        netlist.write_atomic(path, text)
    except OSError as err:
        raise BenchError(f"cannot write {path}: {err.strerror}") from None
    return path
