import re

import pytest

from ellfoldsize import design, junctions, netlist


@pytest.fixture(scope="module")
def loaded():
    return design.load("designs/sky130.yaml")


@pytest.fixture(scope="module")
def amp_text(loaded, tmp_path_factory):
    return netlist.render_amp(loaded, tmp_path_factory.mktemp("build")).read_text()


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_ports(amp_text):
    header = next(line for line in amp_text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == list(design.AMP_PORTS)


def test_no_multiplier(amp_text):
    assert not re.search(r"\bm\s*=", amp_text, re.IGNORECASE)


def test_units_repeat_with_their_nets(amp_text, loaded):
    lines = instances(amp_text)
    for name, (gate, source, drain) in design.AMP_DEVICES.items():
        group = loaded.groups[name]
        units = [line for line in lines if re.fullmatch(rf"X{name}_\d+", line[0])]
        assert len(units) == group.units
        for line in units:
            assert line[1:5] == [drain, gate, source, "VSS"]
            assert line[6:8] == [f"W={group.w:g}", f"L={group.l:g}"]
            assert line[8:] == junctions.unit(loaded.kit, group.w).parameters(loaded.kit).split()


def test_dummies_are_tied_off(amp_text):
    dummies = [line for line in instances(amp_text) if line[0].startswith("XD")]
    assert len(dummies) == 6
    assert all(line[1:5] == ["VSS"] * 4 for line in dummies)
    # a dummy's diffusions are drawn like any unit's
    for line in dummies:
        width = float(line[6].removeprefix("W="))
        assert line[8:] == junctions.unit("sky130", width).parameters("sky130").split()


def test_bench(loaded, tmp_path):
    text = netlist.render_amp_dc(loaded, tmp_path).read_text()
    assert text.splitlines()[0].startswith("amp_dc:")
    assert "VDD vdd 0 {vdd}" in text
    assert "RLOADA loada outa 1000" in text and "RLOADB loadb outb 1000" in text
    assert "dc VIN 0.92 1.52 0.001" in text
    assert "write amp_dc.raw v(vin) idiff" in text
    bias = [line.split() for line in text.splitlines() if line.startswith("XB")]
    assert len(bias) == loaded.groups["MT"].units + loaded.groups["MC"].units + 1
    assert all(line[8:] == junctions.unit("sky130", float(line[6].removeprefix("W="))).parameters("sky130").split()
               for line in bias)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
