import shutil

import pytest
import yaml

from ellfoldsize import design

SKY130 = "designs/sky130.yaml"


def edited(tmp_path, change):
    data = yaml.safe_load(open(SKY130))
    change(data)
    path = tmp_path / "designs" / "edited.yaml"
    path.parent.mkdir()
    path.write_text(yaml.safe_dump(data))
    return path


def test_sky130_loads():
    loaded = design.load(SKY130)
    assert loaded.kit == "sky130"
    assert set(loaded.groups) == set(design.AMP_DEVICES)
    assert loaded.groups["ML1"].units == 8 and loaded.groups["ML2"].units == 6
    assert loaded.bench["refs_v"] == [1.12, 1.22, 1.32]


def test_every_group_gives_a_reason():
    for group in design.load(SKY130).groups.values():
        assert group.why.strip()


def test_unknown_kit(tmp_path):
    with pytest.raises(design.DesignError, match="unknown kit 'nokit'"):
        design.load(edited(tmp_path, lambda data: data.update(kit="nokit")))


def test_missing_group(tmp_path):
    with pytest.raises(design.DesignError, match="missing key 'MC'"):
        design.load(edited(tmp_path, lambda data: data["three_level_amp"]["groups"].pop("MC")))


def test_pair_sides_must_match(tmp_path):
    with pytest.raises(design.DesignError, match="ML1 and ML2"):
        design.load(edited(tmp_path, lambda data: data["three_level_amp"]["groups"]["ML2"].update(w=15)))


@pytest.mark.parametrize("units", [0, 1.5, True, "8"])
def test_bad_unit_count(tmp_path, units):
    with pytest.raises(design.DesignError, match="units"):
        design.load(edited(tmp_path, lambda data: data["three_level_amp"]["groups"]["MT"].update(units=units)))


@pytest.mark.parametrize("refs", [[1.22, 1.12, 1.32], [1.12, 1.22], [1.12, 1.12, 1.32]])
def test_references_must_rise(tmp_path, refs):
    with pytest.raises(design.DesignError, match="refs_v"):
        design.load(edited(tmp_path, lambda data: data["three_level_amp"]["bench"].update(refs_v=refs)))


def test_sweep_must_span_references(tmp_path):
    with pytest.raises(design.DesignError, match="sweep_v"):
        design.load(edited(tmp_path, lambda data: data["three_level_amp"]["bench"].update(sweep_v=[1.13, 1.52])))


def test_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="no such design file"):
        design.load(tmp_path / "absent.yaml")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("kit: [sky130\n  supply_v: : :\n")
    with pytest.raises(design.DesignError, match="YAML"):
        design.load(path)


def test_not_a_mapping(tmp_path):
    path = tmp_path / "list.yaml"
    path.write_text("- sky130\n")
    with pytest.raises(design.DesignError, match="not a mapping"):
        design.load(path)
