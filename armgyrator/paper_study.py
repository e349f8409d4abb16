"""Figures of the paper recomputed from its own numbers.

Each row is a figure that we recompute from the paper's equations, Table 3 or
Table 4, set beside what the paper states. The paper's figures come from a
0.18 um CMOS process, so they are compared here and never used as pass marks.
"""

import math
import sys
from dataclasses import dataclass

from . import paper

# Stated in the abstract and Table 3
STATED_CENTRE = 1.86e9
STATED_BANDWIDTH = 90e6
STATED_Q = 20.5
FIG1_BANDWIDTH = 500e6
FIG1_Q = 3.72

# Table 4 as (label, centre frequency in Hz, Ca in F, Rx in ohm)
TABLE4 = (
    ("1g86", 1.86e9, 10e-12, 110.0),
    ("2g06", 2.06e9, 7.25e-12, 175.0),
    ("2g38", 2.38e9, 4.5e-12, 700.0),
)

# Sample tank for the eq (10) comparison. Rs and Req are our choice, not the paper's.
SAMPLE_RS = 1.0
SAMPLE_REQ = 1e3

GAIN_STEPS_DB = (0.5, 1.0)


@dataclass(frozen=True)
class Row:
    name: str
    value: float
    unit: str
    note: str


def _db(ratio):
    return 20 * math.log10(abs(ratio))


def _table4_tank():
    """L and Ceq through eq (11) from the first and last rows of Table 4."""
    _, f_low, ca_low, _ = TABLE4[0]
    _, f_high, ca_high, _ = TABLE4[-1]
    w_low, w_high = 2 * math.pi * f_low, 2 * math.pi * f_high
    ceq = (w_high ** 2 * ca_high - w_low ** 2 * ca_low) / (w_low ** 2 - w_high ** 2)
    inductance = 1 / (w_low ** 2 * (ceq + ca_low))
    return inductance, ceq


def _eq9_rows():
    centre = paper.EQ9_OMEGA / (2 * math.pi)
    bandwidth = paper.EQ9_BANDWIDTH / (2 * math.pi)
    return [
        Row("eq9_centre_ghz", centre / 1e9, "GHz", "1.17e10 / 2 pi, against 1.86 GHz stated"),
        Row("eq9_bandwidth_ghz", bandwidth / 1e9, "GHz", "1.89e10 / 2 pi, the -3 dB bandwidth of eq (9)"),
        Row("eq9_q", paper.EQ9_OMEGA / paper.EQ9_BANDWIDTH, "", "1.17e10 / 1.89e10"),
        Row("eq9_bandwidth_over_stated", bandwidth / STATED_BANDWIDTH, "",
            "eq (9)'s bandwidth over the 90 MHz stated"),
        Row("eq9_s_coefficient_for_90mhz", 2 * math.pi * STATED_BANDWIDTH, "rad/s",
            "the s coefficient that a 90 MHz bandwidth needs, in place of 1.89e10"),
    ]


def _table3_rows():
    return [
        Row("stated_fc_over_bandwidth", STATED_CENTRE / STATED_BANDWIDTH, "",
            "1.86 GHz / 90 MHz, against the Q of 20.5 stated"),
        Row("stated_q_error_pct", 100 * (STATED_Q / (STATED_CENTRE / STATED_BANDWIDTH) - 1), "%",
            "20.5 against 1.86 GHz / 90 MHz"),
        Row("fig1_fc_over_bandwidth", STATED_CENTRE / FIG1_BANDWIDTH, "",
            "1.86 GHz / 500 MHz for the filter with Fig. 1, against 3.72 stated"),
    ]


def _table4_rows():
    inductance, ceq = _table4_tank()
    rows = [
        Row("table4_inductance_nh", inductance * 1e9, "nH", "eq (11) through the 1.86 GHz and 2.38 GHz rows"),
        Row("table4_ceq_pf", ceq * 1e12, "pF", "eq (11) through the 1.86 GHz and 2.38 GHz rows"),
    ]

    _, centre, ca, _ = TABLE4[1]
    predicted = paper.eq11_omega(Ceq=ceq, Ca=ca, L=inductance) / (2 * math.pi)
    rows += [
        Row("table4_2g06_predicted_ghz", predicted / 1e9, "GHz", "eq (11) at Ca = 7.25 pF with that L and Ceq"),
        Row("table4_2g06_error_pct", 100 * (predicted / centre - 1), "%", "against 2.06 GHz in Table 4"),
        Row("eq12_parallel_for_0db_ohm", math.inf, "ohm",
            "eq (12) reaches 0 dB only as Rs || Req grows without bound, for any finite Rx"),
    ]

    for label, centre, ca, rx in TABLE4:
        omega = 2 * math.pi * centre
        rows.append(Row(f"table4_{label}_q_rx_only", omega * (ceq + ca) * rx, "",
                        f"w0 (Ceq + Ca) Rx with Rx = {rx:g} ohm, the loaded Q with the tank's own loss cancelled"))
        for step in GAIN_STEPS_DB:
            gain = 10 ** (-step / 20)
            name = f"table4_{label}_parallel_for_{step:g}db_ohm".replace(".", "p")
            rows.append(Row(name, rx * gain / (1 - gain), "ohm",
                            f"Rs || Req that gives -{step:g} dB through eq (12) with Rx = {rx:g} ohm"))

    # A parallel tank fed through Rx has a mid-band gain of its loaded Q times w0 L / Rx.
    _, centre, ca, rx = TABLE4[0]
    rx_only = 2 * math.pi * centre * (ceq + ca) * rx
    rows.append(Row("table4_1g86_gain_at_stated_q_db", _db(STATED_Q / rx_only), "dB",
                    "gain that a loaded Q of 20.5 would bring with Rx = 110 ohm and Ca = 10 pF"))
    return rows


