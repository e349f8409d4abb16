"""Paths into the IHP SG13G2 kit, its model sections and its version."""

import hashlib
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"

# Model files that decide the lv transistors, for the kit version
MOS_MODEL_FILES = (
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
)

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {None: "typ", "typ": "typ", "bcs": "bcs", "wcs": "wcs"}


class KitError(Exception):
    """The kit or one of its tools cannot be found."""


def check_name(name):
    if name != KIT:
        raise KitError(f"kit {name} is not supported (armgyrator knows only {KIT})")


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


def spiceinit():
    """The kit's .spiceinit, which loads the OSDI models and sets the model path."""
    path = root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"ngspice start-up file {path} not found")
    return path


def klayout_python():
    """The Python that has the klayout module, as the tools are installed."""
    value = os.environ.get("PYTHON_EXE")
    if not value:
        raise KitError("PYTHON_EXE is not set (the Python with the klayout module)")
    return value


def sections(process, res=None, cap=None, mismatch=False):
    """The .lib sections of cornerMOSlv, cornerRES and cornerCAP for one corner; with mismatch, the sections
    that draw each device's mismatch from the run's seed."""
    if process not in PROCESSES:
        raise KitError(f"process '{process}' has no cornerMOSlv section (known: {', '.join(PROCESSES)})")
    for kind, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise KitError(f"{kind} corner '{value}' is not one of typ, bcs or wcs")
    end = "_mismatch" if mismatch else ""
    return {"mos": f"mos_{process}{end}", "res": f"res_{PASSIVES[res]}{end}", "cap": f"cap_{PASSIVES[cap]}{end}"}


def version():
    """The kit's name, its changelog's latest heading and a digest of the lv MOS models.

    The kit ships no version file, so the digest of the files that decide the
    transistors stands in for one. Tables built on other models then differ in
    this string and are refused.
    """
    base = root()
    changelog = base / "CHANGELOG.md"
    try:
        heading = re.search(r"^## \[(.+?)\] - (\S+)", changelog.read_text(encoding="utf-8"), re.MULTILINE)
    except OSError as err:
        raise KitError(f"cannot read {changelog}: {err.strerror}") from None
    if heading is None:
        raise KitError(f"{changelog} has no release heading")
    digest = hashlib.sha256()
    for name in MOS_MODEL_FILES:
        path = base / name
        try:
            digest.update(path.read_bytes())
        except OSError as err:
            raise KitError(f"cannot read the model file {path}: {err.strerror}") from None
    return f"{KIT} {heading.group(1).lower()} {heading.group(2)} lv-mos {digest.hexdigest()[:16]}"
