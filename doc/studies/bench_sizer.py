"""ngspice runs and time of the sizer with its check, against a search with ngspice in the loop.

The search in the loop uses scipy's differential evolution with the sizer's
variables, bounds, seed, start and count of candidates. Each candidate trims
M1's current at tt, 27 C and the three frequencies of the sizer's search by
bisection on g from an ngspice run of the gyrator alone on a rail at the
candidate's level, and its figure is the worst distance of g from the centre
of the window. Both searches run to the end, so neither count is estimated.

Run from the project root: make bench-sizer
"""

import math
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from scipy.optimize import differential_evolution

from armgyrator import lq_grid, nodal, sizer, spice, tables

FOLDER = Path("build") / "bench_sizer"
JOBS = 3
BISECTIONS = 7
TRIM_PROCESS, TRIM_CORNER = "tt", "tt_27c"


def sized():
    start, cpu = time.monotonic(), spice.cpu_seconds()
    _, _, _, _, _, runs = sizer.size(into=FOLDER / "sizer", best=True, check_jobs=JOBS, progress=lambda line: None)
    return runs, time.monotonic() - start, (spice.cpu_seconds() - cpu) / 60


def in_the_loop():
    targets, limits = sizer.read_targets(), sizer.read_limits()
    corners = {c.name: c for c in tables.corners()}
    nmos, pmos = tables.load("sg13_lv_nmos"), tables.load("sg13_lv_pmos")
    ctx = sizer.Context(targets, limits, nmos, pmos, corners, None)
    corner = corners[TRIM_CORNER]
    centre = (targets["window.g_low"] + targets["window.g_high"]) / 2
    frequencies = sizer.proxy_hz(ctx, TRIM_PROCESS)
    counts = {"runs": 0, "candidates": 0}

    def g_at(circuit, frequency, factor, folder):
        trial = replace(circuit, i1_a=circuit.i1_a * factor)
        op = nodal.operating_point(trial, corner, nmos, pmos)
        point = lq_grid.Point(folder.name, TRIM_CORNER, frequency / 1e9, trial)
        counts["runs"] += 1
        zin, _ = lq_grid.simulate(point, corner, op, folder)
        return zin.real / zin.imag if zin.imag > 0 else math.inf

    def trimmed(circuit, frequency, folder):
        low, high = targets["dac.factor"]
        try:
            for _ in range(BISECTIONS):
                middle = (low + high) / 2
                if g_at(circuit, frequency, middle, folder) > centre:
                    low = middle
                else:
                    high = middle
            g = g_at(circuit, frequency, (low + high) / 2, folder)
        except (lq_grid.GridError, nodal.NodalError, tables.TableError):
            g = math.inf
        return -abs(g - centre) / targets["window.drift"]

    def objective(vector):
        counts["candidates"] += 1
        candidate = sizer._candidate(vector, targets)

        # The gyrator alone on the grid's rail, its supply raised so that vddf sits near the candidate's level
        drop = (candidate.i1_a + candidate.i2_a) * lq_grid.RAIL.r_ohm
        circuit = replace(sizer.gyrator(candidate, targets), vdd=candidate.level_v + drop, vddf=None,
                          rail=lq_grid.RAIL)
        folder = FOLDER / "loop" / f"c{counts['candidates']}"
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            figures = list(pool.map(lambda k: trimmed(circuit, frequencies[k], folder / f"f{k}"),
                                    range(len(frequencies))))
        return -min(figures)

    start, cpu = time.monotonic(), spice.cpu_seconds()
    differential_evolution(objective, sizer.search_bounds(targets), seed=int(targets["search.seed"]),
                           popsize=int(targets["search.population"]), maxiter=int(targets["search.generations"]),
                           polish=False, tol=0, init="latinhypercube", updating="immediate",
                           x0=sizer.start_vector(targets))
    return counts["runs"], counts["candidates"], time.monotonic() - start, (spice.cpu_seconds() - cpu) / 60


shutil.rmtree(FOLDER, ignore_errors=True)
loop_runs, candidates, loop_wall, loop_core = in_the_loop()
print(f"ngspice in the loop: {loop_runs} ngspice runs for {candidates} candidates at tt 27 C, {loop_wall:.0f} s wall, "
      f"{loop_core:.2f} core-minutes", flush=True)
runs, wall, core = sized()
print(f"sizer with its check: {runs} ngspice runs, {wall:.0f} s wall, {core:.2f} core-minutes")
print(f"ratio of runs: {loop_runs / runs:.1f}")
