"""Sizes of the cells of bpf against the sizer's design file, and the reading of that file.

Every size in design/bpf.json must reach the netlists that `armgyrator netlist
bpf` renders, and a design file that cannot be drawn must stop the command
with a one-line reason before anything is written.
"""

import copy
import json
import math
import re
import shutil
from collections import Counter

import pytest

from armgyrator import cells, passives
from armgyrator.design import GRID_UM
from test_netlist import (DESIGN, NMOS, OWN_CELLS, PMOS, REPOSITORY, chain, dac_bits, edit, inverter, parse, render,
                          step_switches, walk)
# The netlists rendered once for this module too, by the fixtures of test_netlist
from test_netlist import netlists, rendered  # noqa: F401

# Divider taps against the design, as a share of the aim
TAP_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def design():
    return json.loads((REPOSITORY / DESIGN).read_text())


# Device checks

def fixed(sizes):
    w, l, fingers = sizes
    return {"w_um": w, "l_um": l, "fingers": fingers}


def check_size(instance, parameter, value):
    assert instance.um(parameter) == pytest.approx(value, rel=1e-9), \
        f"{instance.name} {parameter}={instance.parameters[parameter]}, the design has {value} um"


def check_mos(instance, model, entry, m=1, **pins):
    assert instance.model == model, f"{instance.name} is {instance.model}, not {model}"
    check_size(instance, "w", entry["w_um"])
    check_size(instance, "l", entry["l_um"])
    fingers = instance.parameters.get("ng", "")
    assert fingers.isdigit() and int(fingers) == entry["fingers"], \
        f"{instance.name} ng={fingers}, the design has {entry['fingers']} fingers"
    assert instance.m == m, f"{instance.name} m={instance.m}, the design has {m}"
    for pin, node in pins.items():
        assert instance.pins[pin] == node, f"{instance.name} has {instance.pins[pin]} on {pin}, not {node}"


def check_bar(bar, kind, entry, *ends):
    assert bar.model == kind, f"{bar.name} is {bar.model}, not {kind}"
    assert bar.pins["bn"] == "vss", f"{bar.name} has its body on {bar.pins['bn']}"
    assert bar.parameters.get("b") == "0", f"{bar.name} is not a straight bar"
    check_size(bar, "w", entry["w_um"])
    check_size(bar, "l", entry["l_um"])
    if ends:
        assert [bar.pins["1"], bar.pins["2"]] == list(ends), f"{bar.name} does not run from {ends[0]} to {ends[1]}"


def check_bars(bars, segments, where):
    """Bars in series against the design's segments, in order."""
    expected = [segment for segment in segments for _ in range(segment["count"])]
    assert len(bars) == len(expected), f"{where} has {len(bars)} bars, the design {len(expected)}"
    for bar, segment in zip(bars, expected):
        check_bar(bar, segment["kind"], segment)


def plates_between(netlist, pattern, top, bottom):
    found = netlist.find(pattern)
    assert found, f"{netlist.name} has no plate {pattern}"
    for plate in found:
        assert plate.model == "cap_cmim", f"{plate.name} is {plate.model}, not cap_cmim"
        assert plate.pins == {"plus": top, "minus": bottom}, f"{plate.name} does not sit from {top} to {bottom}"
    return found


def check_plates(netlist, pattern, top, bottom, entry, count):
    found = plates_between(netlist, pattern, top, bottom)
    assert len(found) == count, f"{netlist.name} has {len(found)} plates {pattern}, the design {count}"
    for plate in found:
        check_size(plate, "w", entry["w_um"])
        check_size(plate, "l", entry["l_um"])


def farad(plate):
    return passives.cmim(plate.um("w"), plate.um("l"), "typ", 27.0)


def ohm(bars):
    return sum(passives.resistor(bar.model, bar.um("w"), bar.um("l"), "typ", 27.0).r for bar in bars)


# What the checks compare, read from the netlists

def base_sink(netlists):
    """The base sink of the Q DAC in units, and how far from a whole grid step its drawing may land."""
    base, _ = dac_bits(netlists["q_dac"])
    unit = fixed(cells.DAC_UNIT)
    assert base.model == NMOS and base.um("l") == pytest.approx(unit["l_um"], rel=1e-9), \
        f"{base.name} is not drawn in the unit's length"
    assert base.m == 1, f"{base.name} m={base.m}, not one device"
    fingers = int(base.parameters["ng"])
    return base.um("w") / unit["w_um"], fingers * GRID_UM / 2 / unit["w_um"]


