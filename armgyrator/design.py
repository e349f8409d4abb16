"""Design files of the cells that armgyrator draws.

A design file, design/CELL.json, holds the device sizes of one cell in um.
It is read strictly: a missing file, bad JSON, a missing or unknown key, or a
size that the kit cannot draw stops the command before anything is written.
"""

import json
import math
from pathlib import Path

GRID_UM = 0.005

# Device entries of each cell and their kind
CELLS = {
    "gyrator": {"m1": "mos", "m2": "mos", "rf": "rppd", "cc": "cmim"},
}

KEYS = {
    "mos": ("w_um", "l_um", "fingers"),
    "rppd": ("w_um", "l_um"),
    "cmim": ("w_um", "l_um"),
}

# Drawable ranges of the kit's Magic generators, in um
LIMITS = {
    "mos": {"l_um": (0.13, 10.0), "finger_um": (0.15, 10.0)},
    "rppd": {"w_um": (0.5, 20.0), "l_um": (0.5, 100.0)},
    "cmim": {"w_um": (2.0, 30.0), "l_um": (2.0, 30.0)},
}


class DesignError(Exception):
    """A design file that cannot be used, with a one-line reason."""


def to_grid(value):
    """The nearest size on the drawing grid, in um."""
    return round(round(value / GRID_UM) * GRID_UM, 6)


def _on_grid(value):
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def _number(cell, device, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{cell}.{device}.{key} is not a number: {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{cell}.{device}.{key} must be positive and finite, not {value!r}")
    return float(value)


def _in_range(cell, device, key, value, limits):
    low, high = limits
    if not low <= value <= high:
        raise DesignError(f"{cell}.{device}.{key} = {value} lies outside {low} to {high} um")
    if not _on_grid(value):
        raise DesignError(f"{cell}.{device}.{key} = {value} is not on the {GRID_UM} um grid")


def check_device(cell, device, kind, entry):
    if not isinstance(entry, dict):
        raise DesignError(f"{cell}.{device} is not an object")
    wanted = KEYS[kind]
    for key in wanted:
        if key not in entry:
            raise DesignError(f"{cell}.{device} has no key '{key}'")
    for key in entry:
        if key not in wanted:
            raise DesignError(f"{cell}.{device} has an unknown key '{key}'")

    sizes = {}
    for key in wanted:
        if key == "fingers":
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise DesignError(f"{cell}.{device}.fingers must be a whole number of at least 1, not {value!r}")
            sizes[key] = value
        else:
            sizes[key] = _number(cell, device, key, entry[key])

    limits = LIMITS[kind]
    if kind == "mos":
        _in_range(cell, device, "l_um", sizes["l_um"], limits["l_um"])
        finger = sizes["w_um"] / sizes["fingers"]
        _in_range(cell, device, "w_um / fingers", round(finger, 9), limits["finger_um"])
        sizes["finger_um"] = round(finger, 6)
    else:
        for key in wanted:
            _in_range(cell, device, key, sizes[key], limits[key])
    return sizes


def load(cell, root="."):
    """Read and check design/CELL.json; return the sizes of each device."""
    if cell not in CELLS:
        raise DesignError(f"unknown cell '{cell}' (known: {', '.join(sorted(CELLS))})")
    path = Path(root) / "design" / f"{cell}.json"
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DesignError(f"design file {path} does not exist") from None
    except UnicodeDecodeError as err:
        raise DesignError(f"design file {path} is not UTF-8 text: {err.reason} at byte {err.start}") from None
    except OSError as err:
        raise DesignError(f"design file {path} cannot be read: {err.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise DesignError(f"design file {path} is not valid JSON: {err.msg} at line {err.lineno}") from None
    if not isinstance(data, dict):
        raise DesignError(f"design file {path} does not hold an object")

    devices = CELLS[cell]
    if data.get("cell") != cell:
        raise DesignError(f"design file {path} names cell {data.get('cell')!r}, not '{cell}'")
    for key in data:
        if key != "cell" and key not in devices:
            raise DesignError(f"design file {path} has an unknown key '{key}'")
    sizes = {}
    for device, kind in devices.items():
        if device not in data:
            raise DesignError(f"design file {path} has no key '{device}'")
        sizes[device] = check_device(cell, device, kind, data[device])
    return sizes
