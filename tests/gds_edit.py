"""Faulty copies of a guard-ringed cell for the guard-ring tests.

Each subcommand reads a GDS, flattens its top cell, damages or moves the p+
guard ring or the vss label in one way and writes the copy. Run it with the
Python that has the klayout module.
"""

import argparse
import sys

import klayout.db as db

ACTIV = 1
GATPOLY = 5
CONT = 6
METAL1 = 8
METAL3 = 30
PSD = 14
RING_LAYERS = (ACTIV, PSD, CONT, METAL1)

DRAWING = 0
PIN = 2
TEXT = 25

# Ring drawing, as armgyrator draws its rings
RING_WIDTH = 0.26
PSD_BEYOND = 0.07
METAL1_BEYOND = 0.05
CUT = 0.16
CUT_PITCH = 0.34
NEW_RING_CLEARANCE = 0.8

# pSD and Metal1 stand 0.07 um beyond the ring's active, devices 1 um inside it
RING_MARGIN = 0.2


class Cell:
    """The flattened top cell of a GDS, edited in place."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)
        self.cell = self.layout.top_cell()
        self.cell.flatten(True)
        self.dbu = self.layout.dbu

    def indexes(self, layer):
        return [index for index in self.layout.layer_indexes()
                if self.layout.get_info(index).layer == layer]

    def region(self, layer, datatype=DRAWING):
        index = self.layout.find_layer(layer, datatype)
        return db.Region() if index is None else db.Region(self.cell.shapes(index))

    def box(self, x1, y1, x2, y2):
        return db.DBox(x1, y1, x2, y2).to_itype(self.dbu)

    def um(self, value):
        return value * self.dbu

    def subtract(self, layers, cut):
        """Remove the cut region from every datatype of the layers, keeping texts."""
        for layer in layers:
            for index in self.indexes(layer):
                shapes = self.cell.shapes(index)
                texts = db.Texts(shapes)
                kept = db.Region(shapes) - cut
                shapes.clear()
                shapes.insert(kept)
                shapes.insert(texts)

    def paint(self, layer, box, datatype=DRAWING):
        self.cell.shapes(self.layout.layer(layer, datatype)).insert(box)

    def ring(self):
        """The guard ring, as the largest Activ & pSD & Metal1 polygon with a hole."""
        material = (self.region(ACTIV) & self.region(PSD) & self.region(METAL1)).merged()
        rings = [polygon for polygon in material.each() if polygon.holes()]
        if not rings:
            raise ValueError("no closed ring found")
        return max(rings, key=lambda polygon: polygon.area())

    def devices(self):
        """Active areas of the MOS devices, left to right."""
        activ = self.region(ACTIV)
        gates = (self.region(GATPOLY) & activ) - self.region(PSD)
        return sorted(activ.interacting(gates).each(), key=lambda polygon: polygon.bbox().left)

    def move_label(self, name, layer, point):
        """Delete every text called name and put one on the layer's text datatype."""
        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            for shape in list(shapes.each(db.Shapes.STexts)):
                if shape.text_string == name:
                    shapes.erase(shape)
        self.cell.shapes(self.layout.layer(layer, TEXT)).insert(db.Text(name, db.Trans(point)))

    def write(self, path):
        self.layout.write(path)


def cut_positions(start, end):
    """Lower edges of cuts at the contact pitch, centred along a stretch."""
    count = int((end - start - CUT) / CUT_PITCH) + 1
    first = (start + end - CUT - (count - 1) * CUT_PITCH) / 2
    return [first + step * CUT_PITCH for step in range(count)]


def draw_ring(target, x1, y1, x2, y2):
    """A contacted p+ ring outside the box, in Activ, pSD, Cont and Metal1."""
    t = RING_WIDTH
    sides = [(x1 - t, y1 - t, x2 + t, y1), (x1 - t, y2, x2 + t, y2 + t),
             (x1 - t, y1, x1, y2), (x2, y1, x2 + t, y2)]
    for a, b, c, d in sides:
        target.paint(ACTIV, target.box(a, b, c, d))
        target.paint(PSD, target.box(a - PSD_BEYOND, b - PSD_BEYOND, c + PSD_BEYOND, d + PSD_BEYOND))
        target.paint(METAL1, target.box(a - METAL1_BEYOND, b - METAL1_BEYOND,
                                        c + METAL1_BEYOND, d + METAL1_BEYOND))
        inset = (t - CUT) / 2
        if c - a > d - b:
            for x in cut_positions(a, c):
                target.paint(CONT, target.box(x, b + inset, x + CUT, b + inset + CUT))
        else:
            for y in cut_positions(b, d):
                target.paint(CONT, target.box(a + inset, y, a + inset + CUT, y + CUT))