def capacitance(netlists, pattern, top, bottom):
    """The total of a bank of plates in pF, and its largest plate."""
    found = [farad(plate) * 1e12 for plate in plates_between(netlists["regulator"], pattern, top, bottom)]
    return sum(found), max(found)


def divider(netlists):
    """The feedback tap and the servo's reference tap of the regulator's divider, as shares of vddf."""
    regulator = netlists["regulator"]
    top = ohm(chain(regulator, r"xrtop\d+", "sense", "fb"))
    middle = ohm(chain(regulator, r"xrmid\d+", "fb", "n2ref"))
    bottom = ohm(chain(regulator, r"xrbot\d+", "n2ref", "vss"))
    total = top + middle + bottom
    return (middle + bottom) / total, bottom / total


# Cells

def check_gyrator(netlists, d):
    gyrator = netlists["gyrator"]
    check_mos(gyrator.get("xm1"), NMOS, d["gyrator"]["m1"], d="n2", g="out", s="vss")
    check_mos(gyrator.get("xm2"), NMOS, d["gyrator"]["m2"], d="vddf", g="n3", s="out")
    check_bars(chain(gyrator, r"xrf\d+_\d+", "n2", "nfb"), d["rf"]["segments"], "rf.segments")
    check_plates(gyrator, r"xcc\d+", "n3", "nfb", d["coupling"]["plate"], d["coupling"]["count"])


def check_ca_bank(netlists, d):
    bank, entry = netlists["ca_bank"], d["bank"]
    check_plates(bank, r"xcfix\d+", "out", "vss", entry["fixed"], entry["fixed_count"])
    assert len(bank.find(r"xmsw\d+")) == len(entry["units"]), "the bank has another number of switches"
    for i, (unit, count, switch) in enumerate(zip(entry["units"], entry["counts"], entry["switches"])):
        check_plates(bank, rf"xca{i}_\d+", "out", f"cb{i}", unit, count)
        check_mos(bank.get(f"xmsw{i}"), NMOS, switch, d=f"cb{i}", g=f"ca{i}", s="vss", b="vss")
        check_bar(bank.get(f"xrhold{i}"), "rhigh", entry["hold"], f"cb{i}", "vss")


def check_rx_ladder(netlists, d):
    ladder, entry = netlists["rx_ladder"], d["rx_ladder"]
    top = "in"
    if entry["base"]:
        bars, top = walk(ladder, r"xrbase\d+_\d+", "in")
        check_bars(bars, entry["base"], "rx_ladder.base")
    else:
        assert not ladder.find(r"xrbase.*"), "the ladder has base bars that the design has not"
    bars, end = walk(ladder, r"xracross\d+", top)
    check_bars(bars, [entry["across"]], "rx_ladder.across")

    switches = step_switches(ladder)
    assert len(switches) == len(entry["steps"]), f"the ladder has {len(switches)} steps"
    for k, (step, switch) in enumerate(zip(entry["steps"], entry["switches"])):
        check_bars(walk(ladder, rf"xrstep{k}_\d+", top)[0], [step], f"rx_ladder.steps.{k}")
        check_mos(switches[k], NMOS, switch)

    # One inverter per bit and nothing else
    assert len(ladder.transistors()) == 3 * len(entry["steps"]), "the ladder has devices besides its inverters"
    for k in range(len(entry["steps"])):
        output = inverter(ladder, f"rx{k}")
        for device in ladder.on(output):
            if device.pins["d"] == output:
                check_mos(device, device.model, fixed(cells.INVERTER_N if device.model == NMOS else cells.INVERTER_P))

    check_bar(ladder.get("xrtie"), "rhigh", entry["tie"], "in", "vss")
    check_plates(ladder, r"xcin\d+", end, "out", d["cin"], 1)


def check_q_dac(netlists, d):
    q_dac, entry = netlists["q_dac"], d["q_dac"]
    _, bits = dac_bits(q_dac)
    assert sorted(bits) == sorted(f"q{k}" for k in range(entry["bits"])), f"the DAC has the bits {sorted(bits)}"
    for k in range(entry["bits"]):
        units, switches = bits[f"q{k}"]
        assert len(units) == len(switches) == 1, \
            f"bit {k} is drawn as {len(units)} units and {len(switches)} switches, not one of each"
        check_mos(units[0], NMOS, fixed(cells.DAC_UNIT), m=2 ** k, g="qref")
        check_mos(switches[0], NMOS, fixed(cells.DAC_SWITCH), m=2 ** k)

    # The base is drawn to the grid finger by finger, so it can miss by half a step a finger
    units, slack = base_sink(netlists)
    aim = entry["low"] / entry["lsb"]
    assert abs(units - aim) <= slack + 1e-9, f"the base sink is {units:.4f} units, the design {aim:.4f}"


