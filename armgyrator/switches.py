"""On-resistance and capacitances of the NMOS switches of the Rf and Rx ladders and the Ca bank.

Every switch has both channel terminals near 0 V and its gate at 0 V or at
vdd, so one ngspice .op of a reference switch per corner and gate level gives
all that the sizer needs, and any switch of fingers of FINGER_UM follows by
scaling. `characterise` runs those decks and returns a `SwitchModel`.

The deck holds sg13_lv_nmos at VDS = 0 and VSB = 0 with its gate at 0 V and
at each supply. Ron is 1/gds, the capacitance of a channel terminal to the
gate is PSP's intrinsic cgd or cgs plus the overlap, and that to the bulk is
the intrinsic cdb or csb plus the junction. The intrinsic parts and the
overlaps are the same at drain and source, and `characterise` refuses a
corner where they are not. The junctions are not: for an even finger count
the kit's area formula gives the two outer diffusions to the source, so the
model gives the bulk capacitance of each terminal.

The capacitances per um depend on the finger count. The outer gate fringe
adds a fixed capacitance per device to the gate capacitance of both
terminals, and the outer diffusions add one to the source's junction. From 2
to 16 fingers at tt 27 C and 1.2 V, the gate capacitance per um falls by 10%
(17% off) and the source's bulk capacitance by 36% (39% off), while gds and
the drain's bulk capacitance per um stay within one part in a million. As in
the device tables, the deck therefore holds a second switch at EDGE_FINGERS
fingers, and an edge term per quantity, exactly linear in 1/fingers, gives
any even count.
"""

import math
import numbers
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import spice, tables
from .netlist import environment
from .tables import FINGER_UM

DEVICE = "sg13_lv_nmos"
L_UM = 0.13
FINGERS = 16
EDGE_FINGERS = 2
OFF_V = 0.0
SUPPLIES = (1.08, 1.2, 1.32)
LEVELS = (OFF_V, *SUPPLIES)
DEFAULT_FOLDER = Path("build") / "switches"

OUTPUTS = ("gds", "cgd", "cgdol", "cdb", "cjd", "cgs", "cgsol", "csb", "cjs")

# Relative difference that counts as none, for symmetry and finger count alike
TOLERANCE = 1e-6

# Quantities per um that move with the finger count, by a term per device edge
EDGE = ("c_gate", "c_bulk_source")

# Supplies closer than this are the same level
SUPPLY_TOLERANCE_V = 1e-9


class SwitchError(Exception):
    """A switch that the model cannot give or a characterisation that cannot be used, with a one-line reason."""


@dataclass(frozen=True)
class Switch:
    """One switch at a corner and gate level.

    c_gate is the same at either channel terminal. c_bulk_source includes the
    two outer diffusions, so where only one terminal carries signal, as at the
    Ca bank's plate, that terminal should be the drain.
    """
    r_on: float
    c_gate: float
    c_bulk_drain: float
    c_bulk_source: float

    @property
    def c_bulk(self):
        """The larger bulk capacitance of the two terminals, which holds for either."""
        return max(self.c_bulk_drain, self.c_bulk_source)


# Deck

def instance(count):
    return f"xf{count}"


def vector(output, count, level_index):
    return f"{output}_f{count}_v{level_index}"


def vector_names():
    return [vector(output, count, index)
            for index in range(len(LEVELS)) for count in (FINGERS, EDGE_FINGERS) for output in OUTPUTS]


def deck(corner, l_um=L_UM):
    counts = (FINGERS, EDGE_FINGERS)
    levels = [(volts, [(vector(output, count, index), instance(count), output)
                       for count in counts for output in OUTPUTS])
              for index, volts in enumerate(LEVELS)]
    return environment(trim=True).get_template("switches.sp.j2").render(
        corner=corner, sections=corner.sections, device=DEVICE, l_um=l_um, finger_um=FINGER_UM,
        devices=[(instance(count), count) for count in counts], levels=levels)


# Reading

def read(log, corner_name):
    """Per-um values at FINGERS fingers and the edge terms, {gate level: {quantity: value}}."""
    printed = spice.values(log, vector_names())
    result = {}
    for index, volts in enumerate(LEVELS):
        counts = {count: _per_um(printed, count, index) for count in (FINGERS, EDGE_FINGERS)}
        where = f"{corner_name} at VG = {volts:g} V"
        for count, values in counts.items():
            _check_symmetry(values, f"{where} and {count} fingers")
        base, narrow = counts[FINGERS], counts[EDGE_FINGERS]

        # The off gds is leakage, which the sizer takes as none, so it is not held to the finger law
        flat = ("c_bulk_drain",) if volts == OFF_V else ("gds", "c_bulk_drain")
        for quantity in flat:
            if not _equal(base[quantity], narrow[quantity]):
                raise SwitchError(f"{where}: '{quantity}' per um is {narrow[quantity]:.6g} at {EDGE_FINGERS} "
                                  f"fingers and {base[quantity]:.6g} at {FINGERS}, which the model does not scale")

        values = {quantity: base[quantity] for quantity in ("c_gate", "c_bulk_drain", "c_bulk_source")}
        if volts != OFF_V:
            if base["gds"] <= 0:
                raise SwitchError(f"{where}: gds is {base['gds']:.6g} S/um, so the switch does not conduct")
            values["gds"] = base["gds"]
        for quantity in EDGE:
            values[f"edge_{quantity}"] = (narrow[quantity] - base[quantity]) / (1 / EDGE_FINGERS - 1 / FINGERS)
        result[volts] = values
    return result