def bottom_side(target):
    """Box over the ring's bottom side, wide enough for its pSD and Metal1."""
    ring = target.ring()
    outer = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    margin = round(RING_MARGIN / target.dbu)
    return db.Box(outer.left, outer.bottom - margin, outer.right, hole.bottom + margin)


def gap(target, args):
    side = bottom_side(target)
    half = round(args.width / 2 / target.dbu)
    middle = side.center().x
    target.subtract(RING_LAYERS, db.Region(db.Box(middle - half, side.bottom, middle + half, side.top)))


def remove_ring(target, args):
    ring = db.Region(target.ring()).sized(round(RING_MARGIN / target.dbu))
    target.subtract(RING_LAYERS, ring)


def ring_first(target, args):
    remove_ring(target, args)
    first = target.devices()[0].bbox()
    clearance = NEW_RING_CLEARANCE
    x1, y1 = target.um(first.left) - clearance, target.um(first.bottom) - clearance
    x2, y2 = target.um(first.right) + clearance, target.um(first.top) + clearance
    draw_ring(target, x1, y1, x2, y2)
    label = db.DPoint(x1 - RING_WIDTH / 2, (y1 + y2) / 2).to_itype(target.dbu)
    target.move_label(args.net, METAL1, label)


def untie(target, args):
    outer = target.ring().bbox()
    x = target.um(outer.left) - 3.0
    y = target.um(outer.center().y)
    pad = target.box(x, y - 0.5, x + 1.0, y + 0.5)
    target.paint(METAL1, pad)
    target.paint(METAL1, pad, PIN)
    target.move_label(args.net, METAL1, pad.center())


def bare_contacts(target, args):
    """Leave a stretch of exactly the given length without cuts on the bottom side."""
    side = bottom_side(target)
    cuts = target.region(CONT) & db.Region(side)
    row = next(cuts.each()).bbox()
    length = round(args.length / target.dbu)
    cut = round(CUT / target.dbu)
    start = side.center().x - length // 2
    end = start + length
    window = db.Region(db.Box(start - cut, side.bottom, end + cut, side.top))
    target.subtract([CONT], target.region(CONT).interacting(window))
    target.paint(CONT, db.Box(start - cut, row.bottom, start, row.top))
    target.paint(CONT, db.Box(end, row.bottom, end + cut, row.top))


def no_gates(target, args):
    for index in target.indexes(GATPOLY):
        target.cell.shapes(index).clear()


def label_metal3(target, args):
    """Move the label onto the leftmost Metal3 shape, which is the ring's tie strap."""
    strap = min(target.region(METAL3).merged().each(), key=lambda polygon: polygon.bbox().left)
    point = next(next(db.Region(strap).sized(-1).each()).each_point_hull())
    target.move_label(args.net, METAL3, point)


EDITS = {
    "gap": (gap, "cut a gap across the ring's bottom side in every ring layer"),
    "remove-ring": (remove_ring, "delete the whole ring"),
    "ring-first": (ring_first, "replace the ring by one round the leftmost device only"),
    "untie": (untie, "move the net label onto a separate Metal1 pad outside the ring"),
    "bare-contacts": (bare_contacts, "remove the ring's cuts over a stretch of the bottom side"),
    "no-gates": (no_gates, "delete all GatPoly"),
    "label-metal3": (label_metal3, "move the net label onto the ring's Metal3 tie strap"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a faulty copy of a guard-ringed cell.")
    commands = parser.add_subparsers(dest="edit", required=True)
    for name, (_, help_text) in EDITS.items():
        command = commands.add_parser(name, help=help_text)
        command.add_argument("source")
        command.add_argument("target")
        command.add_argument("--net", default="vss")
        if name == "gap":
            command.add_argument("--width", type=float, default=2.0, help="gap width in um")
        if name == "bare-contacts":
            command.add_argument("--length", type=float, required=True, help="bare stretch in um")
    args = parser.parse_args(argv)

    target = Cell(args.source)
    EDITS[args.edit][0](target, args)
    target.write(args.target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
