"""g over temperature and supply with Rf trimmed at 27 C and 1.2 V, before and after the compensation.

Before: M1 at 0.13 um and Rf all rppd. After: M1 at 0.5 um and half of Rf in
rsil. Both at the sizer's start point otherwise, with the inductor alone.

Run from the project root: .venv/bin/python doc/studies/compensation.py
"""

from dataclasses import replace

from armgyrator import kit, sizer, tables

targets = sizer.read_targets()
corners = {c.name: c for c in tables.corners()}
ctx = sizer.Context(targets, sizer.read_limits(), tables.load("sg13_lv_nmos"), tables.load("sg13_lv_pmos"), corners,
                    None)
start = sizer._candidate(sizer.start_vector(targets), targets)
centre = (targets["window.g_low"] + targets["window.g_high"]) / 2
trim_c, trim_v = targets["temperature.trim_c"], targets["supply.trim_v"]

print("case    process  GHz   Rf (ohm)  g at 0, 27, 85 C and 1.2 V   drift   g at 1.08, 1.32 V and 85 C")
for case, candidate in (("before", replace(start, l1_um=0.13, rsil_share=0.0)), ("after", start)):
    circuit = sizer.gyrator(candidate, targets)
    coupling = candidate.coupling()[2]
    for process in sizer.PROCESSES:
        op = ctx.operating_point(circuit, process, trim_c, trim_v)
        for frequency in sizer.PROXY_HZ:
            ohm, reached = sizer.trim_ohm(op, centre, candidate.rsil_share,
                                          kit.PASSIVES[ctx.corner(process, trim_c).res], frequency, coupling)
            if reached != centre:
                print(f"{case:7s} {process:7s}  {frequency / 1e9:.1f}  no trim, least g {reached:+.4f}")
                continue

            def g(temp, vdd):
                here = ctx.operating_point(circuit, process, temp, vdd)
                corner = ctx.corner(process, temp)
                return sizer.loss(sizer.with_rf(here, ohm, candidate.rsil_share, kit.PASSIVES[corner.res], coupling),
                                  frequency)

            over_temp = [g(temp, trim_v) for temp in targets["temperature.levels_c"]]
            supply = [g(85, vdd) for vdd in (1.08, 1.32)]
            print(f"{case:7s} {process:7s}  {frequency / 1e9:.1f}  {ohm:8.0f}  "
                  f"{'  '.join(f'{value:+.4f}' for value in over_temp)}    {max(over_temp) - min(over_temp):.4f}  "
                  f"{supply[0]:+.4f}  {supply[1]:+.4f}")
