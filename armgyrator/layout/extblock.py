"""Add EXTBlock over each rppd resistor of a GDS that Magic wrote.

Magic writes rppd without the EXTBlock marker (111/0), which the kit's
extraction decks need. Run with the Python that has the klayout module:
    $PYTHON_EXE -m armgyrator.layout.extblock IN.gds OUT.gds
"""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def mark(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rppd"):
            region = db.Region() if psd is None else db.Region(cell.begin_shapes_rec(psd)).merged()
            if region.is_empty():
                raise ValueError(f"resistor cell {cell.name} has no pSD")
            cell.shapes(extblock).insert(region)
            count += 1
    layout.write(target)
    return count


def main(argv):
    if len(argv) != 3:
        print("usage: extblock.py IN.gds OUT.gds", file=sys.stderr)
        return 2
    try:
        count = mark(argv[1], argv[2])
    except Exception as err:  # noqa: BLE001 - any failure is reported in one line
        print(f"extblock: {err}", file=sys.stderr)
        return 1
    print(f"extblock: marked {count} resistor cell(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
