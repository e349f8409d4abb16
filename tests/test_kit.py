"""Corner sections and the version of the kit."""

import shutil

import pytest

from armgyrator import kit


@pytest.mark.parametrize("corner, sections", [
    (("tt",), ("mos_tt", "res_typ", "cap_typ")),
    (("ss", "wcs", "wcs"), ("mos_ss", "res_wcs", "cap_wcs")),
    (("ff", "bcs", "bcs"), ("mos_ff", "res_bcs", "cap_bcs")),
    (("ss", "bcs", "wcs"), ("mos_ss", "res_bcs", "cap_wcs")),
])
def test_sections(corner, sections):
    assert tuple(kit.sections(*corner).values()) == sections


def test_mismatch_sections():
    assert tuple(kit.sections("tt", mismatch=True).values()) == ("mos_tt_mismatch", "res_typ_mismatch",
                                                                 "cap_typ_mismatch")
    assert tuple(kit.sections("ss", "wcs", "bcs", mismatch=True).values()) == ("mos_ss_mismatch",
                                                                                "res_wcs_mismatch",
                                                                                "cap_bcs_mismatch")


@pytest.mark.parametrize("corner, reason", [
    (("xx",), "process 'xx' has no cornerMOSlv section"),
    (("tt", "high"), "res corner 'high' is not one of typ, bcs or wcs"),
    (("tt", "typ", "low"), "cap corner 'low' is not one of typ, bcs or wcs"),
])
def test_unknown_sections(corner, reason):
    with pytest.raises(kit.KitError, match=reason):
        kit.sections(*corner)


def test_only_this_kit():
    kit.check_name("ihp-sg13g2")
    with pytest.raises(kit.KitError, match="kit nokit is not supported"):
        kit.check_name("nokit")


def test_version_names_the_kit_and_models():
    version = kit.version()
    assert version.startswith("ihp-sg13g2 ") and " lv-mos " in version
    assert version == kit.version()


def fake_kit(tmp_path, changelog="## [1.0] - 2026-01-01\n", models=True):
    base = tmp_path / "pdk" / "ihp-sg13g2"
    base.mkdir(parents=True)
    (base / "CHANGELOG.md").write_text(changelog)
    if models:
        for name in kit.MOS_MODEL_FILES:
            (base / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(kit.root() / name, base / name)
    return tmp_path / "pdk"


def test_version_follows_the_models(tmp_path, monkeypatch):
    real = kit.version()
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    assert kit.version() == "ihp-sg13g2 1.0 2026-01-01 " + real.split(" ", 3)[3]
    with open(kit.root() / kit.MOS_MODEL_FILES[2], "a") as stream:
        stream.write("* changed\n")
    assert kit.version().split()[-1] != real.split()[-1]


@pytest.mark.parametrize("changelog, models, reason", [
    ("no heading\n", True, "has no release heading"),
    ("## [1.0] - 2026-01-01\n", False, "cannot read the model file"),
])
def test_version_of_a_broken_kit(tmp_path, monkeypatch, changelog, models, reason):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, changelog, models)))
    with pytest.raises(kit.KitError, match=reason):
        kit.version()


def test_version_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.version()
