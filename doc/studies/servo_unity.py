"""Unity-gain frequency of the servo in the whole block, against the damping rule of its Cc loop.

Run from the project root: PDK=ihp-sg13g2 .venv/bin/python doc/studies/servo_unity.py
The block's cells are placed at the top level as bpf places them, with a 0 V source that carries the AC
input between n2 and the servo's sense input, so that the loop stays closed at DC. The servo's gain is the
ratio of its output to the voltage across its inputs.
"""

import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tests"))

from armgyrator import cells, kit, spice  # noqa: E402
from test_benches import PASSIVES  # noqa: E402

CORNERS = [("tt", 0), ("tt", 85), ("ss", 0), ("ss", 85), ("ff", 0), ("ff", 85)]
RUNS = Path("build") / "studies" / "servo_unity"
POINTS = 101

TOP = """
vdd vdd 0 1.2
rsource in 0 50
cload out 0 50f
Xgyrator out n2 n3 vddf 0 gyrator
Xbank out 0 0 0 0 ca_bank
Xrx in out 0 0 0 0 0 vdd 0 rx_ladder
Xdac lgate qref vdd vdd vdd vdd vdd vdd 0 q_dac
Xbias vdd vddf 0 n2 out lgate qref vref ireg pb bias
vsense sense n2 dc 0 ac 1
Xservo sense n2ref n3 pb vdd 0 servo
Xregulator vdd vddf 0 vref ireg n2ref regulator
.option noopiter
.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 1e6
let gain = mag(v(xservo.so) / (v(sense) - v(n2ref)))
wrdata servo.dat gain
.endc
.end
"""


def unity_hz(frequency, gain):
    """The first frequency where the gain falls through 1, by log interpolation."""
    for k in range(1, len(gain)):
        if gain[k - 1] >= 1 > gain[k]:
            a, b = math.log(gain[k - 1]), math.log(gain[k])
            share = a / (a - b)
            return math.exp(math.log(frequency[k - 1]) + share * math.log(frequency[k] / frequency[k - 1]))
    raise ValueError("the servo's gain does not fall through 1 in the sweep")


def main():
    text = "".join(Path(f"netlist/{cell}.spice").read_text() for cell in cells.CELLS if cell != "bpf")
    worst = json.loads(Path("design/bpf.json").read_text())["worst"]["servo"]
    for process, temp in CORNERS:
        sections = kit.sections(process, PASSIVES[process], PASSIVES[process])
        deck = (f"* servo unity gain\n.lib cornerMOSlv.lib {sections['mos']}\n.lib cornerRES.lib {sections['res']}\n"
                f".lib cornerCAP.lib {sections['cap']}\n.temp {temp}\n{text}{TOP}")
        folder = RUNS / f"{process}_{temp}"
        spice.run(deck, folder, name="servo.sp")
        columns = spice.wrdata(folder / "servo.dat", ("gain",), POINTS)
        found = unity_hz(np.array(columns["scale"]), np.array(columns["gain"]))
        print(f"{process}_{temp}c: servo unity gain {found:.0f} Hz")
    print(f"the sizer's damping limit at {worst['where']}: {worst['value']:.0f} Hz, settling needs "
          f"{worst['limit']:.0f} Hz")


if __name__ == "__main__":
    main()
