"""Unity-gain frequency of the servo in the whole block, against the damping rule of its Cc loop.

Run from the project root: PDK=ihp-sg13g2 .venv/bin/python doc/studies/servo_unity.py
The deck doc/studies/servo_unity.sp places the block's cells at the top level with a 0 V source that
carries the AC input between n2 and the servo's sense input, so that the loop stays closed at DC. The
servo's gain is the ratio of its output to the voltage across its inputs.
"""

import json
from pathlib import Path

from armgyrator import benches, cells

CORNERS = [("tt", 0), ("tt", 85), ("ss", 0), ("ss", 85), ("ff", 0), ("ff", 85)]
RUNS = Path("build") / "studies" / "servo_unity"


def main():
    worst = json.loads(Path("design/bpf.json").read_text())["worst"]["servo"]
    for process, temp in CORNERS:
        found, _ = benches.servo_gain(process, temp, RUNS / f"{process}_{temp}")
        print(f"{process}_{temp}c: servo unity gain {found:.0f} Hz")
    print(f"the sizer's damping limit at {worst['where']}: {worst['value']:.0f} Hz, settling needs "
          f"{worst['limit']:.0f} Hz; the Miller capacitor is {cells.load()['servo']['miller']['count']} plates")


if __name__ == "__main__":
    main()
