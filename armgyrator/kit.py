"""Paths into the IHP SG13G2 kit."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(Exception):
    """The kit or one of its tools cannot be found."""


def root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise KitError("PDK_ROOT is not set")
    path = Path(value) / KIT
    if not path.is_dir():
        raise KitError(f"kit {KIT} not found under PDK_ROOT={value}")
    return path


def magicrc():
    path = root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise KitError(f"Magic start-up file {path} not found")
    return path


def klayout_python():
    """The Python that has the klayout module, as the tools are installed."""
    value = os.environ.get("PYTHON_EXE")
    if not value:
        raise KitError("PYTHON_EXE is not set (the Python with the klayout module)")
    return value
