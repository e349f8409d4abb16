"""The mc bench of bpf: its trim of the middle Ca code against the ac bench's, its figures against the ac bench
and a separate operating point, and its design levels of vddf."""

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from armgyrator import benches, spice

REPOSITORY = Path(__file__).resolve().parents[1]
TANK = REPOSITORY / "tests" / "cases" / "mc_tank.spice"

MIDDLE = 4
FIGURES = ("q_code", "rx_code", "trim_accepted", "fc_ghz", "q_loaded_mc", "gain_mc", "phase_deg", "g_open_mc",
           "temperature", "vddf_v", "design_vddf_v", "vddf_mc_mv", "trim_temp_c", "trim_vdd", "search_sweeps")
AC_FIGURES = ("ca_code", "q_code", "rx_code", "fc_ghz", "open_vdd", "open_ca_code", "g_open")


def simulate_mc(temp, folder, seed=None, cell_text=None):
    found = benches.simulate("mc", "tt", temp, folder, cell_text=cell_text, root=REPOSITORY, seed=seed)
    return spice.values(found.log, FIGURES)


def simulate_ac(temp, folder, seed=None):
    found = benches.simulate("ac", "tt", temp, folder, root=REPOSITORY, seed=seed)
    return spice.series(found.log, AC_FIGURES)


def design_levels():
    return json.loads((REPOSITORY / "design" / "bpf.json").read_text())["rail"]["vddf_v"]


def level_by_hand(temp):
    """The design's vddf at tt and 1.2 V, on the straight line between the two design points about temp."""
    points = sorted((float(key.split("_")[1].split("c")[0]), volts) for key, volts in design_levels().items()
                    if key.startswith("tt_") and key.endswith(" 1.2 V"))
    (low_temp, low_v), (high_temp, high_v) = points[:2] if temp <= points[1][0] else points[1:3]
    return low_v + (temp - low_temp) * (high_v - low_v) / (high_temp - low_temp)


# The deck on an ideal tank

INDUCTANCE, LOAD, X = 10e-9, 50e-15, 0.07


def tank(fc_hz, g, vddf_v):
    omega = 2 * math.pi * fc_hz
    reactance = omega * INDUCTANCE
    return TANK.read_text().format(inductance=f"{INDUCTANCE:.6g}",
                                   capacitance=f"{1 / (omega * reactance) - LOAD:.6g}",
                                   conductance=f"{g / reactance:.6g}", rx_ohm=f"{reactance / X:.6g}",
                                   vddf_v=f"{vddf_v:g}")


@pytest.mark.parametrize("temp", [10, 50])
def test_figures_of_an_ideal_tank(tmp_path, temp):
    """g = +0.03 with x = 0.07 gives a loaded Q of 10 and a gain of 20 log(0.07 / 0.1). vddf held at 0.93 V
    lies from the design's level by the straight line between the design points, at 10 C below 27 C and at
    50 C above."""
    found = simulate_mc(temp, tmp_path / "tank", cell_text=tank(2.1e9, +0.03, 0.93))
    assert found["fc_ghz"] == pytest.approx(2.1, rel=1e-3)
    assert found["q_loaded_mc"] == pytest.approx(10.0, rel=0.01)
    assert found["gain_mc"] == pytest.approx(20 * math.log10(X / (X + 0.03)), abs=0.02)
    assert found["g_open_mc"] == pytest.approx(0.03, rel=0.01)
    assert found["temperature"] == temp
    assert found["vddf_mc_mv"] == pytest.approx((0.93 - level_by_hand(temp)) * 1e3, abs=1e-3)


def test_a_tank_with_net_gain_prints_a_failing_loaded_q(tmp_path):
    found = simulate_mc(27, tmp_path / "tank", cell_text=tank(2.1e9, -0.17, 0.93))
    assert found["trim_accepted"] == 0 and found["q_loaded_mc"] == 0
    assert found["g_open_mc"] == pytest.approx(-0.17, rel=0.01)


# The block at tt and 0 C, on the nominal die and on sample 1

SEED = 1


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mc_block")
    runs = {("mc", None): simulate_mc, ("mc", SEED): simulate_mc, ("ac", None): simulate_ac,
            ("ac", SEED): simulate_ac}
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = pool.map(lambda job: runs[job](0, folder / f"{job[0]}_{job[1]}", seed=job[1]), runs)
    return dict(zip(runs, found))


def at_middle(found, figure):
    return found[figure][found["ca_code"].index(MIDDLE)]


@pytest.mark.parametrize("code", ["q_code", "rx_code"])
def test_trim_of_one_sample_against_the_ac_bench(block, code):
    mc, ac = block[("mc", SEED)], block[("ac", SEED)]
    assert mc["trim_temp_c"] == 27 and mc["trim_vdd"] == 1.2
    assert mc[code] == at_middle(ac, code), f"sample {SEED}: mc {code} {mc[code]:g}, ac {at_middle(ac, code):g}"


def test_fc_of_the_nominal_die_against_the_ac_bench(block):
    mc, ac = block[("mc", None)], block[("ac", None)]
    assert mc["fc_ghz"] == pytest.approx(at_middle(ac, "fc_ghz"), rel=0.002)


def test_g_open_of_the_nominal_die_against_the_ac_bench(block):
    mc, ac = block[("mc", None)], block[("ac", None)]
    points = list(zip(ac["open_vdd"], ac["open_ca_code"]))
    g_open = ac["g_open"][points.index((1.2, MIDDLE))]
    assert mc["g_open_mc"] == pytest.approx(g_open, rel=0.01)


OP_DECK = """* vddf of bpf at the codes that the mc bench held
vdd vdd 0 {vdd}
rsource in 0 50
cload out 0 50f
xdut in out BITS vdd 0 bpf
.option noopiter
.control
op
let vddf_v = v(xdut.vddf)
print vddf_v
.endc
.end
"""


def op_deck(ca, q, rx):
    bits = [(code >> k) & 1 for code, width in ((ca, 3), (q, 6), (rx, 5)) for k in range(width)]
    return OP_DECK.replace("BITS", " ".join("vdd" if bit else "0" for bit in bits))


def test_vddf_of_one_sample_against_an_operating_point(tmp_path, block):
    """The mc bench's vddf on sample 1 against a second run of the same sample that holds its codes from the
    start and reads one operating point, less the design's level at 0 C."""
    mc = block[("mc", SEED)]
    text = benches.deck(op_deck(MIDDLE, int(mc["q_code"]), int(mc["rx_code"])), "tt", 0, 1.2,
                        benches.netlists(REPOSITORY), benches.includes(REPOSITORY), seed=SEED)
    vddf_v = spice.values(spice.run(text, tmp_path / "op").log, ("vddf_v",))["vddf_v"]
    assert mc["vddf_mc_mv"] == pytest.approx((vddf_v - design_levels()["tt_0c 1.2 V"]) * 1e3, abs=0.1)


# Design levels of vddf

def test_deck_holds_the_design_levels():
    text = benches.render("mc", REPOSITORY)
    levels = design_levels()
    assert f"let design_v = {levels['tt_0c 1.2 V']:g} + (temperature - 0) * " in text
    assert f"let design_v = {levels['tt_27c 1.2 V']:g} + (temperature - 27) * " in text
    assert "let order[0] = 4\nlet q_order[0] = 3\nlet searched[3] = 1\nlet q_order[1] = 4\n" in text