def _eq10_rows():
    inductance, ceq = _table4_tank()
    _, _, ca, rx = TABLE4[0]
    tank = {"Ca": ca, "Rx": rx, "Rs": SAMPLE_RS, "Req": SAMPLE_REQ, "L": inductance}
    printed_numerator, printed_denominator = paper.eq10_coefficients(**tank)
    derived_numerator, derived_denominator = paper.fig4_coefficients(Ceq=ceq, **tank)

    printed_omega = math.sqrt(printed_denominator[2])
    derived_omega = math.sqrt(derived_denominator[2])
    printed_peak = paper.eq10_transfer(1j * printed_omega, **tank)
    derived_peak = paper.fig4_response(1j * derived_omega, Ceq=ceq, **tank)
    eq12 = paper.eq12_gain(Rs=SAMPLE_RS, Req=SAMPLE_REQ, Rx=rx)
    parallel = paper.series_to_parallel(Rs=SAMPLE_RS, L=inductance, omega=derived_omega)

    sample = "Table 4's first row and L and Ceq from it, Rs = 1 ohm and Req = 1 kohm"
    return [
        Row("sample_rs_ohm", SAMPLE_RS, "ohm", "our choice for the eq (10) comparison"),
        Row("sample_req_ohm", SAMPLE_REQ, "ohm", "our choice for the eq (10) comparison"),
        Row("eq10_numerator_s", printed_numerator[0], "1/s", "1 / (Ca Rs) as printed, " + sample),
        Row("fig4_numerator_s", derived_numerator[0], "1/s", "1 / (Rx (Ca + Ceq)) from the circuit"),
        Row("fig4_numerator_constant", derived_numerator[1], "1/s^2",
            "Rs / (Rx (Ca + Ceq) L) from the circuit, missing from eq (10)"),
        Row("eq10_denominator_s", printed_denominator[1], "1/s", "as printed, without Ceq"),
        Row("fig4_denominator_s", derived_denominator[1], "1/s", "from the circuit"),
        Row("eq10_denominator_constant", printed_denominator[2], "1/s^2", "as printed, without Ceq and Rs / (Req L Ca)"),
        Row("fig4_denominator_constant", derived_denominator[2], "1/s^2", "from the circuit"),
        Row("eq10_natural_ghz", printed_omega / (2 * math.pi) / 1e9, "GHz", "square root of eq (10)'s constant"),
        Row("fig4_natural_ghz", derived_omega / (2 * math.pi) / 1e9, "GHz", "square root of the circuit's constant"),
        Row("eq10_gain_db", _db(printed_peak), "dB", "|eq (10)| at its own natural frequency"),
        Row("fig4_gain_db", _db(derived_peak), "dB", "|H| of the circuit at its natural frequency"),
        Row("eq12_gain_db", _db(eq12), "dB", "eq (12), which takes Rs as a parallel resistance"),
        Row("fig4_rs_parallel_ohm", parallel, "ohm",
            "Rs (1 + QL^2) with QL = w0 L / Rs, the parallel form of the series branch"),
        Row("eq12_rs_parallel_gain_db", _db(paper.eq12_gain(Rs=parallel, Req=SAMPLE_REQ, Rx=rx)), "dB",
            "eq (12) with Rs (1 + QL^2) in place of Rs"),
    ]


def rows():
    """Every recomputed figure, in the order printed."""
    return _eq9_rows() + _table3_rows() + _table4_rows() + _eq10_rows()


def print_comparison(stream=None):
    """Print the rows as name = value lines."""
    stream = stream or sys.stdout
    for row in rows():
        print(f"{row.name} = {row.value:.6g}", file=stream)
