"""The sizer's rows, margins, inputs and helpers, without ngspice."""

import cmath
import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from armgyrator import passives, sizer

REPOSITORY = Path(__file__).resolve().parents[1]
TARGETS_TEXT = (REPOSITORY / sizer.TARGETS_FILE).read_text(encoding="utf-8")
LIMITS_TEXT = (REPOSITORY / sizer.LIMITS_FILE).read_text(encoding="utf-8")


def named(rows, name):
    found = [row for row in rows if row.name == name]
    assert len(found) == 1, f"{len(found)} rows named {name}"
    return found[0]


def row(value, where="tt_27c", name="gain_low", limit=0.0, sense="min", scale=1.0):
    return sizer.Row(name, where, value, limit, sense, scale)


# Headroom and saturation

def operating_point(n3=1.0, vddf=1.1, out=0.5, n2_v=0.6, m2_overdrive=0.2, load_overdrive=0.2):
    """The attributes headroom_rows reads, at 1.2 V and comfortably inside by default."""
    return SimpleNamespace(gyrator=SimpleNamespace(vdd=1.2, n2_v=n2_v), n3=n3, vddf=vddf, out=out,
                           m2=SimpleNamespace(vgs=0.45 + m2_overdrive, vth=0.45),
                           load=SimpleNamespace(vgs=0.40 + load_overdrive, vth=0.40))


# Limits of the committed targets: n3 up to 1.2 - 0.05 V, and saturation at the
# overdrive (at least 0.1 V) plus 0.05 V
HEADROOM_CASES = [
    ("headroom", dict(n3=1.2 - 0.05 - 0.001), True),
    ("headroom", dict(n3=1.2 - 0.05 + 0.001), False),
    ("saturation_m2", dict(out=1.1 - 0.251), True),
    ("saturation_m2", dict(out=1.1 - 0.249), False),
    ("saturation_m2", dict(out=1.1 - 0.151, m2_overdrive=0.02), True),
    ("saturation_m2", dict(out=1.1 - 0.149, m2_overdrive=0.02), False),
    ("saturation_load", dict(n2_v=1.1 - 0.251), True),
    ("saturation_load", dict(n2_v=1.1 - 0.249), False),
    ("saturation_load", dict(n2_v=1.1 - 0.151, load_overdrive=0.02), True),
    ("saturation_load", dict(n2_v=1.1 - 0.149, load_overdrive=0.02), False),
]


@pytest.mark.parametrize("name, changes, holds", HEADROOM_CASES)
def test_headroom_rows_at_their_limits(name, changes, holds, targets):
    rows = sizer.headroom_rows(operating_point(**changes), "tt_27c 1.2 V", targets)

    assert named(rows, name).holds is holds
    assert all(other.holds for other in rows if other.name != name)


def test_headroom_rows_hold_by_default(targets):
    assert all(row.holds for row in sizer.headroom_rows(operating_point(), "tt_27c 1.2 V", targets))


# Window of g and its split

@pytest.mark.parametrize("g, name, holds", [
    (0.0049, "g_low", False), (0.0051, "g_low", True),
    (0.0289, "g_high", True), (0.0291, "g_high", False),
])
def test_window_rows_at_their_limits(g, name, holds, targets):
    rows = sizer.window_rows(g, "tt_27c ca 0", targets)

    assert named(rows, name).holds is holds
    assert all(other.holds for other in rows if other.name != name)


@pytest.mark.parametrize("changes, name, holds", [
    (dict(q_step_g=0.0041), "q_step", False), (dict(q_step_g=0.0039), "q_step", True),
    (dict(drift=0.0121), "drift", False), (dict(drift=0.0119), "drift", True),
    (dict(rx_step=0.031), "rx_step", False), (dict(rx_step=0.029), "rx_step", True),
])
def test_split_rows_at_their_limits(changes, name, holds, targets):
    values = {"drift": 0.006, "q_step_g": 0.002, "rx_step": 0.015, **changes}
    rows = sizer.split_rows(values["drift"], values["q_step_g"], values["rx_step"], "tt ca 0", targets)

    assert named(rows, name).holds is holds
    assert all(other.holds for other in rows if other.name != name)


# Loaded Q and gain

@pytest.mark.parametrize("changes, name, holds", [
    (dict(q_loaded=9.99), "q_loaded", False), (dict(q_loaded=10.01), "q_loaded", True),
    (dict(gain_db=-3.01), "gain_low", False), (dict(gain_db=-2.99), "gain_low", True),
    (dict(gain_db=3.01), "gain_high", False), (dict(gain_db=2.99), "gain_high", True),
])
def test_loaded_rows_at_their_limits(changes, name, holds, limits):
    figures = SimpleNamespace(**{"q_loaded": 12.0, "gain_db": -1.0, **changes})
    rows = sizer.loaded_rows(figures, "tt_27c 1.2 V ca 0", limits)

    assert named(rows, name).holds is holds
    assert all(other.holds for other in rows if other.name != name)


