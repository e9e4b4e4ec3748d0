import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from cases.layout_cases import CELL, LAYOUT_CHECK, build_amp, ring, rows
from ellfoldsize.layout.check import CENTROID_TOLERANCE_UM, check_layout, design_inputs, main

ROOT = Path(__file__).resolve().parents[1]
BUILT_GDS = ROOT / "build" / "gds" / "three_level_amp.gds"
PAIRS = ("bottom", "lower", "upper")
ALL_ITEMS = [f"{pair} {part}" for pair in PAIRS for part in ("devices", "centroid", "dummies")] + ["guard ring"]


def run(tmp_path, kit="sky130", cell=CELL, **build):
    path = build_amp(tmp_path / "amp.gds", **build)
    return check_layout(path, kit, cell, **LAYOUT_CHECK)


def assert_fails(result, *names):
    assert not result.passed
    assert result.failed() == list(names), "\n".join(result.lines())


def reason(result, name):
    return result.item(name).reason


# Clean cell

def test_clean_cell_passes(tmp_path):
    result = run(tmp_path)
    assert result.passed, "\n".join(result.lines())
    assert [item.name for item in result.items] == ALL_ITEMS
    assert result.lines()[-1] == "LAYOUT CHECK PASS"
    assert "8 VIN and 6 REF1" in reason(result, "lower devices")
    assert "6 VIN and 8 REF3" in reason(result, "upper devices")


# Guard ring

@pytest.mark.parametrize("layer", ["licon", "mcon"])
@pytest.mark.parametrize("bar", [0, 2])
def test_ring_missing_one_contact_fails(tmp_path, layer, bar):
    result = run(tmp_path, rings=[ring(missing={"layer": layer, "index": 5, "bar": bar})])
    assert_fails(result, "guard ring")
    assert f"{layer} along the ring is broken" in reason(result, "guard ring")


@pytest.mark.xfail(strict=True, reason="known miss: where a full-width bar's array overlaps the "
                   "corner, the neighbours of a missing corner contact lie within one median gap")
@pytest.mark.parametrize("layer", ["licon", "mcon"])
def test_ring_missing_corner_contact_fails(tmp_path, layer):
    result = run(tmp_path, rings=[ring(missing={"layer": layer, "index": 0})])
    assert_fails(result, "guard ring")
    assert f"{layer} along the ring is broken" in reason(result, "guard ring")


@pytest.mark.parametrize("cuts, missing", [(("licon",), "mcon"), (("mcon",), "licon")])
def test_ring_without_one_contact_layer_fails(tmp_path, cuts, missing):
    result = run(tmp_path, rings=[ring(cuts=cuts)])
    assert_fails(result, "guard ring")
    assert reason(result, "guard ring").startswith(f"no {missing} on the ring;")


def test_ring_without_metal_fails(tmp_path):
    # The VSS label of the ring sits on its met1, so the tracks carry their own
    result = run(tmp_path, rings=[ring(layers=("tap", "li1"), joined=False)])
    assert_fails(result, "guard ring")
    assert "met1 over the tap ring is not closed" in reason(result, "guard ring")


def test_ring_gap_of_twice_the_median_passes(tmp_path):
    # licon gap is 0.17 um, so a gap of 0.34 um is just bridged
    result = run(tmp_path, rings=[ring(missing={"layer": "licon", "index": 5, "shift": 170})])
    assert result.passed, "\n".join(result.lines())


def test_ring_gap_just_past_twice_the_median_fails(tmp_path):
    result = run(tmp_path, rings=[ring(missing={"layer": "licon", "index": 5, "shift": 165})])
    assert_fails(result, "guard ring")
    assert "licon along the ring is broken" in reason(result, "guard ring")


def test_ring_cut_through_tap_and_metal_fails(tmp_path):
    cut = {"layers": ("tap", "li1", "met1"), "at": 0.5}
    result = run(tmp_path, rings=[ring(cut=cut)])
    assert_fails(result, "guard ring")
    assert reason(result, "guard ring") == "the substrate tap forms no closed ring"


