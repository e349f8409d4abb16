"""Rows of the paper study against hand calculations."""

import io
import math
import re

import pytest

from armgyrator import paper_study

TWO_PI = 2 * math.pi

# Tank through the 1.86 GHz and 2.38 GHz rows of Table 4
RATIO = (2.38 / 1.86) ** 2
CEQ = (4.5e-12 * RATIO - 10e-12) / (1 - RATIO)
L = 1 / ((TWO_PI * 1.86e9) ** 2 * (CEQ + 10e-12))

# Sample of the eq (10) comparison, with C = Ca + Ceq
C = 10e-12 + CEQ
PRINTED_B0 = 1 / (L * 10e-12) + 1.0 / (110 * L * 10e-12)
DERIVED_B0 = 1 / (L * C) + 1.0 / (110 * L * C) + 1.0 / (1e3 * L * C)
PRINTED_W0 = PRINTED_B0 ** 0.5
DERIVED_W0 = DERIVED_B0 ** 0.5
PRINTED_B1 = 1 / (10e-12 * 110) + 1.0 / L + 1 / (10e-12 * 1e3)
DERIVED_B1 = 1.0 / L + 1 / (C * 110) + 1 / (C * 1e3)
RS_PARALLEL = 1.0 * (1 + (DERIVED_W0 * L / 1.0) ** 2)


def db(ratio):
    return 20 * math.log10(ratio)


def parallel_for(rx, step_db):
    gain = 10 ** (-step_db / 20)
    return rx * gain / (1 - gain)


EXPECTED = {
    "eq9_centre_ghz": 1.17e10 / TWO_PI / 1e9,
    "eq9_bandwidth_ghz": 1.89e10 / TWO_PI / 1e9,
    "eq9_q": 1.17 / 1.89,
    "eq9_bandwidth_over_stated": 1.89e10 / TWO_PI / 90e6,
    "eq9_s_coefficient_for_90mhz": TWO_PI * 90e6,
    "stated_fc_over_bandwidth": 1860 / 90,
    "stated_q_error_pct": 100 * (20.5 * 90 / 1860 - 1),
    "fig1_fc_over_bandwidth": 1860 / 500,
    "table4_inductance_nh": 0.5182,
    "table4_ceq_pf": 4.130,
    "table4_2g06_predicted_ghz": 1 / (TWO_PI * (L * (CEQ + 7.25e-12)) ** 0.5) / 1e9,
    "table4_2g06_error_pct": 100 * (1 / (TWO_PI * (L * (CEQ + 7.25e-12)) ** 0.5) / 2.06e9 - 1),
    "eq12_parallel_for_0db_ohm": math.inf,
    "table4_1g86_q_rx_only": TWO_PI * 1.86e9 * (CEQ + 10e-12) * 110,
    "table4_1g86_parallel_for_0p5db_ohm": parallel_for(110, 0.5),
    "table4_1g86_parallel_for_1db_ohm": parallel_for(110, 1.0),
    "table4_2g06_q_rx_only": TWO_PI * 2.06e9 * (CEQ + 7.25e-12) * 175,
    "table4_2g06_parallel_for_0p5db_ohm": parallel_for(175, 0.5),
    "table4_2g06_parallel_for_1db_ohm": parallel_for(175, 1.0),
    "table4_2g38_q_rx_only": TWO_PI * 2.38e9 * (CEQ + 4.5e-12) * 700,
    "table4_2g38_parallel_for_0p5db_ohm": parallel_for(700, 0.5),
    "table4_2g38_parallel_for_1db_ohm": parallel_for(700, 1.0),
    "table4_1g86_gain_at_stated_q_db": db(20.5 / (TWO_PI * 1.86e9 * (CEQ + 10e-12) * 110)),
    "sample_rs_ohm": 1.0,
    "sample_req_ohm": 1e3,
    "eq10_numerator_s": 1 / (10e-12 * 1.0),
    "fig4_numerator_s": 1 / (110 * C),
    "fig4_numerator_constant": 1.0 / (110 * C * L),
    "eq10_denominator_s": PRINTED_B1,
    "fig4_denominator_s": DERIVED_B1,
    "eq10_denominator_constant": PRINTED_B0,
    "fig4_denominator_constant": DERIVED_B0,
    "eq10_natural_ghz": PRINTED_W0 / TWO_PI / 1e9,
    "fig4_natural_ghz": DERIVED_W0 / TWO_PI / 1e9,
    # at the natural frequency the s^2 and constant terms cancel, leaving b1 w0 below
    "eq10_gain_db": db(1 / (10e-12 * 1.0) / PRINTED_B1),
    "fig4_gain_db": db(abs(1j * DERIVED_W0 / (110 * C) + 1.0 / (110 * C * L)) / (DERIVED_B1 * DERIVED_W0)),
    "eq12_gain_db": db((1 / (1 + 1 / 1e3)) / (110 + 1 / (1 + 1 / 1e3))),
    "fig4_rs_parallel_ohm": RS_PARALLEL,
    "eq12_rs_parallel_gain_db": db((1 / (1 / RS_PARALLEL + 1 / 1e3)) / (110 + 1 / (1 / RS_PARALLEL + 1 / 1e3))),
}

# Rough figures from the paper's own arithmetic, as a second look at the worked ones
ROUGH = {
    "eq9_centre_ghz": 1.862,
    "eq9_bandwidth_ghz": 3.008,
    "eq9_q": 0.619,
    "stated_fc_over_bandwidth": 20.67,
    "table4_inductance_nh": 0.518,
    "table4_ceq_pf": 4.13,
    "table4_1g86_q_rx_only": 18.2,
    "table4_2g06_q_rx_only": 25.8,
    "table4_2g38_q_rx_only": 90.3,
}

ROWS = {row.name: row for row in paper_study.rows()}


def test_rows_are_the_expected_ones_in_order():
    names = [row.name for row in paper_study.rows()]
    assert len(names) == len(set(names)), "a row name repeats"
    assert names == list(EXPECTED)


@pytest.mark.parametrize("name", list(EXPECTED))
def test_row_value(name):
    value, expected = ROWS[name].value, EXPECTED[name]
    if math.isinf(expected):
        assert value == expected, f"{name} = {value}, expected {expected}"
    else:
        assert value == pytest.approx(expected, rel=1e-3), f"{name} = {value:.6g}, expected {expected:.6g}"


@pytest.mark.parametrize("name", list(ROUGH))
def test_row_near_rough_figure(name):
    assert ROWS[name].value == pytest.approx(ROUGH[name], rel=5e-3)


def test_every_row_has_a_unit_field_and_a_note():
    for row in paper_study.rows():
        assert isinstance(row.unit, str)
        assert row.note.strip(), f"{row.name} has no note"


def test_printed_lines():
    stream = io.StringIO()
    paper_study.print_comparison(stream)
    lines = stream.getvalue().splitlines()
    assert len(lines) == len(EXPECTED)
    for line, (name, expected) in zip(lines, EXPECTED.items()):
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line)
        assert match, f"line {line!r} is not name = value"
        assert match.group(1) == name
        value = float(match.group(2))
        if math.isinf(expected):
            assert value == expected
        else:
            assert value == pytest.approx(expected, rel=1e-3)


def test_paper_command_prints_the_rows(armgyrator, tmp_path):
    done = armgyrator("paper", cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == len(paper_study.rows())
    assert lines[0].startswith("eq9_centre_ghz = 1.862")
