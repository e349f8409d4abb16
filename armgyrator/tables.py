"""Characterisation tables of the kit's lv transistors.

`armgyrator tables` sweeps sg13_lv_nmos and sg13_lv_pmos over L, VGS, VDS and
VSB at every corner with batch ngspice, one run folder and one thread a corner,
and writes one table a device. `Table` reads a table back, refuses one built on
other models or for other corners, and interpolates in gm/ID for the sizer.

Every quantity comes from the PSP 103.6 operating-point outputs of the device
inside the kit's subcircuit. Sizes scale all of them but vth, which the tables
give per um of width. For the pmos every voltage, current and conductance is a
magnitude.

| quantity | unit | PSP outputs |
|---|---|---|
| id | A/um | ids, the channel current |
| gm | S/um | gm |
| gds | S/um | gds |
| gmb | S/um | gmb |
| vth | V | vth |
| cgs | F/um | cgs (intrinsic) + cgsol (overlap) |
| cgd | F/um | cgd (intrinsic) + cgdol (overlap) |
| cgb | F/um | cgb (intrinsic, PSP has no gate-bulk overlap here) |
| cdb | F/um | cdb (intrinsic) + cjd (drain junction) |
| csb | F/um | csb (intrinsic) + cjs (source junction) |

The junction parts depend on the finger layout, which is fixed at FINGERS
fingers of FINGER_UM, so that they are per um of width only for that layout.
"""

import math
import os
import resource
import tempfile
import time
import tomllib
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import __version__, kit, spice
from .netlist import environment, usual_mode

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
L_UM = (0.13, 0.18, 0.26, 0.5, 1.0)
VGS_START, VGS_STOP, VGS_STEP = 0.0, 1.2, 0.025
VDS = (0.1, 0.3, 0.6, 0.9, 1.2)
VSB = (0.0, 0.3, 0.6)
FINGER_UM = 4.0
FINGERS = 4
WIDTH_UM = FINGER_UM * FINGERS

OUTPUTS = {
    "id": ("ids",),
    "gm": ("gm",),
    "gds": ("gds",),
    "gmb": ("gmb",),
    "vth": ("vth",),
    "cgs": ("cgs", "cgsol"),
    "cgd": ("cgd", "cgdol"),
    "cgb": ("cgb",),
    "cdb": ("cdb", "cjd"),
    "csb": ("csb", "cjs"),
}
UNITS = {"id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um", "vth": "V",
         "cgs": "F/um", "cgd": "F/um", "cgb": "F/um", "cdb": "F/um", "csb": "F/um"}
PER_WIDTH = tuple(name for name in OUTPUTS if name != "vth")

# Quantities that grow exponentially in weak inversion are interpolated as logarithms
LOGARITHMIC = ("id", "gm", "gds", "gmb")

EXTRA_CORNER = {"name": "tt_27c", "process": "tt", "temp": 27}
LIMITS_FILE = Path("signoff") / "bpf.limits.toml"
DEFAULT_FOLDER = Path("tables")
RUNS_FOLDER = Path("build") / "tables"
GENERATOR = (f"armgyrator tables {__version__}; a generated file, rebuilt with "
             "`armgyrator tables` and never edited")
METADATA = ("generator", "kit", "kit_version", "device", "width_um", "finger_um", "fingers",
            "corners", "corner_process", "corner_temp", "corner_res", "corner_cap",
            "l_um", "vgs", "vds", "vsb", "units")