# Supply current, supply rejection and servo

@pytest.mark.parametrize("idd_ma, holds", [(4.001, False), (3.999, True)])
def test_idd_row_at_the_largest_q_code_at_its_limit(idd_ma, holds, limits):
    assert sizer.idd_row(idd_ma, "ff_85c 1.2 V, Q code 63", limits).holds is holds


@pytest.mark.parametrize("name", ["psrr_fc", "psrr_lf"])
@pytest.mark.parametrize("rejection_db, holds", [(19.9, False), (19.99, False), (20.01, True), (20.1, True)])
def test_psrr_rows_at_their_limit(name, rejection_db, holds, limits):
    transfer = cmath.rect(10 ** (-rejection_db / 20), 0.7)
    found = sizer.psrr_row(transfer, "tt_27c 1.2 V ca 0", limits, name)

    assert found.name == name
    assert found.value == pytest.approx(rejection_db)
    assert found.holds is holds


# The regulated rail

def rail_point(dropout_v=0.03, gate_v=0.1, phase_margin_deg=55.0):
    return SimpleNamespace(dropout_v=dropout_v, gate_v=gate_v, phase_margin_deg=phase_margin_deg)


@pytest.mark.parametrize("changes, name, holds", [
    (dict(dropout_v=-0.001), "dropout", False), (dict(dropout_v=0.001), "dropout", True),
    (dict(gate_v=-0.001), "pass_gate", False), (dict(gate_v=0.001), "pass_gate", True),
    (dict(phase_margin_deg=44.9), "phase_margin", False), (dict(phase_margin_deg=45.1), "phase_margin", True),
])
def test_rail_rows_at_their_limits(changes, name, holds, targets):
    rows = sizer.rail_rows(rail_point(**changes), "ss_0c 1.08 V", targets)

    assert named(rows, name).holds is holds
    assert all(other.holds for other in rows if other.name != name)


@pytest.mark.parametrize("line_mv, holds", [(2.51, False), (2.49, True)])
def test_line_row_at_its_limit(line_mv, holds, targets):
    assert sizer.line_row(line_mv, "ss_85c", targets).holds is holds


@pytest.mark.parametrize("quiescent_ma, holds", [(0.151, False), (0.149, True)])
def test_quiescent_row_at_its_limit(quiescent_ma, holds, targets):
    assert sizer.quiescent_row(quiescent_ma, targets).holds is holds


# The Q DAC

DAC = sizer.Dac(low=0.80, lsb=0.01, bits=5)


@pytest.mark.parametrize("side, needed, holds", [
    ("high", DAC.factor(31) + 0.01, False), ("high", DAC.factor(31), True), ("high", DAC.factor(30), True),
    ("low", DAC.factor(0) - 0.01, False), ("low", DAC.factor(0), True), ("low", DAC.factor(1), True),
])
def test_reach_row_one_lsb_either_side_of_the_dac_s_ends(side, needed, holds):
    found = sizer.reach_row(needed, DAC, "tt", side)

    assert found.holds is holds
    assert found.value == pytest.approx(-1.0 if not holds else found.value)


@pytest.mark.parametrize("needed", [[0.93, 1.26], [1.26, 0.93], [1.0]])
def test_the_dac_reaches_every_needed_factor_with_its_margin(needed, targets):
    dac = sizer.dac_for(needed, targets)
    margin = targets["dac.margin_lsb"]

    assert sizer.reach_row(max(needed), dac, "tt", "high").value == pytest.approx(margin)
    assert sizer.reach_row(min(needed), dac, "tt", "low").value >= margin - 1e-9
    assert dac.factor(0) < dac.factor(1) and dac.lsb == targets["dac.lsb"]


@pytest.mark.parametrize("needed", [[], [math.nan, 1.0], [0.1, 1.0]])
def test_a_dac_that_cannot_be_drawn_fails(needed, targets):
    with pytest.raises(sizer.SizerError):
        sizer.dac_for(needed, targets)


@pytest.mark.parametrize("gs, holds", [
    ([0.05, 0.03, 0.02, 0.01], True),
    ([0.05, 0.03, 0.031, 0.01], False),
    ([0.05, 0.03, 0.03, 0.01], False),
    ([0.01, 0.02, 0.03, 0.05], False),
    ([0.05, math.nan, 0.02, 0.01], False),
])
def test_g_that_does_not_fall_with_the_q_code_fails(gs, holds, targets):
    assert sizer.monotone_row(gs, "tt ca 0", targets).holds is holds


