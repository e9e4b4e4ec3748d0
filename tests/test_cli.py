import subprocess
import sys
from pathlib import Path

import pytest

from ellfoldsize import cli, search, sizing

ROOT = Path(__file__).resolve().parents[1]


def run(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "ellfoldsize", *arguments], cwd=cwd, capture_output=True,
                          text=True)


def files(folder):
    # signoff's own run folders are left out, since a signoff run beside the tests writes there
    signoff = Path(folder) / "signoff"
    return sorted(path for path in Path(folder).rglob("*") if signoff not in path.parents and path != signoff)


def test_predict_prints_bounds_first_tap_and_sizes():
    result = run("predict", "--kit", "sky130", "--corner", "ss_cold")
    assert result.returncode == 0, result.stderr
    for text in ("at ss_cold (ss, 1.62 V, -40 C)", "Vin(min) =", "Vin(max) =", "first tap: TAP1 >=",
                 "eq. (7)", "MB1", "ML1", "MU1", "MT", "MC"):
        assert text in result.stdout


@pytest.mark.parametrize("arguments, message", [
    (("predict", "--kit", "nokit", "--corner", "tt"), "unknown kit 'nokit'"),
    (("predict", "--kit", "sky130", "--corner", "nocorner"), "has no corner 'nocorner'"),
    (("predict", "--kit", "sky130", "--corner", "tt", "--design", "tests/cases/garbled_design.yaml"),
     "not readable as YAML"),
    (("predict", "--kit", "sky130", "--corner", "tt", "--design", "tests/cases/absent.yaml"), "no such design file"),
    (("predict", "--kit", "sg13g2", "--corner", "tt"), "designs/sg13g2.yaml: no amplifier cell for kit 'sg13g2'"),
    (("tables", "--kit", "nokit"), "unknown kit 'nokit'"),
    (("model", "--kit", "nokit"), "unknown kit 'nokit'"),
    (("model", "--kit", "sky130", "--corner", "nocorner"), "has no corner 'nocorner'"),
    (("model", "--kit", "sky130", "--jobs", "0"), "--jobs must be at least 1"),
    (("model", "--kit", "sky130", "--design", "tests/cases/garbled_design.yaml"), "not readable as YAML"),
    (("model", "--kit", "sky130", "--design", "tests/cases/absent.yaml"), "no such design file"),
    (("study", "--kit", "nokit"), "unknown kit 'nokit'"),
    (("size", "--kit", "nokit"), "unknown kit 'nokit'"),
    (("size", "--kit", "sky130", "--iterations", "0"), "--iterations must be at least 1"),
    (("tables", "--kit", "sky130", "--jobs", "0"), "--jobs must be at least 1"),
])
def test_bad_request_fails_clearly_and_writes_nothing(tmp_path, arguments, message):
    before = files(ROOT / "build")
    option = "--tables" if arguments[0] in ("predict", "model", "study") else "--out"
    result = run(*arguments, option, str(tmp_path / "out"))
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "out").exists()
    assert files(ROOT / "build") == before


def test_predict_without_tables_fails(tmp_path):
    result = run("predict", "--kit", "sky130", "--corner", "tt", "--tables", str(tmp_path))
    assert result.returncode == 2
    assert "make tables" in result.stderr


@pytest.mark.parametrize("text, message", [("kit: sky130\n", "no folding_block section"),
                                           ("supply_v: 1.8\n", "no kit named")])
def test_model_of_an_incomplete_design_fails(tmp_path, text, message):
    path = tmp_path / "design.yaml"
    path.write_text(text)
    result = run("model", "--kit", "sky130", "--design", str(path))
    assert result.returncode == 2
    assert message in result.stderr


def test_size_writes_the_refused_architectures_into_the_summary(tmp_path, monkeypatch):
    start = sizing.start("sky130")
    refusal = "A1 PMOS with its bulk at VDD, A2 and A3 NMOS: refused, none of 46 steps leaves a window"
    monkeypatch.setattr(search, "run", lambda *args, **kwargs: (start, None, 7, [refusal]))
    monkeypatch.setattr(sizing, "figures", lambda *args, **kwargs: {})
    monkeypatch.setattr(sizing, "report", lambda *args, **kwargs: ["figures"])
    monkeypatch.setattr(sizing, "windows", lambda *args, **kwargs: {})
    monkeypatch.setattr(sizing, "window_report", lambda *args, **kwargs: ["offset_blocks_fit: no"])
    out = tmp_path / "sky130.yaml"
    assert cli.main(["size", "--kit", "sky130", "--iterations", "7", "--out", str(out), "--jobs", "1"]) == 0
    text = out.read_text()
    assert "stopped after 7 evaluations.\n# Refused at the polarity boundary before any evaluation:\n" in text
    assert f"#   {refusal}\n# The behavioural model predicts:" in text
    assert "# figures\n# offset_blocks_fit: no\n" in text