def check_bias(netlists, d):
    bias, reference, gyrator = netlists["bias"], d["rail"]["reference"], d["gyrator"]
    check_mos(bias.get("xma"), NMOS, reference["ptat_unit"], d="na", g="na", s="vss")
    check_mos(bias.get("xmb"), NMOS, reference["ptat_wide"], d="pb", g="na", s="sb")
    check_bars(chain(bias, r"xrp\d+", "sb", "vss"), [reference["ptat_bar"]], "rail.reference.ptat_bar")
    check_mos(bias.get("xmc"), NMOS, reference["ctat"], d="dc", g="gc", s="vss")
    check_mos(bias.get("xmd"), NMOS, reference["follower"], d="pc", g="dc", s="gc")
    check_bars(chain(bias, r"xrc\d+", "gc", "vss"), [reference["ctat_bar"]], "rail.reference.ctat_bar")
    for name, drain, gate in (("xmpb", "pb", "pb"), ("xmpa", "na", "pb"), ("xmpc", "pc", "pc"), ("xmpc1", "dc", "pc")):
        check_mos(bias.get(name), PMOS, reference["mirror"], d=drain, g=gate, s="vdd")
    check_mos(bias.get("xmpo"), PMOS, reference["ptat_out"], d="vref", g="pb", s="vdd")
    check_mos(bias.get("xmco"), PMOS, reference["ctat_out"], d="vref", g="pc", s="vdd")
    check_mos(bias.get("xmload"), PMOS, gyrator["load"], d="n2", g="lgate", s="vddf", b="vddf")
    check_mos(bias.get("xmsink"), NMOS, gyrator["sink"], d="out", g="sd", s="vss")
    check_plates(bias, r"xcbypass\d+", "lgate", "vddf", gyrator["bypass"]["plate"], gyrator["bypass"]["count"])
    check_plates(bias, r"xcsbypass\d+", "sd", "vss", gyrator["bypass"]["plate"], gyrator["bypass"]["count"])


def check_servo(netlists, d):
    check_bar(netlists["servo"].get("xrb"), "rhigh", d["gyrator"]["rb"], "so", "n3")


def check_regulator(netlists, d):
    regulator, entry = netlists["regulator"], d["rail"]["regulator"]
    assert regulator.ports == ["vdd", "vddf", "vss", "vref", "ireg", "n2ref", "sense"]
    check_mos(regulator.get("xmpass"), PMOS, entry["pass"], d="vddf", g="pg", s="vdd", b="vdd")
    check_mos(regulator.get("xmfb"), NMOS, entry["pair"], d="dm", g="fb", s="tl")
    check_mos(regulator.get("xmref"), NMOS, entry["pair"], d="pg", g="vref", s="tl")
    check_mos(regulator.get("xmm1"), PMOS, entry["mirror"], d="dm", g="dm", s="vdd")
    check_mos(regulator.get("xmm2"), PMOS, entry["mirror"], d="pg", g="dm", s="vdd")
    check_mos(regulator.get("xmtail"), NMOS, entry["tail"], d="tl", g="ireg", s="vss")
    check_bars(chain(regulator, r"xrsum\d+", "vref", "vss"), [d["rail"]["reference"]["sum_bar"]],
               "rail.reference.sum_bar")

    for pattern, top, bottom, key in ((r"xcgate\d+", "pg", "vdd", "gate_pf"),
                                      (r"xcdecap\d+", "vddf", "vss", "decap_pf")):
        total, plate = capacitance(netlists, pattern, top, bottom)
        assert abs(total - entry[key]) <= plate, f"the plates make {total:.3f} pF, the design's {key} {entry[key]}"

    feedback, reference = divider(netlists)
    for name, tap, aim in (("feedback", feedback, entry["ratio"]),
                           ("n2 reference", reference, d["gyrator"]["n2_v"] / d["rail"]["level_v"])):
        assert abs(tap / aim - 1) <= TAP_TOLERANCE, f"the {name} tap sits at {tap:.4f} of vddf, the design {aim:.4f}"