def test_the_monotone_row_names_the_code_where_g_rises(targets):
    assert sizer.monotone_row([0.05, 0.03, 0.031, 0.01], "ss ca 4", targets).where == "ss ca 4 Q code 1"


def trim_entry(ca, aim):
    return {"ca": ca, "aim": aim}


def test_one_aim_per_ca_code_over_every_process_holds():
    table = {p: [trim_entry(0, 0.017), trim_entry(1, 0.018)] for p in ("tt", "ss", "ff")}
    assert sizer.check_aims(table) == {0: 0.017, 1: 0.018}


@pytest.mark.parametrize("second", ["ss", "ff"])
def test_a_trim_table_with_two_aims_for_one_ca_code_fails(second):
    table = {p: [trim_entry(0, 0.017), trim_entry(1, 0.018)] for p in ("tt", "ss", "ff")}
    table[second] = [trim_entry(0, 0.017), trim_entry(1, 0.0181)]
    with pytest.raises(sizer.SizerError, match="Ca code 1 has two aims"):
        sizer.check_aims(table)


def test_psrr_row_holds_for_no_transfer_at_all(limits):
    assert sizer.psrr_row(0j, "tt_27c 1.2 V ca 0", limits).holds


@pytest.mark.parametrize("share, holds", [(0.99, True), (1.01, False)])
def test_servo_row_at_its_limit(share, holds, targets):
    path_gain, settle_hz = max(targets["servo.path_gain"]), targets["servo.settle_hz"]

    # The Rb Cc product at which the highest damped unity-gain frequency is settle_hz
    tau = 1 / (path_gain * (1 + path_gain) * 2 * math.pi * settle_hz)
    found = sizer.servo_row(tau * share, path_gain, settle_hz, "ss_0c")

    assert found.value == pytest.approx(settle_hz / share)
    assert found.holds is holds


# Tuning range

def band_with_edge(edge_hz, side, q=10.0):
    """(fc, q) of a parallel resonator whose lower or upper -3 dB edge sits at edge_hz.

    The edges of a parallel resonator lie geometrically about fc, at
    fc (sqrt(1 + 1/4Q^2) -+ 1/2Q), not at fc -+ fc/2Q.
    """
    half = 1 / (2 * q)
    root = math.sqrt(1 + half * half)
    return edge_hz / (root - half if side == "lower" else root + half), q


MEGAHERTZ = 1e6


@pytest.mark.parametrize("target_hz, side, offset_hz, holds", [
    (1.9e9, "lower", -MEGAHERTZ, True),
    (1.9e9, "lower", +MEGAHERTZ, False),
    (2.3e9, "upper", +MEGAHERTZ, True),
    (2.3e9, "upper", -MEGAHERTZ, False),
])
def test_coverage_row_one_megahertz_from_the_edge(target_hz, side, offset_hz, holds):
    band = band_with_edge(target_hz + offset_hz, side)
    found = sizer.coverage_row("inband", target_hz, [(2.1e9, 10.0), band], "ff_0c 1.2 V")

    assert found.holds is holds


def test_coverage_row_takes_the_best_band_and_refuses_a_dead_one():
    covering = (1.9e9, 10.0)
    far = (2.6e9, 20.0)

    low, high = sizer.band(*covering)
    assert high - low == pytest.approx(190e6)
    assert sizer.coverage_row("inband_1g9", 1.9e9, [far, covering], "ff_0c 1.2 V").value == pytest.approx(
        (1.9e9 - low) / 1e6)
    assert not sizer.coverage_row("inband_1g9", 1.9e9, [far], "ff_0c 1.2 V").holds
    assert not sizer.coverage_row("inband_1g9", 1.9e9, [(1.9e9, 0.0)], "ff_0c 1.2 V").holds


@pytest.mark.parametrize("name, fc_ghz, holds", [
    ("fc_lowest", 1.899, True), ("fc_lowest", 1.901, False),
    ("fc_highest", 2.301, True), ("fc_highest", 2.299, False),
])
def test_fc_rows_one_megahertz_from_their_limits(name, fc_ghz, holds, limits):
    if name == "fc_lowest":
        found = sizer.Row(name, "ff_0c 1.2 V", fc_ghz, limits.fc_lowest_max_ghz, "max", 0.1)
    else:
        found = sizer.Row(name, "ss_85c 1.2 V", fc_ghz, limits.fc_highest_min_ghz, "min", 0.1)

    assert found.holds is holds
    assert found.margin == pytest.approx(0.01 if holds else -0.01)


