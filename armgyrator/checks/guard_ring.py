"""Guard-ring check of a MOS layout on IHP SG13G2.

The check passes when every MOS gate of the cell lies inside a closed ring of
p+ active that carries contacts and Metal1 along its whole length, and that
ring is tied to the vss label. It runs under the Python that has the klayout
module and needs nothing from the armgyrator package.
"""

import argparse
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    db = None

ACTIV = 1
GATPOLY = 5
CONT = 6
PSD = 14
MIM = 36

DRAWING = 0
PIN = 2
FILLER = 22
SLIT = 24
TEXT = 25

# Metal stack, bottom up
METALS = (("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50),
          ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134))
VIAS = (("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66),
        ("TopVia1", 125), ("TopVia2", 133))

# A contact cut is taken to tie the ring within this distance of it, so a bare
# stretch of up to twice this passes. Two missing cuts in a row at the kit's
# 0.34 um pitch leave 0.86 um bare and pass, three leave 1.20 um and fail. The
# gyrator's ring leaves at most about 0.3 um bare, where two sides' arrays meet.
CONTACT_REACH_UM = 0.5

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckFailure(Exception):
    """The layout fails the check, or the check cannot run."""


class Parser(argparse.ArgumentParser):

    def error(self, message):
        raise CheckFailure(f"bad arguments: {message}")


def load(path, cell_name):
    path = Path(path)
    if not path.exists():
        raise CheckFailure(f"file not found: {path}")
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as err:
        raise CheckFailure(f"cannot read GDS {path}: {err.strerror}") from err
    if header != GDS_HEADER:
        raise CheckFailure(f"cannot read GDS {path}: not a GDSII stream")

    # Reader warnings would go to stderr beside the result line, and a damaged
    # stream fails the read anyway, so they are turned off
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as err:
        reason = str(err).removesuffix(" in Layout.read")
        raise CheckFailure(f"cannot read GDS {path}: {reason}") from err

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckFailure(f"cell {cell_name} not found in {path.name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise CheckFailure(f"{path.name} has no top cell")
        if len(tops) > 1:
            raise CheckFailure(f"{path.name} has {len(tops)} top cells, choose one with --cell")
        cell = tops[0]
    cell.flatten(True)
    return layout, cell


class Shapes:
    """Flat polygons and texts of one cell, by GDS layer and datatype."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def polygons(self, layer, datatypes=(DRAWING,)):
        region = db.Region()
        for datatype in datatypes:
            index = self.layout.find_layer(layer, datatype)
            if index is not None:
                region += db.Region(self.cell.shapes(index))
        return region

    def metal(self, layer):
        """The conductor of a metal, as the kit's LVS deck takes it."""
        return self.polygons(layer, (DRAWING, FILLER)) - self.polygons(layer, (SLIT,))

    def labels(self, layer, name):
        """Positions of the texts called name on the pin and text datatypes."""
        points = []
        for datatype in (PIN, TEXT):
            index = self.layout.find_layer(layer, datatype)
            if index is not None:
                texts = db.Texts(self.cell.shapes(index))
                points += [text.position() for text in texts.each() if text.string == name]
        return points


def closed_rings(region):
    """Each polygon of the region that has a hole, with its holes filled in."""
    rings = []
    for polygon in region.merged().each():
        if polygon.holes():
            holes = db.Region()
            for hole in range(polygon.holes()):
                holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
            rings.append((polygon, holes))
    return rings


def enclosed(gates, rings):
    inner = db.Region()
    for _, holes in rings:
        inner += holes
    return gates.inside(inner).count()


def interior_point(polygon):
    shrunk = db.Region(polygon).sized(-1)
    return next(next(shrunk.each()).each_point_hull())


def connectivity(shapes, pactive, cont):
    """Nets of p+ active and the whole metal stack, for probing by position."""
    extractor = db.LayoutToNetlist(shapes.cell.name, shapes.layout.dbu)
    metals = {name: shapes.metal(layer) for name, layer in METALS}
    stack = [("pactive", pactive), ("Cont", cont)]
    for (name, _), (via, layer) in zip(METALS, VIAS):
        cuts = shapes.polygons(layer)
        # A TopVia1 cut over MIM lands on the capacitor's top plate, not on Metal5
        if via == "TopVia1":
            cuts -= shapes.polygons(MIM)
        stack += [(name, metals[name]), (via, cuts)]
    last = METALS[-1][0]
    stack.append((last, metals[last]))

    for index, (name, region) in enumerate(stack):
        extractor.register(region, name)
        extractor.connect(region)
        if index:
            extractor.connect(stack[index - 1][1], region)
    extractor.extract_netlist()
    return extractor, metals


def check(path, cell_name, net):
    if db is None:
        raise CheckFailure("the klayout module is missing, run the check with $PYTHON_EXE")
    layout, cell = load(path, cell_name)
    shapes = Shapes(layout, cell)

    # MOS gates
    activ = shapes.polygons(ACTIV)
    psd = shapes.polygons(PSD)
    gates = ((shapes.polygons(GATPOLY) & activ) - psd).merged()
    total = gates.count()
    if total == 0:
        raise CheckFailure("no MOS gates found")

    # Closed p+ ring with Metal1
    pactive = activ & psd
    cont = shapes.polygons(CONT)
    ring = (pactive & shapes.metal(METALS[0][1])).merged()
    walled = enclosed(gates, closed_rings(ring))
    if walled == 0:
        raise CheckFailure("no closed p+ ring with contacts and Metal1 encloses the gates")

    # Contacts along the whole ring
    reach = round(CONTACT_REACH_UM / layout.dbu)
    tied = (cont & ring).sized(reach) & ring
    contacted = closed_rings(tied)
    inside = enclosed(gates, contacted)
    if inside < walled:
        raise CheckFailure(
            f"the ring has a stretch longer than {2 * CONTACT_REACH_UM:.2f} um without contacts")
    if inside < total:
        raise CheckFailure(f"{total - inside} of {total} gates lie outside the ring")

    # Tie to the net label
    extractor, metals = connectivity(shapes, pactive, cont)
    labelled = set()
    for name, layer in METALS:
        for point in shapes.labels(layer, net):
            found = extractor.probe_net(metals[name], point)
            if found is not None:
                labelled.add(found.cluster_id)
    guarding = []
    for polygon, holes in contacted:
        if gates.inside(holes).is_empty():
            continue
        found = extractor.probe_net(pactive, interior_point(polygon))
        if found is not None and found.cluster_id in labelled:
            guarding.append((polygon, holes))
    if not guarding:
        raise CheckFailure(f"the ring is not connected to {net}")
    tied_in = enclosed(gates, guarding)
    if tied_in < total:
        raise CheckFailure(f"{total - tied_in} of {total} gates lie in a ring not connected to {net}")

    # Summary
    dbu = layout.dbu
    sizes = ", ".join(f"{polygon.bbox().width() * dbu:.2f} x {polygon.bbox().height() * dbu:.2f} um"
                      for polygon, _ in guarding)
    rings = db.Region()
    for polygon, _ in guarding:
        rings.insert(polygon)
    cuts = cont.interacting(rings).count()
    plural = "ring" if len(guarding) == 1 else "rings"
    return f"{total} gates inside {len(guarding)} {plural} ({sizes}) with {cuts} contacts, tied to {net}"


def main(argv=None):
    parser = Parser(prog="guard_ring.py",
                    description="Check that a closed p+ guard ring tied to vss encloses every MOS gate.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", help="cell to check, the top cell by default")
    parser.add_argument("--net", default="vss", help="label the ring must carry (default vss)")
    try:
        args = parser.parse_args(argv)
        summary = check(args.gds, args.cell, args.net)
    except CheckFailure as failure:
        print(f"guard ring: FAIL: {failure}", file=sys.stderr)
        return 1
    except Exception as err:  # noqa: BLE001
        # A crash must never read as a pass, so it becomes a failure line too
        print(f"guard ring: FAIL: internal error: {type(err).__name__}: {err}", file=sys.stderr)
        return 1
    print(f"guard ring: pass: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
