"""Device tables: the committed files, their rebuild, the second simulation and the lookup."""

import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from armgyrator import kit, tables

REPOSITORY = Path(__file__).resolve().parents[1]
COMMITTED = REPOSITORY / "tables"
CORNERS = ["tt_0c", "tt_85c", "ss_0c", "ss_85c", "ff_0c", "ff_85c", "tt_27c"]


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


# Committed tables

@pytest.mark.parametrize("device", tables.DEVICES)
def test_committed_table_names_generator_and_kit(device):
    data = stored(device)
    assert str(data["generator"]).startswith("armgyrator tables")
    assert str(data["kit_version"]) == kit.version()
    assert [str(name) for name in data["corners"]] == CORNERS
    assert str(data["device"]) == device
    assert tables.load(device, REPOSITORY).width_um == tables.WIDTH_UM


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


@pytest.mark.parametrize("order", [(1.005, 1.002), (1.002, 1.005)])
def test_difference_reports_the_worst_entry(tmp_path, order):
    data = stored("sg13_lv_nmos")
    edited = changed(changed(data, "cgs", (6, 1, 0, 2, 30), order[0]), "cgs", (6, 2, 1, 3, 30), order[1])
    found = tables.differences(load(save(tmp_path / "a.npz", data)), load(save(tmp_path / "b.npz", edited)),
                               "tt_27c")
    worst = "(1, 0, 2, 30)" if order[0] > order[1] else "(2, 1, 3, 30)"
    assert found == [f"cgs differs by 0.498% at index {worst} (2 entries)"]


# Second simulation

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("device", tables.DEVICES)
def test_second_simulation_agrees(device, corner, tmp_path):
    table = tables.load(device, REPOSITORY)
    chosen = tables.choose(tables.corners(REPOSITORY), [corner])[0]
    result = tables.second_simulation(table, chosen, tables.CHECK_POINTS[device], tmp_path / "run")
    assert tables.disagreements(result) == [], result
    others = {quantity: round(result[quantity][2], 2) for quantity in tables.OUTPUTS
              if abs(result[quantity][2]) > tables.CHECK_LIMIT_PCT}
    assert others == {}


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
    c, l, b, d, g = CORNERS.index("tt_27c"), 0, 1, 2, 22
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
    with pytest.raises(tables.TableError, match="corner 'ss_27c' is not in the table"):
        nmos.at("ss_27c", l_um=0.13, gm_id=12.0, vds=0.6, vsb=0.0)


def test_lookup_at_the_edges_of_the_grid(nmos):
    low = nmos.at("ff_85c", l_um=1.0, gm_id=10.0, vds=0.1, vsb=0.0)
    high = nmos.at("ff_85c", l_um=1.0, gm_id=10.0, vds=1.2, vsb=0.6)
    assert low["gds"] > high["gds"] and high["vgs"] > low["vgs"]


# Lookup against a hand calculation

SLOPE = 1.3 * 0.025852  # n UT at 27 C, V
SPECIFIC = 2e-6  # A/um


def threshold(vsb):
    return 0.40 + 0.12 * vsb


def ekv_table(path, dip=False):
    """A table of the EKV long-channel model, whose gm/ID inverts in closed form."""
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
                gmb=0.2 * gm * ones, vth=threshold(grid_vsb) * ones, cgs=1e-15 * ones, cgd=0.4e-15 * ones,
                cgb=0.1e-15 * ones, cdb=0.2e-15 * ones, csb=0.3e-15 * ones)
    return load(save(path, data), corners=["tt_27c"])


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


@pytest.mark.parametrize("key", ["kit_version", "corners", "gds", "vgs"])
def test_load_missing_entry(tmp_path, key):
    data = stored("sg13_lv_nmos")
    del data[key]
    with pytest.raises(tables.TableError, match=f"has no '{key}'"):
        load(save(tmp_path / "short.npz", data))


def test_load_value_not_finite(tmp_path):
    with pytest.raises(tables.TableError, match="'cgd' holds a value that is not finite"):
        load(save(tmp_path / "nan.npz", changed(stored("sg13_lv_nmos"), "cgd", (2, 1, 1, 1, 1), math.nan)))


def test_load_wrong_shape(tmp_path):
    data = stored("sg13_lv_nmos")
    data["gm"] = data["gm"][:, :, :, :, :-1]
    with pytest.raises(tables.TableError, match="'gm' has the shape"):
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


# Listed misses: near the edge of saturation the VDS grid of 0.1, 0.3 and
# 0.6 V is too coarse for gds and Cgd. They stay here as known misses.

KNEE = "listed miss: VDS lies near VDSsat, between the 0.3 and 0.6 V grid lines"


@pytest.mark.xfail(strict=True, reason=KNEE)
@pytest.mark.parametrize("device, point", [
    ("sg13_lv_nmos", tables.Point(l_um=1.0, vgs=0.7048, vds=0.4729, vsb=0.2721)),
    ("sg13_lv_pmos", tables.Point(l_um=0.5, vgs=0.6728, vds=0.4487, vsb=0.0805)),
])
def test_second_simulation_near_the_knee(device, point, tmp_path):
    table = tables.load(device, REPOSITORY)
    corner = tables.choose(tables.corners(REPOSITORY), ["tt_27c"])[0]
    result = tables.second_simulation(table, corner, point, tmp_path / "run")
    assert tables.disagreements(result) == [], result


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