def check_bpf(netlists, d):
    block = netlists["bpf"]
    ports = ["in", "out", *(f"ca{k}" for k in range(len(d["bank"]["units"]))),
             *(f"q{k}" for k in range(d["q_dac"]["bits"])), *(f"rx{k}" for k in range(len(d["rx_ladder"]["steps"]))),
             "vdd", "vss"]
    assert block.ports == ports, f"bpf has the ports {block.ports}"
    assert Counter(instance.model for instance in block.instances.values()) == Counter(OWN_CELLS[:-1]), \
        "bpf does not hold one instance of each cell"


CHECKS = {"gyrator": check_gyrator, "ca_bank": check_ca_bank, "rx_ladder": check_rx_ladder, "q_dac": check_q_dac,
          "bias": check_bias, "servo": check_servo, "regulator": check_regulator, "bpf": check_bpf}


@pytest.mark.parametrize("cell", OWN_CELLS)
def test_netlist_has_design_sizes(netlists, design, cell):
    CHECKS[cell](netlists, design)


def test_block_ports(netlists):
    assert " ".join(netlists["bpf"].ports) == "in out ca0 ca1 ca2 q0 q1 q2 q3 q4 q5 rx0 rx1 rx2 rx3 rx4 vdd vss"


def test_bars_of_several_segments_keep_their_sizes(armgyrator, tmp_path, design):
    changed = copy.deepcopy(design)
    changed["rf"]["segments"][1]["count"] = 2
    changed["rx_ladder"]["base"] = [{"kind": "rppd", "w_um": 1.0, "l_um": 5.0, "count": 2},
                                    {"kind": "rsil", "w_um": 2.0, "l_um": 10.0, "count": 1}]
    netlists = {cell: parse(text) for cell, text in render(armgyrator, tmp_path, changed).items()}

    check_gyrator(netlists, changed)
    check_rx_ladder(netlists, changed)
    with pytest.raises(AssertionError):
        check_rx_ladder(netlists, design)


# Each check refuses a design just past its limit

def locate(data, path):
    *parents, key = path.split(".")
    for part in parents:
        data = data[int(part)] if isinstance(data, list) else data[part]
    return data, int(key) if isinstance(data, list) else key


def step(path, by=GRID_UM):
    def change(d, netlists):
        entry, key = locate(d, path)
        entry[key] = round(entry[key] + by, 6)
    return change


def put(path, value):
    def change(d, netlists):
        entry, key = locate(d, path)
        entry[key] = value
    return change


def base_at(offset):
    """q_dac.low with the base sink offset slacks away from what is drawn."""
    def change(d, netlists):
        units, slack = base_sink(netlists)
        d["q_dac"]["low"] = (units + offset * slack) * d["q_dac"]["lsb"]
    return change


def plates_at(key, pattern, top, bottom, offset):
    """A capacitance of the regulator offset plates away from what is drawn."""
    def change(d, netlists):
        total, plate = capacitance(netlists, pattern, top, bottom)
        d["rail"]["regulator"][key] = total + offset * plate
    return change


def tap_at(tap, share):
    """The ratio, or n2_v, that puts what is drawn share away from the design's tap."""
    def change(d, netlists):
        feedback, reference = divider(netlists)
        if tap == "feedback":
            d["rail"]["regulator"]["ratio"] = feedback / (1 + share)
        else:
            d["gyrator"]["n2_v"] = reference / (1 + share) * d["rail"]["level_v"]
    return change


def drop_base(d, netlists):
    d["rx_ladder"]["base"] = [dict(d["rx_ladder"]["across"])]


def drop_unit(d, netlists):
    for key in ("units", "counts", "switches"):
        d["bank"][key].pop()