def test_ring_cut_through_tap_only_fails(tmp_path):
    result = run(tmp_path, rings=[ring(cut={"layers": ("tap",), "at": 0.3})])
    assert_fails(result, "guard ring")


def test_ring_cut_through_metal_only_fails(tmp_path):
    result = run(tmp_path, rings=[ring(cut={"layers": ("met1",), "at": 0.3})])
    assert_fails(result, "guard ring")
    assert "met1 over the tap ring is not closed" in reason(result, "guard ring")


def test_no_ring_fails(tmp_path):
    result = run(tmp_path, rings=[])
    assert_fails(result, "guard ring")
    assert "no substrate tap" in reason(result, "guard ring")


def test_ring_leaving_a_pair_outside_fails(tmp_path):
    result = run(tmp_path, rings=[ring(rows=[0, 1])])
    assert_fails(result, "guard ring")
    assert "none of the 1 closed substrate tap rings encloses all 32 pair gates" in reason(result, "guard ring")


def test_ring_on_another_net_fails(tmp_path):
    result = run(tmp_path, rings=[ring(label="SUB", joined=False)])
    assert_fails(result, "guard ring")
    assert "on SUB, not VSS" in reason(result, "guard ring")


def test_ring_net_without_label_fails(tmp_path):
    result = run(tmp_path, unlabelled={"VSS"})
    assert_fails(result, "bottom dummies", "lower dummies", "upper dummies", "guard ring")
    assert "no label gives net VSS" in reason(result, "guard ring")


@pytest.mark.parametrize("broken_margin, good_margin", [(3000, 0), (0, 3000)])
def test_one_good_ring_of_two_nested_passes(tmp_path, broken_margin, good_margin):
    # The first ring carries the label and the VSS taps, the second is broken
    good = ring(margin=good_margin)
    broken = ring(margin=broken_margin, missing={"layer": "mcon", "index": 3})
    result = run(tmp_path, rings=[good, broken])
    assert result.passed, "\n".join(result.lines())


def test_two_broken_nested_rings_fail(tmp_path):
    inner = ring(missing={"layer": "mcon", "index": 3})
    outer = ring(margin=3000, cut={"layers": ("met1",), "at": 0.5})
    result = run(tmp_path, rings=[inner, outer])
    assert_fails(result, "guard ring")


# Centroid

def test_exchanged_adjacent_units_fail(tmp_path):
    result = run(tmp_path, rows=rows(lower={"sequence": "DBAABABAABABABAD"}))
    assert_fails(result, "lower centroid")


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_centroid_offset_at_limit_passes(tmp_path, axis, sign):
    # Moving one of two VIN units by 20 nm moves their centroid by 10 nm
    shift = [0, 0]
    shift[axis] = sign * 20
    result = run(tmp_path, rows=rows(bottom={"shift": {1: tuple(shift)}}))
    assert CENTROID_TOLERANCE_UM == pytest.approx(0.01)
    assert result.passed, "\n".join(result.lines())


@pytest.mark.parametrize("axis", [0, 1])
@pytest.mark.parametrize("sign", [1, -1])
def test_centroid_offset_past_limit_fails(tmp_path, axis, sign):
    shift = [0, 0]
    shift[axis] = sign * 25
    result = run(tmp_path, rows=rows(bottom={"shift": {1: tuple(shift)}}))
    assert_fails(result, "bottom centroid")


@pytest.mark.parametrize("bottom_shift, lower_shift, failing", [
    (25, 80, "bottom centroid"),
    (20, 85, "lower centroid"),
])
def test_centroid_offsets_of_two_pairs_in_both_orders(tmp_path, bottom_shift, lower_shift, failing):
    # One of eight lower VIN units moved by 80 nm gives 10 nm, 85 nm gives 10.6 nm
    changes = rows(bottom={"shift": {1: (bottom_shift, 0)}}, lower={"shift": {1: (lower_shift, 0)}})
    result = run(tmp_path, rows=changes)
    assert_fails(result, failing)


# Dummies

@pytest.mark.parametrize("sequence, end", [("ABBAD", "left"), ("DABBA", "right")])
def test_missing_dummy_fails(tmp_path, sequence, end):
    result = run(tmp_path, rows=rows(bottom={"sequence": sequence}))
    assert_fails(result, "bottom dummies")
    assert f"no device beyond the {end} end" in reason(result, "bottom dummies")


