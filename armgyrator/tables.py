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
| cdg | F/um | cdg (intrinsic) + cgdol (overlap) |
| cds | F/um | cds (intrinsic) |
| csg | F/um | csg (intrinsic) + cgsol (overlap) |
| csd | F/um | csd (intrinsic) |

Each capacitance cxy is -dQx/dVy, so that cdg and cgd differ in saturation
and the transcapacitances of the charge model are kept. The junction parts
and the outer fringe depend on the finger layout. Every device of the tables
has fingers of FINGER_UM, and the kit's narrow-width effect is set by that
finger width. The values are per um at FINGERS fingers, and for the quantities
in EDGE an edge term from a second sweep at EDGE_FINGERS fingers gives them
at any even finger count, since they move exactly as 1/fingers.
"""

import math
import os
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
VDS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2)
VSB = (0.0, 0.3, 0.6)
FINGER_UM = 8.0
FINGERS = 32
EDGE_FINGERS = 8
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
    "cdg": ("cdg", "cgdol"),
    "cds": ("cds",),
    "csg": ("csg", "cgsol"),
    "csd": ("csd",),
}
UNITS = {"id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um", "vth": "V",
         "cgs": "F/um", "cgd": "F/um", "cgb": "F/um", "cdb": "F/um", "csb": "F/um",
         "cdg": "F/um", "cds": "F/um", "csg": "F/um", "csd": "F/um"}
PER_WIDTH = tuple(name for name in OUTPUTS if name != "vth")

# Relative change per um between the two finger counts that counts as none
FINGER_TOLERANCE = 1e-6

# Quantities that move with the finger count, each by a term per device edge
# that falls as 1/fingers (the kit's outer fringe and source junction)
EDGE = ("cgs", "cgd", "csb", "cdg", "csg")
EDGE_NAMES = tuple(f"edge_{quantity}" for quantity in EDGE)

# What a lookup finds at each grid node, in this order
NODE_NAMES = ("vgs", *OUTPUTS, *EDGE_NAMES)

# Quantities that grow exponentially in weak inversion are interpolated as logarithms
LOGARITHMIC = ("id", "gm", "gds", "gmb")

# Every process at 27 C, where the trim is set and the model is scored
EXTRA_CORNERS = (
    {"name": "tt_27c", "process": "tt", "temp": 27},
    {"name": "ss_27c", "process": "ss", "temp": 27, "res": "wcs", "cap": "wcs"},
    {"name": "ff_27c", "process": "ff", "temp": 27, "res": "bcs", "cap": "bcs"},
)
LIMITS_FILE = Path("signoff") / "bpf.limits.toml"
DEFAULT_FOLDER = Path("tables")
RUNS_FOLDER = Path("build") / "tables"
GENERATOR = (f"armgyrator tables {__version__}; a generated file, rebuilt with "
             "`armgyrator tables` and never edited")
METADATA = ("generator", "kit", "kit_version", "device", "width_um", "finger_um", "fingers", "edge_fingers",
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
    """The corners of the specification and then each process at 27 C."""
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
    found += [Corner(**extra) for extra in EXTRA_CORNERS]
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

    def instance(self, index, count):
        return f"x{self.prefix}{index}f{count}"

    def vectors(self, index, count):
        # Overlaps appear in two quantities each but are saved once
        outputs = dict.fromkeys(output for names in OUTPUTS.values() for output in names)
        return [f"@n.{self.instance(index, count)}.n{self.name}[{output}]" for output in outputs]

    def file(self, index, count, vsb_index, vds_index):
        return f"{self.prefix}_l{index}_f{count}_b{vsb_index}_d{vds_index}.dat"


SWEPT = {
    "sg13_lv_nmos": Device("sg13_lv_nmos", "n", "dn", "g", "bn"),
    "sg13_lv_pmos": Device("sg13_lv_pmos", "p", "dp", "gp", "bp"),
}


def deck(corner):
    grid = {"l_um": L_UM, "vds": VDS, "vsb": VSB, "vgs_start": VGS_START, "vgs_stop": VGS_STOP,
            "vgs_step": VGS_STEP}
    counts = [(count, FINGER_UM * count) for count in (FINGERS, EDGE_FINGERS)]
    return environment(trim=True).get_template("tables.sp.j2").render(
        corner=corner, sections=corner.sections, grid=grid, counts=counts,
        devices=[SWEPT[name] for name in DEVICES])


def sweep_corner(corner, folder):
    """Run one corner's deck and return {device: {quantity: array (L, VSB, VDS, VGS)}}.

    The quantities are those at FINGERS fingers, and each edge_ array is the
    term that EDGE_FINGERS adds to its quantity, scaled to 1/fingers.
    """
    run = spice.run(deck(corner), folder, name=f"{corner.name}.sp")
    vgs = vgs_grid()
    shape = (len(L_UM), len(VSB), len(VDS), len(vgs))
    result = {}
    for name in DEVICES:
        device = SWEPT[name]
        sweeps = {}
        for count in (FINGERS, EDGE_FINGERS):
            arrays = {quantity: np.empty(shape) for quantity in OUTPUTS}
            for l_index in range(len(L_UM)):
                vectors = device.vectors(l_index, count)
                for b in range(len(VSB)):
                    for d in range(len(VDS)):
                        columns = spice.wrdata(folder / device.file(l_index, count, b, d), vectors, len(vgs))
                        scale = np.abs(np.array(columns["scale"]))
                        if not np.allclose(scale, vgs, atol=1e-9):
                            raise TableError(f"{folder}: the VGS sweep of {name} is not the table's grid")
                        for quantity, outputs in OUTPUTS.items():
                            total = sum(np.array(columns[v]) for v in vectors if _output(v) in outputs)
                            arrays[quantity][l_index, b, d] = total
            for quantity in PER_WIDTH:
                arrays[quantity] /= FINGER_UM * count
            if name == "sg13_lv_pmos":
                for quantity in ("id", "vth"):
                    arrays[quantity] = np.abs(arrays[quantity])
            sweeps[count] = arrays

        base, narrow = sweeps[FINGERS], sweeps[EDGE_FINGERS]
        for quantity in OUTPUTS:
            if quantity in EDGE:
                continue
            scale = np.maximum(np.abs(base[quantity]), np.abs(narrow[quantity]))
            if np.any(np.abs(narrow[quantity] - base[quantity]) > FINGER_TOLERANCE * scale):
                raise TableError(f"{corner.name}: {name} '{quantity}' per um changes with the finger count, "
                                 "which the tables do not model")
        result[name] = {**base, **{f"edge_{q}": (narrow[q] - base[q]) / (1 / EDGE_FINGERS - 1 / FINGERS)
                                    for q in EDGE}}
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
    cpu = spice.cpu_seconds()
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
    cpu = spice.cpu_seconds() - cpu

    paths = []
    staged = []
    try:
        for name in DEVICES:
            arrays = {quantity: np.stack([sweeps[c.name][name][quantity] for c in chosen])
                      for quantity in (*OUTPUTS, *EDGE_NAMES)}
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


def _contents(name, chosen, version, arrays):
    return {
        "generator": np.array(GENERATOR),
        "kit": np.array(kit.KIT),
        "kit_version": np.array(version),
        "device": np.array(name),
        "width_um": np.array(WIDTH_UM),
        "finger_um": np.array(FINGER_UM),
        "fingers": np.array(FINGERS),
        "edge_fingers": np.array(EDGE_FINGERS),
        "corners": np.array([c.name for c in chosen]),
        "corner_process": np.array([c.process for c in chosen]),
        "corner_temp": np.array([c.temp for c in chosen]),
        "corner_res": np.array([c.sections["res"] for c in chosen]),
        "corner_cap": np.array([c.sections["cap"] for c in chosen]),
        "l_um": np.array(L_UM),
        "vgs": vgs_grid(),
        "vds": np.array(VDS),
        "vsb": np.array(VSB),
        "units": np.array([f"{quantity} {UNITS[quantity]}" for quantity in OUTPUTS]
                          + [f"edge_{quantity} {UNITS[quantity]} times fingers" for quantity in EDGE]),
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
        self.fingers = int(data["fingers"])
        self.edge_fingers = int(data["edge_fingers"])
        self.l_um = np.array(data["l_um"], dtype=float)
        self.vgs = np.array(data["vgs"], dtype=float)
        self.vds = np.array(data["vds"], dtype=float)
        self.vsb = np.array(data["vsb"], dtype=float)
        self.arrays = {quantity: np.array(data[quantity], dtype=float) for quantity in (*OUTPUTS, *EDGE_NAMES)}
        self._cache = {}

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
        missing = [key for key in (*METADATA, *OUTPUTS, *EDGE_NAMES) if key not in data]
        if missing:
            raise TableError(f"table {path} has no '{missing[0]}'")
        if device is not None and str(data["device"]) != device:
            raise TableError(f"table {path} is for {data['device']}, not {device}")
        if float(data["finger_um"]) != FINGER_UM:
            raise TableError(f"table {path} has fingers of {float(data['finger_um']):g} um, not {FINGER_UM:g} um")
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

    def _finger_term(self, fingers):
        """The factor of the edge terms for a finger count; None means the tables' own count."""
        if fingers is None:
            return 0.0
        if isinstance(fingers, bool) or not isinstance(fingers, (int, np.integer)) or fingers < 2 \
                or fingers % 2:
            shown = int(fingers) if isinstance(fingers, np.integer) else fingers
            raise TableError(f"fingers must be an even whole number of at least 2, not {shown!r}; "
                             "an odd count changes the kit's drain junction")
        return 1 / fingers - 1 / self.fingers

    def _with_edges(self, result, term):
        for quantity in EDGE:
            result[quantity] += result.pop(f"edge_{quantity}") * term
        return result

    def at(self, corner, *, l_um, gm_id, vds, vsb, fingers=None):
        """Quantities per um of width at a gm/ID, VDS and VSB, and the VGS that gives them.

        At each grid node of VDS and VSB the VGS of the asked gm/ID is found on
        the strong side of the gm/ID peak, and the quantities there are then
        interpolated across VDS and VSB. Nothing is extrapolated. The edge
        terms give the quantities at an even finger count of FINGER_UM fingers.
        """
        c, l, term = self._enter(corner, ("gm/ID", gm_id), l_um, vds, vsb, fingers)
        nodes = np.empty((len(NODE_NAMES), len(self.vsb), len(self.vds)))
        for b in range(len(self.vsb)):
            for d in range(len(self.vds)):
                point = self._at_node(c, l, b, d, gm_id)
                nodes[:, b, d] = [math.log(point[name]) if name in LOGARITHMIC else point[name]
                                  for name in NODE_NAMES]
        result = self._across(nodes, vds, vsb, term)
        result["gm_id"] = float(gm_id)
        return result

    def at_density(self, corner, *, l_um, id_per_um, vds, vsb, fingers=None):
        """Quantities per um of width at a current density, VDS and VSB, and the VGS that gives them.

        At each grid node of VDS and VSB the VGS of the asked ID/W is found on
        the logarithm of the current, which rises monotonically with VGS, and
        the quantities there are then interpolated across VDS and VSB like at().
        """
        c, l, term = self._enter(corner, ("ID/W", id_per_um), l_um, vds, vsb, fingers)
        if id_per_um <= 0:
            raise TableError(f"ID/W must be positive, not {id_per_um!r}")
        target = math.log(id_per_um)
        nodes = np.empty((len(NODE_NAMES), len(self.vsb), len(self.vds)))
        for b in range(len(self.vsb)):
            for d in range(len(self.vds)):
                nodes[:, b, d] = self._at_node_density(c, l, b, d, target)
        result = self._across(nodes, vds, vsb, term)
        result["gm_id"] = result["gm"] / result["id"]
        return result

    def _enter(self, corner, entry, l_um, vds, vsb, fingers):
        """Check a lookup's inputs; return the corner and length indices and the edge factor."""
        for label, value in (entry, ("VDS", vds), ("VSB", vsb), ("L", l_um)):
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                    or not math.isfinite(value):
                raise TableError(f"{label} must be a finite number, not {value!r}")
        term = self._finger_term(fingers)
        c = self._corner_index(corner)
        l = self._l_index(l_um)
        for label, value, grid in (("VDS", vds, self.vds), ("VSB", vsb, self.vsb)):
            if not grid[0] - 1e-12 <= value <= grid[-1] + 1e-12:
                raise TableError(f"{label} = {value} V lies outside the table ({grid[0]:g} to {grid[-1]:g} V)")
        return c, l, term

    def _across(self, nodes, vds, vsb, term):
        """Node values (NODE_NAMES, VSB, VDS), logarithms where due, interpolated to one VDS and VSB."""
        across = PchipInterpolator(self.vds, nodes, axis=2)(vds)
        values = PchipInterpolator(self.vsb, across, axis=1)(vsb)
        result = {name: math.exp(value) if name in LOGARITHMIC else float(value)
                  for name, value in zip(NODE_NAMES, values)}
        return self._with_edges(result, term)

    def _curves(self, c, l, b, d):
        """Interpolators over VGS at one grid node: log ID, and every quantity stacked."""
        key = (c, l, b, d)
        if key not in self._cache:
            where = f"L = {self.l_um[l]:g} um, VDS = {self.vds[d]:g} V, VSB = {self.vsb[b]:g} V"

            # Deep in weak inversion gm and gmb can round to zero or below, so the
            # curves start above the last VGS where a logarithmic quantity is not positive.
            positive = np.all([self.arrays[quantity][c, l, b, d] > 0 for quantity in LOGARITHMIC], axis=0)
            start = len(positive) - int(np.argmin(positive[::-1])) if not positive.all() else 0
            if len(positive) - start < 2:
                raise TableError(f"{self.path}: id, gm, gds and gmb are not positive above any VGS at {where}")
            vgs = self.vgs[start:]
            stack = []
            for quantity in (*OUTPUTS, *EDGE_NAMES):
                values = self.arrays[quantity][c, l, b, d, start:]
                stack.append(np.log(values) if quantity in LOGARITHMIC else values)
            log_id = stack[0]
            if np.any(np.diff(log_id) <= 0):
                raise TableError(f"{self.path}: ID does not rise monotonically with VGS at {where}")
            self._cache[key] = (vgs, log_id, PchipInterpolator(vgs, log_id),
                                PchipInterpolator(vgs, np.array(stack), axis=1))
        return self._cache[key]

    def _at_node_density(self, c, l, b, d, target):
        vgs, log_id, curve, quantities = self._curves(c, l, b, d)
        if not log_id[0] <= target <= log_id[-1]:
            raise TableError(f"ID/W = {math.exp(target):.4g} A/um lies outside the table ({math.exp(log_id[0]):.3g} "
                             f"to {math.exp(log_id[-1]):.3g} A/um) at L = {self.l_um[l]:g} um, "
                             f"VDS = {self.vds[d]:g} V, VSB = {self.vsb[b]:g} V")
        upper = int(np.searchsorted(log_id, target))
        if upper == 0:
            root = vgs[0]
        else:
            root = brentq(lambda x: float(curve(x)) - target, vgs[upper - 1], vgs[upper], xtol=1e-10)
        return np.concatenate(([root], quantities(root)))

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
        for quantity in (*OUTPUTS, *EDGE_NAMES):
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
    for grid in ("l_um", "vgs", "vds", "vsb", "fingers", "edge_fingers"):
        if not np.array_equal(getattr(committed, grid), getattr(rebuilt, grid)):
            raise TableError(f"the tables have different {grid} grids")
    for quantity in (*OUTPUTS, *EDGE_NAMES):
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
    fingers: int = FINGERS


