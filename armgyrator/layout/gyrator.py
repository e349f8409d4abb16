"""Layout of the gyrator cell.

M1 and M2 sit side by side in one closed p+ guard ring tied to vss. Each is a
multi-finger device from the kit's generator, with drains and sources strapped
on Metal3 bars over the fingers. Above the ring, the bars of Rf stand end to
end in a column over M1 and the plates of Cc stand in a row to its right, so
that the feedback path runs n2, Rf, nfb, Cc, n3.
"""

import math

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

# Geometry of the kit's resistor generators with bar 0, from each end of the
# body: the cell's edge beyond it, the centre of the contact pad beyond it, and
# the cell's edge beside the body
BAR_SHAPES = {"rppd": (0.61, 0.24, 0.20), "rsil": (0.53, 0.20, 0.18)}
PAD_INSET = 0.07               # Metal2 pad inside each side of the body
BAR_GAP = 1.0                  # between the cells of successive bars
JUMPER_HALF = 0.3              # Metal2 from one bar's pad to the next

# Geometry of the kit's cap_cmim generator and of the Cc wiring
PLATE_MARGIN = 0.6             # Metal5 bottom plate beyond the MIM
TOP_INSET = 0.8                # TopMetal1 inside the bottom plate's edge
PLATE_GAP = 0.6                # bottom plate to bottom plate
RISER_HALF = 0.73              # Metal5 of the Metal4 to TopMetal1 stack
RISER_CLEARANCE = 0.6          # from that Metal5 to a bottom plate
TOP_BAR_HALF = 1.05            # TopMetal1 bar across the top plates
NFB_HALF = 0.4                 # Metal5 strip across the bottom plates
NFB_INSET = 1.0                # that strip's centre below the plates' top
PASSIVE_GAP = 1.2              # ring to the passives and the riser, Rf to Cc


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


class Bar:
    """One resistor bar of Rf, standing upright with its cell's bottom edge at y."""

    def __init__(self, segment, x, y):
        self.kind = segment["kind"]
        if self.kind not in BAR_SHAPES:
            raise design.DesignError(
                f"gyrator.rf has a {self.kind} segment; the layout draws {' and '.join(BAR_SHAPES)} only")
        self.w = segment["w_um"]
        self.l = segment["l_um"]
        end, pad, side = BAR_SHAPES[self.kind]
        # The generator rounds half the body up to the grid, so the pads are placed from that half
        body = math.ceil(round(self.l / 2 / magic.GRID_UM, 6)) * magic.GRID_UM
        self.x = x
        self.y = y + body + end
        self.top = self.y + body + end
        self.half_width = self.w / 2 + side
        self.low_pad = self.y - body - pad
        self.high_pad = self.y + body + pad
        self.pad_half = self.w / 2 - PAD_INSET

    def draw(self, script, name):
        script.device(name, self.kind, self.x, self.y, w=self.w, l=self.l, bar=0, guard=0, doports=0)

    def pad_via(self, script, name, top, y):
        """A via stack from the Metal2 pad at y up to metal `top`.

        Two cuts side by side, even on a bar whose pad is narrower, so that the
        Metal2 at the end of Rf has the area that M2.d asks for.
        """
        script.via(name, 2, top, self.x, y, columns=2, rows=1)