@pytest.mark.parametrize("sequence", ["XDABBAD", "DABBADX"])
def test_other_device_beyond_the_dummy_passes(tmp_path, sequence):
    result = run(tmp_path, rows=rows(bottom={"sequence": sequence}))
    assert result.passed, "\n".join(result.lines())


@pytest.mark.parametrize("sequence, end", [("DXABBAD", "left"), ("DABBAXD", "right")])
def test_other_device_between_dummy_and_pair_fails(tmp_path, sequence, end):
    result = run(tmp_path, rows=rows(bottom={"sequence": sequence}))
    assert_fails(result, "bottom dummies")
    assert f"beyond the {end} end of the row at y 7.500 is gated by BIAS" in reason(result, "bottom dummies")


@pytest.mark.parametrize("sequence", ["dABBAD", "DABBAd"])
def test_dummy_of_other_width_fails(tmp_path, sequence):
    result = run(tmp_path, rows=rows(bottom={"sequence": sequence}))
    assert_fails(result, "bottom dummies")
    assert "W 10.005" in reason(result, "bottom dummies")


# Finding the pairs

def test_ambiguous_partner_group_fails(tmp_path):
    # The REF1 drains on OUTA tie them to the VIN units of both top pairs
    result = run(tmp_path, rows=rows(lower={"drains": ("OUTA", "OUTA")}))
    assert "lower devices" in result.failed()
    assert "2 candidate groups of VIN devices" in reason(result, "lower devices")
    assert reason(result, "lower centroid") == "not checked, the pair was not found"


def test_pair_without_partner_fails(tmp_path):
    path = build_amp(tmp_path / "amp.gds")
    pairs = [{"name": "odd", "gates": ["REF1", "REF2"]}]
    result = check_layout(path, "sky130", CELL, pairs, "VSS", "VSS")
    assert_fails(result, "odd devices", "odd centroid", "odd dummies", "guard ring")
    assert "no REF1 device of NMOS W 10 L 0.5" in reason(result, "odd devices")


def test_reference_units_of_two_sizes_fail(tmp_path):
    result = run(tmp_path, rows=rows(bottom={"sequence": "DABbAD"}))
    assert_fails(result, "bottom devices", "bottom centroid", "bottom dummies")
    assert "devices gated by REF2 differ in size" in reason(result, "bottom devices")


def test_gate_net_without_label_fails(tmp_path):
    result = run(tmp_path, unlabelled={"REF1"})
    assert_fails(result, "lower devices", "lower centroid", "lower dummies")
    assert reason(result, "lower devices") == "no label gives net REF1"


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell(CELL)
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    result = check_layout(path, "sky130", CELL, **LAYOUT_CHECK)
    assert result.failed() == ["devices"] + ALL_ITEMS
    assert reason(result, "guard ring") == "no pair devices were found to enclose"


# Inputs

def test_missing_gds_fails(tmp_path):
    result = check_layout(tmp_path / "none.gds", "sky130", CELL, **LAYOUT_CHECK)
    assert_fails(result, "input")
    assert "no GDS file" in reason(result, "input")


@pytest.mark.parametrize("garble", ["truncated", "random", "empty", "header_only"])
def test_garbled_gds_fails(tmp_path, garble):
    data = build_amp(tmp_path / "amp.gds").read_bytes()
    garbled = {
        "truncated": data[: len(data) // 2],
        "random": os.urandom(4096),
        "empty": b"",
        "header_only": data[:64],
    }[garble]
    path = tmp_path / "garbled.gds"
    path.write_bytes(garbled)
    result = check_layout(path, "sky130", CELL, **LAYOUT_CHECK)
    assert_fails(result, "input")


def test_unknown_kit_fails(tmp_path):
    result = run(tmp_path, kit="nokit")
    assert_fails(result, "input")
    assert "unknown kit 'nokit'" in reason(result, "input")


def test_missing_cell_fails(tmp_path):
    result = run(tmp_path, cell="no_such_cell")
    assert_fails(result, "input")
    assert "no cell no_such_cell" in reason(result, "input")


def test_no_pairs_fails(tmp_path):
    path = build_amp(tmp_path / "amp.gds")
    result = check_layout(path, "sky130", CELL, [], "VSS", "VSS")
    assert_fails(result, "input")


# Command line

def write_design(tmp_path, drop=None, kit="sky130"):
    design = {"kit": kit, CELL: {"tail_ua": 15, "layout_check": LAYOUT_CHECK}}
    if drop == "kit":
        del design["kit"]
    elif drop == CELL:
        del design[CELL]
    elif drop == "layout_check":
        del design[CELL]["layout_check"]
    elif drop:
        design[CELL]["layout_check"] = {k: v for k, v in LAYOUT_CHECK.items() if k != drop}
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(design))
    return path