# Worst margin

def test_worst_picks_the_least_margin_in_either_order():
    inside, outside = row(0.5, "tt_27c"), row(-0.2, "ss_0c")

    assert sizer.worst([inside, outside]) is outside
    assert sizer.worst([outside, inside]) is outside


def test_worst_keeps_the_first_of_equal_margins():
    first, second = row(0.3, "tt_27c"), row(0.3, "ss_0c")

    assert sizer.worst([first, second]) is first
    assert sizer.worst([second, first]) is second


def test_worst_of_no_rows_fails():
    with pytest.raises(sizer.SizerError, match="no row"):
        sizer.worst([])


@pytest.mark.parametrize("nan_first", [True, False])
def test_a_nan_value_counts_as_the_worst(nan_first):
    broken, poor = row(math.nan, "ff_85c"), row(-1e9, "ss_0c")
    rows = [broken, poor] if nan_first else [poor, broken]

    assert sizer.worst(rows) is broken
    assert sizer.worst_by_name(rows)["gain_low"] is broken
    assert not broken.holds


def test_worst_by_name_in_either_order_and_on_ties():
    low_inside, low_outside = row(0.5, "tt_27c"), row(-0.2, "ss_0c")
    q_first, q_second = row(11.0, "tt_27c", "q_loaded", 10.0), row(11.0, "ff_85c", "q_loaded", 10.0)

    forward = sizer.worst_by_name([low_inside, q_first, low_outside, q_second])
    backward = sizer.worst_by_name([q_second, low_outside, q_first, low_inside])

    assert forward == {"gain_low": low_outside, "q_loaded": q_first}
    assert forward["gain_low"] is low_outside and forward["q_loaded"] is q_first
    assert backward["gain_low"] is low_outside and backward["q_loaded"] is q_second


# Inputs

def edit_key(text, dotted, value=None):
    """The text with key of [section] dropped, or its value written as value."""
    section, key = dotted.split(".")
    lines, current, found = [], None, False
    for line in text.splitlines():
        if line.startswith("["):
            current = line.strip().strip("[]")
        elif current == section and line.split("=")[0].strip() == key:
            found = True
            if value is None:
                continue
            line = f"{key} = {value}"
        lines.append(line)
    assert found, f"the committed file has no {dotted}"
    return "\n".join(lines) + "\n"


def edit_spec(text, name, old=None, new=None):
    """The limits text with the spec row name dropped, or old written as new inside it."""
    head, *blocks = text.split("[[spec]]")
    kept = []
    for block in blocks:
        if f'name = "{name}"\n' in block:
            if old is None:
                continue
            assert old in block, f"the row {name} has no {old}"
            block = block.replace(old, new)
        kept.append(block)
    assert len(kept) == len(blocks) - (old is None)
    return "[[spec]]".join([head, *kept])


def refused(read, path, *names):
    """The reader refuses path with a one-line SizerError naming each of names."""
    with pytest.raises(sizer.SizerError) as caught:
        read(path)
    message = str(caught.value)
    assert "\n" not in message
    for name in names:
        assert name in message
    return message


def write(tmp_path, name, content):
    path = tmp_path / name
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content, encoding="utf-8")
    return path


def test_committed_targets_read(targets):
    assert set(targets) == set(sizer.TARGET_KEYS)
    assert targets["supply.levels_v"] == [1.08, 1.2, 1.32]
    assert (targets["window.g_low"], targets["window.g_high"], targets["window.drift"]) == (0.005, 0.029, 0.012)
    assert (targets["window.q_step"], targets["window.rx_step"]) == (0.004, 0.03)
    rail = (targets["rail.line_mv"], targets["rail.phase_margin_deg"], targets["rail.quiescent_ma"])
    assert rail == (2.5, 45.0, 0.15)
    assert (targets["budget.largest_ma"], targets["dac.lsb"]) == (2.75, 0.01)
    assert (targets["headroom.servo_v"], targets["headroom.saturation_v"]) == (0.05, 0.05)
    assert targets["ladders.switch.ron_share"] == 0.1
    assert targets["gyrator.m1_lengths_um"] == [0.13, 0.18, 0.26, 0.5]


def test_committed_limits_read(limits):
    assert limits == sizer.Limits(fc_lowest_max_ghz=1.9, fc_highest_min_ghz=2.3, q_min=10.0, gain_min_db=-3.0,
                                  gain_max_db=3.0, idd_max_ma=4.0, psrr_fc_min_db=20.0, psrr_lf_min_db=20.0)


