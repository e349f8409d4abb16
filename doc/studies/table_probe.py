"""Random probe of the table lookup against a separate .op, with a fixed seed.

Run from the project root: .venv/bin/python doc/studies/table_probe.py
"""

from pathlib import Path

import numpy as np

from armgyrator import tables

POINTS = 30
CORNERS = ("tt_27c", "ss_0c", "ff_85c")

generator = np.random.default_rng(1)
known = {corner.name: corner for corner in tables.corners()}
errors = {quantity: [] for quantity in tables.CHECKED}
for device in tables.DEVICES:
    table = tables.load(device)
    for index in range(POINTS):
        l_um = float(generator.choice(tables.L_UM))
        vgs = round(float(generator.uniform(0.35, 0.8)), 4)
        vds = round(float(generator.uniform(0.2, 1.1)), 4)
        vsb = round(float(generator.uniform(0.0, 0.6)), 4)
        corner = known[str(generator.choice(CORNERS))]
        point = tables.Point(l_um, vgs, vds, vsb)
        folder = Path("build") / "studies" / "table_probe" / f"{device}_{index}"
        try:
            result = tables.second_simulation(table, corner, point, folder)
        except tables.TableError as error:
            print(f"{device} {corner.name} {point}: outside the table ({error})")
            continue
        for quantity in tables.CHECKED:
            errors[quantity].append(result[quantity][2])
            if abs(result[quantity][2]) > tables.CHECK_LIMIT_PCT:
                print(f"{device} {corner.name} {point}: {quantity} {result[quantity][2]:+.2f}%")

for quantity, values in errors.items():
    values = np.abs(values)
    print(f"{quantity}: {len(values)} points, median {np.median(values):.2f}%, "
          f"largest {values.max():.2f}%, {int((values > tables.CHECK_LIMIT_PCT).sum())} beyond "
          f"{tables.CHECK_LIMIT_PCT:g}%")