def _per_um(printed, count, index):
    raw = {output: printed[vector(output, count, index)] / (FINGER_UM * count) for output in OUTPUTS}
    return {
        "gds": raw["gds"],
        "c_gate": raw["cgd"] + raw["cgdol"],
        "c_gate_source": raw["cgs"] + raw["cgsol"],
        "c_bulk_drain": raw["cdb"] + raw["cjd"],
        "c_bulk_source": raw["csb"] + raw["cjs"],
        "intrinsic_drain": raw["cdb"],
        "intrinsic_source": raw["csb"],
    }


def _check_symmetry(values, where):
    if not _equal(values["c_gate"], values["c_gate_source"]):
        raise SwitchError(f"{where}: the gate capacitance is {values['c_gate']:.6g} F/um at the drain and "
                          f"{values['c_gate_source']:.6g} F/um at the source, so VDS = 0 is not symmetric")

    # The junctions differ by the kit's layout; the intrinsic parts must not
    scale = values["c_bulk_drain"]
    if abs(values["intrinsic_drain"] - values["intrinsic_source"]) > TOLERANCE * abs(scale):
        raise SwitchError(f"{where}: the intrinsic bulk capacitance is {values['intrinsic_drain']:.6g} F/um at the "
                          f"drain and {values['intrinsic_source']:.6g} F/um at the source, so VDS = 0 is not "
                          "symmetric")


def _equal(a, b):
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b))


# Characterisation

def characterise_corner(corner, folder, l_um=L_UM):
    run = spice.run(deck(corner, l_um), folder, name=f"{corner.name}.sp")
    return read(run.log, corner.name)


def characterise(root=".", folder=None, jobs=1, l_um=L_UM):
    """Run one deck per corner of the specification, one run folder and one thread each."""
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise SwitchError(f"jobs must be a whole number of at least 1, not {jobs!r}")
    root = Path(root)
    folder = root / (DEFAULT_FOLDER if folder is None else Path(folder))
    chosen = tables.corners(root)

    values = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(characterise_corner, corner, folder / corner.name, l_um): corner
                   for corner in chosen}
        try:
            for future in as_completed(futures):
                values[futures[future].name] = future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return SwitchModel({corner.name: values[corner.name] for corner in chosen}, l_um)


# Model

class SwitchModel:
    """Per-um switch values by corner name and gate level, scaled to a switch on request."""

    def __init__(self, values, l_um=L_UM):
        self.values = values
        self.l_um = l_um

    @property
    def corners(self):
        return list(self.values)

    def on(self, corner, vdd, w_um, fingers):
        """The switch with its gate at vdd."""
        self._corner(corner)
        return self._switch(corner, self._supply(vdd), w_um, fingers)

    def off(self, corner, w_um, fingers):
        """The switch with its gate at 0 V; r_on is inf."""
        self._corner(corner)
        return self._switch(corner, OFF_V, w_um, fingers)

    def _corner(self, corner):
        if corner not in self.values:
            raise SwitchError(f"corner '{corner}' was not characterised (known: {', '.join(self.values)})")

    def _supply(self, vdd):
        if not isinstance(vdd, bool) and isinstance(vdd, numbers.Real):
            for supply in SUPPLIES:
                if abs(vdd - supply) <= SUPPLY_TOLERANCE_V:
                    return supply
        known = ", ".join(f"{supply:g}" for supply in SUPPLIES)
        raise SwitchError(f"vdd = {vdd!r} V was not characterised (known: {known} V)")

    def _switch(self, corner, level, w_um, fingers):
        if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 2 or fingers % 2:
            raise SwitchError(f"fingers must be an even whole number of at least 2, not {fingers!r}; "
                              "an odd count changes the kit's drain junction")
        if isinstance(w_um, bool) or not isinstance(w_um, numbers.Real) or not math.isfinite(w_um):
            raise SwitchError(f"W must be a finite number of um, not {w_um!r}")
        if abs(w_um - fingers * FINGER_UM) > 1e-9:
            raise SwitchError(f"W = {w_um:g} um is not {fingers} fingers of {FINGER_UM:g} um")

        values = self.values[corner][level]
        term = 1 / fingers - 1 / FINGERS
        per_um = {quantity: values[quantity] + values.get(f"edge_{quantity}", 0.0) * term
                  for quantity in ("c_gate", "c_bulk_drain", "c_bulk_source")}
        r_on = math.inf if level == OFF_V else 1 / (values["gds"] * w_um)
        return Switch(r_on=r_on, **{quantity: value * w_um for quantity, value in per_um.items()})
