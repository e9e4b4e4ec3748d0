import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pandas as pd
import pytest

from ellfoldsize import block, design, junctions, kits, mismatch, netlist
from ellfoldsize.benches import range_bench
from ellfoldsize.junctions import JunctionError
from ellfoldsize.layout import magic

ROOT = Path(__file__).resolve().parents[1]
SKY130 = ROOT / "designs" / "sky130.yaml"
SG13G2 = ROOT / "designs" / "sg13g2.yaml"
EXTRACTOR = ROOT / "tests" / "fixtures" / "extract_junctions.py"
FIXTURE = ROOT / "tests" / "fixtures" / "three_level_amp_junctions.csv"
SNIPPET = ROOT / "tests" / "cases" / "pex_snippet.spice"

# Hand calculation of one unit from each kit's own rules.
# SKY130, Magic's generator (sky130A.tcl ruleset): the diffusion ends diff_extension 0.29 um past the gate,
# because that exceeds gate_to_diffcont 0.145 um.
#   16 um: 16 x 0.29 = 4.64 um2, 2 x (16 + 0.29) = 32.58 um
#   10 um: 10 x 0.29 = 2.9 um2, 2 x (10 + 0.29) = 20.58 um
# SG13G2, SG13_dev PCells: GatPoly to Cont 0.11 (Cnt_f), Cont 0.16 (Cnt_a), Activ around Cont 0.07 (Cnt_c),
# 0.34 um in all, which is also the model's default z1.
#   10 um: 10 x 0.34 = 3.4 um2, 2 x (10 + 0.34) = 20.68 um
HAND = [
    ("sky130", 16.0, 4.64, 32.58, "AS=4.64 AD=4.64 PS=32.58 PD=32.58"),
    ("sky130", 10.0, 2.9, 20.58, "AS=2.9 AD=2.9 PS=20.58 PD=20.58"),
    ("sg13g2", 10.0, 3.4, 20.68, "AS=3.4p AD=3.4p PS=20.68u PD=20.68u"),
]
SKY130_RULES_UM = {"diff_extension": 0.29, "gate_to_diffcont": 0.145, "sub_surround": 0.18}
SG13G2_RULES_UM = {"Cnt_f": 0.11, "Cnt_a": 0.16, "Cnt_c": 0.07, "Act_b": 0.21, "NW_c": 0.31}
SG13G2_Z1_M = 0.34e-6

# The well under a row, worked from the rules.
# SKY130, two 16/0.15 um units: each diffusion 0.15 + 2 x 0.29 = 0.73 um long, the row 2 x 0.73 + 0.42 = 1.88 um,
# the well 16 + 2 x 0.18 = 16.36 um by 1.88 + 2 x 0.18 = 2.24 um: 36.6464 um2 and 2 x (16.36 + 2.24) = 37.2 um.
# SG13G2, three 10/0.13 um units: 0.13 + 2 x 0.34 = 0.81 um each, the row 3 x 0.81 + 2 x 0.21 = 2.85 um,
# the well 10 + 2 x 0.31 = 10.62 um by 2.85 + 2 x 0.31 = 3.47 um: 36.8514 um2 and 2 x (10.62 + 3.47) = 28.18 um.
# SKY130, one 4/1 um unit: 1 + 0.58 = 1.58 um, the well 4.36 um by 1.94 um: 8.4584 um2 and 12.6 um.
WELLS = [
    ("sky130", 2, 16.0, 0.15, 36.6464, 37.2),
    ("sg13g2", 3, 10.0, 0.13, 36.8514, 28.18),
    ("sky130", 1, 4.0, 1.0, 8.4584, 12.6),
]


def pdk_file(kit_name, *parts):
    path = kits.get(kit_name).kit_root().joinpath(*parts)
    assert path.is_file(), f"{path} is missing, so the rule can't be read"
    return path


