"""Random probe of the table lookup against a separate .op, with a fixed seed.

Run from the project root: .venv/bin/python doc/studies/table_probe.py
"""

from pathlib import Path

import numpy as np

from armgyrator import tables

POINTS = 30
CORNERS = ("tt_27c", "ss_0c", "ff_85c")
QUANTITIES = (*tables.CHECKED, "csb", "cdg")

generator = np.random.default_rng(1)
known = {corner.name: corner for corner in tables.corners()}
errors = {quantity: [] for quantity in QUANTITIES}
missed = []
for device in tables.DEVICES:
    table = tables.load(device)
    for index in range(POINTS):
        l_um = float(generator.choice(tables.L_UM))
        vgs = round(float(generator.uniform(0.35, 0.8)), 4)
        vds = round(float(generator.uniform(0.2, 1.1)), 4)
        vsb = round(float(generator.uniform(0.0, 0.6)), 4)
        corner = known[str(generator.choice(CORNERS))]
        fingers = 2 * int(generator.integers(1, 33))
        point = tables.Point(l_um, vgs, vds, vsb, fingers)
        folder = Path("build") / "studies" / "table_probe" / f"{device}_{index}"
        try:
            result = tables.second_simulation(table, corner, point, folder)
        except tables.TableError as error:
            print(f"{device} {corner.name} {point}: outside the table ({error})")
            continue
        beyond = False
        for quantity in QUANTITIES:
            errors[quantity].append(result[quantity][2])
            if abs(result[quantity][2]) > tables.CHECK_LIMIT_PCT:
                beyond = True
                print(f"{device} {corner.name} {point}: {quantity} {result[quantity][2]:+.2f}%")
        if beyond:
            missed.append(point)

for quantity, values in errors.items():
    values = np.abs(values)
    print(f"{quantity}: {len(values)} points, median {np.median(values):.2f}%, "
          f"largest {values.max():.2f}%, {int((values > tables.CHECK_LIMIT_PCT).sum())} beyond "
          f"{tables.CHECK_LIMIT_PCT:g}%")
if missed:
    print(f"{len(missed)} of {len(errors['gm'])} points beyond {tables.CHECK_LIMIT_PCT:g}% in any quantity, "
          f"the highest at VDS = {max(point.vds for point in missed):g} V")