PAST = [
    ("gyrator", step("gyrator.m1.w_um"), "m1-width"),
    ("gyrator", step("gyrator.m1.l_um", -GRID_UM), "m1-length"),
    ("gyrator", step("gyrator.m2.fingers", 1), "m2-fingers"),
    ("gyrator", step("rf.segments.0.l_um"), "rf-length"),
    ("gyrator", step("rf.segments.1.w_um", -GRID_UM), "rf-width"),
    ("gyrator", put("rf.segments.1.kind", "rppd"), "rf-kind"),
    ("gyrator", step("rf.segments.0.count", 1), "rf-count"),
    ("gyrator", step("coupling.plate.w_um"), "cc-width"),
    ("gyrator", step("coupling.count", -1), "cc-count"),
    ("ca_bank", step("bank.fixed.l_um"), "fixed-length"),
    ("ca_bank", step("bank.fixed_count", 1), "fixed-count"),
    ("ca_bank", step("bank.units.2.w_um", -GRID_UM), "unit-width"),
    ("ca_bank", step("bank.counts.2", -1), "unit-count-less"),
    ("ca_bank", step("bank.counts.0", 1), "unit-count-more"),
    ("ca_bank", step("bank.switches.1.fingers", 1), "switch-fingers"),
    ("ca_bank", step("bank.switches.2.w_um"), "switch-width"),
    ("ca_bank", step("bank.hold.l_um", -GRID_UM), "hold-length"),
    ("rx_ladder", step("rx_ladder.across.l_um"), "across-length"),
    ("rx_ladder", step("rx_ladder.steps.3.w_um"), "step-width"),
    ("rx_ladder", step("rx_ladder.steps.0.count", 1), "step-count"),
    ("rx_ladder", step("rx_ladder.switches.4.l_um"), "switch-length"),
    ("rx_ladder", step("rx_ladder.tie.w_um"), "tie-width"),
    ("rx_ladder", step("cin.l_um"), "cin-length"),
    ("rx_ladder", drop_base, "base"),
    ("q_dac", step("q_dac.bits", 1), "more-bits"),
    ("q_dac", step("q_dac.bits", -1), "fewer-bits"),
    ("q_dac", base_at(1.01), "base-above"),
    ("q_dac", base_at(-1.01), "base-below"),
    ("bias", step("rail.reference.ptat_unit.w_um"), "ptat-unit"),
    ("bias", step("rail.reference.ptat_wide.fingers", 1), "ptat-wide"),
    ("bias", step("rail.reference.ptat_bar.l_um"), "ptat-bar"),
    ("bias", step("rail.reference.ctat.l_um"), "ctat"),
    ("bias", step("rail.reference.follower.w_um"), "follower"),
    ("bias", step("rail.reference.ctat_bar.count", -1), "ctat-bar"),
    ("bias", step("rail.reference.mirror.w_um"), "mirror"),
    ("bias", step("rail.reference.ptat_out.w_um"), "ptat-out"),
    ("bias", step("rail.reference.ctat_out.fingers", 1), "ctat-out"),
    ("bias", step("gyrator.load.w_um"), "load"),
    ("bias", step("gyrator.sink.l_um"), "sink"),
    ("bias", step("gyrator.bypass.count", 1), "bypass"),
    ("servo", step("gyrator.rb.l_um"), "rb-length"),
    ("servo", step("gyrator.rb.w_um"), "rb-width"),
    ("regulator", step("rail.regulator.pass.w_um"), "pass"),
    ("regulator", step("rail.regulator.pair.l_um"), "pair"),
    ("regulator", step("rail.regulator.mirror.fingers", 1), "mirror"),
    ("regulator", step("rail.regulator.tail.w_um"), "tail"),
    ("regulator", step("rail.reference.sum_bar.l_um"), "sum-bar"),
    ("regulator", plates_at("gate_pf", r"xcgate\d+", "pg", "vdd", 1.01), "gate-above"),
    ("regulator", plates_at("gate_pf", r"xcgate\d+", "pg", "vdd", -1.01), "gate-below"),
    ("regulator", plates_at("decap_pf", r"xcdecap\d+", "vddf", "vss", 1.01), "decap-above"),
    ("regulator", plates_at("decap_pf", r"xcdecap\d+", "vddf", "vss", -1.01), "decap-below"),
    ("regulator", tap_at("feedback", TAP_TOLERANCE * 1.01), "feedback-above"),
    ("regulator", tap_at("feedback", -TAP_TOLERANCE * 1.01), "feedback-below"),
    ("regulator", tap_at("reference", TAP_TOLERANCE * 1.01), "reference-above"),
    ("regulator", tap_at("reference", -TAP_TOLERANCE * 1.01), "reference-below"),
    ("bpf", drop_unit, "ca-bits"),
    ("bpf", step("q_dac.bits", 1), "q-bits"),
    ("bpf", lambda d, netlists: d["rx_ladder"]["steps"].pop(), "rx-bits"),
]

INSIDE = [
    ("q_dac", base_at(0.99), "base-above"),
    ("q_dac", base_at(-0.99), "base-below"),
    ("regulator", plates_at("gate_pf", r"xcgate\d+", "pg", "vdd", 0.99), "gate-above"),
    ("regulator", plates_at("decap_pf", r"xcdecap\d+", "vddf", "vss", -0.99), "decap-below"),
    ("regulator", tap_at("feedback", TAP_TOLERANCE * 0.99), "feedback-above"),
    ("regulator", tap_at("reference", -TAP_TOLERANCE * 0.99), "reference-below"),
]