@pytest.mark.parametrize("read", [sizer.read_targets, sizer.read_limits])
def test_a_missing_file_is_refused(read, tmp_path):
    path = tmp_path / "nowhere.toml"
    refused(read, path, str(path))


@pytest.mark.parametrize("content", ["[window\ng_low = 0.005\n", b"\xff\xfe[supply]\n"])
@pytest.mark.parametrize("read", [sizer.read_targets, sizer.read_limits])
def test_a_file_that_is_not_toml_is_refused(read, content, tmp_path):
    path = write(tmp_path, "broken.toml", content)
    refused(read, path, str(path), "TOML")


@pytest.mark.parametrize("key", [
    "supply.trim_v", "temperature.levels_c", "window.g_low", "headroom.servo_v", "budget.bias_ma",
    "rail.decap_pf", "servo.settle_hz", "gyrator.n2_v", "ladders.rx_bits", "bank.units", "search.seed",
    "dac.lsb", "rail.level_bits",
])
def test_a_missing_target_is_refused(key, tmp_path):
    path = write(tmp_path, "bpf.targets.toml", edit_key(TARGETS_TEXT, key))
    refused(sizer.read_targets, path, f"'{key}'")


@pytest.mark.parametrize("section, line, key", [
    ("ladders", "rf_bits = 5", "ladders.rf_bits"),
    ("gyrator", "coupling_pf = [0.5, 3.0]", "gyrator.coupling_pf"),
])
def test_a_targets_file_that_names_the_rf_ladder_is_refused(section, line, key, tmp_path):
    text = TARGETS_TEXT.replace(f"[{section}]\n", f"[{section}]\n{line}\n", 1)
    path = write(tmp_path, "bpf.targets.toml", text)

    message = refused(sizer.read_targets, path, f"'{key}'")
    assert "Rf ladder" in message


def test_an_unknown_target_is_refused(tmp_path):
    path = write(tmp_path, "bpf.targets.toml", TARGETS_TEXT.replace("[dac]\n", "[dac]\nstep = 0.01\n", 1))
    refused(sizer.read_targets, path, "'dac.step'", "unknown")


def test_a_missing_nested_target_is_refused(tmp_path):
    inline = "switch = { l_um = 0.13, ron_share = 0.1 }"
    assert TARGETS_TEXT.count(inline) == 1
    path = write(tmp_path, "bpf.targets.toml", TARGETS_TEXT.replace(inline, "switch = { l_um = 0.13 }"))

    refused(sizer.read_targets, path, "'ladders.switch.ron_share'")


@pytest.mark.parametrize("key, value", [
    ("window.g_low", '"0.005"'),
    ("supply.trim_v", "true"),
    ("window.drift", "nan"),
    ("supply.levels_v", '[1.08, "1.2", 1.32]'),
])
def test_a_garbled_target_is_refused(key, value, tmp_path):
    path = write(tmp_path, "bpf.targets.toml", edit_key(TARGETS_TEXT, key, value))
    refused(sizer.read_targets, path, f"'{key}'", "not a number")


@pytest.mark.parametrize("name", ["fc_lowest", "fc_highest", "q_loaded", "gain", "idd", "psrr_fc", "psrr_lf"])
def test_a_limits_file_without_a_row_is_refused(name, tmp_path):
    path = write(tmp_path, "bpf.limits.toml", edit_spec(LIMITS_TEXT, name))
    refused(sizer.read_limits, path, str(path), f"'{name}'")


@pytest.mark.parametrize("name, old, side", [("q_loaded", "min = 10\n", "min"), ("gain", "max = 3\n", "max")])
def test_a_limits_row_without_its_side_is_refused(name, old, side, tmp_path):
    path = write(tmp_path, "bpf.limits.toml", edit_spec(LIMITS_TEXT, name, old, ""))
    refused(sizer.read_limits, path, f"'{name}'", f"no {side}")


@pytest.mark.parametrize("name, old, new", [
    ("idd", "max = 4\n", 'max = "4"\n'),
    ("psrr_fc", "min = 20\n", "min = true\n"),
    ("gain", "min = -3\n", "min = nan\n"),
])
def test_a_garbled_limit_is_refused(name, old, new, tmp_path):
    path = write(tmp_path, "bpf.limits.toml", edit_spec(LIMITS_TEXT, name, old, new))
    refused(sizer.read_limits, path, f"'{name}'", "not a number")


# The x of Q and gain at the top of the window

