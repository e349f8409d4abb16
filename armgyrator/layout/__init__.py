"""Layouts drawn through Magic Tcl written by the cell generators."""

import shutil
import subprocess
from pathlib import Path

from .. import cells, design, kit
from . import gyrator

GENERATORS = {"gyrator": gyrator.build}
EXTBLOCK = Path(__file__).with_name("extblock.py")


class LayoutError(Exception):
    """Magic or the GDS fix-up failed."""


def run(cell, root=".", timeout=600):
    """Write build/layout/CELL.tcl, run Magic on it and leave build/gds/CELL.gds."""
    if cell not in GENERATORS:
        raise design.DesignError(f"cell '{cell}' has no layout generator")
    sizes = cells.load(root)[cell]
    rcfile = kit.magicrc()
    python = kit.klayout_python()
    for tool in ("magic", python):
        if shutil.which(tool) is None:
            raise kit.KitError(f"{tool} not found")

    root = Path(root)
    work = root / "build" / "layout"
    gds = root / "build" / "gds" / f"{cell}.gds"
    raw = work / f"{cell}.magic.gds"
    tcl = GENERATORS[cell](sizes, raw.name)

    created = [d for d in (root / "build", work, gds.parent) if not d.exists()]
    work.mkdir(parents=True, exist_ok=True)
    gds.parent.mkdir(parents=True, exist_ok=True)
    script = work / f"{cell}.tcl"
    script.write_text(tcl)
    for stale in (raw, gds):
        stale.unlink(missing_ok=True)

    try:
        magic = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
            cwd=work, capture_output=True, text=True, timeout=timeout,
            stdin=subprocess.DEVNULL)
        log = magic.stdout + magic.stderr
        (work / f"{cell}.magic.out").write_text(log)
        errors = [line for line in log.splitlines() if line.startswith("Error") or "error:" in line.lower()]
        if magic.returncode != 0 or errors or not raw.is_file():
            reason = errors[0] if errors else f"exit {magic.returncode}, no GDS written"
            raise LayoutError(f"magic failed on {script}: {reason}")
        fix = subprocess.run([python, str(EXTBLOCK), str(raw), str(gds)],
                             capture_output=True, text=True, timeout=timeout)
        if fix.returncode != 0 or not gds.is_file():
            raise LayoutError(f"EXTBlock pass failed: {(fix.stderr or fix.stdout).strip()}")
    except BaseException:
        gds.unlink(missing_ok=True)
        for folder in reversed(created):
            shutil.rmtree(folder, ignore_errors=True)
        raise
    return gds
