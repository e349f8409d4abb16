"""Device tables: the committed files, their rebuild, the second simulation and the lookups."""

import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from armgyrator import kit, tables

REPOSITORY = Path(__file__).resolve().parents[1]
COMMITTED = REPOSITORY / "tables"
CORNERS = ["tt_0c", "tt_85c", "ss_0c", "ss_85c", "ff_0c", "ff_85c", "tt_27c", "ss_27c", "ff_27c"]


def stored(device):
    with np.load(COMMITTED / f"{device}.npz", allow_pickle=False) as data:
        return {key: data[key] for key in data.files}


def save(path, data):
    np.savez_compressed(path, **data)
    return path


def load(path, corners=CORNERS, version=None):
    return tables.Table.load(path, kit_version=version or kit.version(), corners=corners)


@pytest.fixture(scope="module")
def nmos():
    return tables.load("sg13_lv_nmos", REPOSITORY)


@pytest.fixture(scope="module")
def committed():
    return {device: tables.load(device, REPOSITORY) for device in tables.DEVICES}


# Committed tables

@pytest.mark.parametrize("device", tables.DEVICES)
def test_committed_table_names_generator_and_kit(device):
    data = stored(device)
    assert str(data["generator"]).startswith("armgyrator tables")
    assert str(data["kit_version"]) == kit.version()
    assert [str(name) for name in data["corners"]] == CORNERS
    assert str(data["device"]) == device
    assert data["vds"].tolist() == [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2]
    assert (float(data["finger_um"]), int(data["fingers"]), int(data["edge_fingers"])) == (8.0, 32, 8)
    assert [str(line) for line in data["units"]][-len(tables.EDGE):] == [
        f"edge_{quantity} F/um times fingers" for quantity in tables.EDGE]
    table = tables.load(device, REPOSITORY)
    assert (table.fingers, table.edge_fingers, table.width_um) == (32, 8, tables.WIDTH_UM)
    assert tables.WIDTH_UM == 256.0