def test_best_x_balances_q_and_gain_at_the_top_of_the_window():
    g_high = 0.029
    x = sizer.best_x(g_high, 10.0, -3.0)

    def margins(x):
        total = x + g_high
        return (1 / total - 10.0) / 10.0, (20 * math.log10(x / total) + 3.0) / 3.0

    # At x = 0.071 the loaded Q is 1/0.1 = 10 exactly, and the gain -2.97 dB
    assert x == pytest.approx(0.071, abs=0.001)
    q_margin, gain_margin = margins(x)
    assert q_margin >= 0 and gain_margin >= 0
    assert abs(q_margin - gain_margin) < 1e-3

    # One step of 0.001 either way loses one of them
    assert margins(x + 0.001)[0] < 0
    assert margins(x - 0.001)[1] < 0


# Ca bank

def test_bank_weights_spread_the_frequency_better_than_binary():
    ratio = 3.3
    weights, step = sizer.bank_weights(ratio)

    assert len(weights) == 3
    assert sum(weights) == pytest.approx(1.0)
    levels = sorted(1 + (ratio - 1) * (a * weights[0] + b * weights[1] + c * weights[2])
                    for a in (0, 1) for b in (0, 1) for c in (0, 1))
    assert min(high - low for low, high in zip(levels, levels[1:])) > 1e-3

    # Frequency goes as 1/sqrt(C), so a step between levels is sqrt of their ratio
    largest = max(math.sqrt(high / low) for low, high in zip(levels, levels[1:]))
    binary = max(math.sqrt((1 + (ratio - 1) * (k + 1) / 7) / (1 + (ratio - 1) * k / 7)) for k in range(7))
    assert largest == pytest.approx(step)
    assert largest <= binary


# Command line

def test_size_refuses_an_unknown_block(armgyrator, tmp_path):
    done = armgyrator("size", "nokit", cwd=tmp_path)

    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1
    assert "nokit" in lines[0]


def test_size_refuses_a_missing_targets_file(armgyrator, tmp_path):
    root = tmp_path / "work"
    shutil.copytree(REPOSITORY / "signoff", root / "signoff")
    shutil.copytree(REPOSITORY / "tables", root / "tables")
    (root / "design").mkdir()

    done = armgyrator("size", "bpf", cwd=root)

    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1
    assert "bpf.targets.toml" in lines[0]
    assert not (root / sizer.DESIGN_FILE).exists()


@pytest.mark.parametrize("key, text, reason", [
    ("w1_um", "w1_um = 80.0", "'gyrator.w1_um' must be a list of 2 numbers"),
    ("n2_v", "n2_v = [0.6]", "'gyrator.n2_v' must be one number, not a list"),
])
def test_targets_of_the_wrong_shape_are_refused(tmp_path, key, text, reason):
    original = (REPOSITORY / "design" / "bpf.targets.toml").read_text(encoding="utf-8")
    lines = [text if line.startswith(f"{key} =") else line for line in original.splitlines()]
    path = tmp_path / "targets.toml"
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    with pytest.raises(sizer.SizerError, match=re.escape(reason)):
        sizer.read_targets(path)


# Construction of the ladders

class FixedSwitches:
    """Switches of 600 ohm um on."""

    def on(self, corner, vdd, w_um, fingers):
        return SimpleNamespace(r_on=600.0 / w_um, c_gate=0.0, c_bulk=0.0)

    def off(self, corner, w_um, fingers):
        return SimpleNamespace(r_on=math.inf, c_gate=0.0, c_bulk=0.0)


@pytest.fixture(scope="module")
def construction(targets):
    return SimpleNamespace(targets=targets, switches=FixedSwitches())


def test_a_shunted_ladder_spans_its_ends_in_order(construction):
    from armgyrator import filter as tank_model

    ladder = sizer.shunted(600.0, 900.0, 5, 1.0, construction)
    values = [tank_model.resistance(ladder, code, "typ", 27.0, construction.switches, "tt_27c", 1.2)
              for code in range(32)]

    # Bars come within about 1% of their value on the drawing grid
    assert values[0] == pytest.approx(600.0, rel=0.02)
    assert values[-1] == pytest.approx(900.0, rel=0.02)
    assert all(a < b for a, b in zip(values, values[1:]))
    assert max(b - a for a, b in zip(values, values[1:])) < 2.5 * 300.0 / 31
    assert all(segment.kind == "rppd" for segment in ladder.base)


def test_each_step_switch_stays_within_its_share_of_the_branch(construction):
    from armgyrator import passives

    ladder = sizer.shunted(600.0, 900.0, 5, 1.0, construction)
    for step, switch in zip(ladder.steps, ladder.switches):
        bar = passives.resistor(step.kind, step.w_um, step.l_um, "typ", 27.0).r * step.count
        on = construction.switches.on("tt_27c", 1.2, switch.w_um, switch.fingers).r_on
        assert on <= 0.1 * (bar + on) * 1.01


