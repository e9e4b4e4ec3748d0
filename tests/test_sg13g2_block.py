import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest
import yaml

from ellfoldsize import block, cli, design, junctions, kits, ladder, netlist, sizes, templating
from ellfoldsize.benches import block_run
from ellfoldsize.benches.dc_post import find_vector, read_raw
from post_checks import figures
from test_block import LADDER_CURRENT_REL, TAP_MV, ideal_elements, ladder_faults, multipliers, read_subckts
from test_block_pmos import FOLDED
from test_junctions import junction_faults

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "sg13g2.yaml"
CONFIG = ROOT / "signoff" / "folding_sg13g2.toml"
LIMITS = "signoff/folding_sg13g2.limits.toml"
KIT = kits.SG13G2
BENCHES = ("dc", "ac", "tran")
# The tails and the VBP and VCP copies are cascoded and ran 2.6% to 3.3% over their unit ratios at tt on
# the design of 86bda04, so 5% holds them and still fails a unit count off by one of ten.
BIAS_REL = 0.05


@pytest.fixture(scope="module")
def drawn():
    return block.load(DESIGN)


@pytest.fixture(scope="module")
def drawing():
    return yaml.safe_load(DESIGN.read_text())["block_cell"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("sg13g2")
    assert cli.main(["netlist", "--design", str(DESIGN), "--out", str(out)]) == 0
    return out


@pytest.fixture(scope="module")
def text(built):
    return (built / "netlist" / "folding_block.spice").read_text()


@pytest.fixture(scope="module")
def cells(text):
    return read_subckts(text)


def group(name):
    return name.rsplit("_", 1)[0]


# the design
def test_design_is_a_complementary_block_of_the_kit(drawn):
    assert drawn.kit == KIT.name
    assert drawn.complementary
    assert drawn.ports[-2:] == block.SOURCED_PORTS


def test_design_draws_no_lone_amplifier():
    assert not design.has_amplifier(DESIGN)
    with pytest.raises(design.DesignError, match="no amplifier cell for kit 'sg13g2'"):
        design.load(DESIGN)


# the netlist
def test_netlist_writes_the_block_and_its_three_benches_only(built):
    written = sorted(path.relative_to(built).as_posix() for path in built.rglob("*") if path.is_file())
    assert written == ["benches/ac.sp", "benches/dc.sp", "benches/tran.sp", "netlist/folding_block.spice"]


def test_netlist_holds_no_multiplier_and_no_ideal_element(text, cells):
    assert multipliers(text) == []
    assert ideal_elements(cells) == []


def test_every_unit_carries_its_junctions(text, drawn):
    assert junction_faults(text, KIT.name) == (sum(len(cell.units) for cell in drawn.cells), [])


# The kit's models go wrong for a one-finger device much wider than 10 um (the README's known limits,
# behavioural model), so every unit is drawn with fingers of 10 um or less.
WIDEST_FINGER_UM = 10.0


def too_wide(cells, fingers=lambda width: junctions.fingers("sg13g2", width)) -> list:
    return [f"{cell.name}.{unit.name}" for cell in cells for unit in cell.units
            if unit.w / fingers(unit.w) > WIDEST_FINGER_UM + 1e-9]


def test_every_finger_is_at_most_the_widest(drawn):
    assert too_wide(drawn.cells) == []


def test_width_check_fails_just_past_its_limit():
    def cell(width):
        return block.Cell("probe", (), (block.Unit("MT_1", "D", "G", "S", "B", KIT.nmos, width, 1.0),))

    def one(width):
        return 1

    assert too_wide([cell(WIDEST_FINGER_UM)], one) == []
    assert too_wide([cell(WIDEST_FINGER_UM + 0.01)], one) == ["probe.MT_1"]
    assert too_wide([cell(WIDEST_FINGER_UM + 0.01)]) == []


def test_netlist_draws_wide_units_with_fingers(text):
    # every card's W over its ng, as ngspice reads the rendered netlist
    found = re.findall(r"^X\S+ .* W=([0-9.]+)u L=\S+ (?:ng=(\d+) )?AS=", text, re.MULTILINE)
    assert found
    widths = [float(width) / int(count or 1) for width, count in found]
    assert max(widths) <= WIDEST_FINGER_UM + 1e-9
    assert any(count for _, count in found)


def test_ladder_is_rppd_units_of_the_design(cells, drawing):
    chosen = drawing["ladder"]["value"]
    assert chosen["model"] == "rppd"
    assert ladder_faults(cells["ladder"], chosen["model"], chosen["l"], chosen["units_per_step"], KIT.length_suffix,
                         chosen.get("w")) == []
    assert len(cells["ladder"].cards) == 8 * chosen["units_per_step"]


def test_pairs_put_their_bulk_where_the_design_says(cells, drawn):
    config = sizes.load_config(DESIGN)
    assert "pmos" in drawn.polarities
    for index, amp in enumerate(config.amps, start=1):
        on_source = config.bulk_to_source if amp.bulk_to_source is None else amp.bulk_to_source
        rail = "VDD" if amp.polarity == "pmos" else "VSS"
        cards = cells[f"folding_amp{index}"].cards
        assert {card[5] for card in cards} == {KIT.model(amp.polarity)}
        for name, drain, gate, source, bulk in (card[:5] for card in cards):
            if group(name) in ("XMT", "XMC"):
                assert bulk == rail, name
            else:
                assert bulk == (source if on_source else rail), (index, name)


def test_amplifiers_sit_on_their_taps_and_outputs(cells, drawn):
    instances = {card[0]: card[1:] for card in cells["folding_block"].cards}
    assert cells["folding_block"].ports == drawn.ports
    for index in range(1, 4):
        assert instances[f"XA{index}"] == [*drawn.amp_nets(index), f"folding_amp{index}"]


def test_a_ladder_width_is_drawn_and_read(tmp_path, drawing):
    data = yaml.safe_load(DESIGN.read_text())
    data["block_cell"]["ladder"]["value"]["w"] = 1
    path = tmp_path / "wide.yaml"
    path.write_text(yaml.safe_dump(data))
    cell = read_subckts(netlist.render_block(block.load(path), path, tmp_path).read_text())["ladder"]
    chosen = drawing["ladder"]["value"]
    assert ladder_faults(cell, chosen["model"], chosen["l"], chosen["units_per_step"], KIT.length_suffix, 1) == []
    assert block.ladder_unit(path).width_um == 1.0
    assert block.ladder_unit(DESIGN).width_um == chosen.get("w")


@pytest.mark.parametrize("width", [0, -0.5, "wide", True])
def test_a_garbled_ladder_width_is_refused(tmp_path, width):
    data = yaml.safe_load(DESIGN.read_text())
    data["block_cell"]["ladder"]["value"]["w"] = width
    path = tmp_path / "garbled.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(block.BlockError, match="ladder.w: expected a positive number"):
        block.load(path)


# the benches
@pytest.fixture(scope="module")
def decks(built):
    return {name: (built / "benches" / f"{name}.sp").read_text() for name in BENCHES}


@pytest.mark.parametrize("bench", BENCHES)
def test_every_bench_loads_the_four_outputs_and_folds_their_sum(decks, bench):
    deck = decks[bench]
    assert re.search(r"^XDUT vdd vss vin tap1 .* tap9 ibias ifp ifn ifps ifns folding_block$", deck, re.MULTILINE)
    for card in ("RLOADP loadp ifp 1000", "RLOADN loadn ifn 1000", "RLOADPS ifps loadps 1000",
                 "RLOADNS ifns loadns 1000"):
        assert f"\n{card}\n" in deck, card
    lets = re.findall(r"^let ifold\d* = (.*)$", deck, re.MULTILINE)
    assert lets and set(lets) - {f"ac{index}.ifold{index}" for index in range(1, 10)} == {FOLDED}


@pytest.mark.parametrize("bench", BENCHES)
def test_every_bench_keeps_its_taps_at_or_below_the_lowest_supply(decks, drawn, bench):
    taps = dict(re.findall(r"^VTAP(\d) tap\d 0 (\S+)$", decks[bench], re.MULTILINE))
    assert set(taps) == {"1", "9"}
    assert float(taps["9"]) == drawn.config.top_tap_v
    assert float(taps["9"]) <= min(corner.vdd for corner in KIT.corners())


def test_dc_bench_sums_each_tail_on_its_own_model(decks, drawn):
    tails = dict(re.findall(r"^let (tail\d) = (.*)$", decks["dc"], re.MULTILINE))
    assert sorted(tails) == ["tail1", "tail2", "tail3"]
    for index, polarity in enumerate(drawn.polarities, start=1):
        cascodes = [unit for unit in drawn.amps[index - 1].units if group(unit.name) == "MC"]
        terms = tails[f"tail{index}"].split(" + ")
        assert len(terms) == len(cascodes)
        assert all(term.endswith(f".{KIT.inner(polarity)}[{KIT.op_names['id']}]") for term in terms)


# the ladder unit in the kit's own model
def test_rppd_unit_reads_higher_at_wcs_and_lower_at_bcs(drawing):
    chosen = drawing["ladder"]["value"]
    unit = ladder.Unit(chosen["model"], chosen["l"], chosen["units_per_step"], chosen.get("w"))
    passives = {corner.name: corner.passives for corner in KIT.corners()}
    assert (passives["tt"], passives["ss_hot"], passives["ff_hot"]) == ("nom", "wcs", "bcs")
    assert ladder.unit_ohm("sg13g2", "ss_hot", unit) > ladder.unit_ohm("sg13g2", "tt", unit) \
        > ladder.unit_ohm("sg13g2", "ff_hot", unit)


def test_a_wider_rppd_unit_reads_lower():
    narrow, wide = ladder.Unit("rppd", 2.0, 4), ladder.Unit("rppd", 2.0, 4, 1.0)
    assert ladder.unit_ohm("sg13g2", "tt", wide) < ladder.unit_ohm("sg13g2", "tt", narrow)


@pytest.mark.parametrize("width", [0, -1.0, True, "0.5"])
def test_a_garbled_unit_width_is_refused(width):
    with pytest.raises(ladder.LadderError, match="width"):
        ladder.Unit("rppd", 2.0, 4, width)


def test_a_small_unit_width_is_accepted():
    assert ladder.Unit("rppd", 2.0, 4, 1e-3).parameters("u") == "l=2u w=0.001u"
    assert ladder.Unit("rppd", 2.0, 4).parameters("u") == "l=2u"


# the dc bench with our own ngspice at tt
@pytest.fixture(scope="module")
def swept(drawn, built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sg13g2_dc")
    raw = block_run.run(built / "benches" / "dc.sp", KIT, kits.corner(KIT, "tt"),
                        [built / "netlist" / "folding_block.spice"], folder)
    result = subprocess.run([sys.executable, "-m", "ellfoldsize.benches.dc_post", "--raw", str(raw), "--input",
                             "v(vin)", "--diff", "ifold", "--taps", ",".join(f"v(tap{index})" for index in range(1, 10)),
                             "--tap-drift-mv", "0.5", "--supply", "idd", "--tails", "tail1,tail2,tail3",
                             "--design", str(DESIGN), "--limits", LIMITS], cwd=ROOT, capture_output=True, text=True)
    return figures(result)


def test_dc_bench_runs_and_holds_its_taps_under_the_supply(swept):
    assert swept["tap_headroom_mv"][0] >= 0
    assert len(swept["tap_err_mv"]) == 7


def test_tail_deviation_is_each_tail_against_the_design(swept, drawn):
    assert len(swept["tail_dev_pct"]) == 3
    for measured, deviation in zip(swept["tail_ua"], swept["tail_dev_pct"]):
        assert deviation == pytest.approx((measured / drawn.config.tail_ua - 1) * 100, abs=2e-3)


# the range bench as signoff runs it, with our own header of the kit's models
@pytest.fixture(scope="module")
def ranged(drawn, built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sg13g2_range")
    corner = kits.corner(KIT, "tt")
    header = folder / "header.spice"
    header.write_text(f"* tt\n{KIT.corner_library(corner)}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_TEMP": f"{corner.temp:g}",
               "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(built / "netlist" / "folding_block.spice"),
               "SIGNOFF_DIR": str(folder)}
    result = subprocess.run([sys.executable, "-m", "ellfoldsize.benches.range_bench", "--design", str(DESIGN),
                             "--tables", str(ROOT / "build" / "tables")], cwd=ROOT, env={**os.environ, **environ},
                            capture_output=True, text=True)
    return folder, figures(result)


def test_range_bench_sweeps_from_below_vss_and_bounds_each_polarity(ranged):
    folder, found = ranged
    assert f"\nVIN vin 0 {-netlist.RANGE_BELOW_VSS:g}\n" in (folder / "range_bench.sp").read_text()
    for name in ("vin_min_err_mv", "vin_max_err_mv", "pmos_vin_min_v", "pmos_vin_max_v", "nmos_vin_min_v",
                 "nmos_vin_max_v"):
        assert len(found[name]) == 1, name
    assert found["vin_min_v"] == [max(found["pmos_vin_min_v"][0], found["nmos_vin_min_v"][0])]
    assert found["vin_max_v"] == [min(found["pmos_vin_max_v"][0], found["nmos_vin_max_v"][0])]


# Makefile
def make(*arguments, path=None):
    # run as from a shell, even where pytest itself runs under make test
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if path is not None:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    return subprocess.run(["make", *arguments], cwd=ROOT, env=env, capture_output=True, text=True)


def test_netlist_target_builds_both_kits_and_sg13g2_has_its_own():
    own = make("-n", "netlist-sg13g2")
    assert own.returncode == 0, own.stderr
    assert own.stdout.split("\n")[0].split()[-4:] == ["--design", "designs/sg13g2.yaml", "--out", "build/sg13g2"]
    both = make("-n", "netlist")
    assert both.returncode == 0, both.stderr
    lines = [line.split()[-4:] for line in both.stdout.splitlines()]
    assert ["--design", "designs/sky130.yaml", "--out", "build"] in lines
    assert ["--design", "designs/sg13g2.yaml", "--out", "build/sg13g2"] in lines


def test_sg13g2_faults_rebuild_the_sg13g2_netlist_alone():
    with CONFIG.open("rb") as handle:
        faults = tomllib.load(handle)["fault"]
    assert faults and {fault.get("build") for fault in faults} == {"make netlist-sg13g2"}


@pytest.fixture
def stub(tmp_path):
    """A stand-in for signoff that logs each configuration it is given and fails those named in FAIL."""
    script = tmp_path / "signoff"
    script.write_text('#!/bin/sh\necho "$2" >> "$LOG"\ncase " $FAIL " in *" $2 "*) exit 1;; esac\nexit 0\n')
    script.chmod(0o755)
    return tmp_path


@pytest.mark.parametrize("failing, status", [
    ((), 0),
    (("signoff/folding_sky130.toml",), 2),
    (("signoff/folding_sg13g2.toml",), 2),
], ids=["none", "sky130", "sg13g2"])
def test_make_test_runs_both_configurations_and_fails_with_either(stub, failing, status, monkeypatch):
    log = stub / "configs.log"
    monkeypatch.setenv("LOG", str(log))
    monkeypatch.setenv("FAIL", " ".join(failing))
    # the pytest step and the build are stood in for; only the loop over the configurations runs
    result = make("-o", "all", "test", "PYTHON=true", path=stub)
    assert result.returncode == status, result.stdout + result.stderr
    assert log.read_text().split() == ["signoff/folding_sky130.toml", "signoff/folding_sg13g2.toml"]


# the planted faults
def planted(patch, tmp_path):
    copy = tmp_path / "copy"
    for name in ("ellfoldsize", "designs", "signoff"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "Makefile", copy)
    applied = subprocess.run(["patch", "-p1", "-F0", "-i", str(ROOT / patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    built = subprocess.run(["make", "-s", "netlist-sg13g2"], cwd=copy, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return read_subckts((copy / "build" / "sg13g2" / "netlist" / "folding_block.spice").read_text())


def changed(clean: dict, faulty: dict) -> dict:
    return {name: (cell.cards, faulty[name].cards) for name, cell in clean.items() if cell != faulty[name]}


def test_half_width_patch_halves_mb2_of_the_middle_amplifier(cells, tmp_path):
    faulty = planted("tests/faults/half_width_middle_pair.patch", tmp_path)
    found = changed(cells, faulty)
    assert list(found) == ["folding_amp2"]
    for before, after in zip(*found["folding_amp2"]):
        if group(before[0]) == "XMB2":
            assert float(after[6][2:-1]) == pytest.approx(float(before[6][2:-1]) / 2)
        else:
            assert after == before


def test_taps_exchanged_patch_exchanges_tap4_and_tap5_in_the_ladder(cells, drawing, tmp_path):
    faulty = planted("tests/faults/taps_exchanged.patch", tmp_path)
    assert list(changed(cells, faulty)) == ["ladder"]
    chosen = drawing["ladder"]["value"]
    faults = ladder_faults(faulty["ladder"], chosen["model"], chosen["l"], chosen["units_per_step"], KIT.length_suffix,
                           chosen.get("w"))
    assert faults == ["taps in the order TAP1, TAP2, TAP3, TAP5, TAP4, TAP6, TAP7, TAP8, TAP9"]


def test_doubled_unit_patch_adds_one_unit_between_tap1_and_tap2(cells, drawing, tmp_path):
    faulty = planted("tests/faults/ladder_unit_doubled.patch", tmp_path)
    assert list(changed(cells, faulty)) == ["ladder"]
    chosen = drawing["ladder"]["value"]
    per_step = chosen["units_per_step"]
    faults = ladder_faults(faulty["ladder"], chosen["model"], chosen["l"], per_step, KIT.length_suffix,
                           chosen.get("w"))
    assert faults == [f"TAP1 to TAP2: {per_step + 1} units, expected {per_step}"]


# the ladder as a hand calculation from the kit's rppd card
def kit_value(text: str, name: str) -> float:
    """A number given as `name=value` or `.param name = value` in a model file, in SI units."""
    found = re.findall(rf"(?:^|[\s+]){re.escape(name)}\s*=\s*([-+0-9.eE]+)(?=[\s;]|$)", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name}: {len(found)} values in the model text, expected 1")
    return float(found[0])


def library_section(text: str, section: str) -> str:
    found = re.search(rf"^\.LIB {re.escape(section)}\n(.*?)^\.ENDL {re.escape(section)}\b", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise ValueError(f"no section {section}")
    return found.group(1)


def subckt_text(text: str, name: str) -> str:
    found = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends {re.escape(name)}\b", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise ValueError(f"no subckt {name}")
    return found.group(0)


@dataclass(frozen=True)
class Rppd:
    sheet_ohm: float
    # drawn width to the card's weff, and weff to the width the r3_cmc model takes (xw, in um)
    card_dw_m: float
    model_dw_m: float
    # the end resistance of each head is rzspec / w
    head_ohm_m: float
    default_w_m: float


def rppd_card(models: str, corners: str, passives: str) -> Rppd:
    card = subckt_text(models, "rppd")
    if not re.search(r"^\+weff=w\+([0-9.eE+-]+)$", card, re.MULTILINE):
        raise ValueError("rppd: weff is not w plus an offset")
    if not re.search(r"^\+rz=rzspec/w", card, re.MULTILINE) or not re.search(r"^\+rc=rz$", card, re.MULTILINE):
        raise ValueError("rppd: the head is not rzspec / w")
    if "L=leff W=weff" not in card or not re.search(r"^\+c1=1 c2=1$", card, re.MULTILINE):
        raise ValueError("rppd: not one r3_cmc body of leff by weff with a head at each end")
    return Rppd(sheet_ohm=kit_value(library_section(corners, passives), "rsh_rppd"),
                card_dw_m=float(re.search(r"^\+weff=w\+([0-9.eE+-]+)$", card, re.MULTILINE).group(1)),
                model_dw_m=kit_value(card, "xw") * 1e-6, head_ohm_m=kit_value(card, "rzspec"),
                default_w_m=kit_value(card, "w"))


def rppd_unit_ohm(card: Rppd, length_um: float, width_um: float | None) -> float:
    # At 27 C, ngspice's default TNOM, the card's tc1, tc2 and tc1rc drop out; the bench holds tt there.
    width = card.default_w_m if width_um is None else width_um * 1e-6
    body = card.sheet_ohm * length_um * 1e-6 / (width + card.card_dw_m + card.model_dw_m)
    return body + 2 * card.head_ohm_m / width


@pytest.fixture(scope="module")
def kit_texts():
    root = KIT.kit_root() / "libs.tech" / "ngspice" / "models"
    return (root / "resistors_mod.lib").read_text(), (root / "cornerRES.lib").read_text()


@pytest.fixture(scope="module")
def rppd_tt(kit_texts):
    return rppd_card(*kit_texts, kits.PASSIVES[KIT.name][kits.corner(KIT, "tt").passives])


def test_rppd_hand_unit_is_body_and_two_heads(rppd_tt, drawing):
    # 0.5 um by 2 um: 260 Ohm/sq over 2 / 0.512 squares and a 70 Ohm head at each end
    assert rppd_unit_ohm(rppd_tt, 2.0, 0.5) == pytest.approx(260 * 2 / 0.512 + 2 * 70, rel=1e-9)
    chosen = drawing["ladder"]["value"]
    unit = ladder.Unit(chosen["model"], chosen["l"], chosen["units_per_step"], chosen.get("w"))
    # the same figure from an ngspice run of one unit at 0.1 V
    assert ladder.unit_ohm(KIT.name, "tt", unit) == pytest.approx(rppd_unit_ohm(rppd_tt, unit.length_um, unit.width_um),
                                                                    rel=LADDER_CURRENT_REL)


# each a text of the card or of the res_typ section, replaced
RPPD_FAULTS = [
    ("no sheet resistance", "corners", "rsh_rppd  = 260.0", "rsh_rppd  = ", "rsh_rppd"),
    ("garbled head", "models", "+rzspec=35e-6", "+rzspec=35e-6x", "rzspec"),
    ("head by length", "models", "+rz=rzspec/w", "+rz=rzspec/l", "head"),
    ("two contacts at one end", "models", "+c1=1 c2=1", "+c1=2 c2=1", "head at each end"),
    ("width given twice", "models", "+xw=0.006\n", "+xw=0.006\n+xw=0.007\n", "xw: 2 values"),
    ("no card", "models", ".subckt rppd ", ".subckt rppd_old ", "no subckt rppd"),
    ("no section", "corners", ".LIB res_typ\n", ".LIB res_typical\n", "no section res_typ"),
]


@pytest.mark.parametrize("part, old, new, match", [case[1:] for case in RPPD_FAULTS],
                         ids=[case[0] for case in RPPD_FAULTS])
def test_a_missing_or_garbled_rppd_card_fails(kit_texts, part, old, new, match):
    texts = dict(zip(("models", "corners"), kit_texts))
    if part == "models":
        card = subckt_text(texts["models"], "rppd")
    else:
        start = texts["corners"].index(".LIB res_typ\n")
        card = texts["corners"][start:texts["corners"].index(".ENDL res_typ\n", start)]
    assert card.count(old) == 1, old
    texts[part] = texts[part].replace(card, card.replace(old, new))
    with pytest.raises(ValueError, match=match):
        rppd_card(texts["models"], texts["corners"], "res_typ")


# one operating point of the block at tt, VIN on TAP5
def probe(unit, cell):
    polarity = "pmos" if unit.model == KIT.pmos else "nmos"
    return f"@{KIT.inner_prefix}.xdut.{cell}.x{unit.name.lower()}.{KIT.inner(polarity)}[{KIT.op_names['id']}]"


def units_of(cell, name):
    return [unit for unit in cell.units if group(unit.name) == name]


@pytest.fixture(scope="module")
def operating_point(drawn, built, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sg13g2_op")
    sources = templating.environment().get_template("block_sources.sp.j2").render(
        taps_v=drawn.config.taps_v, ibias_ua=drawn.ibias_ua, load_ohm=netlist.LOAD_OHM, sourced=True)
    groups = {name: [probe(unit, "xbias") for unit in units_of(drawn.bias, name)]
              for name in ("MRT", "MRC", "MKT", "MD", "MP2", "MKBT", "MKBC", "MKCT", "MKCC", "MPRT", "MPRC", "MPD")}
    for index, cell in enumerate(drawn.amps, start=1):
        groups[f"A{index}.MT"] = [probe(unit, f"xa{index}") for unit in units_of(cell, "MT")]
        groups[f"A{index}.MC"] = [probe(unit, f"xa{index}") for unit in units_of(cell, "MC")]
    vectors = [f"v(tap{index})" for index in range(1, 10)] + ["i(vtap1)", "i(vtap9)"]
    vectors += [item for items in groups.values() for item in items]
    text = "\n".join([
        "op: folding block with VIN on TAP5",
        sources,
        f"VIN vin 0 {drawn.config.taps_v[4]:g}",
        f"XDUT {' '.join(netlist.block_dut(drawn))} folding_block",
        ".control",
        # an operating point's raw file leads with its first saved vector as the scale, so VIN goes first
        f"save v(vin) {' '.join(vectors)}",
        "op",
        f"write op.raw {' '.join(vectors)}",
        ".endc",
        ".end",
        ""])
    deck = folder / "op.sp"
    deck.write_text(text)
    raw = block_run.run(deck, KIT, kits.corner(KIT, "tt"), [built / "netlist" / "folding_block.spice"], folder / "tt")
    data = read_raw(raw)
    values = {}
    for name in vectors:
        wave = find_vector(data, name, raw)
        assert wave.size == 1, name
        values[name] = float(wave[0])
    for name, items in groups.items():
        assert items, name
        # PSP gives a PMOS drain current as negative, into its drain
        values[name] = abs(sum(values[item] for item in items))
    return values


def test_ladder_current_against_hand(operating_point, rppd_tt, drawn, drawing):
    assert kits.corner(KIT, "tt").temp == 27
    chosen = drawing["ladder"]["value"]
    units = 8 * chosen["units_per_step"]
    expected = (operating_point["v(tap9)"] - operating_point["v(tap1)"]) / \
        (units * rppd_unit_ohm(rppd_tt, chosen["l"], chosen.get("w")))
    # the taps are gates alone, so the current leaves TAP9's source and enters TAP1's whole
    assert operating_point["i(vtap1)"] == pytest.approx(expected, rel=LADDER_CURRENT_REL)
    assert -operating_point["i(vtap9)"] == pytest.approx(expected, rel=LADDER_CURRENT_REL)
    assert (drawn.config.taps_v[0], drawn.config.taps_v[-1]) == pytest.approx(
        (operating_point["v(tap1)"], operating_point["v(tap9)"]), abs=1e-9)


@pytest.mark.parametrize("tap", range(2, 9))
def test_inner_tap_against_hand(operating_point, tap):
    tap1, tap9 = operating_point["v(tap1)"], operating_point["v(tap9)"]
    expected = tap1 + (tap - 1) * (tap9 - tap1) / 8
    assert abs(operating_point[f"v(tap{tap})"] - expected) * 1e3 <= TAP_MV


def test_reference_carries_ibias(operating_point, drawn):
    # IBIAS has no other way to VSS, so this holds the probes' sign and scale
    assert operating_point["MRT"] == pytest.approx(drawn.ibias_ua * 1e-6, rel=1e-3)
    assert operating_point["MRC"] == pytest.approx(drawn.ibias_ua * 1e-6, rel=1e-3)


def ratio(drawn, cell, name, reference):
    return len(units_of(cell, name)) / len(units_of(drawn.bias, reference))


@pytest.mark.xfail(strict=True, reason="the VCN branch runs 18.4% over its unit ratio at tt (MKT 1.125 uA against "
                   "0.95 uA, this file's operating point on the design with the level shift; 20.4% on the design "
                   "of 86bda04); MKT is not cascoded, so its drain does not sit at the reference's drain voltage")
def test_vcn_branch_against_its_unit_ratio(operating_point, drawn):
    expected = drawn.ibias_ua * 1e-6 * ratio(drawn, drawn.bias, "MKT", "MRT")
    assert expected == pytest.approx(drawn.branch_ua * 1e-6, rel=1e-9)
    for name in ("MKT", "MP2", "MD"):
        assert operating_point[name] == pytest.approx(expected, rel=BIAS_REL), name


@pytest.mark.parametrize("copy", ["MKB", "MKC"])
def test_vbp_and_vcp_copies_against_their_unit_ratio(operating_point, drawn, copy):
    expected = drawn.ibias_ua * 1e-6 * ratio(drawn, drawn.bias, f"{copy}T", "MRT")
    assert operating_point[f"{copy}T"] == pytest.approx(expected, rel=BIAS_REL)
    assert operating_point[f"{copy}C"] == pytest.approx(operating_point[f"{copy}T"], rel=1e-3)
    # the copy into VBP feeds the PMOS reference and the one into VCP its diode
    sink = {"MKB": ("MPRT", "MPRC"), "MKC": ("MPD",)}[copy]
    for name in sink:
        assert operating_point[name] == pytest.approx(operating_point[f"{copy}T"], rel=1e-3), name


@pytest.mark.parametrize("index", [1, 2, 3])
def test_tail_against_its_unit_ratio(operating_point, drawn, index):
    cell = drawn.amps[index - 1]
    if drawn.polarities[index - 1] == "nmos":
        expected = drawn.ibias_ua * 1e-6 * ratio(drawn, cell, "MT", "MRT")
    else:
        expected = drawn.ibias_ua * 1e-6 * ratio(drawn, drawn.bias, "MKBT", "MRT") * ratio(drawn, cell, "MT", "MPRT")
    assert expected == pytest.approx(drawn.tail_ua * 1e-6, rel=0.05)
    assert operating_point[f"A{index}.MT"] == pytest.approx(expected, rel=BIAS_REL)
    assert operating_point[f"A{index}.MC"] == pytest.approx(operating_point[f"A{index}.MT"], rel=1e-3)


# the level shift of the NMOS reference
def test_level_shift_lifts_the_reference_cascode_drain(drawn):
    bias = {group(unit.name): unit for unit in drawn.bias.units}
    follower, sink = bias["MF"], bias["MFS"]
    assert (follower.drain, follower.gate, follower.source) == ("VDD", "IBIAS", "VBN")
    assert (sink.drain, sink.gate, sink.source) == ("VBN", "VBN", "VSS")
    assert bias["MRC"].drain == "IBIAS" and bias["MRT"].gate == "VBN" and bias["MKT"].gate == "VBN"
    assert "VBN" in drawn.bias.ports
    assert all(nets[5] == "VBN" for nets in (drawn.amp_nets(index) for index in (2, 3)))
    assert block.supply_ua(drawn) == pytest.approx(
        3 * drawn.tail_ua + 3 * drawn.ibias_ua + 2 * drawn.branch_ua + drawn.config.shift_ua)


def test_level_shift_current_must_be_whole_tail_units(drawn):
    from dataclasses import replace

    config = replace(drawn.config, shift_ua=drawn.config.shift_ua * 1.5)
    with pytest.raises(block.BlockError, match="not a whole number of the"):
        block.build(config, drawn.drawing)
    with pytest.raises(sizes.ConfigError, match="shift_ua"):
        replace(drawn.config, shift_ua=0.0)


@pytest.mark.parametrize("corner", ["ss_hot", "ff_hot"])
def test_model_reference_cascode_keeps_its_vds_with_the_shift(drawn, corner):
    from dataclasses import replace

    from ellfoldsize import model, sizing

    config = block.drawn_config(drawn)
    devices = sizing._devices("sg13g2", corner, str(sizing.gmid.DEFAULT_FOLDER))
    shifted = model.solve_biases(devices, sizing.block(config)).nmos
    plain = model.solve_biases(devices, sizing.block(replace(config, shift=None, shift_ua=0.0))).nmos
    # without the follower the reference node can't rise above VBN, which is about 0.1 V at ff_hot
    assert plain.reference_node < plain.vbn
    assert shifted.reference_node > plain.reference_node + 0.05
