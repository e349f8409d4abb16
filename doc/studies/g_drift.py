"""Drift of the inductor's loss over temperature with Rf trimmed at 27 C, and three ways to cancel it.

Run from the project root: .venv/bin/python doc/studies/g_drift.py
"""

import dataclasses

from armgyrator import bias, kit, lq_grid, nodal, sizer, tables

AIM = 0.017
HIGH_Q = 50.0

nmos, pmos = tables.load("sg13_lv_nmos"), tables.load("sg13_lv_pmos")
corners = {c.name: c for c in tables.corners()}
grid = {p.name: p for p in lq_grid.read(lq_grid.GRID_FILE)}


def quality(point):
    op = nodal.operating_point(point.gyrator, corners[point.corner], nmos, pmos)
    return nodal.inductor(op, point.frequency_hz)[1]


# The grid's points of highest Q in the model, most of all
POINTS = sorted((name for name, point in grid.items() if quality(point) > HIGH_Q),
                key=lambda name: -quality(grid[name]))


def loss(op, frequency, ohm, share):
    """1/Q of the inductor alone with Rf of ohm at 27 C, a share of it rsil."""
    return sizer.loss(sizer.with_rf(op, ohm, share, kit.PASSIVES[corners[op.corner].res]), frequency)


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
        section = kit.PASSIVES[corners[op.corner].res]
        ohm, reached = sizer.trim_ohm(op, AIM, share, section, frequency)
        if reached != AIM:
            print(f"{name:6s} {mode:13s} {share:10.2f}  no trim, least g {reached:+.4f}")
            continue
        gs = []
        for temp in (0, 27, 85):
            circuit = currents(point.gyrator, process, temp, mode)
            here = nodal.operating_point(circuit, corners[f"{process}_{temp}c"], nmos, pmos)
            gs.append(loss(here, frequency, ohm, share))
        print(f"{name:6s} {mode:13s} {share:10.2f}  {ohm:8.0f}  {gs[0]:+8.4f}  {gs[1]:+9.4f}  {gs[2]:+9.4f}  "
              f"{max(gs) - min(gs):.4f}")

# What moves g from 27 C to 85 C at one point: each value of 85 C put back to its 27 C value
point = grid[POINTS[0]]
process = point.corner.split("_")[0]
op27 = nodal.operating_point(point.gyrator, corners[f"{process}_27c"], nmos, pmos)
ohm, _ = sizer.trim_ohm(op27, AIM, 0.0, kit.PASSIVES[corners[op27.corner].res], point.frequency_hz)
hot = nodal.operating_point(currents(point.gyrator, process, 85, "constant gm"), corners[f"{process}_85c"],
                            nmos, pmos)
base = loss(hot, point.frequency_hz, ohm, 0.0)
print(f"\n{POINTS[0]} at 85 C: g {base:+.4f}; with one value of 27 C put back:")
for device in ("m1", "m2", "load", "sink"):
    for quantity in ("gm", "gds", "gmb", "cgs", "cgd", "cdg", "cdb", "csb"):
        old = getattr(getattr(op27, device), quantity)
        changed = dataclasses.replace(hot, **{device: dataclasses.replace(getattr(hot, device), **{quantity: old})})
        shift = loss(changed, point.frequency_hz, ohm, 0.0) - base
        if abs(shift) > 0.003:
            print(f"  {device:4s} {quantity:3s} {getattr(getattr(hot, device), quantity):.4g} -> {old:.4g}: "
                  f"g moves by {shift:+.4f}")
