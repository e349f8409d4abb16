"""One grid point of the L and Q grid, worked from equations (7) and (8) and from the nodal model.

Run from the project root: .venv/bin/python doc/studies/nodal_point.py [POINT]
"""

import dataclasses
import math
import sys
from pathlib import Path

from armgyrator import lq_grid, nodal, tables

NAME = sys.argv[1] if len(sys.argv) > 1 else "p1182"

point = {p.name: p for p in lq_grid.read(lq_grid.GRID_FILE)}[NAME]
corner = {c.name: c for c in tables.corners()}[point.corner]
op = nodal.operating_point(point.gyrator, corner, tables.load("sg13_lv_nmos"), tables.load("sg13_lv_pmos"))
frequency = point.frequency_hz
omega = 2 * math.pi * frequency

# Operating point
g = point.gyrator
print(f"point {NAME}: {point.corner}, {point.frequency_ghz:g} GHz, W1 {g.m1.w_um:g} um ({g.m1.fingers} fingers), "
      f"W2 {g.m2.w_um:g} um ({g.m2.fingers}), L {g.m1.l_um:g} um, I1 {g.i1_a * 1e3:.4f} mA, "
      f"I2 {g.i2_a * 1e3:.4f} mA, Rf {op.rf.r:.1f} ohm")
print(f"vddf {op.vddf:.4f} V, out {op.out:.4f} V, n3 {op.n3:.4f} V")
for label, device in (("M1", op.m1), ("M2", op.m2), ("load", op.load), ("sink", op.sink)):
    print(f"{label:5s} gm {device.gm * 1e3:7.3f} mS  gds {device.gds * 1e3:6.3f} mS  gmb {device.gmb * 1e3:6.3f} mS  "
          f"Cgs {device.cgs * 1e15:6.1f} fF  Cgd {device.cgd * 1e15:6.1f} fF  Cdg {device.cdg * 1e15:6.1f} fF  "
          f"Cdb {device.cdb * 1e15:6.1f} fF  Csb {device.csb * 1e15:6.1f} fF  rg {device.rg:.3f} ohm")

# Equations (7) and (8)
go1 = op.m1.gds + op.load.gds
print(f"go1 = gds1 + gds(load) = {go1 * 1e3:.4f} mS, R go1 = {op.rf.r * go1:.4f}")
inductance, quality = nodal.paper_inductor(op)
print(f"eq (7): L = Cgs2 (1 + R go1) / (gm1 gm2) = {inductance * 1e9:.4f} nH")
print(f"eq (8): Q = sqrt(gm2 Cgs1 (1 + R go1) / (gm1 Cgs2)) = {quality:.4f}")

# Nodal model, built up one part at a time
ALL = ("gm", "gds", "gmb", "cgs", "cgd", "cgb", "cdb", "csb", "cdg", "cds", "csg", "csd", "rg")


def keep(device, names, reciprocal=True):
    """The device with only the named values; reciprocal sets Cdg to Cgd, Csg to Cgs and drops Cds, Csd."""
    values = {name: getattr(device, name) if name in names else (1e-3 if name == "rg" else 0.0) for name in ALL}
    if reciprocal:
        values.update(cdg=values["cgd"], csg=values["cgs"], cds=0.0, csd=0.0)
    return dataclasses.replace(device, **values)


CAPACITANCES = ("cgs", "cgd", "cgb", "cdb", "csb")
steps = [
    ("M1 and M2 with gm and Cgs, Rf, Cc and Rb", lambda d, core: keep(d, ("gm", "cgs") if core else ())),
    ("+ gds and gmb, load and sink gds", lambda d, core: keep(d, ("gm", "gds", "gmb", "cgs") if core else ("gds",))),
    ("+ Cgd, Cgb and the junctions, reciprocal", lambda d, core: keep(d, ("gm", "gds", "gmb") + CAPACITANCES)),
    ("+ transcapacitances", lambda d, core: keep(d, ALL[:-1], reciprocal=False)),
    ("+ gate resistance, the whole model", lambda d, core: d),
]
for label, change in steps:
    devices = {name: change(getattr(op, name), name in ("m1", "m2")) for name in ("m1", "m2", "load", "sink")}
    inductance, quality = nodal.inductor(dataclasses.replace(op, **devices), frequency)
    print(f"{label:45s} L {inductance * 1e9:7.4f} nH  Q {quality:8.3f}")

# ngspice
simulated, _ = lq_grid.simulate(point, corner, op, Path("build") / "studies" / "nodal_point" / NAME)
print(f"{'ngspice':45s} L {simulated.imag / omega * 1e9:7.4f} nH  Q {simulated.imag / simulated.real:8.3f}")
