"""What the Rf ladder's switches do to g: the committed design's tank at tt, 27 C and 1.2 V and Ca code 0.

g of the tank with the ladder at a few codes, with the switches' capacitance
as modelled and with it set to zero, beside a plain Rf bar of the same value.

Run from the project root: .venv/bin/python doc/studies/ladder_switches.py
"""

import json
from dataclasses import replace

from armgyrator import filter as tank_model
from armgyrator import sizer, switches, tables

targets = sizer.read_targets()
corners = {c.name: c for c in tables.corners()}
model = switches.characterise(".", jobs=3)
ctx = sizer.Context(targets, sizer.read_limits(), tables.load("sg13_lv_nmos"), tables.load("sg13_lv_pmos"), corners,
                    model)
document = json.loads(sizer.DESIGN_FILE.read_text())
gyrator = document["gyrator"]
candidate = sizer.Candidate(gyrator["m1"]["fingers"], gyrator["m2"]["fingers"], gyrator["m1"]["l_um"],
                            gyrator["m2"]["l_um"], document["currents_ma"]["i1"] * 1e-3,
                            document["currents_ma"]["i2"] * 1e-3, 0.0, 0.0)
circuit = replace(sizer.gyrator(candidate, targets), i1_a=candidate.i1_a, i2_a=candidate.i2_a)


def segment(entry):
    return tank_model.Segment(entry["kind"], entry["w_um"], entry["l_um"], entry["count"])


def ladder(entry):
    mos = [sizer.nodal.Mos(m["w_um"], m["l_um"], m["fingers"]) for m in entry["switches"]]
    return tank_model.Ladder(base=tuple(segment(s) for s in entry["base"]),
                             across=segment(entry["across"]) if entry["across"] else None,
                             steps=tuple(segment(s) for s in entry["steps"]), switches=tuple(mos),
                             tie=sizer.nodal.Bar(entry["tie"]["w_um"], entry["tie"]["l_um"]))


class Bare:
    """The switch model with its capacitance set to zero."""

    def on(self, corner, vdd, w_um, fingers):
        return replace(model.on(corner, vdd, w_um, fingers), c_gate=0.0, c_bulk_drain=0.0, c_bulk_source=0.0)

    def off(self, corner, w_um, fingers):
        return replace(model.off(corner, w_um, fingers), c_gate=0.0, c_bulk_drain=0.0, c_bulk_source=0.0)


plate = sizer.nodal.Plate(document["coupling"]["plate"]["w_um"], document["coupling"]["plate"]["l_um"])
bank = document["bank"]
tank = tank_model.Tank(
    gyrator=circuit, coupling=plate, coupling_count=document["coupling"]["count"], rf=ladder(document["rf_ladder"]),
    rx=ladder(document["rx_ladder"]), cin=sizer.nodal.Plate(document["cin"]["w_um"], document["cin"]["l_um"]),
    bank=tank_model.Bank(fixed=sizer.nodal.Plate(**bank["fixed"]), fixed_count=bank["fixed_count"],
                         units=tuple(sizer.nodal.Plate(**u) for u in bank["units"]), counts=tuple(bank["counts"]),
                         switches=tuple(sizer.nodal.Mos(**m) for m in bank["switches"]),
                         hold=sizer.nodal.Bar(**bank["hold"])))
op = ctx.operating_point(circuit, "tt", 27, 1.2)
corner = corners["tt_27c"]
print("Rf code  Rf (ohm)  g with switches  g without their capacitance  g of a plain rppd bar")
for code in (0, 16, 32, 48, 63):
    ohm = tank_model.resistance(tank.rf, code, "typ", 27.0, model, "tt_27c", 1.2)
    codes = tank_model.Codes(0, code, 0)
    plain = replace(tank, rf=sizer._base(ohm, 0.0, 1.0, targets))
    values = [tank_model.figures(t, op, corner, codes, m).g for t, m in ((tank, model), (tank, Bare()), (plain, model))]
    print(f"{code:7d}  {ohm:8.0f}  {values[0]:+15.4f}  {values[1]:+27.4f}  {values[2]:+20.4f}")
