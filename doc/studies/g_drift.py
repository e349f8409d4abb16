"""Drift of the inductor's loss over temperature with Rf trimmed at 27 C, and three ways to cancel it.

Run from the project root: .venv/bin/python doc/studies/g_drift.py
"""

import dataclasses
import math

import numpy as np
from scipy.optimize import brentq

from armgyrator import bias, kit, lq_grid, nodal, passives, tables

AIM = 0.017
POINTS = ("p1111", "p982", "p919", "p1498", "p1396")

nmos, pmos = tables.load("sg13_lv_nmos"), tables.load("sg13_lv_pmos")
corners = {c.name: c for c in tables.corners()}
grid = {p.name: p for p in lq_grid.read(lq_grid.GRID_FILE)}


def loss(op, frequency, ohm=None, share=0.0):
    """1/Q of the inductor alone, with Rf of ohm at 27 C split into rppd and a share of rsil."""
    if ohm is not None:
        corner = corners[op.corner]
        section = kit.PASSIVES[corner.res]
        ratio = {kind: passives.resistor(kind, 1.0, 10.0, section, corner.temp).r
                 / passives.resistor(kind, 1.0, 10.0, "typ", 27.0).r for kind in ("rppd", "rsil")}
        r = ohm * ((1 - share) * ratio["rppd"] + share * ratio["rsil"])
        op = dataclasses.replace(op, rf=passives.Resistor(r=r, c_end=op.rf.c_end, r_body=r, r_heads=0.0))
    inductance, quality = nodal.inductor(op, frequency)
    return 1 / quality if inductance > 0 else math.nan


def trimmed(op, frequency, share):
    """The Rf at 27 C where g falls through AIM, on the first falling crossing."""
    values = np.geomspace(300, 5000, 80)
    gs = [loss(op, frequency, r, share) for r in values]
    for k in range(len(values) - 1):
        if gs[k] > AIM >= gs[k + 1]:
            return brentq(lambda r: loss(op, frequency, r, share) - AIM, values[k], values[k + 1])
    return None


def currents(circuit, process, temp, mode):
    """The circuit with its currents at a corner: the constant-gm bias, fixed currents, or I1 fixed.

    The grid gives the currents at the process's 27 C corner, so the bias holds
    gm R from there.
    """
    if mode == "fixed" or temp == 27:
        return circuit
    home = corners[f"{process}_27c"]
    op = nodal.operating_point(circuit, home, nmos, pmos)
    scale = bias.resistance(home) / bias.resistance(corners[bias.REFERENCE_CORNER])
    reference = (op.m1.gm * scale, op.m2.gm * scale)
    biased = bias.at_corner(circuit, corners, corners[f"{process}_{temp}c"], circuit.vdd, nmos, pmos, reference)
    if mode == "i1 fixed":
        biased = dataclasses.replace(biased, i1_a=circuit.i1_a)
    return biased


print("point  mode          rsil share  Rf (ohm)  g at 0 C  g at 27 C  g at 85 C  drift")
for name in POINTS:
    point = grid[name]
    process = point.corner.split("_")[0]
    frequency = point.frequency_hz
    for mode, share in (("constant gm", 0.0), ("fixed", 0.0), ("i1 fixed", 0.0),
                        ("constant gm", 0.25), ("constant gm", 0.5)):
        op = nodal.operating_point(point.gyrator, corners[f"{process}_27c"], nmos, pmos)
        ohm = trimmed(op, frequency, share)
        if ohm is None:
            print(f"{name:6s} {mode:13s} {share:10.2f}  no trim")
            continue
        gs = []
        for temp in (0, 27, 85):
            circuit = dataclasses.replace(currents(point.gyrator, process, temp, mode))
            here = nodal.operating_point(circuit, corners[f"{process}_{temp}c"], nmos, pmos)
            gs.append(loss(here, frequency, ohm, share))
        print(f"{name:6s} {mode:13s} {share:10.2f}  {ohm:8.0f}  {gs[0]:+8.4f}  {gs[1]:+9.4f}  {gs[2]:+9.4f}  "
              f"{max(gs) - min(gs):.4f}")

# What moves g from 27 C to 85 C at one point: each value of 85 C put back to its 27 C value
point = grid[POINTS[0]]
process = point.corner.split("_")[0]
op27 = nodal.operating_point(point.gyrator, corners[f"{process}_27c"], nmos, pmos)
ohm = trimmed(op27, point.frequency_hz, 0.0)
hot = nodal.operating_point(currents(point.gyrator, process, 85, "constant gm"), corners[f"{process}_85c"],
                            nmos, pmos)
base = loss(hot, point.frequency_hz, ohm)
print(f"\n{POINTS[0]} at 85 C: g {base:+.4f}; with one value of 27 C put back:")
for device in ("m1", "m2", "load", "sink"):
    for quantity in ("gm", "gds", "gmb", "cgs", "cgd", "cdg", "cdb", "csb"):
        old = getattr(getattr(op27, device), quantity)
        changed = dataclasses.replace(hot, **{device: dataclasses.replace(getattr(hot, device), **{quantity: old})})
        shift = loss(changed, point.frequency_hz, ohm) - base
        if abs(shift) > 0.003:
            print(f"  {device:4s} {quantity:3s} {getattr(getattr(hot, device), quantity):.4g} -> {old:.4g}: "
                  f"g moves by {shift:+.4f}")