@pytest.mark.parametrize("cell, change", [pytest.param(cell, change, id=f"{cell}-{name}")
                                          for cell, change, name in PAST])
def test_check_refuses_design_just_past_limit(netlists, design, cell, change):
    changed = copy.deepcopy(design)
    change(changed, netlists)

    with pytest.raises(AssertionError):
        CHECKS[cell](netlists, changed)


@pytest.mark.parametrize("cell, change", [pytest.param(cell, change, id=f"{cell}-{name}")
                                          for cell, change, name in INSIDE])
def test_check_takes_design_just_inside_limit(netlists, design, cell, change):
    changed = copy.deepcopy(design)
    change(changed, netlists)

    CHECKS[cell](netlists, changed)


# Each check refuses a netlist with a device missing or a garbled value

MISSING = [
    ("gyrator", "XM1 ", None, "no-m1"),
    ("gyrator", "XCc2", None, "cc-plate"),
    ("gyrator", "XRf1_0", None, "rf-segment"),
    ("gyrator", "w=176u", "w=abc", "garbled-width"),
    ("ca_bank", "XRhold1", None, "hold"),
    ("ca_bank", "XCa2_1", None, "unit-plate"),
    ("ca_bank", "ng=56", "ng=5x6", "garbled-fingers"),
    ("rx_ladder", "XRtie", None, "tie"),
    ("rx_ladder", "XCin0", None, "cin"),
    ("rx_ladder", "XRacross0", None, "across"),
    ("rx_ladder", "XMin2 g2 rx2 vss vss sg13_lv_nmos w=1u", "XMin2 g2 rx2 vss vss sg13_lv_nmos w=1.005u", "inverter"),
    ("q_dac", "XMbase", None, "base"),
    ("q_dac", "XMu2 ", None, "unit"),
    ("q_dac", "l=4u ng=1 m=8", "l=4u ng=1 m=9", "unit-above"),
    ("q_dac", "l=0.13u ng=1 m=16", "l=0.13u ng=1 m=15", "switch-below"),
    ("q_dac", "l=4u ng=1 m=32", "l=4u ng=1 m=x", "garbled-unit"),
    ("q_dac", "w=141.29u", "w=u", "garbled-base"),
    ("bias", "XMsink", None, "sink"),
    ("bias", "XRc1", None, "ctat-bar"),
    ("bias", "w=73.145u", "w=73.145.1u", "garbled-width"),
    ("servo", "XRb", None, "rb"),
    ("regulator", "XMpass", None, "pass"),
    ("regulator", "XRmid0", None, "divider"),
    ("regulator", "XRsum1 Rsumn1 Rsumn2", "XRsum1 Rsumn1 Rsumn3", "sum-bar"),
    ("regulator", "XRbot0 n2ref vss vss rhigh w=1u", "XRbot0 n2ref vss vss rhigh w=", "garbled-divider"),
    ("bpf", "Xservo", None, "servo"),
    ("bpf", "q4 q5 rx0", "q4 rx0", "port"),
]


@pytest.mark.parametrize("cell, old, new", [pytest.param(cell, old, new, id=f"{cell}-{name}")
                                            for cell, old, new, name in MISSING])
def test_check_refuses_broken_netlist(rendered, netlists, design, cell, old, new):
    broken = dict(netlists, **{cell: parse(edit(rendered[cell], old, new))})

    with pytest.raises(AssertionError):
        CHECKS[cell](broken, design)


# Weights of the Q DAC's bits

def weigh(text, name, m):
    """text with the instance name given m=m."""
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    return edit(text, line, re.sub(r" m=\S+", "", line) + f" m={m}")


def weigh_bit(text, k, m):
    return weigh(weigh(text, f"XMu{k}", m), f"XMsw{k}", m)


@pytest.mark.parametrize("k, m", [(3, 9), (3, 7), (0, 2), (5, 33), (5, 31)])
def test_dac_bit_of_wrong_weight_is_refused(rendered, netlists, design, k, m):
    broken = dict(netlists, q_dac=parse(weigh_bit(rendered["q_dac"], k, m)))

    with pytest.raises(AssertionError, match=f"xmu{k} m={m}, the design has {2 ** k}"):
        check_q_dac(broken, design)


def test_dac_bit_of_one_unit_takes_m_1(rendered, netlists, design):
    check_q_dac(dict(netlists, q_dac=parse(weigh_bit(rendered["q_dac"], 0, 1))), design)


