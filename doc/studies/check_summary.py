"""g over temperature and supply with the codes held, and the model's error, from check files of the sizer.

Run from the project root: .venv/bin/python doc/studies/check_summary.py design/bpf.check.csv [OLD.csv]
An older check file may carry rf_code in place of q_code; only the columns both share are read.
"""

import csv
import math
import statistics
import sys
from collections import defaultdict


def read(path):
    with open(path, encoding="utf-8") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return [{key: (value if key == "corner" else float(value)) for key, value in row.items()}
            for row in csv.DictReader(lines)]


def process(row):
    return row["corner"].split("_")[0]


def summary(rows, label):
    print(f"{label}: {len(rows)} rows")
    held = [r for r in rows if 0.005 <= r["g_ngspice"] <= 0.029 and r["q_loaded"] >= 10 and abs(r["gain_db"]) <= 3]
    print(f"  rows holding g, loaded Q and gain: {len(held)} of {len(rows)}")
    both = [r for r in rows if math.isfinite(r["g_model"]) and math.isfinite(r["g_ngspice"])]
    errors = [r["g_ngspice"] - r["g_model"] for r in both]
    if errors:
        print(f"  g ngspice less model over {len(both)} rows: mean {statistics.mean(errors):+.4f}, "
              f"median {statistics.median(errors):+.4f}, largest {max(errors, key=abs):+.4f}")

    # g at each process, temperature and supply, over the Ca codes
    table = defaultdict(list)
    for r in rows:
        table[(process(r), r["temp_c"], r["vdd"])].append(r["g_ngspice"])
    for key in sorted(table):
        values = [g for g in table[key] if math.isfinite(g)]
        shown = f"{min(values):+.4f} to {max(values):+.4f}" if values else "no resonance"
        print(f"  {key[0]} {key[1]:3.0f} C {key[2]:.2f} V: g {shown}")

    # Drift of g with the codes held, each process and Ca code, in the model and in ngspice
    spread = defaultdict(list)
    for r in both:
        spread[(process(r), r["ca_code"])].append((r["g_model"], r["g_ngspice"]))
    drifts = []
    for key in sorted(spread):
        model = [m for m, _ in spread[key]]
        simulated = [s for _, s in spread[key]]
        drifts.append((max(model) - min(model), max(simulated) - min(simulated), key))
    if drifts:
        worst_model = max(drifts)
        worst_spice = max(drifts, key=lambda d: d[1])
        print(f"  drift of g, model: largest {worst_model[0]:.4f} at {worst_model[2]}")
        print(f"  drift of g, ngspice: largest {worst_spice[1]:.4f} at {worst_spice[2]}")
        print(f"  drift ngspice less model: largest {max((s - m for m, s, _ in drifts), key=abs):+.4f}")
    fcs = [r["fc_ghz"] for r in rows if math.isfinite(r["fc_ghz"])]
    if fcs:
        print(f"  fc {min(fcs):.3f} to {max(fcs):.3f} GHz")


for number, path in enumerate(sys.argv[1:]):
    summary(read(path), "new" if number == 0 else "old")