class TableError(Exception):
    """A table that cannot be built, read or used as asked, with a one-line reason."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str | None = None
    cap: str | None = None

    @property
    def sections(self):
        return kit.sections(self.process, self.res, self.cap)


def vgs_grid():
    count = round((VGS_STOP - VGS_START) / VGS_STEP) + 1
    return np.round(VGS_START + VGS_STEP * np.arange(count), 6)


def corners(root="."):
    """The corners of the specification and tt at 27 C, in that order."""
    path = Path(root) / LIMITS_FILE
    try:
        limits = tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as err:
        raise TableError(f"cannot read the corners from {path}: {err.strerror}") from None
    except tomllib.TOMLDecodeError as err:
        raise TableError(f"{path} is not valid TOML: {err}") from None
    found = []
    for entry in limits.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["temp"]),
                                entry.get("res"), entry.get("cap")))
        except (KeyError, TypeError, ValueError):
            raise TableError(f"{path} has a corner without a name, process or temp: {entry}") from None
    if not found:
        raise TableError(f"{path} names no corner")
    found.append(Corner(**EXTRA_CORNER))
    return found


def choose(known, names):
    if not names:
        return list(known)
    by_name = {corner.name: corner for corner in known}
    unknown = [name for name in names if name not in by_name]
    if unknown:
        raise TableError(f"unknown corner '{unknown[0]}' (known: {', '.join(by_name)})")
    return [by_name[name] for name in dict.fromkeys(names)]


# Decks

@dataclass(frozen=True)
class Device:
    name: str
    prefix: str
    drain: str
    gate: str
    bulk: str

    def instance(self, index):
        return f"x{self.prefix}{index}"

    def vectors(self, index):
        return [f"@n.{self.instance(index)}.n{self.name}[{output}]"
                for outputs in OUTPUTS.values() for output in outputs]

    def file(self, index, vsb_index, vds_index):
        return f"{self.prefix}_l{index}_b{vsb_index}_d{vds_index}.dat"


SWEPT = {
    "sg13_lv_nmos": Device("sg13_lv_nmos", "n", "dn", "g", "bn"),
    "sg13_lv_pmos": Device("sg13_lv_pmos", "p", "dp", "gp", "bp"),
}


def deck(corner):
    grid = {"l_um": L_UM, "vds": VDS, "vsb": VSB, "vgs_start": VGS_START, "vgs_stop": VGS_STOP,
            "vgs_step": VGS_STEP}
    return environment(trim=True).get_template("tables.sp.j2").render(
        corner=corner, sections=corner.sections, grid=grid, width_um=WIDTH_UM, fingers=FINGERS,
        devices=[SWEPT[name] for name in DEVICES])


def sweep_corner(corner, folder):
    """Run one corner's deck and return {device: {quantity: array (L, VSB, VDS, VGS)}}."""
    run = spice.run(deck(corner), folder, name=f"{corner.name}.sp")
    vgs = vgs_grid()
    shape = (len(L_UM), len(VSB), len(VDS), len(vgs))
    result = {}
    for name in DEVICES:
        device = SWEPT[name]
        arrays = {quantity: np.empty(shape) for quantity in OUTPUTS}
        for l_index in range(len(L_UM)):
            vectors = device.vectors(l_index)
            for b in range(len(VSB)):
                for d in range(len(VDS)):
                    columns = spice.wrdata(folder / device.file(l_index, b, d), vectors, len(vgs))
                    scale = np.abs(np.array(columns["scale"]))
                    if not np.allclose(scale, vgs, atol=1e-9):
                        raise TableError(f"{folder}: the VGS sweep of {name} is not the table's grid")
                    for quantity, outputs in OUTPUTS.items():
                        total = sum(np.array(columns[v]) for v in vectors if _output(v) in outputs)
                        arrays[quantity][l_index, b, d] = total
        for quantity in PER_WIDTH:
            arrays[quantity] /= WIDTH_UM
        if name == "sg13_lv_pmos":
            for quantity in ("id", "vth"):
                arrays[quantity] = np.abs(arrays[quantity])
        result[name] = arrays
    return result, run.seconds


def _output(vector):
    return vector[vector.index("[") + 1:-1]


# Building

def build(names=None, jobs=1, root=".", into=None, kit_name=kit.KIT, progress=print):
    """Sweep the chosen corners and write one table a device; return (paths, wall s, core-minutes)."""
    kit.check_name(kit_name)
    root = Path(root)
    known = corners(root)
    chosen = choose(known, names)
    into = DEFAULT_FOLDER if into is None else Path(into)
    if (root / into).resolve() == (root / DEFAULT_FOLDER).resolve() and len(chosen) != len(known):
        raise TableError("the committed tables hold every corner; write a subset of corners with --into")
    if jobs < 1:
        raise TableError(f"-j must be at least 1, not {jobs}")
    version = kit.version()

    start = time.monotonic()
    cpu = _cpu_seconds()
    sweeps = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sweep_corner, corner, root / RUNS_FOLDER / corner.name): corner
                   for corner in chosen}
        try:
            for future in as_completed(futures):
                corner = futures[future]
                sweeps[corner.name], seconds = future.result()
                progress(f"tables: {corner.name} done in {seconds:.1f} s ({len(sweeps)} of {len(chosen)})")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    wall = time.monotonic() - start
    cpu = _cpu_seconds() - cpu

    paths = []
    staged = []
    try:
        for name in DEVICES:
            arrays = {quantity: np.stack([sweeps[c.name][name][quantity] for c in chosen])
                      for quantity in OUTPUTS}
            path = root / into / f"{name}.npz"
            staged.append((_stage(path, _contents(name, chosen, version, arrays)), path))
        for temporary, path in staged:
            os.replace(temporary, path)
            paths.append(path)
    finally:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
    return paths, wall, cpu / 60