def resistor_column(script, segments, x, y):
    """Rf as a column of bars in series from its bottom edge at y; return the bars, bottom first."""
    bars = []
    for segment in segments:
        for _ in range(segment["count"]):
            bar = Bar(segment, x, bars[-1].top + BAR_GAP if bars else y)
            bar.draw(script, f"rf{len(bars)}")
            bars.append(bar)

    # Jumpers from each bar's top pad to the next bar's bottom pad
    for below, above in zip(bars, bars[1:]):
        half = min(JUMPER_HALF, below.pad_half, above.pad_half)
        script.rect("metal2", x - half, below.high_pad, x + half, above.low_pad)
    return bars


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
    ring_right = inner[2] + RING_CONTACT + 0.07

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
    rf_x = m1.x
    passives_y = ring_top + PASSIVE_GAP
    bars = resistor_column(script, sizes["rf"], rf_x, passives_y)
    n2_y = bars[0].low_pad
    nfb_y = bars[-1].high_pad
    bars[0].pad_via(script, "rf_n2", 3, n2_y)
    bars[-1].pad_via(script, "rf_nfb", 5, nfb_y)

    # n2: M1 drains up to Rf
    script.comment("n2")
    low, high = m1.drain_bar
    script.rect("metal3", m1.x - 0.4, low, m1.x + 0.4, n2_y + 0.3)

    # Cc plates in a row right of Rf, the riser to n3 after the first
    script.comment("Cc")
    cc = sizes["cc"]
    plate_w = cc["w_um"] + 2 * PLATE_MARGIN
    plate_h = cc["l_um"] + 2 * PLATE_MARGIN
    cc_bottom = max(passives_y, nfb_y + NFB_INSET - plate_h)
    cc_y = cc_bottom + plate_h / 2
    cc_top = cc_bottom + plate_h
    bar_y = cc_bottom + TOP_INSET + TOP_BAR_HALF
    strip_y = cc_top - NFB_INSET
    if strip_y - NFB_HALF < bar_y + RISER_HALF + RISER_CLEARANCE:
        raise design.DesignError(
            f"gyrator.cc has plates {cc['l_um']} um long, too short for the n3 bar and the nfb strip")
    left = rf_x + max(bar.half_width for bar in bars) + PASSIVE_GAP
    # The riser stays outside the ring, so that its Metal4 crosses no strap of M2
    riser_x = max(left + plate_w + RISER_CLEARANCE + RISER_HALF, ring_right + PASSIVE_GAP)
    edges = [left] + [riser_x + RISER_HALF + RISER_CLEARANCE + k * (plate_w + PLATE_GAP)
                      for k in range(cc["count"] - 1)]
    for index, edge in enumerate(edges):
        script.device(f"cc{index}", "cap_cmim", edge + plate_w / 2, cc_y, w=cc["w_um"], l=cc["l_um"],
                      doports=0)
    cc_right = edges[-1] + plate_w

    # nfb: Rf's top pad to every bottom plate
    script.comment("nfb")
    if strip_y > nfb_y:
        script.rect("metal5", rf_x - NFB_HALF, nfb_y - NFB_HALF, rf_x + NFB_HALF, strip_y + NFB_HALF)
    script.rect("metal5", rf_x - NFB_HALF, strip_y - NFB_HALF, cc_right, strip_y + NFB_HALF)

    # n3: gate of M2 round to the riser, and a TopMetal1 bar across the top plates
    script.comment("n3")
    script.via("cc_n3", 4, 6, riser_x, bar_y)
    script.rect("metal6", left + TOP_INSET, bar_y - TOP_BAR_HALF, max(riser_x, cc_right - TOP_INSET),
                bar_y + TOP_BAR_HALF)
    script.rect("metal4", gate2[0] - 0.3, gate2[1] - 0.3, riser_x + 0.3, gate2[1] + 0.3)
    script.rect("metal4", riser_x - 0.3, gate2[1] - 0.3, riser_x + 0.3, bar_y)

    # vddf: M2 drains out to the right
    script.comment("vddf")
    low, high = m2.drain_bar
    vddf_end = riser_x + 2.0
    script.rect("metal3", m2.strip(m2.drains[-1]), low, vddf_end, high)

    # Ports
    script.comment("ports")
    low, high = m2.source_bar
    script.port("out", "metal4", m1.x - 0.3, low, m1.x + 0.3, high, 1)
    script.port("n2", "metal3", m1.x - 0.4, ring_top + 0.2, m1.x + 0.4, ring_top + 0.6, 2)
    script.port("n3", "metal4", riser_x - 0.3, gate2[1] + 2.0, riser_x + 0.3, gate2[1] + 2.6, 3)
    low, high = m2.drain_bar
    script.port("vddf", "metal3", vddf_end - 0.6, low, vddf_end, high, 4)
    script.port("vss", "metal1", inner[0] - RING_CONTACT, 0.0, inner[0], 0.4, 5)

    script.write_gds(gds_path)
    return script.text()