def test_multiplier_on_other_device_is_refused(rendered, netlists, design):
    broken = dict(netlists, gyrator=parse(weigh(rendered["gyrator"], "XM1", 2)))

    with pytest.raises(AssertionError, match="xm1 m=2, the design has 1"):
        check_gyrator(broken, design)


# The design file read by `armgyrator netlist bpf`

def snapshot(root):
    return {path.relative_to(root).as_posix(): path.read_bytes() if path.is_file() else None
            for path in sorted(root.rglob("*"))}


def remove(path):
    def change(d):
        entry, key = locate(d, path)
        del entry[key]
    return change


def add(path, value):
    def change(d):
        entry, key = locate(d, path)
        assert key not in entry
        entry[key] = value
    return change


def change_to(path, value):
    def change(d):
        entry, key = locate(d, path)
        entry[key] = value
    return change


FAULTS = [
    pytest.param(remove("bank"), "the design has no key 'bank'", id="no-bank"),
    pytest.param(remove("q_dac"), "the design has no key 'q_dac'", id="no-q-dac"),
    pytest.param(remove("rail.regulator"), "rail has no key 'regulator'", id="no-regulator"),
    pytest.param(remove("gyrator.rb"), "gyrator has no key 'rb'", id="no-rb"),
    pytest.param(remove("bank.units.1.l_um"), "bank.units.1 has no key 'l_um'", id="no-unit-length"),
    pytest.param(add("spare", 1), "the design has an unknown key 'spare'", id="unknown-top"),
    pytest.param(add("gyrator.m1.nf", 22), "gyrator.m1 has an unknown key 'nf'", id="unknown-nested"),
    pytest.param(add("rx_ladder.steps.2.ohm", 100.0), "rx_ladder.steps.2 has an unknown key 'ohm'",
                 id="unknown-in-list"),
    pytest.param(add("rail.regulator.gain_db", 40), "rail.regulator has an unknown key 'gain_db'",
                 id="unknown-deep"),
    pytest.param(change_to("gyrator.m1.w_um", "176u"), "gyrator.m1.w_um is not a number", id="text-width"),
    pytest.param(change_to("bank.units.1.w_um", "NaN"), "bank.units.1.w_um is not a number", id="text-nan"),
    pytest.param(change_to("coupling.plate.l_um", math.nan), "coupling.plate.l_um is not a number",
                 id="json-nan"),
    pytest.param(change_to("q_dac.lsb", math.inf), "q_dac.lsb is not a number", id="json-infinity"),
    pytest.param(change_to("rail.regulator.ratio", "0.65"), "rail.regulator.ratio is not a number",
                 id="text-ratio"),
    pytest.param(change_to("gyrator.m1.l_um", True), "gyrator.m1.l_um is not a number", id="boolean"),
    pytest.param(change_to("rf.segments.0.l_um", -2.44), "rf.segments.0.l_um must be positive",
                 id="negative-length"),
    pytest.param(change_to("rail.reference.mirror.w_um", -64.0), "rail.reference.mirror.w_um must be positive",
                 id="negative-width"),
    pytest.param(change_to("cin.w_um", 25.821), "cin.w_um = 25.821 is not on the 0.005 um grid", id="off-grid"),
    pytest.param(change_to("gyrator.sink.l_um", 0.5025), "gyrator.sink.l_um = 0.5025 is not on the 0.005 um grid",
                 id="half-step"),
    pytest.param(change_to("gyrator.m2.fingers", "16"), "gyrator.m2.fingers is not a whole number",
                 id="text-fingers"),
    pytest.param(change_to("bank.counts.2", 2.0), "bank.counts.2 is not a whole number", id="real-count"),
    pytest.param(change_to("coupling.count", 0), "coupling.count is not a whole number of at least 1",
                 id="zero-count"),
    pytest.param(change_to("rx_ladder.steps.1.kind", "rpoly"), "rx_ladder.steps.1.kind names no resistor",
                 id="unknown-resistor"),
    pytest.param(change_to("cell", "gyrator"), "names cell 'gyrator', not 'bpf'", id="other-cell"),
]


@pytest.mark.parametrize("change, reason", FAULTS)
def test_bad_design_stops_netlist(armgyrator, tmp_path, change, reason):
    root = tmp_path / "work"
    shutil.copytree(REPOSITORY / "design", root / "design")
    shutil.copytree(REPOSITORY / "netlist", root / "netlist")
    data = json.loads((root / DESIGN).read_text())
    change(data)
    (root / DESIGN).write_text(json.dumps(data, indent=2) + "\n")
    before = snapshot(root)

    result = armgyrator("netlist", "bpf", cwd=root)

    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("armgyrator netlist: design file design/bpf.json")
    assert reason in lines[0]
    assert result.stdout == ""
    assert snapshot(root) == before


