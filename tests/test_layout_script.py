import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from ellfoldsize import design
from ellfoldsize.layout import magic, placement


@pytest.fixture(scope="module")
def script(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    plan = placement.amp_placement(design.load("designs/sky130.yaml"))
    return magic.write_script(plan, "sky130_fd_pr__nfet_01v8", folder / "gds" / "amp.gds", folder / "amp.tcl").read_text()


def test_one_instance_per_unit(script):
    plan = placement.amp_placement(design.load("designs/sky130.yaml"))
    assert script.count("getcell ") == sum(len(row.units) for row in plan.rows)


def test_unit_cells_use_the_kit_generator(script):
    cells = re.findall(r"^load (\S+) -silent$", script, re.M)
    assert cells[-1] == "three_level_amp"
    assert len(cells) == 5
    assert script.count("sky130::sky130_fd_pr__nfet_01v8_draw") == 4


def test_ports_are_labelled_in_order(script):
    labels = re.findall(r"^label (\S+) FreeSans 0 0 0 0 c (\S+)\nport make (\d+)$", script, re.M)
    assert [name for name, _, _ in labels] == list(design.AMP_PORTS)
    assert [int(index) for _, _, index in labels] == list(range(1, len(design.AMP_PORTS) + 1))
    assert all(layer in ("metal1", "metal2") for _, layer, _ in labels)


def test_guard_ring_is_drawn(script):
    for layer in ("psd", "psc", "mcon"):
        assert script.count(f"paint {layer}") >= 4


def test_boxes_are_in_microns(script):
    for line in script.splitlines():
        if line.startswith("box "):
            assert all(word.endswith("um") for word in line.split()[1:]), line


FAULTS = sorted(Path("tests/faults").glob("*.patch"))


def test_every_listed_fault_patch_exists():
    config = tomllib.loads(Path("signoff/folding_sky130.toml").read_text())
    listed = {fault["patch"] for fault in config.get("fault", []) if "patch" in fault}
    assert listed == {path.as_posix() for path in FAULTS}


@pytest.mark.parametrize("patch", FAULTS, ids=[path.stem for path in FAULTS])
def test_fault_patch_says_so_and_applies(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