def _cpu_seconds():
    """Processor time of this process and of every finished ngspice run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _contents(name, chosen, version, arrays):
    return {
        "generator": np.array(GENERATOR),
        "kit": np.array(kit.KIT),
        "kit_version": np.array(version),
        "device": np.array(name),
        "width_um": np.array(WIDTH_UM),
        "finger_um": np.array(FINGER_UM),
        "fingers": np.array(FINGERS),
        "corners": np.array([c.name for c in chosen]),
        "corner_process": np.array([c.process for c in chosen]),
        "corner_temp": np.array([c.temp for c in chosen]),
        "corner_res": np.array([c.sections["res"] for c in chosen]),
        "corner_cap": np.array([c.sections["cap"] for c in chosen]),
        "l_um": np.array(L_UM),
        "vgs": vgs_grid(),
        "vds": np.array(VDS),
        "vsb": np.array(VSB),
        "units": np.array([f"{quantity} {UNITS[quantity]}" for quantity in OUTPUTS]),
        **{quantity: array.astype(np.float32) for quantity, array in arrays.items()},
    }


def _stage(path, contents):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".npz")
    with os.fdopen(handle, "wb") as stream:
        np.savez_compressed(stream, **contents)
    usual_mode(temporary)
    return temporary


# Reading and lookup

class Table:
    """One device's table, checked against the kit version and corners asked for."""

    def __init__(self, data, path):
        self.path = Path(path)
        self.device = str(data["device"])
        self.kit_version = str(data["kit_version"])
        self.corners = [str(name) for name in data["corners"]]
        self.width_um = float(data["width_um"])
        self.l_um = np.array(data["l_um"], dtype=float)
        self.vgs = np.array(data["vgs"], dtype=float)
        self.vds = np.array(data["vds"], dtype=float)
        self.vsb = np.array(data["vsb"], dtype=float)
        self.arrays = {quantity: np.array(data[quantity], dtype=float) for quantity in OUTPUTS}

        shape = (len(self.corners), len(self.l_um), len(self.vsb), len(self.vds), len(self.vgs))
        for quantity, array in self.arrays.items():
            if array.shape != shape:
                raise TableError(f"{self.path}: '{quantity}' has the shape {array.shape}, not {shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"{self.path}: '{quantity}' holds a value that is not finite")

    @classmethod
    def load(cls, path, *, kit_version, corners, device=None):
        path = Path(path)
        try:
            with np.load(path, allow_pickle=False) as stored:
                data = {key: stored[key] for key in stored.files}
        except FileNotFoundError:
            raise TableError(f"table {path} does not exist") from None
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as err:
            raise TableError(f"table {path} cannot be read: {err}") from None
        missing = [key for key in (*METADATA, *OUTPUTS) if key not in data]
        if missing:
            raise TableError(f"table {path} has no '{missing[0]}'")
        if device is not None and str(data["device"]) != device:
            raise TableError(f"table {path} is for {data['device']}, not {device}")
        if str(data["kit_version"]) != kit_version:
            raise TableError(f"table {path} was built on '{data['kit_version']}', not on '{kit_version}'")
        stored_corners = [str(name) for name in data["corners"]]
        if sorted(stored_corners) != sorted(corners):
            raise TableError(f"table {path} holds the corners {', '.join(stored_corners)}, "
                             f"not {', '.join(corners)}")
        return cls(data, path)

    def _l_index(self, l_um):
        matches = np.flatnonzero(np.isclose(self.l_um, l_um, rtol=0, atol=1e-9))
        if len(matches) != 1:
            lengths = ", ".join(f"{value:g}" for value in self.l_um)
            raise TableError(f"L = {l_um} um is not a length of the table ({lengths} um)")
        return int(matches[0])

    def _corner_index(self, corner):
        if corner not in self.corners:
            raise TableError(f"corner '{corner}' is not in the table ({', '.join(self.corners)})")
        return self.corners.index(corner)

    def at(self, corner, *, l_um, gm_id, vds, vsb):
        """Quantities per um of width at a gm/ID, VDS and VSB, and the VGS that gives them.

        At each grid node of VDS and VSB the VGS of the asked gm/ID is found on
        the strong side of the gm/ID peak, and the quantities there are then
        interpolated across VDS and VSB. Nothing is extrapolated.
        """
        for label, value in (("gm/ID", gm_id), ("VDS", vds), ("VSB", vsb), ("L", l_um)):
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                    or not math.isfinite(value):
                raise TableError(f"{label} must be a finite number, not {value!r}")
        c = self._corner_index(corner)
        l = self._l_index(l_um)
        for label, value, grid in (("VDS", vds, self.vds), ("VSB", vsb, self.vsb)):
            if not grid[0] - 1e-12 <= value <= grid[-1] + 1e-12:
                raise TableError(f"{label} = {value} V lies outside the table ({grid[0]:g} to {grid[-1]:g} V)")

        names = ("vgs", *OUTPUTS)
        nodes = {name: np.empty((len(self.vsb), len(self.vds))) for name in names}
        for b in range(len(self.vsb)):
            for d in range(len(self.vds)):
                point = self._at_node(c, l, b, d, gm_id)
                for name in names:
                    nodes[name][b, d] = point[name]

        result = {"gm_id": float(gm_id)}
        for name in names:
            values = nodes[name]
            logarithmic = name in LOGARITHMIC
            if logarithmic:
                values = np.log(values)
            across = PchipInterpolator(self.vds, values, axis=1)(vds)
            value = float(PchipInterpolator(self.vsb, across)(vsb))
            result[name] = math.exp(value) if logarithmic else value
        return result

    def _at_node(self, c, l, b, d, gm_id):
        id_curve = self.arrays["id"][c, l, b, d]
        ratio = self.arrays["gm"][c, l, b, d] / id_curve
        peak = int(np.argmax(ratio))
        strong = ratio[peak:]
        if len(strong) < 2 or np.any(np.diff(strong) >= 0):
            raise TableError(f"{self.path}: gm/ID does not fall monotonically above its peak "
                             f"at L = {self.l_um[l]:g} um, VDS = {self.vds[d]:g} V, VSB = {self.vsb[b]:g} V")
        if not strong[-1] <= gm_id <= strong[0]:
            raise TableError(f"gm/ID = {gm_id:g} /V lies outside the table ({strong[-1]:.3g} to "
                             f"{strong[0]:.3g} /V) at L = {self.l_um[l]:g} um, VDS = {self.vds[d]:g} V, "
                             f"VSB = {self.vsb[b]:g} V")
        vgs = self.vgs[peak:]
        curve = PchipInterpolator(vgs, strong)
        upper = int(np.searchsorted(-strong, -gm_id))
        if upper == 0:
            root = vgs[0]
        else:
            root = brentq(lambda x: float(curve(x)) - gm_id, vgs[upper - 1], vgs[upper], xtol=1e-9)
        point = {"vgs": float(root)}
        for quantity in OUTPUTS:
            values = self.arrays[quantity][c, l, b, d, peak:]
            if quantity in LOGARITHMIC:
                if np.any(values <= 0):
                    raise TableError(f"{self.path}: '{quantity}' is not positive above the gm/ID peak "
                                     f"at L = {self.l_um[l]:g} um, VDS = {self.vds[d]:g} V, "
                                     f"VSB = {self.vsb[b]:g} V")
                point[quantity] = math.exp(float(PchipInterpolator(vgs, np.log(values))(root)))
            else:
                point[quantity] = float(PchipInterpolator(vgs, values)(root))
        return point


def load(device, root=".", folder=DEFAULT_FOLDER, corner_names=None):
    """The committed table of a device for the project's corners, on the installed kit."""
    names = corner_names or [corner.name for corner in corners(root)]
    return Table.load(Path(root) / folder / f"{device}.npz", kit_version=kit.version(),
                      corners=names, device=device)


def differences(committed, rebuilt, corner, tolerance=1e-3):
    """Entries of a corner whose relative difference between two tables exceeds tolerance."""
    found = []
    a = committed._corner_index(corner)
    b = rebuilt._corner_index(corner)
    for grid in ("l_um", "vgs", "vds", "vsb"):
        if not np.array_equal(getattr(committed, grid), getattr(rebuilt, grid)):
            raise TableError(f"the tables have different {grid} grids")
    for quantity in OUTPUTS:
        old = committed.arrays[quantity][a]
        new = rebuilt.arrays[quantity][b]
        scale = np.maximum(np.abs(old), np.abs(new))
        bad = np.abs(old - new) > tolerance * scale
        if np.any(bad):
            worst = np.unravel_index(np.argmax(np.where(bad, np.abs(old - new) / scale, 0)), old.shape)
            found.append(f"{quantity} differs by {abs(old[worst] - new[worst]) / scale[worst]:.3%} "
                         f"at index {tuple(int(i) for i in worst)} ({int(bad.sum())} entries)")
    return found


# Second simulation

CHECKED = ("gm", "gds", "cgs", "cgd")
CHECK_LIMIT_PCT = 2.0


@dataclass(frozen=True)
class Point:
    l_um: float
    vgs: float
    vds: float
    vsb: float


def simulate_point(device, corner, point, folder):
    """A separate ngspice .op of the tables' device at one bias point."""
    text = environment(trim=True).get_template("op_point.sp.j2").render(
        device=device, corner=corner, sections=corner.sections, point=point,
        sign=-1 if device == "sg13_lv_pmos" else 1, width_um=WIDTH_UM, fingers=FINGERS)
    run = spice.run(text, folder, name=f"{device}_{corner.name}.sp")
    return spice.values(run.log, tuple(OUTPUTS))


def second_simulation(table, corner, point, folder):
    """The table against a separate .op: {quantity: (table value, .op value, error in %)}.

    The table is entered at the gm/ID that the .op gives, so the check covers
    the lookup in gm/ID as the sizer uses it.
    """
    operating = simulate_point(table.device, corner, point, folder)
    if operating["id"] <= 0 or operating["gm"] <= 0:
        raise TableError(f"the .op of {table.device} at {corner.name} gives id = {operating['id']} "
                         f"and gm = {operating['gm']}, so it has no gm/ID")
    looked_up = table.at(corner.name, l_um=point.l_um, gm_id=operating["gm"] / operating["id"],
                         vds=point.vds, vsb=point.vsb)
    result = {}
    for quantity in OUTPUTS:
        predicted = looked_up[quantity] * (1 if quantity == "vth" else table.width_um)
        result[quantity] = (predicted, operating[quantity],
                            100 * (predicted - operating[quantity]) / abs(operating[quantity]))
    result["vgs"] = (looked_up["vgs"], point.vgs, 100 * (looked_up["vgs"] - point.vgs) / point.vgs)
    return result


# One bias point a device, off the grid in VGS, VDS and VSB. The nmos sits where
# M2 of the gyrator sits at its starting sizes, the pmos where M1's load sits
# with vddf at 1.15 V and n2 at 0.6 V.
CHECK_POINTS = {
    "sg13_lv_nmos": Point(l_um=0.13, vgs=0.552, vds=0.686, vsb=0.514),
    "sg13_lv_pmos": Point(l_um=0.26, vgs=0.63, vds=0.55, vsb=0.0),
}


def check(names=None, root=".", folder=DEFAULT_FOLDER, jobs=1, kit_name=kit.KIT, progress=print):
    """Second simulations of both tables at the chosen corners; return the lines that disagree."""
    kit.check_name(kit_name)
    root = Path(root)
    known = corners(root)
    chosen = choose(known, names)

    # The committed tables must hold every corner, another folder those chosen
    committed = (root / folder).resolve() == (root / DEFAULT_FOLDER).resolve()
    held = [corner.name for corner in (known if committed else chosen)]

    work = root / RUNS_FOLDER / "check"
    jobs_list = []
    for device in DEVICES:
        table = load(device, root, folder, held)
        for corner in chosen:
            jobs_list.append((table, corner, CHECK_POINTS[device], work / f"{device}_{corner.name}"))
    failures = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = pool.map(lambda job: (job, second_simulation(*job)), jobs_list)
        for (table, corner, point, _), result in results:
            errors = " ".join(f"{quantity} {result[quantity][2]:+.2f}%" for quantity in CHECKED)
            found = disagreements(result)
            progress(f"tables check: {table.device} {corner.name}: {errors}"
                     + (f" FAIL ({', '.join(found)})" if found else ""))
            failures += [f"{table.device} {corner.name}: {item}" for item in found]
    return failures


def disagreements(result, limit_pct=CHECK_LIMIT_PCT):
    """The checked quantities of one second simulation that lie beyond the limit."""
    missing = [quantity for quantity in CHECKED if quantity not in result]
    if missing:
        raise TableError(f"the second simulation gives no {', '.join(missing)}")
    found = []
    for quantity in CHECKED:
        error = result[quantity][2]
        if not math.isfinite(error) or abs(error) > limit_pct:
            found.append(f"{quantity} {error:+.2f}%")
    return found
