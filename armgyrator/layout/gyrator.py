"""Layout of the gyrator cell.

M1 and M2 sit side by side in one closed p+ guard ring tied to vss. Each is a
multi-finger device from the kit's generator, with drains and sources strapped
on Metal3 bars over the fingers. Rf and Cc sit above the ring, Rf over M1 and
Cc over M2, and the feedback path runs n2, Rf, nfb, Cc, n3.
"""

from .. import design
from . import magic

# Geometry of the kit's sg13_lv_nmos generator (Magic, 1 contact column)
FINGER_PITCH_EXTRA = 0.38      # finger pitch is L plus this
STRIP_HALF = 0.10              # Metal2 strip over each source and drain
DIFF_OVERHANG = 0.15           # active beyond the outer strip centres
M2_STRIP_INSET = 0.03          # Metal2 strip ends inside the finger
GATE_BAR = (0.14, 0.30)        # Metal1 gate bar beyond the finger edge
GATE_PAD_CENTRE = 0.22
DEVICE_Y_EXTRA = 0.37          # poly contact pads beyond the finger edge

VIA_ENCLOSURE = 0.045          # metal beyond a via area on its long axis
VIA_HALF = 0.35                # half size of a 2 x 2 via stack
RING_CONTACT = 0.26            # width of the ring's contact strip
RING_CLEARANCE = 1.0           # from any device shape to the ring
DEVICE_GAP = 1.5               # active of M1 to active of M2
MIN_FINGER_UM = 1.0            # the strap bars need this much finger


class Mos:
    """Position of the straps of one generated nmos, centred on (x, y)."""

    def __init__(self, name, sizes, x, y):
        self.name = name
        self.sizes = sizes
        self.fingers = sizes["fingers"]
        self.finger = sizes["finger_um"]
        if self.finger < MIN_FINGER_UM:
            raise design.DesignError(
                f"gyrator.{name} has fingers of {self.finger} um; the layout needs at least {MIN_FINGER_UM} um")
        self.pitch = sizes["l_um"] + FINGER_PITCH_EXTRA
        self.x = x
        self.y = y
        self.half_width = self.fingers / 2 * self.pitch + DIFF_OVERHANG
        self.half_height = self.finger / 2 + DEVICE_Y_EXTRA
        self.gate_half = self.fingers / 2 * self.pitch

        m2_end = self.finger / 2 - M2_STRIP_INSET
        via_height = min(0.7, self.finger / 2 - 0.225)
        self.drain_bar = (y + m2_end - via_height - 2 * VIA_ENCLOSURE, y + m2_end)
        self.source_bar = (y - m2_end, y - m2_end + via_height + 2 * VIA_ENCLOSURE)

    def strip(self, index):
        return self.x + (index - self.fingers / 2) * self.pitch

    @property
    def drains(self):
        return [i for i in range(self.fingers + 1) if i % 2 == 0]

    @property
    def sources(self):
        return [i for i in range(self.fingers + 1) if i % 2 == 1]

    @property
    def left(self):
        return self.x - self.half_width

    @property
    def right(self):
        return self.x + self.half_width

    def gate_bar(self, top):
        low, high = GATE_BAR
        if top:
            return (self.y + self.finger / 2 + low, self.y + self.finger / 2 + high)
        return (self.y - self.finger / 2 - high, self.y - self.finger / 2 - low)

    def gate_y(self, top):
        offset = self.finger / 2 + GATE_PAD_CENTRE
        return self.y + offset if top else self.y - offset

    def draw(self, script):
        script.device(self.name, "sg13_lv_nmos", self.x, self.y,
                      w=self.finger, l=self.sizes["l_um"], nf=self.fingers,
                      guard=0, conn_gates=1, viagate=0, doports=0)

    def strap(self, script, strips, bar):
        """Via2 on every listed strip, under a Metal3 bar across them."""
        low, high = bar
        for index in strips:
            x = self.strip(index)
            script.rect("via2", x - STRIP_HALF, low + VIA_ENCLOSURE, x + STRIP_HALF, high - VIA_ENCLOSURE)
        script.rect("metal3", self.strip(strips[0]) - STRIP_HALF, low,
                    self.strip(strips[-1]) + STRIP_HALF, high)


def ring(script, x1, y1, x2, y2):
    """A closed p+ substrate ring around the rectangle, with contacts and Metal1."""
    t = RING_CONTACT
    sides = [
        (x1 - t, y1 - t, x2 + t, y1),
        (x1 - t, y2, x2 + t, y2 + t),
        (x1 - t, y1 - t, x1, y2 + t),
        (x2, y1 - t, x2 + t, y2 + t),
    ]
    for side in sides:
        script.rect("psc", *side)
    for grow, layer in ((0.07, "psd"), (0.05, "metal1")):
        for a, b, c, d in sides:
            script.rect(layer, a - grow, b - grow, c + grow, d + grow)