def cli(gds, design, capsys):
    code = main([str(gds), "--design", str(design), "--block", CELL])
    return code, capsys.readouterr().out.splitlines()


def test_cli_passes(tmp_path, capsys):
    code, lines = cli(build_amp(tmp_path / "amp.gds"), write_design(tmp_path), capsys)
    assert code == 0
    assert lines[-1] == "LAYOUT CHECK PASS"
    assert len(lines) == len(ALL_ITEMS) + 1


def test_cli_guard_ring_failure(tmp_path, capsys):
    gds = build_amp(tmp_path / "amp.gds", rings=[ring(missing={"layer": "licon", "index": 5})])
    code, lines = cli(gds, write_design(tmp_path), capsys)
    assert code == 1
    assert lines[-1] == "LAYOUT CHECK FAIL"
    assert [line for line in lines if line.startswith("FAIL")][0].startswith("FAIL guard ring:")


@pytest.mark.parametrize("key", ["kit", CELL, "layout_check", "pairs", "dummy_net", "ring_net"])
def test_cli_missing_yaml_key_fails(tmp_path, capsys, key):
    code, lines = cli(build_amp(tmp_path / "amp.gds"), write_design(tmp_path, drop=key), capsys)
    assert code == 1
    assert lines[-1] == "LAYOUT CHECK FAIL"
    assert lines[0].startswith("FAIL design:") and f"{key}" in lines[0] and "has no key" in lines[0]


def test_cli_unknown_kit_fails(tmp_path, capsys):
    code, lines = cli(build_amp(tmp_path / "amp.gds"), write_design(tmp_path, kit="nokit"), capsys)
    assert code == 1
    assert lines == ["FAIL input: unknown kit 'nokit' (known: sky130)", "LAYOUT CHECK FAIL"]


def test_cli_missing_and_garbled_design_fail(tmp_path, capsys):
    gds = build_amp(tmp_path / "amp.gds")
    code, lines = cli(gds, tmp_path / "none.yaml", capsys)
    assert code == 1 and "cannot read" in lines[0]
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("kit: [sky130\n")
    code, lines = cli(gds, garbled, capsys)
    assert code == 1 and "cannot parse" in lines[0]


def test_cli_missing_gds_fails(tmp_path, capsys):
    code, lines = cli(tmp_path / "none.gds", write_design(tmp_path), capsys)
    assert code == 1
    assert lines[0].startswith("FAIL input: no GDS file")


def test_module_runs_as_script(tmp_path):
    gds = build_amp(tmp_path / "amp.gds", rows=rows(bottom={"sequence": "ABBAD"}))
    command = [sys.executable, "-m", "ellfoldsize.layout.check", str(gds),
               "--design", str(write_design(tmp_path)), "--block", CELL]
    completed = subprocess.run(command, capture_output=True, text=True)
    assert completed.returncode == 1
    assert completed.stdout.splitlines()[-1] == "LAYOUT CHECK FAIL"


# Built cell

def test_built_cell_passes():
    # make test builds the cell first, so a missing file is a failure here
    inputs = design_inputs(ROOT / "designs" / "sky130.yaml", "three_level_amp")
    result = check_layout(BUILT_GDS, cell="three_level_amp", **inputs)
    assert result.passed, "\n".join(result.lines())
