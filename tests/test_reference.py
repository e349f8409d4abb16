"""The reference of vddf: its model from the tables against its bench in ngspice, its ordering and its refusals.

The benches need ngspice and the kit and fail without them.
"""

import math
from pathlib import Path

import pytest

from armgyrator import reference, tables

REPOSITORY = Path(__file__).resolve().parents[1]
LEVEL_V = 0.93
SHARES = (0.2, 0.6)


@pytest.fixture(scope="module")
def kit_tables():
    return reference.load_tables(REPOSITORY)


@pytest.fixture(scope="module")
def corners():
    return {corner.name: corner for corner in tables.corners(REPOSITORY)}


@pytest.fixture(scope="module")
def designed(kit_tables, corners):
    return {share: reference.design(LEVEL_V, share, kit_tables, corners) for share in (0.0, *SHARES, 1.0)}


@pytest.fixture(scope="module")
def benches(designed, tmp_path_factory):
    """One ngspice run a share at tt, each at 0, 27 and 85 C."""
    folder = tmp_path_factory.mktemp("reference")
    return {share: reference.bench(designed[share], "tt", folder / f"share_{share}", root=REPOSITORY)
            for share in SHARES}


# The model against ngspice

# Within 10%, which a factor of 2 misses by far. Measured: +1.798 against
# +1.819 mV/K at a share of 0.2, -0.794 against -0.803 mV/K at 0.6.
@pytest.mark.parametrize("share", SHARES)
def test_coefficient_at_tt_matches_ngspice(share, designed, benches, kit_tables, corners):
    modelled = reference.coefficient(designed[share], kit_tables, corners, "tt")
    simulated = benches[share].coefficient
    assert modelled == pytest.approx(simulated, rel=0.1), \
        f"share {share}: model {modelled * 1e3:+.3f} mV/K, ngspice {simulated * 1e3:+.3f} mV/K"


# Within 5 mV. Measured: 0.9300 V against 0.9282 V at both shares.
@pytest.mark.parametrize("share", SHARES)
def test_level_at_tt_27c_matches_ngspice(share, designed, benches, kit_tables, corners):
    modelled = reference.voltage(designed[share], kit_tables, corners["tt_27c"])
    simulated = benches[share].voltages[27.0]
    assert abs(modelled - simulated) <= 5e-3, f"share {share}: model {modelled:.4f} V, ngspice {simulated:.4f} V"


# Within 2%, and the reference within its budget of 40 uA. Measured: 29.90 against 29.87 uA.
@pytest.mark.parametrize("share", SHARES)
def test_quiescent_current_matches_ngspice(share, designed, benches, kit_tables, corners):
    modelled = reference.currents(designed[share], kit_tables, corners["tt_27c"]).quiescent_a
    simulated = benches[share].quiescent_a[27.0]
    assert modelled == pytest.approx(simulated, rel=0.02), \
        f"share {share}: model {modelled * 1e6:.2f} uA, ngspice {simulated * 1e6:.2f} uA"
    assert modelled <= 40e-6


def test_simulate_gives_the_bench_voltages(designed, benches, tmp_path):
    voltages = reference.simulate(designed[0.2], "tt_27c", tmp_path / "simulate", root=REPOSITORY)
    assert voltages == benches[0.2].voltages
    assert sorted(voltages) == [0.0, 27.0, 85.0]


# The model alone

@pytest.mark.parametrize("share", (0.0, *SHARES, 1.0))
def test_design_meets_level_and_share_at_tt_27c(share, designed, kit_tables, corners):
    found = reference.currents(designed[share], kit_tables, corners["tt_27c"])
    assert found.voltage_v == pytest.approx(LEVEL_V, abs=1e-3)
    assert found.share == pytest.approx(share, abs=1e-3)
    assert (designed[share].ptat_out is None) == (share == 1.0)
    assert (designed[share].ctat_out is None) == (share == 0.0)


@pytest.mark.parametrize("first, second", [(0.2, 0.6), (0.6, 0.2)])
def test_coefficient_falls_as_the_ctat_share_rises(first, second, designed, kit_tables, corners):
    a = reference.coefficient(designed[first], kit_tables, corners, "tt")
    b = reference.coefficient(designed[second], kit_tables, corners, "tt")
    assert (a > b) == (first < second), f"share {first}: {a * 1e3:+.3f} mV/K, share {second}: {b * 1e3:+.3f} mV/K"


def test_shares_reach_both_signs(designed, kit_tables, corners):
    assert reference.coefficient(designed[0.0], kit_tables, corners, "tt") >= 2e-3
    assert reference.coefficient(designed[1.0], kit_tables, corners, "tt") <= -1e-3


# Refusals

@pytest.mark.parametrize("share", [-0.01, 1.01, math.nan, math.inf, "0.5", None, True])
def test_share_outside_zero_to_one_fails(share, kit_tables, corners):
    with pytest.raises(reference.ReferenceError, match="ctat_share"):
        reference.design(LEVEL_V, share, kit_tables, corners)


@pytest.mark.parametrize("level", ["0.93", "0,93", math.nan, -math.inf, -0.93, 0.0, 1.15, 9.3, None, [0.93]])
def test_garbled_level_fails(level, kit_tables, corners):
    with pytest.raises(reference.ReferenceError, match="level_v"):
        reference.design(level, 0.5, kit_tables, corners)


def test_corner_missing_from_the_tables_fails(designed, kit_tables):
    missing = tables.Corner("tt_50c", "tt", 50.0)
    with pytest.raises(reference.ReferenceError, match="tt_50c"):
        reference.voltage(designed[0.2], kit_tables, missing)


def test_missing_hot_corner_fails(designed, kit_tables, corners):
    without = {name: corner for name, corner in corners.items() if name != "tt_85c"}
    with pytest.raises(reference.ReferenceError, match="at 85 C"):
        reference.coefficient(designed[0.2], kit_tables, without, "tt")


def test_missing_design_corner_fails(kit_tables, corners):
    without = [corner for name, corner in corners.items() if name != "tt_27c"]
    with pytest.raises(reference.ReferenceError, match="at 27 C"):
        reference.design(LEVEL_V, 0.5, kit_tables, without)


def test_unknown_bench_corner_fails(designed, tmp_path):
    with pytest.raises(reference.ReferenceError, match="neither a corner nor a process"):
        reference.simulate(designed[0.2], "xx_27c", tmp_path / "unknown", root=REPOSITORY)