# the kits' own rules
def test_sky130_rules_are_magics():
    text = pdk_file("sky130", "libs.tech", "magic", "sky130A.tcl").read_text()
    for name, value in SKY130_RULES_UM.items():
        found = re.findall(rf"dict set ruleset {name}\s+([\d.]+)", text)
        assert found == [f"{value:g}"], name
    extension = max(SKY130_RULES_UM["diff_extension"], SKY130_RULES_UM["gate_to_diffcont"])
    assert extension == magic.DIFF_EXTENSION == junctions.RULES["sky130"].extension_um == 0.29
    assert junctions.RULES["sky130"].spacing_um == magic.UNIT_SPACING == 0.42
    assert junctions.RULES["sky130"].well_enclosure_um == SKY130_RULES_UM["sub_surround"]


def test_sg13g2_rules_are_the_pcells_and_the_models():
    tech = pdk_file("sg13g2", "libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    parameters = json.loads(tech.read_text())["techParams"]
    for name, value in SG13G2_RULES_UM.items():
        assert float(parameters[name]) == value, name
    extension = SG13G2_RULES_UM["Cnt_f"] + SG13G2_RULES_UM["Cnt_a"] + SG13G2_RULES_UM["Cnt_c"]
    assert extension == pytest.approx(0.34, abs=1e-12)
    assert junctions.RULES["sg13g2"].extension_um == pytest.approx(extension, abs=1e-12)
    assert junctions.RULES["sg13g2"].spacing_um == SG13G2_RULES_UM["Act_b"]
    assert junctions.RULES["sg13g2"].well_enclosure_um == SG13G2_RULES_UM["NW_c"]

    models = pdk_file("sg13g2", "libs.tech", "ngspice", "models", "sg13g2_moslv_mod.lib").read_text()
    for name in ("sg13_lv_nmos", "sg13_lv_pmos"):
        card = re.search(rf"^\.subckt {name} .*\n\+ (.*)$", models, re.MULTILINE)
        assert card, name
        assert float(re.search(r"\bz1=(\S+)", card.group(1)).group(1)) == SG13G2_Z1_M


# one unit
@pytest.mark.parametrize("kit, width, area, perimeter, text", HAND, ids=[f"{case[0]} {case[1]:g} um" for case in HAND])
def test_unit_against_hand(kit, width, area, perimeter, text):
    unit = junctions.unit(kit, width)
    assert unit.source_area == pytest.approx(area, abs=1e-9)
    assert unit.drain_area == pytest.approx(area, abs=1e-9)
    assert unit.source_perimeter == pytest.approx(perimeter, abs=1e-9)
    assert unit.drain_perimeter == pytest.approx(perimeter, abs=1e-9)
    assert unit.parameters(kit) == text


def test_an_integer_width_is_taken():
    assert junctions.unit("sky130", 16) == junctions.unit("sky130", 16.0)


BAD_WIDTHS = [0, 0.0, -16.0, math.nan, math.inf, True, False, "16", None]


@pytest.mark.parametrize("width", BAD_WIDTHS, ids=[repr(width) for width in BAD_WIDTHS])
def test_a_bad_width_is_refused(width):
    with pytest.raises(JunctionError):
        junctions.unit("sky130", width)


def test_an_unknown_kit_is_refused():
    with pytest.raises(JunctionError, match="nokit"):
        junctions.unit("nokit", 16.0)
    with pytest.raises(JunctionError, match="nokit"):
        junctions.unit("sky130", 16.0).parameters("nokit")
    with pytest.raises(JunctionError, match="nokit"):
        junctions.well("nokit", 2, 16.0, 0.15)


# the well under a row
@pytest.mark.parametrize("kit, units, width, length, area, perimeter", WELLS,
                         ids=[f"{case[0]} {case[1]} x {case[2]:g}/{case[3]:g}" for case in WELLS])
def test_well_against_hand(kit, units, width, length, area, perimeter):
    well = junctions.well(kit, units, width, length)
    assert well.area_um2 == pytest.approx(area, abs=1e-9)
    assert well.perimeter_um == pytest.approx(perimeter, abs=1e-9)


BAD_WELLS = [
    ("no units", (0, 16.0, 0.15)),
    ("negative units", (-2, 16.0, 0.15)),
    ("fractional units", (1.5, 16.0, 0.15)),
    ("units given as true", (True, 16.0, 0.15)),
    ("units given as text", ("2", 16.0, 0.15)),
    ("zero width", (2, 0.0, 0.15)),
    ("NaN width", (2, math.nan, 0.15)),
    ("negative length", (2, 16.0, -0.15)),
    ("infinite length", (2, 16.0, math.inf)),
    ("length given as true", (2, 16.0, True)),
]


@pytest.mark.parametrize("arguments", [case[1] for case in BAD_WELLS], ids=[case[0] for case in BAD_WELLS])
def test_a_bad_well_is_refused(arguments):
    with pytest.raises(JunctionError):
        junctions.well("sky130", *arguments)


# what ngspice makes of the parameters
def instance_values(kit_name, lines, instances, tmp_path):
    """AS, AD, PS and PD of each instance as the model holds them, in m2 and m, from an operating point."""
    kit = kits.get(kit_name)
    inner = kit.inner("nmos")
    names = [f"@{kit.inner_prefix}.{instance}.{inner}[{key}]" for instance in instances for key in ("as", "ad", "ps", "pd")]
    deck = tmp_path / "junctions.sp"
    deck.write_text("\n".join(["junctions: one unit, read back from the model", kit.library("tt"),
                               "VD d 0 0.6", "VG g 0 0.6", *lines, ".control", "op",
                               *[f"print {name}" for name in names], ".endc", ".end", ""]))
    log = tmp_path / "junctions.log"
    assert kit.run_ngspice(deck, log) == 0, log.read_text()[-2000:]
    printed = dict(re.findall(r"^(@\S+) = (\S+)$", log.read_text(), re.MULTILINE))
    assert set(names) <= set(printed), log.read_text()[-2000:]
    return {instance: [float(printed[f"@{kit.inner_prefix}.{instance}.{inner}[{key}]"]) for key in ("as", "ad", "ps", "pd")]
            for instance in instances}


def test_sky130_model_takes_the_areas_in_square_microns(tmp_path):
    # the kit's models set scale=1u, so 4.64 on the instance is 4.64e-12 m2 inside the model
    line = f"X1 d g 0 0 {kits.SKY130.nmos} W=16 L=0.15 {junctions.unit('sky130', 16.0).parameters('sky130')}"
    values = instance_values("sky130", [line], ["x1"], tmp_path)["x1"]
    assert values == pytest.approx([4.64e-12, 4.64e-12, 32.58e-6, 32.58e-6], rel=1e-9, abs=0)


def test_sg13g2_model_computes_the_same_unit_by_itself(tmp_path):
    # a one-finger device without areas gets W x z1 and 2 (W + z1) from the model's own subcircuit
    ours = f"X1 d g 0 0 {kits.SG13G2.nmos} W=10u L=0.13u {junctions.unit('sg13g2', 10.0).parameters('sg13g2')}"
    default = f"X2 d g 0 0 {kits.SG13G2.nmos} W=10u L=0.13u"
    values = instance_values("sg13g2", [ours, default], ["x1", "x2"], tmp_path)
    assert values["x1"] == pytest.approx([3.4e-12, 3.4e-12, 20.68e-6, 20.68e-6], rel=1e-9, abs=0)
    assert values["x2"] == pytest.approx(values["x1"], rel=1e-9, abs=0)


# the amplifier's layout as Magic extracts it
@pytest.fixture(scope="module")
def extracted():
    return pd.read_csv(FIXTURE, comment="#")


def test_fixture_names_its_source():
    header = [line for line in FIXTURE.read_text().splitlines() if line.startswith("#")]
    assert "tests/fixtures/extract_junctions.py" in header[0]
    assert "--only pex" in header[0]


def test_extraction_holds_every_unit_of_the_amplifier(extracted):
    units = netlist.amp_instances(design.load(SKY130))
    assert len(extracted) == len(units)
    assert sorted(extracted["w_um"].tolist()) == sorted(unit.w for unit in units)


def test_extracted_units_carry_the_hand_figures(extracted):
    sixteen = extracted[extracted["w_um"] == 16]
    ten = extracted[extracted["w_um"] == 10]
    assert len(sixteen) and len(ten)
    for rows, area, perimeter in ((sixteen, 4.64, 32.58), (ten, 2.9, 20.58)):
        signal = rows[rows["drain"] != "VSS"]
        assert signal["ad_um2"].tolist() == [area] * len(signal)
        assert signal["pd_um"].tolist() == [perimeter] * len(signal)


def test_every_extracted_signal_diffusion_is_one_unit(extracted):
    checked = 0
    for _, row in extracted.iterrows():
        unit = junctions.unit("sky130", float(row["w_um"]))
        for net, area, perimeter in ((row["drain"], "ad_um2", "pd_um"), (row["source"], "as_um2", "ps_um")):
            if net == "VSS":
                continue
            assert row[area] == pytest.approx(unit.drain_area, abs=1e-9), row["device"]
            assert row[perimeter] == pytest.approx(unit.drain_perimeter, abs=1e-9), row["device"]
            checked += 1
    # 41 units: six tied-off dummies have no signal side and both tails one
    assert checked == 2 * len(extracted) - 2 * 6 - 2


def test_extraction_lumps_the_vss_diffusion_on_one_terminal(extracted):
    # Magic gives the whole VSS diffusion (both sides of every dummy and the tails' sources) to one terminal
    # of one dummy. It sits on the bulk net, so it has no effect, and its total still counts unit by unit.
    sides = [(row, side) for _, row in extracted.iterrows() for side in ("drain", "source") if row[side] == "VSS"]
    assert len(sides) == 6 * 2 + 2
    area = sum(junctions.unit("sky130", float(row["w_um"])).source_area for row, _ in sides)
    perimeter = sum(junctions.unit("sky130", float(row["w_um"])).source_perimeter for row, _ in sides)
    assert (area, perimeter) == pytest.approx((54.52, 384.12), abs=1e-6)
    assert extracted["as_um2"].max() == pytest.approx(area, abs=1e-6)
    assert extracted["ps_um"].max() == pytest.approx(perimeter, abs=1e-6)


def extract(source, out):
    return subprocess.run([sys.executable, str(EXTRACTOR), str(source), "--out", str(out)],
                          capture_output=True, text=True, cwd=out.parent)


def test_extractor_reads_the_snippet(tmp_path):
    out = tmp_path / "junctions.csv"
    result = extract(SNIPPET, out)
    assert result.returncode == 0, result.stderr
    table = pd.read_csv(out, comment="#")
    assert table["device"].tolist() == ["X0", "X2", "X11"]
    assert table.loc[1, ["w_um", "l_um", "ad_um2", "pd_um", "as_um2", "ps_um"]].tolist() == [10, 0.5, 2.9, 20.58, 2.9, 20.58]
    assert table.loc[2, "as_um2"] == 54.52


GARBLED = [
    ("no ps", ("as=4.64 ps=32.58 w=16", "as=4.64 w=16"), "no ps"),
    ("two decimal points", ("ad=4.64 pd=32.58 as", "ad=4.6.4 pd=32.58 as"), "not a plain number"),
    ("key twice", ("w=16 l=0.15", "w=16 w=16 l=0.15"), "single key"),
    ("bare word", ("w=16 l=0.15", "w=16 l=0.15 shared"), "single key"),
    ("continuation first", ("* three_level_amp", "+ w=1\n* three_level_amp"), "continuation"),
    ("three terminals", ("X0 sr REF3 OUTB VSS", "X0 sr REF3 OUTB"), "four-terminal"),
]


@pytest.mark.parametrize("old, new, message", [case[1] + (case[2],) for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_extractor_refuses_a_garbled_netlist(tmp_path, old, new, message):
    text = SNIPPET.read_text()
    assert text.count(old) == 1
    source = tmp_path / "garbled.spice"
    source.write_text(text.replace(old, new))
    out = tmp_path / "junctions.csv"
    result = extract(source, out)
    assert result.returncode != 0 and message in result.stderr
    assert not out.exists()


def test_extractor_refuses_a_netlist_without_devices(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* no devices\nCw0 OUTA OUTB 2.28816e-14\n")
    result = extract(source, tmp_path / "junctions.csv")
    assert result.returncode != 0 and "no device" in result.stderr
    missing = extract(tmp_path / "absent.spice", tmp_path / "junctions.csv")
    assert missing.returncode != 0


# every kit device of every netlist and bench we write
# An instance's bare numbers are in metres on SG13G2 and in microns on SKY130, whose models set scale=1u.
SCALE_M = {"sky130": 1e-6, "sg13g2": 1.0}
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt]?)", re.IGNORECASE)
# the templates print six significant digits
RELATIVE = 1e-5


def spice_number(text: str) -> float:
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES[match.group(2).lower()]


def cards(text: str) -> list:
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and found:
            found[-1] += " " + stripped[1:]
        else:
            found.append(stripped)
    return found


def junction_faults(text: str, kit_name: str) -> tuple:
    """The kit devices of a netlist, counted, and every one whose AS, AD, PS or PD is missing, garbled or
    not the one-finger unit of its W."""
    kit = kits.get(kit_name)
    models = {kit.nmos.lower(), kit.pmos.lower()}
    scale = SCALE_M[kit_name]
    count, faults = 0, []
    for card in cards(text):
        fields = card.split()
        if not any(field.lower() in models for field in fields):
            continue
        count += 1
        name = fields[0]
        if name[0].upper() != "X" or len(fields) < 6 or fields[5].lower() not in models:
            faults.append(f"{name}: not a four-terminal instance of a kit device")
            continue
        values = {}
        for field in fields[6:]:
            key, equals, value = field.partition("=")
            key = key.upper()
            try:
                number = spice_number(value)
            except ValueError:
                number = None
            if not equals or key in values or number is None:
                faults.append(f"{name}: {field} is not a single key=number")
                break
            values[key] = number
        else:
            missing = [key for key in ("W", "AS", "AD", "PS", "PD") if key not in values]
            if missing:
                faults.append(f"{name}: no {', '.join(missing)}")
                continue
            expected = junctions.unit(kit_name, values["W"] * scale * 1e6)
            for key, wanted, power in (("AS", expected.source_area, 2), ("AD", expected.drain_area, 2),
                                       ("PS", expected.source_perimeter, 1), ("PD", expected.drain_perimeter, 1)):
                found = values[key] * (scale * 1e6) ** power
                if not math.isclose(found, wanted, rel_tol=RELATIVE):
                    faults.append(f"{name}: {key} {found:.6g} against {wanted:.6g} for W {values['W']:g}")
    return count, faults


GOOD_LINE = "XM1 D G S VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 AS=4.64 AD=4.64 PS=32.58 PD=32.58"
CHECK_CASES = [
    ("lower-case keys", GOOD_LINE.lower().replace("xm1", "XM1"), []),
    ("continuation", GOOD_LINE.replace(" AS=", "\n+ AS="), []),
    ("area just within", GOOD_LINE.replace("AS=4.64 ", "AS=4.64004 "), []),
    ("area just past", GOOD_LINE.replace("AS=4.64 ", "AS=4.64006 "), ["XM1: AS"]),
    ("perimeter just past", GOOD_LINE.replace("PD=32.58", "PD=32.5796"), ["XM1: PD"]),
    ("area doubled", GOOD_LINE.replace("AD=4.64", "AD=9.28"), ["XM1: AD"]),
    ("area halved", GOOD_LINE.replace("AD=4.64", "AD=2.32"), ["XM1: AD"]),
    ("area and perimeter swapped", GOOD_LINE.replace("AS=4.64", "AS=32.58").replace("PS=32.58", "PS=4.64"),
     ["XM1: AS", "XM1: PS"]),
    ("width of another unit", GOOD_LINE.replace("W=16", "W=10"), ["XM1: AS", "XM1: AD", "XM1: PS", "XM1: PD"]),
    ("PD missing", GOOD_LINE.replace(" PD=32.58", ""), ["XM1: no PD"]),
    ("no junctions", GOOD_LINE.split(" AS=")[0], ["XM1: no AS, AD, PS, PD"]),
    ("garbled number", GOOD_LINE.replace("AS=4.64", "AS=4.6.4"), ["XM1: AS=4.6.4"]),
    ("key twice", GOOD_LINE + " AS=4.64", ["XM1: AS=4.64 is not"]),
    ("micron suffix under scale=1u", GOOD_LINE.replace("W=16", "W=16u"), ["XM1: AS", "XM1: AD", "XM1: PS", "XM1: PD"]),
    ("three terminals", GOOD_LINE.replace(" VSS ", " "), ["XM1: not a four-terminal"]),
]


@pytest.mark.parametrize("text, expected", [case[1:] for case in CHECK_CASES], ids=[case[0] for case in CHECK_CASES])
def test_junction_check_on_one_line(text, expected):
    count, faults = junction_faults(text, "sky130")
    assert count == 1
    assert len(faults) == len(expected), faults
    for fault, start in zip(faults, expected):
        assert fault.startswith(start), faults


def test_junction_check_reads_sg13g2_units():
    line = "XM1 D G S VSS sg13_lv_nmos W=10u L=0.13u AS=3.4p AD=3.4p PS=20.68u PD=20.68u"
    assert junction_faults(line, "sg13g2") == (1, [])
    # the same numbers in microns would be metres there
    assert len(junction_faults(line.replace("AS=3.4p", "AS=3.4"), "sg13g2")[1]) == 1
    assert len(junction_faults(line.replace("PS=20.68u", "PS=20.68n"), "sg13g2")[1]) == 1


def test_junction_check_skips_other_cards():
    text = ("* XM0 D G S VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15\n"
            "XR1 TAP1 N1 VSS sky130_fd_pr__res_high_po_0p69 l=1\n"
            "save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]\n")
    assert junction_faults(text, "sky130") == (0, [])


@pytest.fixture(scope="module")
def sized():
    return design.load(SKY130), block.load(SKY130)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    result = subprocess.run([sys.executable, "-m", "ellfoldsize", "netlist", "--design", str(SKY130), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return out


def bias_units(amp) -> int:
    return amp.groups["MT"].units + amp.groups["MC"].units + 1


def test_every_file_of_ellfoldsize_netlist(written, sized):
    amp, drawn = sized
    expected = {
        "netlist/three_level_amp.spice": len(netlist.amp_instances(amp)),
        "netlist/folding_block.spice": sum(len(cell.units) for cell in drawn.cells),
        "benches/amp_dc.sp": bias_units(amp),
        "benches/dc.sp": 0,
        "benches/ac.sp": 0,
        "benches/tran.sp": 0,
    }
    found = {path.relative_to(written).as_posix(): path for path in written.rglob("*") if path.is_file()}
    assert set(found) == set(expected)
    for name, path in found.items():
        assert junction_faults(path.read_text(), "sky130") == (expected[name], []), name


def test_ladder_units_carry_no_junctions(written):
    ladder = [card for card in cards((written / "netlist" / "folding_block.spice").read_text())
              if "sky130_fd_pr__res_high_po_0p69" in card.split()]
    assert len(ladder) == 32
    assert not any(re.search(r"\b(as|ad|ps|pd)\s*=", card, re.IGNORECASE) for card in ladder)


def test_range_decks(sized, tmp_path):
    amp, drawn = sized
    cell = netlist.render_amp(amp, tmp_path)
    deck = netlist.render_amp_range(amp, kits.corner(kits.SKY130, "ss_hot"), cell, tmp_path)
    assert junction_faults(deck.read_text(), "sky130") == (bias_units(amp), [])

    # the block's range bench holds no device of its own; it includes the netlist it is handed
    header, block_netlist = tmp_path / "header.spice", netlist.render_block(drawn, SKY130, tmp_path)
    header.write_text("* header\n")
    setting = range_bench.Setting("tt", 1.8, 27.0, header, block_netlist, tmp_path)
    text = range_bench.render(drawn, SKY130, setting).read_text()
    assert junction_faults(text, "sky130") == (0, [])
    assert f".include {block_netlist.resolve()}" in text


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_mismatch_decks(kit_name):
    kit = kits.get(kit_name)
    text = mismatch.render(kit, kits.corner(kit, "tt"), 0.5, (1.0, 5.0, 40.0), 3, 1)
    assert junction_faults(text, kit_name) == (9, [])


def test_sg13g2_block_units(tmp_path):
    drawn = block.load(SG13G2)
    text = netlist.render_block(drawn, SG13G2, tmp_path).read_text()
    count, faults = junction_faults(text, "sg13g2")
    assert (count, faults) == (sum(len(cell.units) for cell in drawn.cells), [])
    assert re.search(r" W=\S+u .* AS=\S+p AD=\S+p PS=\S+u PD=\S+u$", text, re.MULTILINE)


def test_reduced_block_case_carries_the_junctions():
    text = (ROOT / "tests" / "cases" / "block_netlist.spice").read_text()
    assert junction_faults(text, "sky130") == (30, [])


def test_isolated_well_takes_the_isolation_box_outline():
    # SG13G2's isolation box counts its p-well 1.05 um inside each edge, so the outline grows by that much
    # on every side: three 10/0.13 um units give 10 + 2 x 1.36 = 12.72 um by 2.85 + 2 x 1.36 = 5.57 um
    found = junctions.well("sg13g2", 3, 10.0, 0.13, "isolated")
    assert found.area_um2 == pytest.approx(12.72 * 5.57, abs=1e-9)
    assert found.perimeter_um == pytest.approx(2 * (12.72 + 5.57), abs=1e-9)
    # SKY130's isolated p-well is the well itself
    assert junctions.well("sky130", 2, 16.0, 0.15, "isolated") == junctions.well("sky130", 2, 16.0, 0.15)


def test_unknown_well_kind_fails():
    with pytest.raises(junctions.JunctionError, match="unknown well 'pwell'"):
        junctions.well("sky130", 2, 16.0, 0.15, "pwell")


# units wider than the kit's widest finger
@pytest.mark.parametrize("width, count", [(10.0, 1), (10.01, 2), (31.4, 4), (30.0, 3), (54.15, 6)])
def test_sg13g2_finger_count(width, count):
    assert junctions.fingers("sg13g2", width) == count
    assert junctions.fingers("sky130", width) == 1


@pytest.mark.parametrize("width, fingers", [(31.4, 4), (30.0, 3)])
def test_sg13g2_model_computes_the_same_fingered_unit_by_itself(width, fingers, tmp_path):
    # the kit's subcircuit computes a fingered device's shared diffusions from z1 and z2 when no areas are
    # given; ours must be the same, for an even count (source outside) and an odd one
    ours = junctions.unit("sg13g2", width)
    assert ours.fingers == fingers and ours.parameters("sg13g2").startswith(f"ng={fingers} ")
    lines = [f"X1 d g 0 0 {kits.SG13G2.nmos} W={width}u L=0.5u {ours.parameters('sg13g2')}",
             f"X2 d g 0 0 {kits.SG13G2.nmos} W={width}u L=0.5u ng={fingers}"]
    values = instance_values("sg13g2", lines, ["x1", "x2"], tmp_path)
    assert values["x1"] == pytest.approx(values["x2"], rel=1e-6, abs=0)
    assert values["x1"][0] == pytest.approx(ours.source_area * 1e-12, rel=1e-6)


def test_sg13g2_fingers_carry_the_current_of_as_many_narrow_units(tmp_path):
    # one 40 um finger of the kit's pfet passed a tenth of the current of four 10 um fingers
    kit = kits.SG13G2
    lines = [f"X1 d g 0 0 {kit.nmos} W=31.4u L=1u {junctions.unit('sg13g2', 31.4).parameters('sg13g2')}",
             *[f"X2_{index} e g 0 0 {kit.nmos} W=7.85u L=1u {junctions.unit('sg13g2', 7.85).parameters('sg13g2')}"
               for index in range(4)]]
    deck = tmp_path / "fingers.sp"
    deck.write_text("\n".join(["fingers: one fingered unit against four narrow ones", kit.library("tt"),
                               "VD d 0 0.6", "VE e 0 0.6", "VG g 0 0.35", *lines, ".control", "op",
                               "print i(vd) i(ve)", ".endc", ".end", ""]))
    log = tmp_path / "fingers.log"
    assert kit.run_ngspice(deck, log) == 0, log.read_text()[-2000:]
    printed = dict(re.findall(r"^i\((v[de])\) = (\S+)$", log.read_text(), re.MULTILINE))
    assert set(printed) == {"vd", "ve"}, log.read_text()[-2000:]
    assert float(printed["vd"]) == pytest.approx(float(printed["ve"]), rel=0.02)