def build(sizes, gds_path):
    """Return the Tcl that draws the gyrator and writes gds_path."""
    script = magic.Script("gyrator")

    # Devices
    script.comment("M1 and M2")
    m1 = Mos("m1", sizes["m1"], 0.0, 0.0)
    m2_half = sizes["m2"]["fingers"] / 2 * (sizes["m2"]["l_um"] + FINGER_PITCH_EXTRA) + DIFF_OVERHANG
    m2 = Mos("m2", sizes["m2"], magic.snap(m1.right + DEVICE_GAP + m2_half), 0.0)
    m1.draw(script)
    m2.draw(script)

    # Gate vias, M1 at top left and M2 at bottom right
    gate1 = (m1.left - VIA_HALF - 0.45, m1.gate_y(top=True))
    gate2 = (m2.right + VIA_HALF + 0.45, m2.gate_y(top=False))
    script.comment("gates")
    low, high = m1.gate_bar(top=True)
    script.rect("metal1", gate1[0] - VIA_HALF, low, m1.x - m1.gate_half, high)
    script.via("gate1", 1, 4, *gate1)
    low, high = m2.gate_bar(top=False)
    script.rect("metal1", m2.x + m2.gate_half, low, gate2[0] + VIA_HALF, high)
    script.via("gate2", 1, 4, *gate2)

    # Guard ring
    inner = (
        gate1[0] - VIA_HALF - RING_CLEARANCE,
        min(-m1.half_height, -m2.half_height, gate2[1] - VIA_HALF) - RING_CLEARANCE,
        gate2[0] + VIA_HALF + RING_CLEARANCE,
        max(m1.half_height, m2.half_height, gate1[1] + VIA_HALF) + RING_CLEARANCE,
    )
    script.comment("guard ring")
    ring(script, *inner)
    ring_left = inner[0] - RING_CONTACT / 2
    ring_top = inner[3] + RING_CONTACT + 0.07

    # Drain and source straps
    script.comment("straps")
    m1.strap(script, m1.drains, m1.drain_bar)
    m1.strap(script, m1.sources, m1.source_bar)
    m2.strap(script, m2.drains, m2.drain_bar)
    m2.strap(script, m2.sources, m2.source_bar)

    # vss: M1 sources to the ring
    script.comment("vss")
    low, high = m1.source_bar
    script.rect("metal3", ring_left - VIA_HALF, low, m1.strip(m1.sources[0]), high)
    script.via("tie", 1, 3, ring_left, (low + high) / 2)

    # out: M2 sources up to Metal4, across to the gate of M1
    script.comment("out")
    low, high = m2.source_bar
    first, last = m2.strip(m2.sources[0]), m2.strip(m2.sources[-1])
    script.rect("via3", first - STRIP_HALF, low + VIA_ENCLOSURE, last + STRIP_HALF, high - VIA_ENCLOSURE)
    script.rect("metal4", gate1[0] - 0.3, low, last + STRIP_HALF, high)
    script.rect("metal4", gate1[0] - 0.3, low, gate1[0] + 0.3, gate1[1] + VIA_HALF)

    # Rf above M1
    script.comment("Rf")
    rf = sizes["rf"]
    rf_x = m1.x
    rf_y = ring_top + 1.0 + rf["l_um"] / 2 + 0.81
    script.device("rf", "rppd", rf_x, rf_y, w=rf["w_um"], l=rf["l_um"],
                  bar=0, guard=0, doports=0)
    pad = rf["l_um"] / 2 + 0.24
    script.via("rf_n2", 2, 3, rf_x, rf_y - pad, columns=2, rows=1)
    script.via("rf_nfb", 2, 5, rf_x, rf_y + pad, columns=2, rows=1)

    # n2: M1 drains up to Rf
    script.comment("n2")
    low, high = m1.drain_bar
    script.rect("metal3", m1.x - 0.4, low, m1.x + 0.4, rf_y - pad + 0.3)

    # Cc right of Rf, its bottom plate on nfb
    script.comment("Cc")
    cc = sizes["cc"]
    plate_x = cc["w_um"] / 2 + 0.6
    plate_y = cc["l_um"] / 2 + 0.6
    cc_x = rf_x + 1.5 + plate_x
    cc_y = rf_y + pad - 0.4 + plate_y
    script.device("cc", "cap_cmim", cc_x, cc_y, w=cc["w_um"], l=cc["l_um"], doports=0)
    script.rect("metal5", rf_x - 0.4, rf_y + pad - 0.4, cc_x - plate_x + 0.5, rf_y + pad + 0.4)

    # n3: gate of M2 round to the top plate of Cc
    script.comment("n3")
    n3_x = cc_x + plate_x + 0.21 + 1.05 + 0.5
    script.via("cc_n3", 4, 6, n3_x, cc_y)
    script.rect("metal4", gate2[0] - 0.3, gate2[1] - 0.3, n3_x + 0.3, gate2[1] + 0.3)
    script.rect("metal4", n3_x - 0.3, gate2[1] - 0.3, n3_x + 0.3, cc_y + 0.3)
    script.rect("metal6", cc_x, cc_y - 1.05, n3_x, cc_y + 1.05)

    # vddf: M2 drains out to the right
    script.comment("vddf")
    low, high = m2.drain_bar
    vddf_end = n3_x + 2.0
    script.rect("metal3", m2.strip(m2.drains[-1]), low, vddf_end, high)

    # Ports
    script.comment("ports")
    low, high = m2.source_bar
    script.port("out", "metal4", m1.x - 0.3, low, m1.x + 0.3, high, 1)
    script.port("n2", "metal3", m1.x - 0.4, ring_top + 0.2, m1.x + 0.4, ring_top + 0.6, 2)
    script.port("n3", "metal4", n3_x - 0.3, gate2[1] + 2.0, n3_x + 0.3, gate2[1] + 2.6, 3)
    low, high = m2.drain_bar
    script.port("vddf", "metal3", vddf_end - 0.6, low, vddf_end, high, 4)
    script.port("vss", "metal1", inner[0] - RING_CONTACT, 0.0, inner[0], 0.4, 5)

    script.write_gds(gds_path)
    return script.text()