def test_rebuilt_tt_27c_matches_committed(armgyrator, tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(REPOSITORY / "signoff" / "bpf.limits.toml", tmp_path / "signoff")
    done = armgyrator("tables", "--corner", "tt_27c", "--into", "rebuilt", cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert "tables: tt_27c done in" in done.stdout
    for device in tables.DEVICES:
        committed = tables.load(device, REPOSITORY)
        rebuilt = load(tmp_path / "rebuilt" / f"{device}.npz", corners=["tt_27c"])
        assert tables.differences(committed, rebuilt, "tt_27c") == []


# Rebuild comparison

def changed(data, quantity, index, factor):
    copy = dict(data)
    copy[quantity] = data[quantity].astype(float).copy()
    copy[quantity][index] *= factor
    return copy


def test_difference_just_past_limit_fails(tmp_path):
    data = stored("sg13_lv_nmos")
    base = load(save(tmp_path / "base.npz", data))
    within = load(save(tmp_path / "within.npz", changed(data, "gm", (6, 0, 0, 2, 20), 1.0009)))
    beyond = load(save(tmp_path / "beyond.npz", changed(data, "gm", (6, 0, 0, 2, 20), 1.0011)))
    assert tables.differences(base, within, "tt_27c") == []
    found = tables.differences(base, beyond, "tt_27c")
    assert len(found) == 1 and found[0].startswith("gm differs by 0.11")


def test_difference_in_an_edge_array_fails(tmp_path):
    data = stored("sg13_lv_nmos")
    base = load(save(tmp_path / "base.npz", data))
    beyond = load(save(tmp_path / "beyond.npz", changed(data, "edge_csb", (6, 0, 0, 5, 20), 1.0011)))
    found = tables.differences(base, beyond, "tt_27c")
    assert len(found) == 1 and found[0].startswith("edge_csb differs by 0.11")


@pytest.mark.parametrize("order", [(1.005, 1.002), (1.002, 1.005)])
def test_difference_reports_the_worst_entry(tmp_path, order):
    data = stored("sg13_lv_nmos")
    edited = changed(changed(data, "cgs", (6, 1, 0, 2, 30), order[0]), "cgs", (6, 2, 1, 3, 30), order[1])
    found = tables.differences(load(save(tmp_path / "a.npz", data)), load(save(tmp_path / "b.npz", edited)),
                               "tt_27c")
    worst = "(1, 0, 2, 30)" if order[0] > order[1] else "(2, 1, 3, 30)"
    assert found == [f"cgs differs by 0.498% at index {worst} (2 entries)"]


# Second simulation

@pytest.fixture(scope="module")
def second_simulations(tmp_path_factory):
    """One second simulation a device and corner, shared by the tests that read it."""
    done = {}

    def result(device, corner):
        if (device, corner) not in done:
            table = tables.load(device, REPOSITORY)
            chosen = tables.choose(tables.corners(REPOSITORY), [corner])[0]
            folder = tmp_path_factory.mktemp(f"{device}_{corner}") / "run"
            done[device, corner] = tables.second_simulation(table, chosen, tables.CHECK_POINTS[device], folder)
        return done[device, corner]

    return result


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", tables.DEVICES)
def test_second_simulation_agrees(second_simulations, device, corner):
    result = second_simulations(device, corner)
    assert tables.disagreements(result) == [], result


# Listed misses: csd lies below 0.3% of Cgs at the check points and changes
# sign between corners, so 2% of it is finer than the grid resolves.

CSD = "listed miss: csd lies near zero at the check point and changes sign between corners"
CSD_MISSES = {("sg13_lv_nmos", corner) for corner in ("tt_85c", "ff_0c", "ff_85c", "ff_27c")} | {
    ("sg13_lv_pmos", corner) for corner in ("tt_0c", "ss_85c", "tt_27c")}


@pytest.mark.parametrize("device, corner", [
    pytest.param(device, corner, marks=[pytest.mark.xfail(strict=True, reason=CSD)]
                 if (device, corner) in CSD_MISSES else [])
    for device in tables.DEVICES for corner in CORNERS])
def test_second_simulation_holds_the_other_quantities(second_simulations, device, corner):
    result = second_simulations(device, corner)
    others = {quantity: round(result[quantity][2], 2) for quantity in tables.OUTPUTS
              if abs(result[quantity][2]) > tables.CHECK_LIMIT_PCT}
    assert others == {}


@pytest.mark.parametrize("device, point", [
    ("sg13_lv_nmos", tables.Point(l_um=1.0, vgs=0.7048, vds=0.4729, vsb=0.2721)),
    ("sg13_lv_pmos", tables.Point(l_um=0.5, vgs=0.6728, vds=0.4487, vsb=0.0805)),
])
def test_second_simulation_near_the_knee_between_the_grid_lines_at_0_4_and_0_5_v(device, point, tmp_path):
    table = tables.load(device, REPOSITORY)
    corner = tables.choose(tables.corners(REPOSITORY), ["tt_27c"])[0]
    result = tables.second_simulation(table, corner, point, tmp_path / "run")
    assert tables.disagreements(result) == [], result


def agreement(**errors):
    return {quantity: (1.0, 1.0, errors.get(quantity, 0.0)) for quantity in tables.CHECKED}


@pytest.mark.parametrize("quantity", tables.CHECKED)
@pytest.mark.parametrize("error", [2.01, -2.01])
def test_disagreement_just_past_limit(quantity, error):
    assert tables.disagreements(agreement(**{quantity: error})) == [f"{quantity} {error:+.2f}%"]


@pytest.mark.parametrize("error", [1.99, -1.99, 0.0])
def test_agreement_within_limit(error):
    assert tables.disagreements(agreement(gm=error, cgd=error)) == []


def test_disagreement_not_a_number():
    assert tables.disagreements(agreement(gds=math.nan)) == ["gds +nan%"]


def test_disagreement_missing_quantity():
    result = agreement()
    del result["cgd"]
    with pytest.raises(tables.TableError, match="gives no cgd"):
        tables.disagreements(result)


# Lookup against the committed table

def test_lookup_on_a_node_returns_the_node(nmos):
    c, l, b, d, g = CORNERS.index("tt_27c"), 0, 1, 5, 22
    ratio = nmos.arrays["gm"][c, l, b, d, g] / nmos.arrays["id"][c, l, b, d, g]
    point = nmos.at("tt_27c", l_um=0.13, gm_id=ratio, vds=0.6, vsb=0.3)
    assert point["vgs"] == pytest.approx(nmos.vgs[g], abs=1e-6)
    for quantity in tables.OUTPUTS:
        assert point[quantity] == pytest.approx(nmos.arrays[quantity][c, l, b, d, g], rel=1e-6)


@pytest.mark.parametrize("change, reason", [
    ({"vds": 1.2001}, "VDS = 1.2001 V lies outside the table"),
    ({"vds": 0.0999}, "VDS = 0.0999 V lies outside the table"),
    ({"vsb": 0.6001}, "VSB = 0.6001 V lies outside the table"),
    ({"vsb": -0.0001}, "VSB = -0.0001 V lies outside the table"),
    ({"gm_id": 40.0}, "gm/ID = 40 /V lies outside the table"),
    ({"gm_id": 0.5}, "gm/ID = 0.5 /V lies outside the table"),
    ({"l_um": 0.15}, "L = 0.15 um is not a length of the table"),
    ({"gm_id": math.nan}, "gm/ID must be a finite number"),
    ({"vds": "0.6"}, "VDS must be a finite number"),
])
def test_lookup_outside_the_grid_fails(nmos, change, reason):
    point = {"l_um": 0.13, "gm_id": 12.0, "vds": 0.6, "vsb": 0.0, **change}
    with pytest.raises(tables.TableError, match=reason.replace("(", r"\(").replace(".", r"\.")):
        nmos.at("tt_27c", **point)


def test_lookup_unknown_corner_fails(nmos):
    with pytest.raises(tables.TableError, match="corner 'sf_27c' is not in the table"):
        nmos.at("sf_27c", l_um=0.13, gm_id=12.0, vds=0.6, vsb=0.0)


def test_lookup_at_the_edges_of_the_grid(nmos):
    low = nmos.at("ff_85c", l_um=1.0, gm_id=10.0, vds=0.1, vsb=0.0)
    high = nmos.at("ff_85c", l_um=1.0, gm_id=10.0, vds=1.2, vsb=0.6)
    assert low["gds"] > high["gds"] and high["vgs"] > low["vgs"]


# Density lookup against the committed tables

def test_density_lookup_on_a_node_returns_the_node(nmos):
    c, l, b, d, g = CORNERS.index("tt_27c"), 0, 1, 5, 22
    density = nmos.arrays["id"][c, l, b, d, g]
    point = nmos.at_density("tt_27c", l_um=0.13, id_per_um=density, vds=0.6, vsb=0.3)
    assert point["vgs"] == pytest.approx(nmos.vgs[g], abs=1e-6)
    for quantity in tables.OUTPUTS:
        assert point[quantity] == pytest.approx(nmos.arrays[quantity][c, l, b, d, g], rel=1e-6)
    assert point["gm_id"] == pytest.approx(nmos.arrays["gm"][c, l, b, d, g] / density, rel=1e-6)


@pytest.mark.parametrize("device, corner, l_um, density, vds, vsb", [
    ("sg13_lv_nmos", "tt_27c", 0.13, 1e-5, 0.75, 0.2),
    ("sg13_lv_nmos", "ff_85c", 0.5, 1e-6, 1.05, 0.45),
    ("sg13_lv_pmos", "ss_0c", 0.26, 3e-6, 0.75, 0.2),
    ("sg13_lv_pmos", "tt_27c", 1.0, 3e-7, 1.05, 0.45),
])
def test_density_lookup_agrees_with_the_gm_id_lookup(committed, device, corner, l_um, density, vds, vsb):
    table = committed[device]
    by_density = table.at_density(corner, l_um=l_um, id_per_um=density, vds=vds, vsb=vsb)
    by_ratio = table.at(corner, l_um=l_um, gm_id=by_density["gm_id"], vds=vds, vsb=vsb)
    assert by_ratio["vgs"] == pytest.approx(by_density["vgs"], abs=1e-3)
    assert by_ratio["gm"] == pytest.approx(by_density["gm"], rel=5e-3)


@pytest.mark.parametrize("change, reason", [
    ({"id_per_um": 1e-3}, "ID/W = 0.001 A/um lies outside the table"),
    ({"id_per_um": 1e-12}, "ID/W = 1e-12 A/um lies outside the table"),
    ({"id_per_um": 0.0}, "ID/W must be positive, not 0.0"),
    ({"id_per_um": -1e-6}, "ID/W must be positive, not -1e-06"),
    ({"id_per_um": math.nan}, "ID/W must be a finite number, not nan"),
    ({"id_per_um": math.inf}, "ID/W must be a finite number, not inf"),
    ({"id_per_um": "1e-5"}, "ID/W must be a finite number, not '1e-5'"),
    ({"vds": 1.2001}, "VDS = 1.2001 V lies outside the table (0.1 to 1.2 V)"),
    ({"vds": 0.0999}, "VDS = 0.0999 V lies outside the table (0.1 to 1.2 V)"),
    ({"vsb": 0.6001}, "VSB = 0.6001 V lies outside the table (0 to 0.6 V)"),
    ({"vsb": -0.0001}, "VSB = -0.0001 V lies outside the table (0 to 0.6 V)"),
    ({"l_um": 0.15}, "L = 0.15 um is not a length of the table (0.13, 0.18, 0.26, 0.5, 1 um)"),
])
def test_density_lookup_outside_the_grid_fails(nmos, change, reason):
    point = {"l_um": 0.13, "id_per_um": 1e-5, "vds": 0.6, "vsb": 0.0, **change}
    with pytest.raises(tables.TableError, match=re.escape(reason)):
        nmos.at_density("tt_27c", **point)


@pytest.mark.parametrize("device, corner, point", [
    ("sg13_lv_nmos", "ss_85c", tables.Point(l_um=0.13, vgs=0.587, vds=0.74, vsb=0.41)),
    ("sg13_lv_pmos", "ff_0c", tables.Point(l_um=0.26, vgs=0.63, vds=0.55, vsb=0.13)),
    ("sg13_lv_nmos", "ss_85c", tables.Point(l_um=0.13, vgs=0.587, vds=0.74, vsb=0.41, fingers=40)),
    ("sg13_lv_pmos", "ff_0c", tables.Point(l_um=0.26, vgs=0.63, vds=0.55, vsb=0.13, fingers=6)),
], ids=["nmos_32_fingers", "pmos_32_fingers", "nmos_40_fingers", "pmos_6_fingers"])
def test_density_lookup_against_a_second_simulation(committed, device, corner, point, tmp_path):
    table = committed[device]
    width_um = tables.FINGER_UM * point.fingers
    chosen = tables.choose(tables.corners(REPOSITORY), [corner])[0]
    operating = tables.simulate_point(device, chosen, point, tmp_path / "run")
    looked_up = table.at_density(corner, l_um=point.l_um, id_per_um=operating["id"] / width_um,
                                 vds=point.vds, vsb=point.vsb, fingers=point.fingers)
    assert looked_up["vgs"] == pytest.approx(point.vgs, abs=2e-3)
    for quantity in ("gm", "gds", "cgs", "cgd", "csb", "cdg"):
        assert looked_up[quantity] * width_um == pytest.approx(operating[quantity], rel=0.02), quantity


# Finger count

@pytest.mark.parametrize("device", tables.DEVICES)
def test_lookups_at_the_base_finger_count_equal_the_default(committed, device):
    table = committed[device]
    point = {"l_um": 0.26, "vds": 0.7, "vsb": 0.2}
    assert table.at("tt_27c", gm_id=12.0, fingers=tables.FINGERS, **point) == table.at(
        "tt_27c", gm_id=12.0, **point)
    assert table.at_density("tt_27c", id_per_um=1e-6, fingers=tables.FINGERS, **point) == table.at_density(
        "tt_27c", id_per_um=1e-6, **point)


@pytest.mark.parametrize("fingers", [3, 21, 1, 0, -2, True, 20.0])
@pytest.mark.parametrize("lookup", ["at", "at_density"])
def test_lookup_refuses_a_finger_count_that_is_not_even(nmos, lookup, fingers):
    entry = {"gm_id": 12.0} if lookup == "at" else {"id_per_um": 1e-5}
    reason = (f"fingers must be an even whole number of at least 2, not {fingers!r}; "
              "an odd count changes the kit's drain junction")
    with pytest.raises(tables.TableError, match=re.escape(reason)):
        getattr(nmos, lookup)("tt_27c", l_um=0.13, vds=0.6, vsb=0.0, fingers=fingers, **entry)


# Transcapacitances

def test_drain_row_in_saturation(nmos):
    # L = 0.13 um, VGS = 0.55 V, VDS = 1.0 V and VSB = 0.3 V, where VDSsat is about 0.16 V
    c, l, b, d, g = CORNERS.index("tt_27c"), 0, 1, 7, 22
    cdg, cds, cdb, cgd = (nmos.arrays[quantity][c, l, b, d, g] for quantity in ("cdg", "cds", "cdb", "cgd"))
    assert cdg > cgd

    # The drain row is PSP's cdd with the overlap and the junction. In saturation
    # the intrinsic cdd is near zero, so the row is the overlap, which cgd holds,
    # plus the junction, which cdb holds. The row itself is about 1.1 cdg here.
    row = cdg + cds + cdb
    assert row == pytest.approx(cgd + cdb, abs=0.05 * cdg)


# Lookup against a hand calculation

SLOPE = 1.3 * 0.025852  # n UT at 27 C, V
SPECIFIC = 2e-6  # A/um


def threshold(vsb):
    return 0.40 + 0.12 * vsb


# Capacitances of the EKV table in F/um, and its edge terms in F/um times
# fingers at VDS = 0, which rise as 1 + VDS so that a mix-up of axes shows
CAPACITANCES = {"cgs": 1e-15, "cgd": 0.4e-15, "cgb": 0.1e-15, "cdb": 0.2e-15, "csb": 0.3e-15, "cdg": 0.6e-15,
                "cds": -0.2e-15, "csg": 1.2e-15, "csd": 0.01e-15}
EDGE_TERMS = {"cgs": 0.8e-15, "cgd": 0.3e-15, "csb": 1.6e-15, "cdg": 0.25e-15, "csg": 0.7e-15}


def ekv_data(dip=False):
    """The entries of a table of the EKV long-channel model, whose gm/ID and ID/W invert in closed form."""
    vgs = tables.vgs_grid()
    shape = (1, len(tables.L_UM), len(tables.VSB), len(tables.VDS), len(vgs))
    grid_vsb = np.array(tables.VSB)[None, None, :, None, None]
    grid_vds = np.array(tables.VDS)[None, None, None, :, None]
    v = (vgs[None, None, None, None, :] - threshold(grid_vsb)) / SLOPE
    q = np.logaddexp(0, v / 2)
    current = SPECIFIC * q ** 2 * (1 + 0.1 * grid_vds)
    gm = current * (1 - np.exp(-q)) / (q * SLOPE)
    if dip:
        gm = np.where(vgs < 0.1, gm * np.exp(-(0.1 - vgs) / 0.2), gm)
    ones = np.ones(shape)
    data = stored("sg13_lv_nmos")
    data.update(corners=np.array(["tt_27c"]), corner_process=np.array(["tt"]), corner_temp=np.array([27.0]),
                corner_res=np.array(["res_typ"]), corner_cap=np.array(["cap_typ"]),
                id=current * ones, gm=gm * ones, gds=0.1 * current / (1 + 0.1 * grid_vds) * ones,
                gmb=0.2 * gm * ones, vth=threshold(grid_vsb) * ones,
                **{quantity: value * ones for quantity, value in CAPACITANCES.items()},
                **{f"edge_{quantity}": value * (1 + grid_vds) * ones for quantity, value in EDGE_TERMS.items()})
    return data


def ekv_table(path, dip=False):
    return load(save(path, ekv_data(dip)), corners=["tt_27c"])


def ekv_point(gm_id, vds, vsb):
    """VGS and ID/W at a gm/ID, from (1 - exp(-q)) / q = gm/ID n UT."""
    target = gm_id * SLOPE
    low, high = 1e-9, 60.0
    for _ in range(200):
        middle = (low + high) / 2
        if (1 - math.exp(-middle)) / middle > target:
            low = middle
        else:
            high = middle
    q = (low + high) / 2
    vgs = threshold(vsb) + SLOPE * 2 * math.log(math.expm1(q))
    return vgs, SPECIFIC * q ** 2 * (1 + 0.1 * vds)


@pytest.mark.parametrize("gm_id, vds, vsb", [(20.0, 0.45, 0.15), (12.5, 0.75, 0.45), (7.0, 1.05, 0.5)])
def test_lookup_against_the_ekv_model(tmp_path, gm_id, vds, vsb):
    table = ekv_table(tmp_path / "ekv.npz")
    point = table.at("tt_27c", l_um=0.26, gm_id=gm_id, vds=vds, vsb=vsb)
    vgs, current = ekv_point(gm_id, vds, vsb)
    assert point["vgs"] == pytest.approx(vgs, abs=1e-3)
    assert point["id"] == pytest.approx(current, rel=5e-3)
    assert point["gm"] / point["id"] == pytest.approx(gm_id, rel=5e-3)


def test_lookup_takes_the_strong_side_of_the_peak(tmp_path):
    table = ekv_table(tmp_path / "ekv.npz", dip=True)
    c = table.arrays["gm"][0, 0, 0, 0] / table.arrays["id"][0, 0, 0, 0]
    below_peak = float(c[1])
    assert below_peak < c.max()
    point = table.at("tt_27c", l_um=0.13, gm_id=below_peak, vds=0.1, vsb=0.0)
    vgs, _ = ekv_point(below_peak, 0.1, 0.0)
    assert point["vgs"] == pytest.approx(vgs, abs=1e-3) and point["vgs"] > 0.1


def ekv_density_point(id_per_um, vds, vsb):
    """VGS and gm/ID at a current density, from ID/W = IS q^2 (1 + 0.1 VDS)."""
    q = math.sqrt(id_per_um / (SPECIFIC * (1 + 0.1 * vds)))
    vgs = threshold(vsb) + 2 * SLOPE * math.log(math.expm1(q))
    return vgs, (1 - math.exp(-q)) / (q * SLOPE)


@pytest.mark.parametrize("density, vds, vsb", [
    (1e-8, 0.45, 0.15), (1e-6, 0.75, 0.45), (4e-6, 0.2, 0.05), (1e-4, 1.05, 0.5),
])
def test_density_lookup_against_the_ekv_model(tmp_path, density, vds, vsb):
    table = ekv_table(tmp_path / "ekv.npz")
    point = table.at_density("tt_27c", l_um=0.26, id_per_um=density, vds=vds, vsb=vsb)
    vgs, gm_id = ekv_density_point(density, vds, vsb)
    assert point["id"] == pytest.approx(density, rel=1e-8)
    assert point["vgs"] == pytest.approx(vgs, abs=1e-4)
    assert point["gm_id"] == pytest.approx(gm_id, rel=1e-3)


# One node of the EKV table, at L = 0.26 um, VSB = 0.3 V and VDS = 0.6 V
NODE = (0, tables.L_UM.index(0.26), tables.VSB.index(0.3), tables.VDS.index(0.6))
NODE_NAME = "L = 0.26 um, VDS = 0.6 V, VSB = 0.3 V"


def test_density_lookup_starts_above_gm_that_is_not_positive(tmp_path):
    data = ekv_data()
    data["gm"][NODE][:5] = [0.0, -1e-12, 0.0, -1e-15, 0.0]
    table = load(save(tmp_path / "ekv.npz", data), corners=["tt_27c"])

    # Lookups above VGS = 0.1 V
    density = float(data["id"][NODE][12])
    for vds, vsb in ((0.6, 0.3), (0.55, 0.4)):
        point = table.at_density("tt_27c", l_um=0.26, id_per_um=density, vds=vds, vsb=vsb)
        vgs, gm_id = ekv_density_point(density, vds, vsb)
        assert point["vgs"] == pytest.approx(vgs, abs=1e-4)
        assert point["gm_id"] == pytest.approx(gm_id, rel=1e-3)

    # Refused below VGS = 0.125 V, where the node's curves begin
    low = float(data["id"][NODE][3])
    reason = (f"ID/W = {low:.4g} A/um lies outside the table ({data['id'][NODE][5]:.3g} to "
              f"{data['id'][NODE][-1]:.3g} A/um) at {NODE_NAME}")
    with pytest.raises(tables.TableError, match=re.escape(reason)):
        table.at_density("tt_27c", l_um=0.26, id_per_um=low, vds=0.6, vsb=0.3)


@pytest.mark.parametrize("quantity, positive", [("gm", 0), ("gmb", 1)], ids=["gm_nowhere", "gmb_only_at_the_top"])
def test_density_lookup_node_without_positive_values_fails(tmp_path, quantity, positive):
    data = ekv_data()
    count = len(tables.vgs_grid()) - positive
    data[quantity][NODE][:count] = np.where(np.arange(count) % 2, 0.0, -data[quantity][NODE][:count])
    table = load(save(tmp_path / "ekv.npz", data), corners=["tt_27c"])
    with pytest.raises(tables.TableError,
                       match=re.escape(f"id, gm, gds and gmb are not positive above any VGS at {NODE_NAME}")):
        table.at_density("tt_27c", l_um=0.26, id_per_um=1e-6, vds=0.75, vsb=0.45)


@pytest.mark.xfail(strict=True, raises=tables.TableError,
                   reason="listed miss: a non-positive value inside a VGS curve drops the curve below it")
def test_density_lookup_keeps_the_curve_below_a_single_value_that_is_not_positive(tmp_path):
    data = ekv_data()
    step = round(0.6 / tables.VGS_STEP)
    data["gds"][NODE][step] = 0.0
    assert tables.vgs_grid()[step] == 0.6 and np.all(data["gds"][NODE][:step] > 0)
    table = load(save(tmp_path / "ekv.npz", data), corners=["tt_27c"])
    point = table.at_density("tt_27c", l_um=0.26, id_per_um=1e-8, vds=1.05, vsb=0.45)
    vgs, gm_id = ekv_density_point(1e-8, 1.05, 0.45)
    assert point["vgs"] == pytest.approx(vgs, abs=1e-4)
    assert point["gm_id"] == pytest.approx(gm_id, rel=1e-3)


@pytest.mark.parametrize("fingers", [2, 64])
@pytest.mark.parametrize("lookup, entry", [("at", {"gm_id": 12.5}), ("at_density", {"id_per_um": 1e-6})])
def test_lookup_follows_the_finger_count_on_the_ekv_table(tmp_path, lookup, entry, fingers):
    table = ekv_table(tmp_path / "ekv.npz")
    point = {"l_um": 0.26, "vds": 0.75, "vsb": 0.45, **entry}
    base = getattr(table, lookup)("tt_27c", **point)
    moved = getattr(table, lookup)("tt_27c", fingers=fingers, **point)

    # Edge quantities by the 1/fingers law
    term = 1 / fingers - 1 / tables.FINGERS
    for quantity, edge in EDGE_TERMS.items():
        expected = CAPACITANCES[quantity] + edge * (1 + 0.75) * term
        assert moved[quantity] == pytest.approx(expected, rel=1e-9), quantity

    # Everything else as at the base count
    assert {name: value for name, value in moved.items() if name not in tables.EDGE} == {
        name: value for name, value in base.items() if name not in tables.EDGE}
    assert set(moved) == set(base) == {"vgs", "gm_id", *tables.OUTPUTS}


# Reading a table

def test_load_refuses_other_kit_version():
    with pytest.raises(tables.TableError, match="was built on 'ihp-sg13g2 .*', not on 'ihp-sg13g2 0.0'"):
        load(COMMITTED / "sg13_lv_nmos.npz", version="ihp-sg13g2 0.0")


@pytest.mark.parametrize("corners", [CORNERS[:-1], CORNERS + ["sf_27c"], ["tt_27c"]])
def test_load_refuses_other_corners(corners):
    with pytest.raises(tables.TableError, match="holds the corners tt_0c"):
        load(COMMITTED / "sg13_lv_nmos.npz", corners=corners)


def test_load_refuses_other_device():
    with pytest.raises(tables.TableError, match="is for sg13_lv_pmos, not sg13_lv_nmos"):
        tables.Table.load(COMMITTED / "sg13_lv_pmos.npz", kit_version=kit.version(), corners=CORNERS,
                          device="sg13_lv_nmos")


def test_load_missing_file(tmp_path):
    with pytest.raises(tables.TableError, match="does not exist"):
        load(tmp_path / "none.npz")


def test_load_garbled_file(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes((COMMITTED / "sg13_lv_nmos.npz").read_bytes()[:5000])
    with pytest.raises(tables.TableError, match="cannot be read"):
        load(path)


@pytest.mark.parametrize("key", ["kit_version", "corners", "gds", "vgs", "fingers", "edge_fingers", "edge_csb"])
def test_load_missing_entry(tmp_path, key):
    data = stored("sg13_lv_nmos")
    del data[key]
    with pytest.raises(tables.TableError, match=f"has no '{key}'"):
        load(save(tmp_path / "short.npz", data))


def test_load_value_not_finite(tmp_path):
    with pytest.raises(tables.TableError, match="'cgd' holds a value that is not finite"):
        load(save(tmp_path / "nan.npz", changed(stored("sg13_lv_nmos"), "cgd", (2, 1, 1, 1, 1), math.nan)))


@pytest.mark.parametrize("quantity", ["gm", "edge_cgd"])
def test_load_wrong_shape(tmp_path, quantity):
    data = stored("sg13_lv_nmos")
    data[quantity] = data[quantity][:, :, :, :, :-1]
    with pytest.raises(tables.TableError, match=f"'{quantity}' has the shape"):
        load(save(tmp_path / "shape.npz", data))


# The tables command

def project(tmp_path):
    root = tmp_path / "work"
    (root / "signoff").mkdir(parents=True)
    shutil.copy(REPOSITORY / "signoff" / "bpf.limits.toml", root / "signoff")
    shutil.copytree(COMMITTED, root / "tables")
    return root


def contents(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


def without_ngspice():
    folders = [folder for folder in os.environ["PATH"].split(os.pathsep)
               if not (Path(folder) / "ngspice").exists()]
    return os.pathsep.join(folders)


@pytest.mark.parametrize("arguments, environment, reason", [
    (["--corner", "tt_25c"], {}, "unknown corner 'tt_25c' (known: tt_0c, "),
    (["--kit", "nokit"], {}, "kit nokit is not supported (armgyrator knows only ihp-sg13g2)"),
    ([], {"PDK_ROOT": None}, "PDK_ROOT is not set"),
    ([], {"PATH": without_ngspice()}, "ngspice not found"),
    (["--corner", "tt_27c"], {}, "the committed tables hold every corner; write a subset of corners with --into"),
    (["--corner", "tt_27c", "--into", "./tables/"], {},
     "the committed tables hold every corner; write a subset of corners with --into"),
    (["-j", "0"], {}, "-j must be at least 1, not 0"),
])
def test_tables_command_fails_cleanly(tmp_path, monkeypatch, armgyrator, arguments, environment, reason):
    root = project(tmp_path)
    before = contents(root / "tables")
    for name, value in environment.items():
        if value is None:
            monkeypatch.delenv(name)
        else:
            monkeypatch.setenv(name, value)
    done = armgyrator("tables", *arguments, cwd=root)
    assert done.returncode != 0
    assert done.stderr == f"armgyrator tables: {reason}\n" or (
        reason.endswith(", ") and done.stderr.startswith(f"armgyrator tables: {reason}")
        and done.stderr.count("\n") == 1)
    assert contents(root / "tables") == before


def test_check_command_on_one_corner(tmp_path, armgyrator):
    root = project(tmp_path)
    done = armgyrator("tables", "--check", "--corner", "tt_27c", cwd=root)
    assert done.returncode == 0, done.stderr
    checked = [line for line in done.stdout.splitlines() if line.startswith("tables check: sg13_")]
    assert [line.split(":")[1].split()[1] for line in checked] == ["tt_27c", "tt_27c"]


@pytest.mark.parametrize("arguments, reason", [
    (["--kit", "nokit"], "kit nokit is not supported (armgyrator knows only ihp-sg13g2)"),
    (["--corner", "tt_25c"], "unknown corner 'tt_25c' (known: tt_0c, "),
])
def test_check_command_fails_cleanly(tmp_path, armgyrator, arguments, reason):
    done = armgyrator("tables", "--check", *arguments, cwd=project(tmp_path))
    assert done.returncode != 0
    assert done.stderr.startswith(f"armgyrator tables: {reason}") and done.stderr.count("\n") == 1
