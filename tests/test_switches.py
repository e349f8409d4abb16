"""Switch model: against separate ngspice runs, its orderings, its refusals and its strict reading."""

import math
from pathlib import Path

import pytest

from armgyrator import spice, switches, tables

REPOSITORY = Path(__file__).resolve().parents[1]
CORNERS = {corner.name: corner for corner in tables.corners(REPOSITORY)}
KNOWN = "tt_0c, tt_85c, ss_0c, ss_85c, ff_0c, ff_85c, tt_27c, ss_27c, ff_27c"

# A ladder switch
LADDER_W_UM = 32.0
LADDER_FINGERS = 4

PROBE_V = 1e-3
PROBE_HZ = 1e6

# Two switches of one size: the first is probed at its drain, the second at its source
SEPARATE = """* Separate switch of {w_um} um in {fingers} fingers, corner {corner.name}
.lib cornerMOSlv.lib {mos}
.temp {corner.temp}

vg g 0 {gate_v}
vd d 0 {probe_v} ac 1
vs s 0 0 ac 1
vb b 0 0
x1 d g 0 b sg13_lv_nmos w={w_um}u l=0.13u ng={fingers}
x2 0 g s b sg13_lv_nmos w={w_um}u l=0.13u ng={fingers}

.control
set numdgt = 10
op
let r_terminal = {probe_v} / abs(vd#branch)
let c_gate_drain = @n.x1.nsg13_lv_nmos[cgd] + @n.x1.nsg13_lv_nmos[cgdol]
let c_gate_source = @n.x1.nsg13_lv_nmos[cgs] + @n.x1.nsg13_lv_nmos[cgsol]
let c_bulk_drain = @n.x1.nsg13_lv_nmos[cdb] + @n.x1.nsg13_lv_nmos[cjd]
let c_bulk_source = @n.x1.nsg13_lv_nmos[csb] + @n.x1.nsg13_lv_nmos[cjs]
print r_terminal c_gate_drain c_gate_source c_bulk_drain c_bulk_source
ac lin 1 {probe_hz} {probe_hz}
let c_drain_ac = -imag(vd#branch) / (2 * pi * {probe_hz})
let c_source_ac = -imag(vs#branch) / (2 * pi * {probe_hz})
print c_drain_ac c_source_ac
.endc
.end
"""
SEPARATE_VALUES = ("r_terminal", "c_gate_drain", "c_gate_source", "c_bulk_drain", "c_bulk_source",
                   "c_drain_ac", "c_source_ac")


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return switches.characterise(REPOSITORY, tmp_path_factory.mktemp("switches"), jobs=3)


def separate(corner_name, gate_v, w_um, fingers, folder):
    corner = CORNERS[corner_name]
    deck = SEPARATE.format(corner=corner, mos=corner.sections["mos"], gate_v=gate_v, w_um=w_um,
                           fingers=fingers, probe_v=PROBE_V, probe_hz=PROBE_HZ)
    run = spice.run(deck, folder, name="switch.sp")
    return spice.values(run.log, SEPARATE_VALUES)


def error(model_value, simulated):
    return abs(model_value - simulated) / abs(simulated)


# Against separate runs

@pytest.mark.parametrize("corner, vdd", [("ss_0c", 1.08), ("ff_85c", 1.32)])
def test_ladder_switch_on_resistance_matches_separate_run(model, tmp_path, corner, vdd):
    switch = model.on(corner, vdd, LADDER_W_UM, LADDER_FINGERS)
    simulated = separate(corner, vdd, LADDER_W_UM, LADDER_FINGERS, tmp_path)
    assert error(switch.r_on, simulated["r_terminal"]) < 0.10, (switch.r_on, simulated["r_terminal"])


