"""Unity-gain frequency of the servo in the whole block, against the damping rule of its Cc loop.

Run from the project root: PDK=ihp-sg13g2 .venv/bin/python doc/studies/servo_unity.py
The deck doc/studies/servo_unity.sp places the block's cells at the top level with a 0 V source that
carries the AC input between n2 and the servo's sense input, so that the loop stays closed at DC. The
servo's gain is the ratio of its output to the voltage across its inputs.
"""

import json
from pathlib import Path

import numpy as np

from armgyrator import benches, cells, measure, spice

CORNERS = [("tt", 0), ("tt", 85), ("ss", 0), ("ss", 85), ("ff", 0), ("ff", 85)]
DECK = Path(__file__).with_suffix(".sp")
RUNS = Path("build") / "studies" / "servo_unity"

# 20 points a decade from 10 Hz to 1 MHz
POINTS = 101


def simulate(process, temp, folder, root="."):
    """The servo's unity-gain frequency in Hz and its sense device's gm in uS at a corner and 1.2 V."""
    text = benches.netlists(root, {"bpf": ""})
    run = spice.run(benches.deck(DECK.read_text(), process, temp, 1.2, text), folder, name="servo.sp")
    gm = spice.values(run.log, ("pair_gm_us",))["pair_gm_us"]
    columns = spice.wrdata(Path(folder) / "servo.dat", ("gain",), POINTS)
    return measure.unity_hz(np.array(columns["scale"]), np.array(columns["gain"])), gm


def main():
    worst = json.loads(Path("design/bpf.json").read_text())["worst"]["servo"]
    for process, temp in CORNERS:
        found, _ = simulate(process, temp, RUNS / f"{process}_{temp}")
        print(f"{process}_{temp}c: servo unity gain {found:.0f} Hz")
    print(f"the sizer's damping limit at {worst['where']}: {worst['value']:.0f} Hz, settling needs "
          f"{worst['limit']:.0f} Hz; the Miller capacitor is {cells.load()['servo']['miller']['count']} plates")


if __name__ == "__main__":
    main()
