import os
import shlex
import tomllib
from pathlib import Path

import pytest

from ellfoldsize import kits
from ellfoldsize.benches import block_ac, crossed, dc_post

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "folding_sky130.toml"

# stand-ins for ngspice: one that fails, one that writes a raw file no reader takes
FAKES = {
    "fails": "#!/bin/sh\nexit 1\n",
    "garbled": "#!/bin/sh\nfor deck; do :; done\n"
               "raw=$(sed -n 's/^write \\([^ ]*\\).*/\\1/p' \"$deck\" | head -n 1)\n"
               "echo garbled > \"$raw\"\n",
}


def fake_ngspice(folder: Path, text: str) -> Path:
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(text)
    script.chmod(0o755)
    return folder


@pytest.mark.parametrize("bench, parser", [("dc", dc_post.parse_args), ("ac", block_ac.parse_args)])
def test_post_options_follow_the_signoff_config(bench, parser):
    benches = {entry["name"]: entry for entry in tomllib.loads(CONFIG.read_text())["bench"]}
    given = vars(parser(shlex.split(benches[bench]["post"])[3:]))
    ours = vars(crossed.post_args(bench, Path(given["raw"]), Path(given["limits"])))
    assert ours == given


@pytest.mark.parametrize("fake", ["fails", "garbled", "missing"])
def test_a_bench_that_cannot_run_fails_its_corner(fake, tmp_path, monkeypatch, capsys):
    if fake == "missing":
        (tmp_path / "empty").mkdir()
        monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    else:
        monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path / 'bin', FAKES[fake])}:{os.environ['PATH']}")
    out = tmp_path / "crossed"
    assert crossed.main(["--out", str(out), "--jobs", "2"]) == 1

    printed = capsys.readouterr().out
    for bench in crossed.BENCHES:
        assert (out / "benches" / f"{bench}.sp").is_file()
        assert printed.count(f"  {bench}: failed: ") == len(crossed.CROSSED["sky130"])
    assert "crossings =" not in printed and "bw_mhz =" not in printed
    if fake != "missing":
        for corner in crossed.CROSSED["sky130"]:
            assert f".temp {corner.temp:g}" in (out / corner.name / "ac" / "ac.sp").read_text()


@pytest.mark.parametrize("kit", [kits.SKY130, kits.SG13G2], ids=lambda kit: kit.name)
def test_crossed_corners_lie_at_the_ends_of_the_locked_ranges(kit):
    locked = kit.corners()
    supplies = {corner.vdd for corner in locked}
    passives = {corner.passives for corner in locked} - {"nom"}
    crossed_corners = crossed.CROSSED[kit.name]
    assert len({corner.name for corner in crossed_corners}) == len(crossed_corners) == 4
    for corner in crossed_corners:
        assert corner.vdd in supplies and corner.passives in passives, corner
        assert (corner.process, corner.vdd, corner.temp, corner.passives) not in \
            {(item.process, item.vdd, item.temp, item.passives) for item in locked}, corner
        assert kit.corner_library(corner)


def test_sg13g2_crossed_corners_hold_the_skews_at_nominal_supply():
    nominal = kits.corner(kits.SG13G2, "tt")
    skews = [corner for corner in crossed.CROSSED["sg13g2"] if corner.temp == nominal.temp]
    assert {(corner.process, corner.passives) for corner in skews} == {("ff", "wcs"), ("ss", "bcs")}
    assert all(corner.vdd == nominal.vdd for corner in skews)


def test_a_kit_without_crossed_corners_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delitem(crossed.CROSSED, "sg13g2")
    assert crossed.main(["--design", "designs/sg13g2.yaml", "--out", str(tmp_path / "crossed")]) == 1
    assert "no crossed corners for kit sg13g2" in capsys.readouterr().out


def test_an_sg13g2_bench_that_cannot_run_fails_its_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", f"{fake_ngspice(tmp_path / 'bin', FAKES['fails'])}:{os.environ['PATH']}")
    assert crossed.main(["--design", "designs/sg13g2.yaml", "--out", str(tmp_path / "crossed"), "--jobs", "1"]) == 1
    printed = capsys.readouterr().out
    for bench in crossed.BENCHES:
        assert printed.count(f"  {bench}: failed: ") == len(crossed.CROSSED["sg13g2"])
    assert "ss_high_supply_cold (ss, 1.32 V, -40 C, passives wcs)" in printed
