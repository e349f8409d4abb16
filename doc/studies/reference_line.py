"""Line regulation of vddf with three ways of drawing the rail's reference, at schematic level.

Run from the project root: PDK=ihp-sg13g2 .venv/bin/python doc/studies/reference_line.py
Each variant edits a copy of the committed netlist/bias.spice, and the line bench runs at the six corners.
"""

import re
from pathlib import Path

from armgyrator import benches, spice

CORNERS = [("tt", 0), ("tt", 85), ("ss", 0), ("ss", 85), ("ff", 0), ("ff", 85)]
RUNS = Path("build") / "studies" / "reference_line"
NAMES = ("vddf_v", "vddf_line_mv")

# PMOS mirror outputs of the beta multiplier's and the VGS/R cell's diodes
OUTPUTS = ("XMpo", "XMco", "XMpq", "XMpr", "XMps")

CASCODE_GATE = """XMcn pcas na vss vss sg13_lv_nmos w=16u l=1u ng=2
XMcp pcas pcas vdd vdd sg13_lv_pmos w=4u l=1u ng=1
"""

MB_CASCODE_GATE = """XMnp ncas pb vdd vdd sg13_lv_pmos w=64u l=1u ng=8
XMnd ncas ncas vss vss sg13_lv_nmos w=0.5u l=2u ng=1
"""


def cascoded_outputs(text):
    """Each output gets a PMOS cascode of its own size, gated from a weak PMOS diode."""
    lines = []
    for line in text.splitlines():
        name, *rest = line.split()
        if name in OUTPUTS:
            drain, gate, source, bulk, *sizes = rest
            lines.append(f"{name} y{name} {gate} {source} {bulk} {' '.join(sizes)}")
            lines.append(f"{name}c {drain} pcas y{name} {bulk} {' '.join(sizes)}")
        else:
            lines.append(line)
    text = "\n".join(lines) + "\n"
    return text.replace(".ends bias", CASCODE_GATE + ".ends bias")


def cascoded_core(text):
    """Outputs cascoded, and Mb, Mpa and Mpb cascoded too, so that no VDS of the beta multiplier follows vdd."""
    text = cascoded_outputs(text)
    text = re.sub(r"^XMb pb na sb (.*)$", r"XMb xb na sb \1\nXMbc pb ncas xb \1", text, flags=re.M)
    text = re.sub(r"^XMpb pb pb vdd (.*)$", r"XMpb yb pb vdd \1\nXMpbc pb pcas yb \1", text, flags=re.M)
    text = re.sub(r"^XMpa na pb vdd (.*)$", r"XMpa ya pb vdd \1\nXMpac na pcas ya \1", text, flags=re.M)
    return text.replace(".ends bias", MB_CASCODE_GATE + ".ends bias")


def on_rail(text):
    """The beta multiplier and every mirror of its PMOS gate run from vddf, and only the VGS/R cell stays on
    vdd, with its output cascoded. The servo's PMOS take their gate from a weak diode on vdd instead."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            fields = ["pbi" if field == "pb" else field for field in fields]
            if fields[0] in ("XMpb", "XMpa", "XMpo", "XMpq", "XMpr", "XMps", "XMnp"):
                fields[3:5] = ["vddf", "vddf"]
            line = " ".join(fields)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    text = re.sub(r"^XMco vref pc vdd vdd (.*)$", r"XMco yco pc vdd vdd \1\nXMcoc vref pcas yco vdd \1", text,
                  flags=re.M)
    return text.replace(".ends bias", CASCODE_GATE + "XMpbias pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1\n"
                        "XMnbias pb na vss vss sg13_lv_nmos w=16u l=1u ng=2\n.ends bias")


VARIANTS = {"as drawn": lambda text: text, "outputs cascoded": cascoded_outputs,
            "beta multiplier and outputs cascoded": cascoded_core,
            "beta multiplier on vddf": on_rail}


def main():
    bench = (benches.BENCHES / "line.sp").read_text()
    bias = Path("netlist/bias.spice").read_text()
    for label, change in VARIANTS.items():
        cells = benches.netlists(replaced={"bias": change(bias)})
        figures = []
        for process, temp in CORNERS:
            folder = RUNS / f"{label.replace(' ', '_')}_{process}_{temp}"
            try:
                run = spice.run(benches.deck(bench, process, temp, 1.2, cells), folder, name="line.sp")
                found = spice.values(run.log, NAMES)
                figures.append(f"{process}_{temp}c {found['vddf_v']:.4f} V {found['vddf_line_mv']:.1f} mV")
            except spice.SpiceError as err:
                figures.append(f"{process}_{temp}c no figure ({str(err).split(': ', 1)[-1]})")
        print(f"{label}: {', '.join(figures)}")


if __name__ == "__main__":
    main()