@pytest.mark.parametrize("low, high", [(900.0, 600.0), (600.0, 600.0), (0.0, 600.0)])
def test_a_ladder_without_a_span_is_refused(low, high, construction):
    with pytest.raises(sizer.SizerError, match="cannot be built"):
        sizer.shunted(low, high, 5, 1.0, construction)


@pytest.mark.parametrize("values, found", [((3.0, 1.0, -1.0, -3.0), True), ((-3.0, -1.0, 1.0, 3.0), False),
                                           ((3.0, 2.0, 1.0, 0.5), False)])
def test_falling_root_finds_only_a_fall_through_zero(values, found):
    slope = (values[-1] - values[0]) / 3.0

    def line(x):
        return values[0] + slope * (x - 1.0)

    root = sizer.falling_root(line, 1.0, 4.0, points=4, xtol=1e-6)
    assert (root is not None) is found
    if found:
        assert line(root) == pytest.approx(0.0, abs=1e-5)


def test_the_search_starts_where_the_targets_say(targets):
    vector = sizer.start_vector(targets)
    start = sizer._candidate(vector, targets)
    assert (start.l1_um, start.l2_um, start.rf_ohm, start.rsil_share) == (0.5, 0.13, 500.0, 0.3)
    assert (start.i1_a, start.i2_a) == pytest.approx((0.59e-3, 1.87e-3), rel=1e-12)
    assert (start.level_v, start.ctat_share) == (targets["search.start.level_v"], targets["search.start.ctat_share"])
    assert start.fingers1 * targets["gyrator.finger_um"] == targets["search.start.w1_um"]
    assert len(vector) == len(sizer.search_bounds(targets)) == sizer.VARIABLES
    assert all(low <= value <= high for value, (low, high) in zip(vector, sizer.search_bounds(targets)))


def test_a_start_length_off_the_list_is_refused(targets):
    changed = {**targets, "search.start.l1_um": 0.35}
    with pytest.raises(sizer.SizerError, match="0.35 um"):
        sizer.start_vector(changed)


def test_an_infeasible_target_names_its_binding_row_and_writes_no_design(armgyrator, tmp_path):
    root = tmp_path / "work"
    shutil.copytree(REPOSITORY / "signoff", root / "signoff")
    shutil.copytree(REPOSITORY / "tables", root / "tables")
    (root / "design").mkdir()

    # 2.3 GHz raised to 4 GHz, and the smallest search, one population of eleven with only the start built
    limits = root / sizer.LIMITS_FILE
    text = edit_spec(LIMITS_TEXT, "fc_highest", old="min = 2.3", new="min = 4.0")
    limits.write_text(text, encoding="utf-8")
    targets = TARGETS_TEXT.replace("population = 3", "population = 1").replace("generations = 3", "generations = 0")
    targets = targets.replace("finalists = 3", "finalists = 0")
    (root / sizer.TARGETS_FILE).write_text(targets, encoding="utf-8")

    done = armgyrator("size", "bpf", cwd=root)

    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1
    assert "binding" in lines[0] and "best margin" in lines[0]
    assert not (root / sizer.DESIGN_FILE).exists()


def _no_tables(root):
    shutil.rmtree(root / "tables")


def _other_kit_tables(root):
    import numpy as np

    path = root / "tables" / "sg13_lv_nmos.npz"
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["kit_version"] = np.array("nokit 0.0")
    np.savez(path, **arrays)


def _garbled_limits(root):
    path = root / sizer.LIMITS_FILE
    path.write_text(edit_spec(LIMITS_TEXT, "idd", old="max = 4\n", new='max = "four"\n'), encoding="utf-8")


def _garbled_targets(root):
    (root / sizer.TARGETS_FILE).write_text(edit_key(TARGETS_TEXT, "window.drift", "nan"), encoding="utf-8")


def _rf_ladder_targets(root):
    text = TARGETS_TEXT.replace("[ladders]\n", "[ladders]\nrf_bits = 5\n", 1)
    (root / sizer.TARGETS_FILE).write_text(text, encoding="utf-8")


def _no_targets(root):
    (root / sizer.TARGETS_FILE).unlink()


@pytest.mark.parametrize("spoil, reason", [(_no_tables, "tables"), (_other_kit_tables, "nokit 0.0"),
                                           (_garbled_limits, "idd"), (_garbled_targets, "window.drift"),
                                           (_rf_ladder_targets, "Rf ladder"), (_no_targets, "bpf.targets.toml")])
