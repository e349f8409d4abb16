"""The kit's passives from their formulas, checked against ngspice on the kit's models."""

import math
import re

import pytest

from armgyrator import passives, spice

# Kind, w_um, l_um
BARS = [
    ("rppd", 2.0, 0.5),
    ("rppd", 1.0, 3.6),
    ("rppd", 0.5, 200.0),
    ("rhigh", 0.5, 50.0),
    ("rhigh", 4.0, 10.0),
    ("rsil", 1.0, 10.0),
    ("rsil", 3.0, 100.0),
]
PLATES = [(26.0, 26.0), (7.0, 7.0), (10.0, 60.0)]
TEMPS = (0, 27, 85)
VOLTS = 0.1
HERTZ = 1e6


def deck(section):
    lines = [f"* passives at {section}",
             f".lib cornerRES.lib res_{section}",
             f".lib cornerCAP.lib cap_{section}"]
    for index, (kind, width, length) in enumerate(BARS):
        lines.append(f"vr{index} r{index} 0 {VOLTS}")
        lines.append(f"xr{index} r{index} 0 0 {kind} w={width}u l={length}u b=0")

        # Drive the body with both ends grounded. Driven from one end, the
        # reading goes through a head and comes out low by about r_heads/r_body.
        lines.append(f"ve{index} e{index} 0 dc 0 ac 1")
        lines.append(f"xe{index} 0 0 e{index} {kind} w={width}u l={length}u b=0")
    for index, (width, length) in enumerate(PLATES):
        lines.append(f"vm{index} m{index} 0 dc 0 ac 1")
        lines.append(f"xm{index} m{index} 0 cap_cmim w={width}u l={length}u")

    lines.append(".control")
    for temp in TEMPS:
        lines += [f"option temp={temp}", "op"]
        for index in range(len(BARS)):
            lines += [f"let r{index}_t{temp} = -{VOLTS}/i(vr{index})", f"print r{index}_t{temp}"]

        lines.append(f"ac lin 1 {HERTZ} {HERTZ}")
        for index in range(len(BARS)):
            lines += [f"let e{index}_t{temp} = -imag(i(ve{index}))/(2*pi*{HERTZ})/2", f"print e{index}_t{temp}"]
        for index in range(len(PLATES)):
            lines += [f"let m{index}_t{temp} = -imag(i(vm{index}))/(2*pi*{HERTZ})", f"print m{index}_t{temp}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("section", passives.SECTIONS)
def test_formulas_match_ngspice(tmp_path, section):
    names = [f"{prefix}{index}_t{temp}" for temp in TEMPS
             for prefix, count in (("r", len(BARS)), ("e", len(BARS)), ("m", len(PLATES)))
             for index in range(count)]
    found = spice.values(spice.run(deck(section), tmp_path / section).log, names)

    for temp in TEMPS:
        for index, (kind, width, length) in enumerate(BARS):
            bar = passives.resistor(kind, width, length, section, temp)
            label = f"{kind} {width} x {length} um at {temp} C"
            assert bar.r == pytest.approx(found[f"r{index}_t{temp}"], rel=2e-3), label
            assert bar.c_end == pytest.approx(found[f"e{index}_t{temp}"], rel=3e-2), label
        for index, (width, length) in enumerate(PLATES):
            plate = passives.cmim(width, length, section, temp)
            assert plate == pytest.approx(found[f"m{index}_t{temp}"], rel=1e-2), f"cmim {width} x {length} um at {temp} C"


def test_rppd_by_hand():
    bar = passives.resistor("rppd", 1.0, 3.6, "typ", 27.0)

    # 260 ohm/sq * 3.6 um / 1.012 um and two heads of 35 ohm*um / 1 um
    assert bar.r_body == pytest.approx(924.901186, rel=1e-9)
    assert bar.r_heads == pytest.approx(70.0, rel=1e-12)
    assert bar.r == pytest.approx(994.901186, rel=1e-9)

    # 90 aF/um^2 * 2.23 um^2 + 25 aF/um * 5.46 um
    assert bar.c_end == pytest.approx(337.2e-18, rel=1e-9)


def test_cmim_by_hand():
    # 1.5 fF/um^2 * 676 um^2 + 40 aF/um * 104 um
    assert passives.cmim(26.0, 26.0, "typ", 27.0) == pytest.approx(1.01816e-12, rel=1e-9)


def test_resistor_is_frozen():
    bar = passives.resistor("rsil", 1.0, 10.0, "typ", 27.0)
    with pytest.raises(AttributeError):
        bar.r = 0.0


@pytest.mark.parametrize("arguments, reason", [
    (("rpoly", 1.0, 10.0, "typ", 27.0), "resistor kind 'rpoly' is not one of rppd, rhigh or rsil"),
    (("rppd", 0, 10.0, "typ", 27.0), "rppd: w_um=0 is not a positive finite number"),
    (("rppd", 1.0, 0.0, "typ", 27.0), "rppd: l_um=0.0 is not a positive finite number"),
    (("rppd", -1.0, 10.0, "typ", 27.0), "rppd: w_um=-1.0 is not a positive finite number"),
    (("rhigh", 1.0, -10.0, "typ", 27.0), "rhigh: l_um=-10.0 is not a positive finite number"),
    (("rsil", math.nan, 10.0, "typ", 27.0), "rsil: w_um=nan is not a positive finite number"),
    (("rppd", 1.0, math.inf, "typ", 27.0), "rppd: l_um=inf is not a positive finite number"),
    (("rppd", "1", 10.0, "typ", 27.0), "rppd: w_um='1' is not a positive finite number"),
    (("rppd", True, 10.0, "typ", 27.0), "rppd: w_um=True is not a positive finite number"),
    (("rppd", 1.0, 10.0, "tt", 27.0), "rppd: corner section 'tt' is not one of typ, bcs or wcs"),
    (("rppd", 1.0, 10.0, None, 27.0), "rppd: corner section None is not one of typ, bcs or wcs"),
    (("rppd", 1.0, 10.0, "typ", math.nan), "rppd: temp_c=nan is not a finite number"),
    (("rhigh", 0.05, 10.0, "typ", 27.0), "rhigh: w_um=0.05 leaves no effective width (w + 2*xw = -0.03 um)"),
])
def test_resistor_refuses(arguments, reason):
    with pytest.raises(passives.PassiveError, match=f"^{re.escape(reason)}$"):
        passives.resistor(*arguments)


@pytest.mark.parametrize("arguments, reason", [
    ((0.0, 26.0, "typ", 27.0), "cap_cmim: w_um=0.0 is not a positive finite number"),
    ((26.0, -26.0, "typ", 27.0), "cap_cmim: l_um=-26.0 is not a positive finite number"),
    ((math.nan, 26.0, "typ", 27.0), "cap_cmim: w_um=nan is not a positive finite number"),
    ((26.0, "26", "typ", 27.0), "cap_cmim: l_um='26' is not a positive finite number"),
    ((26.0, 26.0, "cap_typ", 27.0), "cap_cmim: corner section 'cap_typ' is not one of typ, bcs or wcs"),
    ((26.0, 26.0, "typ", math.inf), "cap_cmim: temp_c=inf is not a finite number"),
])
def test_cmim_refuses(arguments, reason):
    with pytest.raises(passives.PassiveError, match=f"^{re.escape(reason)}$"):
        passives.cmim(*arguments)