@pytest.mark.parametrize("w_um, fingers", [(LADDER_W_UM, LADDER_FINGERS), (256.0, 32)])
def test_off_capacitances_match_separate_run(model, tmp_path, w_um, fingers):
    switch = model.off("tt_27c", w_um, fingers)
    simulated = separate("tt_27c", 0.0, w_um, fingers, tmp_path)
    assert switch.r_on == math.inf
    pairs = {
        "gate at drain": (switch.c_gate, simulated["c_gate_drain"]),
        "gate at source": (switch.c_gate, simulated["c_gate_source"]),
        "bulk at drain": (switch.c_bulk_drain, simulated["c_bulk_drain"]),
        "bulk at source": (switch.c_bulk_source, simulated["c_bulk_source"]),
        "drain in AC": (switch.c_gate + switch.c_bulk_drain, simulated["c_drain_ac"]),
        "source in AC": (switch.c_gate + switch.c_bulk_source, simulated["c_source_ac"]),
    }
    for label, (model_value, value) in pairs.items():
        assert error(model_value, value) < 0.05, (label, model_value, value)
    assert switch.c_bulk == switch.c_bulk_source > switch.c_bulk_drain


# Orderings

@pytest.mark.parametrize("corner", list(CORNERS))
def test_on_resistance_falls_as_supply_rises(model, corner):
    low, nominal, high = (model.on(corner, vdd, LADDER_W_UM, LADDER_FINGERS).r_on for vdd in switches.SUPPLIES)
    assert low > nominal > high


HIGH_SUPPLY_MISS = pytest.mark.xfail(
    strict=True, reason="listed miss: at 1.32 V ss gives a lower Ron than ff at 0, 27 and 85 C; the ff section "
                        "scales PSP's rsw1 by 0.90 and the ss section by 0.656")


@pytest.mark.parametrize("vdd", [1.08, 1.2, pytest.param(1.32, marks=HIGH_SUPPLY_MISS)])
@pytest.mark.parametrize("temp", [0, 27, 85])
def test_on_resistance_rises_from_ff_to_ss(model, temp, vdd):
    fast = model.on(f"ff_{temp}c", vdd, LADDER_W_UM, LADDER_FINGERS).r_on
    slow = model.on(f"ss_{temp}c", vdd, LADDER_W_UM, LADDER_FINGERS).r_on
    assert slow > fast


# Refusals

REFUSED = {
    "unknown corner": (lambda m: m.on("tt_50c", 1.2, 32.0, 4),
                       f"corner 'tt_50c' was not characterised (known: {KNOWN})"),
    "unknown corner off": (lambda m: m.off("ss", 32.0, 4),
                           f"corner 'ss' was not characterised (known: {KNOWN})"),
    "supply": (lambda m: m.on("tt_27c", 1.25, 32.0, 4),
               "vdd = 1.25 V was not characterised (known: 1.08, 1.2, 1.32 V)"),
    "off level as supply": (lambda m: m.on("tt_27c", 0.0, 32.0, 4),
                            "vdd = 0.0 V was not characterised (known: 1.08, 1.2, 1.32 V)"),
    "width": (lambda m: m.on("tt_27c", 1.2, 30.0, 4), "W = 30 um is not 4 fingers of 8 um"),
    "width off": (lambda m: m.off("tt_27c", 24.0, 4), "W = 24 um is not 4 fingers of 8 um"),
    "width not a number": (lambda m: m.off("tt_27c", math.nan, 4), "W must be a finite number of um, not nan"),
    "odd fingers": (lambda m: m.off("tt_27c", 24.0, 3),
                    "fingers must be an even whole number of at least 2, not 3; "
                    "an odd count changes the kit's drain junction"),
    "fractional fingers": (lambda m: m.on("tt_27c", 1.2, 32.0, 4.0),
                           "fingers must be an even whole number of at least 2, not 4.0; "
                           "an odd count changes the kit's drain junction"),
    "no fingers": (lambda m: m.off("tt_27c", 0.0, 0),
                   "fingers must be an even whole number of at least 2, not 0; "
                   "an odd count changes the kit's drain junction"),
}


@pytest.mark.parametrize("case", list(REFUSED))
def test_refusals(model, case):
    call, message = REFUSED[case]
    with pytest.raises(switches.SwitchError) as caught:
        call(model)
    assert str(caught.value) == message


def test_characterise_refuses_no_jobs(tmp_path):
    with pytest.raises(switches.SwitchError, match=r"^jobs must be a whole number of at least 1, not 0$"):
        switches.characterise(REPOSITORY, tmp_path, jobs=0)


# Reading a log

