import re
from dataclasses import replace
from pathlib import Path

import pytest

from ellfoldsize import kits


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_locked_corners_of_both_kits():
    for kit in kits.KITS.values():
        corners = kit.corners()
        assert [corner.name for corner in corners] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
        assert {corner.process for corner in corners} == {"tt", "ss", "ff"}
    assert kits.corner(kits.SKY130, "ss_cold") == kits.Corner("ss_cold", "ss", 1.62, -40.0, "high")
    assert kits.corner(kits.SG13G2, "ff_hot") == kits.Corner("ff_hot", "ff", 1.32, 125.0, "bcs")


GOOD = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[corner\\]\\]"),
    (GOOD.replace("temp = 27\n", ""), "corner tt .* no numeric temp"),
    (GOOD.replace("vdd = 1.8", "vdd = true"), "no numeric vdd"),
    (GOOD.replace('process = "tt"\n', ""), "no name or process"),
    (GOOD.replace('name = "tt"\n', ""), "corner #1 .* no name or process"),
    (GOOD + "[[corner\n", "can't be read"),
])
def test_bad_limits_file_fails(tmp_path, text, message):
    with pytest.raises(kits.KitError, match=message):
        kits.read_corners(write(tmp_path, text))


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(kits.KitError, match="not found"):
        kits.read_corners(tmp_path / "nokit.limits.toml")


def test_unknown_kit_and_corner_fail():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.get("nokit")
    with pytest.raises(kits.KitError, match="no corner 'sf_hot'"):
        kits.corner(kits.SKY130, "sf_hot")


def test_missing_kit_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError, match="kit sky130A not found"):
        kits.SKY130.library("tt")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        kits.SG13G2.library("tt")


# batch runs
def test_a_deck_runs_in_its_own_folder_and_leaves_its_log(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert kits.SKY130.run_ngspice(deck, tmp_path / "divider.log") == 0
    assert "v(b) = 5.000000e-01" in (tmp_path / "divider.log").read_text()


def test_a_broken_deck_returns_its_exit_code(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nR1 a 0\n.control\nop\nquit 3\n.endc\n.end\n")
    assert kits.SKY130.run_ngspice(deck, tmp_path / "broken.log") != 0


def test_a_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(kits.shutil, "which", lambda name: None)
    with pytest.raises(kits.KitError, match="ngspice is not on PATH"):
        kits.SKY130.run_ngspice(tmp_path / "any.sp", tmp_path / "any.log")


def test_corner_library_follows_the_passives():
    kit = kits.SKY130
    text = kit.corner_library(kits.corner(kit, "ss_hot"))
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text and ".param MC_MM_SWITCH=0" in text
    typical = kit.corner_library(kits.corner(kit, "tt"))
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical
    assert ".param MC_MM_SWITCH=1" in kit.corner_library(kits.corner(kit, "tt"), mismatch=True)


@pytest.mark.parametrize("corner", [kits.Corner("x", "ss", 1.62, 125.0, "wcs"), kits.Corner("x", "sf", 1.8, 27.0)],
                         ids=["passives", "process"])
def test_corner_library_refuses_what_it_cannot_compose(corner):
    with pytest.raises(kits.KitError):
        kits.SKY130.corner_library(corner)




# SG13G2: the kit's own sections of cornerMOSlv.lib and cornerRES.lib
SG13G2_SECTIONS = {"tt": ("mos_tt", "res_typ"), "ss_hot": ("mos_ss", "res_wcs"), "ss_cold": ("mos_ss", "res_wcs"),
                   "ff_hot": ("mos_ff", "res_bcs"), "ff_cold": ("mos_ff", "res_bcs")}


def sg13g2_sections(text):
    found = re.findall(r"^\.lib (\S+) (\S+)$", text, re.MULTILINE)
    return [(Path(path).name, section) for path, section in found]


@pytest.mark.parametrize("name", list(SG13G2_SECTIONS))
def test_sg13g2_corner_library_follows_process_and_passives(name):
    mos, res = SG13G2_SECTIONS[name]
    corner = kits.corner(kits.SG13G2, name)
    assert sg13g2_sections(kits.SG13G2.corner_library(corner)) == [("cornerMOSlv.lib", mos), ("cornerRES.lib", res)]
    mismatched = kits.SG13G2.corner_library(corner, mismatch=True)
    assert sg13g2_sections(mismatched) == [("cornerMOSlv.lib", f"{mos}_mismatch"), ("cornerRES.lib", f"{res}_mismatch")]


def test_sg13g2_corner_library_names_sections_the_kit_defines():
    root = kits.SG13G2.kit_root() / "libs.tech" / "ngspice" / "models"
    defined = {name: set(re.findall(r"^\.LIB (\S+)", (root / name).read_text(), re.MULTILINE | re.IGNORECASE))
               for name in ("cornerMOSlv.lib", "cornerRES.lib")}
    for corner in kits.SG13G2.corners():
        for mismatch in (False, True):
            text = kits.SG13G2.corner_library(corner, mismatch)
            assert all(Path(path).parent == root for path in re.findall(r"^\.lib (\S+)", text, re.MULTILINE))
            for file, section in sg13g2_sections(text):
                assert section in defined[file], (corner.name, file, section)


@pytest.mark.parametrize("passives", ["high", "typ", "WCS", ""])
def test_sg13g2_corner_library_refuses_garbled_passives(passives):
    with pytest.raises(kits.KitError, match=f"sg13g2: unknown passives corner '{passives}'"):
        kits.SG13G2.corner_library(kits.Corner("x", "ss", 1.08, 125.0, passives))


def test_sg13g2_corner_library_refuses_an_unknown_process():
    with pytest.raises(kits.KitError, match="unknown process corner 'sf'"):
        kits.SG13G2.corner_library(kits.Corner("x", "sf", 1.2, 27.0, "wcs"))


def test_corner_library_of_an_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="nokit: no library by passives"):
        replace(kits.SG13G2, name="nokit").corner_library(kits.corner(kits.SG13G2, "tt"))


def test_res_and_cap_must_agree(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "x"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\nres = "high"\ncap = "low"\n')
    with pytest.raises(kits.KitError, match="res 'high' and cap 'low'"):
        kits.read_corners(path)


@pytest.mark.parametrize("kit", [kits.SKY130, kits.SG13G2], ids=["sky130", "sg13g2"])
def test_crossed_corners_lie_outside_the_locked_ones(kit):
    from ellfoldsize.benches import crossed

    locked = {(corner.process, corner.vdd, corner.temp, corner.passives) for corner in kit.corners()}
    found = {(corner.process, corner.vdd, corner.temp, corner.passives) for corner in crossed.CROSSED[kit.name]}
    assert not found & locked
    low, high = min(corner.vdd for corner in kit.corners()), max(corner.vdd for corner in kit.corners())
    assert ("ff", low, 125.0) in {key[:3] for key in found} and ("ss", high, -40.0) in {key[:3] for key in found}
    for corner in crossed.CROSSED[kit.name]:
        kit.corner_library(corner)