"""ngspice runs and wall time of the sizer with its check, against a search with ngspice in the loop.

The search in the loop uses scipy's differential evolution with the sizer's
variables, bounds, seed and start, at tt, 27 C and 1.2 V. Each candidate
trims Rf at 1.9 and 2.3 GHz by bisection on g from an ngspice run of the
gyrator alone, and its figure is the worst distance of g from the centre of
the window. The search stops after a fixed count of candidates.

Run from the project root: make bench-sizer
"""

import math
import shutil
import time
from dataclasses import replace
from pathlib import Path

from scipy.optimize import differential_evolution

from armgyrator import design, lq_grid, nodal, passives, sizer, spice, tables

FOLDER = Path("build") / "bench_sizer"
CANDIDATES = 24
BISECTIONS = 7
RF_OHM = (200.0, 6000.0)
TRIM_CORNER = "tt_27c"


class Capped(Exception):
    pass


def sized():
    start, cpu = time.monotonic(), spice.cpu_seconds()
    _, _, _, _, _, runs = sizer.size(into=FOLDER / "sizer", best=True, check_jobs=1, progress=lambda line: None)
    return runs, time.monotonic() - start, (spice.cpu_seconds() - cpu) / 60


def in_the_loop():
    targets = sizer.read_targets()
    corners = {c.name: c for c in tables.corners()}
    nmos, pmos = tables.load("sg13_lv_nmos"), tables.load("sg13_lv_pmos")
    corner = corners[TRIM_CORNER]
    centre = (targets["window.g_low"] + targets["window.g_high"]) / 2
    counts = {"runs": 0, "candidates": 0}

    def g_at(circuit, frequency, ohm, folder):
        length = max(design.LIMITS["rppd"]["l_um"][0], passives.length_for("rppd", 1.0, ohm))
        trial = replace(circuit, rf=nodal.Bar(1.0, design.to_grid(length)))
        op = nodal.operating_point(trial, corner, nmos, pmos)
        point = lq_grid.Point(f"r{counts['runs']}", TRIM_CORNER, frequency / 1e9, trial)
        counts["runs"] += 1
        zin, _ = lq_grid.simulate(point, corner, op, folder)
        return zin.real / zin.imag if zin.imag > 0 else math.inf

    def objective(vector):
        if counts["candidates"] == CANDIDATES:
            raise Capped
        counts["candidates"] += 1
        candidate = sizer._candidate(vector, targets)
        circuit = sizer.gyrator(candidate, targets)
        folder = FOLDER / "loop" / f"c{counts['candidates']}"
        worst = math.inf
        for frequency in sizer.PROXY_HZ:
            low, high = RF_OHM
            try:
                for _ in range(BISECTIONS):
                    middle = math.sqrt(low * high)
                    if g_at(circuit, frequency, middle, folder) > centre:
                        low = middle
                    else:
                        high = middle
                g = g_at(circuit, frequency, math.sqrt(low * high), folder)
            except (lq_grid.GridError, nodal.NodalError, tables.TableError):
                g = math.inf
            worst = min(worst, -abs(g - centre) / targets["window.drift"])
        return -worst

    bounds = [tuple(targets["gyrator.w1_um"]), tuple(targets["gyrator.w2_um"]), (0.0, 1.0), (0.0, 1.0),
              tuple(targets["gyrator.i1_ma"]), tuple(targets["gyrator.i2_ma"]), tuple(targets["gyrator.coupling_pf"]),
              tuple(targets["ladders.rsil_share"])]
    start, cpu = time.monotonic(), spice.cpu_seconds()
    try:
        differential_evolution(objective, bounds, seed=int(targets["search.seed"]),
                               popsize=int(targets["search.population"]), maxiter=int(targets["search.generations"]),
                               polish=False, tol=0, init="latinhypercube", updating="immediate",
                               x0=sizer.start_vector(targets))
    except Capped:
        pass
    return counts["runs"], counts["candidates"], time.monotonic() - start, (spice.cpu_seconds() - cpu) / 60


shutil.rmtree(FOLDER, ignore_errors=True)
runs, wall, core = sized()
print(f"sizer with its check: {runs} ngspice runs, {wall:.0f} s wall, {core:.2f} core-minutes")
loop_runs, candidates, loop_wall, loop_core = in_the_loop()
per_candidate = loop_runs / candidates
print(f"ngspice in the loop: {loop_runs} ngspice runs for {candidates} candidates at tt 27 C, {loop_wall:.0f} s wall, "
      f"{loop_core:.2f} core-minutes")
whole = per_candidate * sizer.search_size(sizer.read_targets())
print(f"ngspice in the loop over the sizer's {sizer.search_size(sizer.read_targets())} candidates: about "
      f"{whole:.0f} runs, {whole / runs:.0f} times the sizer's {runs}")