# Per-um values of a made-up device, with edge terms in the overlaps and the source junction
FAKE = {
    "gds": lambda count: 1 / 600,
    "cgd": lambda count: 0.35e-15,
    "cgdol": lambda count: 0.40e-15 + 0.20e-15 / count,
    "cdb": lambda count: 0.03e-15,
    "cjd": lambda count: 0.22e-15,
    "cgs": lambda count: 0.35e-15,
    "cgsol": lambda count: 0.40e-15 + 0.20e-15 / count,
    "csb": lambda count: 0.03e-15,
    "cjs": lambda count: 0.19e-15 + 0.30e-15 / count,
}


def fake_log(changes=None):
    lines = ["No. of Data Rows : 1"]
    for name in switches.vector_names():
        output, count = name.split("_")[0], int(name.split("_")[1][1:])
        lines.append(f"{name} = {FAKE[output](count) * count * switches.FINGER_UM:.10e}")
    text = "\n".join(lines) + "\n"
    for old, new in (changes or {}).items():
        assert old in text
        text = text.replace(old, new)
    return text


@pytest.fixture
def fake_ngspice(monkeypatch):
    """Replace ngspice with one log for every corner."""
    def install(log):
        monkeypatch.setattr(spice, "run", lambda deck, folder, name="deck.sp": spice.Run(Path(folder), log, 0.0))
    return install


def line_of(name):
    return next(line for line in fake_log().splitlines() if line.startswith(f"{name} = "))


def scaled(name, factor):
    """The change to fake_log that scales one printed value."""
    line = line_of(name)
    return {line: f"{name} = {float(line.split('=')[1]) * factor:.10e}"}


def test_fake_log_gives_the_finger_law(fake_ngspice, tmp_path):
    fake_ngspice(fake_log())
    model = switches.characterise(REPOSITORY, tmp_path)
    for fingers in (2, 4, 16, 64):
        switch = model.on("ss_0c", 1.08, 8.0 * fingers, fingers)
        width = 8.0 * fingers
        assert switch.r_on == pytest.approx(600 / width, rel=1e-9)
        assert switch.c_gate == pytest.approx((0.75e-15 + 0.20e-15 / fingers) * width, rel=1e-9)
        assert switch.c_bulk_drain == pytest.approx(0.25e-15 * width, rel=1e-9)
        assert switch.c_bulk_source == pytest.approx((0.22e-15 + 0.30e-15 / fingers) * width, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    ("1.2.3e-15", r"cjs_f2_v3: '1\.2\.3e-15' is not a number"),
    ("nan", r"cjs_f2_v3: nan is not finite"),
    ("", r"no value printed for cjs_f2_v3"),
    ("twice", r"'cjs_f2_v3' is printed twice"),
])
def test_garbled_or_missing_value_fails(fake_ngspice, tmp_path, change, message):
    line = line_of("cjs_f2_v3")
    if change == "twice":
        replacement = f"{line}\n{line}"
    elif change:
        replacement = f"cjs_f2_v3 = {change}"
    else:
        replacement = ""
    fake_ngspice(fake_log({line: replacement}))
    with pytest.raises(spice.SpiceError, match=message):
        switches.characterise(REPOSITORY, tmp_path)


def test_asymmetric_gate_fails(fake_ngspice, tmp_path):
    fake_ngspice(fake_log(scaled("cgsol_f16_v2", 1.01)))
    with pytest.raises(switches.SwitchError, match=r"VG = 1\.2 V and 16 fingers: the gate capacitance .* "
                                                   r"so VDS = 0 is not symmetric$"):
        switches.characterise(REPOSITORY, tmp_path)


def test_gds_that_moves_with_finger_count_fails(fake_ngspice, tmp_path):
    fake_ngspice(fake_log(scaled("gds_f2_v1", 1.01)))
    with pytest.raises(switches.SwitchError, match=r"at VG = 1\.08 V: 'gds' per um is .* which the model "
                                                   r"does not scale$"):
        switches.characterise(REPOSITORY, tmp_path)


def test_switch_that_does_not_conduct_fails(fake_ngspice, tmp_path):
    fake_ngspice(fake_log({**scaled("gds_f16_v2", -1.0), **scaled("gds_f2_v2", -1.0)}))
    with pytest.raises(switches.SwitchError, match=r"^\w+ at VG = 1\.2 V: gds is -0\.00166667 S/um, so the switch "
                                                   r"does not conduct$"):
        switches.characterise(REPOSITORY, tmp_path)