def simulate_point(device, corner, point, folder):
    """A separate ngspice .op of the tables' device at one bias point."""
    text = environment(trim=True).get_template("op_point.sp.j2").render(
        device=device, corner=corner, sections=corner.sections, point=point,
        sign=-1 if device == "sg13_lv_pmos" else 1, width_um=FINGER_UM * point.fingers, fingers=point.fingers)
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
                         vds=point.vds, vsb=point.vsb, fingers=point.fingers)
    result = {}
    for quantity in OUTPUTS:
        predicted = looked_up[quantity] * (1 if quantity == "vth" else FINGER_UM * point.fingers)
        result[quantity] = (predicted, operating[quantity],
                            100 * (predicted - operating[quantity]) / abs(operating[quantity]))
    result["vgs"] = (looked_up["vgs"], point.vgs, 100 * (looked_up["vgs"] - point.vgs) / point.vgs)
    return result


# One bias point a device, off the grid in VGS, VDS, VSB and finger count. The
# nmos sits where M2 of the gyrator sits at its starting sizes, the pmos where
# M1's load sits with vddf at 1.15 V and n2 at 0.6 V.
CHECK_POINTS = {
    "sg13_lv_nmos": Point(l_um=0.13, vgs=0.552, vds=0.686, vsb=0.514, fingers=20),
    "sg13_lv_pmos": Point(l_um=0.26, vgs=0.63, vds=0.55, vsb=0.0, fingers=12),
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
