"""The block's benches made runnable in ngspice outside signoff, for our own tests and studies.

signoff supplies a bench deck with the corner's models, temperature and supply and with the cells. Here we
do the same from the committed netlists, so that a test can hold a bench's figure to a second simulation.
"""

from pathlib import Path

import numpy as np

from . import cells, kit, measure, spice

BENCHES = Path("benches")
NETLISTS = Path("netlist")

# The servo's study deck, and its sweep of 20 points a decade from 10 Hz to 1 MHz
SERVO_DECK = Path("doc") / "studies" / "servo_unity.sp"
SERVO_POINTS = 101

# Passives follow the transistors, as in the specification's corners
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


def netlists(root=".", replaced=None):
    """Every cell's committed netlist in one text; replaced maps a cell to a text that stands in for it."""
    texts = {cell: (Path(root) / NETLISTS / f"{cell}.spice").read_text() for cell in cells.CELLS}
    texts.update(replaced or {})
    return "".join(texts.values())


def header(process, temp):
    sections = kit.sections(process, PASSIVES[process], PASSIVES[process])
    return (f".lib cornerMOSlv.lib {sections['mos']}\n.lib cornerRES.lib {sections['res']}\n"
            f".lib cornerCAP.lib {sections['cap']}\n.temp {temp}\n")


def deck(bench, process, temp, vdd, cell_text):
    """A bench deck with the corner's models and temperature, the cells and the supply filled in."""
    title, body = bench.split("\n", 1)
    return f"{title}\n{header(process, temp)}{cell_text}" + body.replace("{vdd}", f"{vdd:g}")


def run(name, process, temp, folder, names, vdd=1.2, cell_text=None, root="."):
    """Run benches/NAME.sp at a corner and return the named figures it prints."""
    bench = (Path(root) / BENCHES / f"{name}.sp").read_text()
    text = deck(bench, process, temp, vdd, cell_text or netlists(root))
    found = spice.run(text, folder, name=f"{name}.sp")
    return spice.values(found.log, names)


def servo_gain(process, temp, folder, root="."):
    """The servo's unity-gain frequency in Hz in the whole block at a corner and 1.2 V, and its sense
    device's gm in uS, from the study deck."""
    text = deck((Path(root) / SERVO_DECK).read_text(), process, temp, 1.2, netlists(root, {"bpf": ""}))
    found = spice.run(text, folder, name="servo.sp")
    gm = spice.values(found.log, ("pair_gm_us",))["pair_gm_us"]
    columns = spice.wrdata(Path(folder) / "servo.dat", ("gain",), SERVO_POINTS)
    return measure.unity_hz(np.array(columns["scale"]), np.array(columns["gain"])), gm
