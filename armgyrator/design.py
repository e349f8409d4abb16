"""Drawable sizes of the kit's devices, shared by the sizer, the cells and the layout generators.

Sizes are in um on the kit's 0.005 um drawing grid. A size that the kit's
Magic generators cannot draw raises DesignError with a one-line reason.
"""

GRID_UM = 0.005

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


def _in_range(cell, device, key, value, limits):
    low, high = limits
    if not low <= value <= high:
        raise DesignError(f"{cell}.{device}.{key} = {value} lies outside {low} to {high} um")
    if not _on_grid(value):
        raise DesignError(f"{cell}.{device}.{key} = {value} is not on the {GRID_UM} um grid")
