import os
import shlex
import tomllib
from pathlib import Path

import pytest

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
        assert printed.count(f"  {bench}: failed: ") == len(crossed.CROSSED)
    assert "crossings =" not in printed and "bw_mhz =" not in printed
    if fake != "missing":
        for corner in crossed.CROSSED:
            assert f".temp {corner.temp:g}" in (out / corner.name / "ac" / "ac.sp").read_text()