# Drawable limits of the design's entries




def load(tmp_path, design, path, value):
    changed = copy.deepcopy(design)
    entry, key = locate(changed, path)
    entry[key] = value
    (tmp_path / "design").mkdir(parents=True)
    (tmp_path / DESIGN).write_text(json.dumps(changed))
    return cells.load(tmp_path)


LIMITS = [
    ("gyrator.m1.l_um", 0.13, 0.125, "gyrator.m1.l_um = 0.125 lies outside"),
    ("gyrator.m1.l_um", 10.0, 10.005, "gyrator.m1.l_um = 10.005 lies outside"),
    ("gyrator.m2.w_um", 2.4, 2.32, "gyrator.m2.w_um / fingers = 0.145 lies outside"),
    ("gyrator.m2.w_um", 160.0, 160.08, "gyrator.m2.w_um / fingers = 10.005 lies outside"),
    ("rf.segments.1.w_um", 0.5, 0.495, "of 0.495 by 20.545 um cannot be drawn"),
    ("rx_ladder.across.w_um", 20.0, 20.005, "of 20.005 by 2.785 um cannot be drawn"),
    ("rf.segments.0.l_um", 0.5, 0.495, "of 2.0 by 0.495 um cannot be drawn"),
    ("rx_ladder.steps.0.l_um", 100.0, 100.005, "of 0.5 by 100.005 um cannot be drawn"),
    ("cin.w_um", 30.0, 30.005, "bpf.cin of"),
    ("coupling.plate.l_um", 2.0, 1.995, "bpf.coupling.plate of"),
    ("bank.fixed.w_um", 2.0, 1.995, "bpf.bank.fixed of"),
    ("gyrator.rb.w_um", 0.5, 0.495, "bpf.gyrator.rb of"),
    ("rx_ladder.tie.l_um", 100.0, 100.005, "bpf.rx_ladder.tie of"),
    ("bank.hold.w_um", 20.0, 20.005, "bpf.bank.hold of"),
    ("rf.rsil_share", 1.0, 1.005, "rf.rsil_share = 1.005 lies outside 0 to 1"),
    ("rail.ctat_share", 0.0, -0.005, "rail.ctat_share = -0.005 lies outside 0 to 1"),
    ("coupling.count", 1, 0, "coupling.count is not a whole number of at least 1"),
    ("power_up.rx", 0, -1, "power_up.rx is not a whole number of at least 0"),
    ("q_dac.low", 0.01, 0.00995, "q_dac.low = 0.00995 is less than one LSB"),
    ("gyrator.n2_v", 0.55, 0.61, "must lie below the feedback tap"),
]


@pytest.mark.parametrize("path, good, bad, reason", LIMITS)
def test_design_is_drawn_up_to_each_limit(tmp_path, design, path, good, bad, reason):
    load(tmp_path / "good", design, path, good)

    with pytest.raises(cells.CellError) as error:
        load(tmp_path / "bad", design, path, bad)
    assert reason in str(error.value)
    assert "\n" not in str(error.value)


@pytest.mark.parametrize("path, value, entry", [
    ("gyrator.m1.l_um", 10.005, "gyrator.m1"),
    ("bank.switches.1.l_um", 10.005, "bank.switches.1"),
    ("rail.reference.ctat_bar.w_um", 0.495, "rail.reference.ctat_bar"),
    ("rf.segments.1.w_um", 0.495, "rf.segments.1"),
    ("rx_ladder.steps.2.w_um", 0.495, "rx_ladder.steps.2"),
    ("rx_ladder.across.l_um", 100.005, "rx_ladder.across"),
])
def test_undrawable_entry_is_named(tmp_path, design, path, value, entry):
    with pytest.raises(cells.CellError) as error:
        load(tmp_path, design, path, value)
    assert entry in str(error.value)


def test_gyrator_without_rf_is_refused(tmp_path, design):
    with pytest.raises(cells.CellError, match="rf.segments"):
        load(tmp_path, design, "rf.segments", [])


def test_divider_without_top_bar_is_refused(tmp_path, design):
    with pytest.raises(cells.CellError, match="rail.regulator.ratio"):
        load(tmp_path, design, "rail.regulator.ratio", 1.0)