def test_a_bad_input_leaves_the_design_file_untouched(spoil, reason, armgyrator, tmp_path):
    root = tmp_path / "work"
    shutil.copytree(REPOSITORY / "signoff", root / "signoff")
    shutil.copytree(REPOSITORY / "tables", root / "tables")
    shutil.copytree(REPOSITORY / "design", root / "design")
    before = (root / sizer.DESIGN_FILE).read_bytes()
    spoil(root)

    done = armgyrator("size", "bpf", "--best", cwd=root)

    assert done.returncode == 1
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1
    assert reason in lines[0]
    assert (root / sizer.DESIGN_FILE).read_bytes() == before


# The search's score

def scored(monkeypatch, rows):
    def proxy(candidate, ctx):
        if isinstance(rows, Exception):
            raise rows
        return rows

    monkeypatch.setattr(sizer, "proxy_rows", proxy)
    return sizer.score(None, None)


def test_the_score_of_a_candidate_that_holds_every_row_is_its_worst_margin(monkeypatch):
    rows = [row(0.5, name="gain_low"), row(0.2, name="q_loaded")]
    assert scored(monkeypatch, rows) == pytest.approx(0.2)
    assert scored(monkeypatch, rows[::-1]) == pytest.approx(0.2)


def test_the_score_sums_each_kind_s_worst_shortfall(monkeypatch):
    rows = [row(-0.5, name="gain_low"), row(-0.25, name="gain_low"), row(-0.2, name="q_loaded"),
            row(3.0, name="idd")]
    assert scored(monkeypatch, rows) == pytest.approx(-0.7)
    assert scored(monkeypatch, rows[::-1]) == pytest.approx(-0.7)


def test_the_score_counts_a_far_or_missing_figure_at_the_floor(monkeypatch):
    rows = [row(-50.0, name="gain_low"), row(math.nan, name="q_loaded")]
    assert scored(monkeypatch, rows) == pytest.approx(2 * sizer.FLOOR)


def test_a_candidate_that_cannot_be_evaluated_scores_minus_1000(monkeypatch):
    assert scored(monkeypatch, sizer.SizerError("no corner")) == -1e3


def test_a_built_design_scores_like_its_proxy():
    rows = [row(-0.5, name="gain_low"), row(-0.2, name="q_loaded"), row(1.0, name="idd")]
    assert sizer.rows_score(rows) == pytest.approx(-0.7)
    assert sizer.rows_score(rows[::-1]) == pytest.approx(-0.7)
    assert sizer.rows_score([row(0.4, name="idd"), row(0.3, name="q_loaded")]) == pytest.approx(0.3)


def test_the_finalists_are_the_start_and_the_best_ranked_without_repeats(targets):
    start = sizer._candidate(sizer.start_vector(targets), targets)
    others = [sizer._candidate([v * (1 + 0.01 * k) for v in sizer.start_vector(targets)], targets)
              for k in range(1, 6)]
    ranked = [(others[0], 1.0), (start, 0.5), (others[1], 0.2), (others[2], 0.1), (others[3], 0.0)]
    chosen = sizer.finalists(ranked, SimpleNamespace(targets=targets))

    assert chosen == [start, others[0], others[1], others[2]]
    assert len(chosen) == targets["search.finalists"] + 1


# The bias's reference

@pytest.fixture(scope="module")
def kit_context(targets, limits):
    from armgyrator import tables

    corners = {c.name: c for c in tables.corners(REPOSITORY)}
    return lambda: sizer.Context(targets, limits, tables.load("sg13_lv_nmos", REPOSITORY),
                                 tables.load("sg13_lv_pmos", REPOSITORY), corners, None)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_the_bias_does_not_depend_on_which_corner_came_first(order, kit_context, targets):
    # The check's threads reach the bias in any order, so its gm must come from the nominal rail alone
    from dataclasses import replace

    circuit = sizer.gyrator(sizer._candidate(sizer.start_vector(targets), targets), targets)
    cases = {"tt": (replace(circuit, vddf=0.925), 27), "ss": (replace(circuit, vddf=0.95), 0)}
    ctx = kit_context()
    found = {process: ctx.biased(cases[process][0], process, cases[process][1], 1.2, 0.93) for process in order}
    fresh = {process: kit_context().biased(cases[process][0], process, cases[process][1], 1.2, 0.93)
             for process in ("tt", "ss")}

    assert found == fresh
    assert found["tt"].i1_a != found["ss"].i1_a


# The committed design

def test_g_falls_with_the_q_code_at_every_process_and_ca_code_of_the_committed_design():
    import json

    document = json.loads((REPOSITORY / sizer.DESIGN_FILE).read_text(encoding="utf-8"))
    assert document["worst"]["monotone"]["margin"] >= 0
    assert "monotone" not in document["unmet"]
