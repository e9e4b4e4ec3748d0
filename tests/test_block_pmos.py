import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import yaml

from ellfoldsize import block, crossings, junctions, kits, model, netlist, sizing
from ellfoldsize.benches import block_ac, block_run, block_tran
from ellfoldsize.benches.dc_post import find_vector, read_raw
from ellfoldsize.block import PMOS_AMP_PORTS, PMOS_BIAS_PORTS, BlockError
from post_checks import fails, figures
from test_block import BIAS_REL, ideal_elements, multipliers, read_subckts

ROOT = Path(__file__).resolve().parents[1]
SKY130 = ROOT / "designs" / "sky130.yaml"
BEFORE = ROOT / "tests" / "cases" / "sky130_before_bandwidth.yaml"
MIXED = ROOT / "tests" / "cases" / "mixed_sky130_block.yaml"
SIZED_MIXED = ROOT / "tests" / "cases" / "mixed_sky130.yaml"
GOLDEN = ROOT / "tests" / "cases" / "nmos_only"
TABLES = ROOT / "build" / "tables"
LIMITS = "signoff/folding_sky130.limits.toml"
# The model and the drawn block's dc bench placed the nine crossings within 0.1 mV of each other at tt
# (build/runs/mixed at the commit that added this file), so 0.5 mV leaves room for a rebuilt table.
MODEL_MV = 0.5


@pytest.fixture(scope="module")
def mixed():
    return block.load(MIXED)


@pytest.fixture(scope="module")
def nmos_only():
    # the NMOS-only design that the mixed test block was drawn beside
    return block.load(BEFORE)


def group(cell, name):
    return [unit for unit in cell.units if unit.name.rsplit("_", 1)[0] == name]


# the NMOS-only block renders as it did before PMOS amplifiers were drawn
def test_nmos_only_block_renders_as_before(tmp_path):
    sys.path.insert(0, str(GOLDEN))
    try:
        import generate
    finally:
        sys.path.remove(str(GOLDEN))
    rendered = generate.render(tmp_path)
    assert sorted(rendered) == sorted(path.name[:-len(".golden")] for path in GOLDEN.glob("*.golden"))
    for name, text in rendered.items():
        golden = (GOLDEN / f"{name}.golden").read_text()
        assert golden.startswith(generate.MARKER)
        assert text == golden[len(generate.MARKER):], name


# the case
def test_case_holds_the_sizes_of_the_mixed_case_but_a1s_bulk():
    drawn = sizing.load_config(MIXED)
    sized = sizing.load_config(SIZED_MIXED)
    assert drawn.amps[0].bulk_to_source is True and sized.amps[0].bulk_to_source is None
    assert replace(drawn, amps=(replace(drawn.amps[0], bulk_to_source=None), *drawn.amps[1:])) == sized


# the PMOS amplifier cell
def test_pmos_amplifier_is_the_nmos_ones_mirror_image(mixed):
    cell = mixed.amps[0]
    kit = kits.SKY130
    assert cell.ports == PMOS_AMP_PORTS
    assert {unit.model for unit in cell.units} == {kit.pmos}
    for unit in cell.units:
        name = unit.name.rsplit("_", 1)[0]
        gate, source, drain = model.TERMINALS["pmos"][name]
        assert (unit.gate, unit.source, unit.drain) == (gate, source, drain), unit
        assert unit.bulk == ("VDD" if name in ("MT", "MC") else source), unit
    # MB1 on VIN feeds the pair on REF1, MB2 on REF2 the pair on REF3
    assert group(cell, "MB1")[0].drain == group(cell, "ML1")[0].source == "SL"
    assert group(cell, "MB2")[0].drain == group(cell, "MU2")[0].source == "SR"
    assert {unit.model for cell in mixed.amps[1:] for unit in cell.units} == {kit.nmos}


def test_pmos_tail_and_cascode_units_keep_the_sized_widths(mixed):
    cell, config = mixed.amps[0], mixed.config
    for name, pair, count in (("MT", config.pmos_tail, 20), ("MC", config.pmos_cascode, 10)):
        units = group(cell, name)
        assert len(units) == count
        assert {unit.l for unit in units} == {pair.length_um}
        assert sum(unit.w for unit in units) == pytest.approx(pair.width_um, abs=units[0].w)


@pytest.mark.parametrize("on_source, bulk", [(False, "VDD"), (None, "VDD"), (True, "source")])
def test_pmos_pair_bulk_follows_its_amplifier(mixed, on_source, bulk):
    config = mixed.config
    config = replace(config, amps=(replace(config.amps[0], bulk_to_source=on_source), *config.amps[1:]))
    cell = block.build(config, mixed.drawing).amps[0]
    for unit in cell.units:
        if unit.name.rsplit("_", 1)[0] not in ("MT", "MC"):
            assert unit.bulk == (unit.source if bulk == "source" else "VDD"), unit


def test_an_nmos_amplifiers_own_bulk_flag_is_drawn(nmos_only):
    config = nmos_only.config
    config = replace(config, amps=(config.amps[0], replace(config.amps[1], bulk_to_source=True), config.amps[2]))
    drawn = block.build(config, nmos_only.drawing)
    pairs = [unit for unit in drawn.amps[1].units if unit.name.rsplit("_", 1)[0] not in ("MT", "MC")]
    assert all(unit.bulk == unit.source for unit in pairs)
    assert all(unit.bulk == "VSS" for cell in (drawn.amps[0], drawn.amps[2]) for unit in cell.units)


@pytest.mark.parametrize("missing", [("pmos_tail_units",), ("pmos_cascode_units",), block.PMOS_CHOICES],
                         ids=["tail", "cascode", "both"])
def test_a_pmos_amplifier_without_its_units_is_refused(mixed, missing):
    drawing = replace(mixed.drawing, **{key: None for key in missing})
    with pytest.raises(BlockError) as error:
        block.build(mixed.config, drawing)
    assert str(error.value) == "block_cell: a PMOS amplifier needs pmos_tail_units and pmos_cascode_units"


def test_pmos_units_given_to_an_nmos_only_block_change_nothing(nmos_only, mixed):
    drawing = replace(nmos_only.drawing, pmos_tail_units=mixed.drawing.pmos_tail_units,
                      pmos_cascode_units=mixed.drawing.pmos_cascode_units)
    assert block.build(nmos_only.config, drawing).cells == nmos_only.cells


@pytest.mark.parametrize("order", [("nmos", "pmos", "nmos"), ("nmos", "nmos", "pmos"), ("pmos", "nmos", "pmos")])
def test_a_pmos_amplifier_above_an_nmos_one_is_refused(mixed, order):
    config = mixed.config
    config = replace(config, amps=tuple(replace(amp, polarity=polarity) for amp, polarity in zip(config.amps, order)))
    with pytest.raises(BlockError, match="PMOS amplifiers take the lowest taps"):
        block.build(config, mixed.drawing)


@pytest.mark.parametrize("units, cascodes, message", [
    (16, 8, "don't give the PMOS tails the NMOS tails' current"),
    (20, 8, "don't keep the tail's ratio"),
    (20, 12, "don't keep the tail's ratio"),
])
def test_pmos_units_that_break_the_tails_ratio_are_refused(mixed, units, cascodes, message):
    drawing = replace(mixed.drawing, pmos_tail_units=block.Choice(units, "test"),
                      pmos_cascode_units=block.Choice(cascodes, "test"))
    with pytest.raises(BlockError, match=message):
        block.build(mixed.config, drawing)


def test_a_pmos_unit_count_must_be_whole(mixed):
    data = yaml.safe_load(MIXED.read_text())["block_cell"]
    data["pmos_tail_units"]["value"] = 12.5
    with pytest.raises(BlockError, match="pmos_tail_units: expected a whole number"):
        block.drawing_from(data)


# the bias
def test_bias_sets_vbp_and_vcp_from_copies_of_the_reference(mixed, nmos_only):
    bias = mixed.bias
    assert bias.ports == PMOS_BIAS_PORTS
    # the NMOS part is the NMOS-only block's own
    assert bias.units[:len(nmos_only.bias.units)] == nmos_only.bias.units
    reference = (len(group(bias, "MRT")), len(group(bias, "MRC")))
    for copy, drain in (("MKB", "VBP"), ("MKC", "VCP")):
        tails, cascodes = group(bias, f"{copy}T"), group(bias, f"{copy}C")
        assert (len(tails), len(cascodes)) == reference
        assert {(unit.gate, unit.source, unit.w) for unit in tails} == {("IBIAS", "VSS", group(bias, "MRT")[0].w)}
        assert {(unit.gate, unit.drain, unit.w) for unit in cascodes} == {("VCN", drain, group(bias, "MRC")[0].w)}
    # twelve of the PMOS tail's twenty units, six of its cascode's ten
    assert [len(group(bias, name)) for name in ("MPRT", "MPRC", "MPD")] == [12, 6, 1]
    assert {(unit.gate, unit.source, unit.drain) for unit in group(bias, "MPRT")} == {("VBP", "VDD", "PREF")}
    assert {(unit.gate, unit.source, unit.drain) for unit in group(bias, "MPRC")} == {("VCP", "PREF", "VBP")}
    assert group(bias, "MPRT")[0].w == group(mixed.amps[0], "MT")[0].w
    diode = group(bias, "MPD")[0]
    assert (diode.gate, diode.drain, diode.source, diode.w, diode.l) == ("VCP", "VCP", "VDD", 16.0, 2.0)
    assert nmos_only.bias.ports == block.BIAS_PORTS
    assert not any(unit.name.startswith(("MKB", "MKC", "MPR", "MPD")) for unit in nmos_only.bias.units)


def test_supply_counts_both_copies_of_ibias(mixed):
    ibias = 11.95 * 6 / 10
    assert mixed.ibias_ua == pytest.approx(ibias)
    assert block.supply_ua(mixed) == pytest.approx(3 * 11.95 + ibias + 2 * ibias / 2 + 2 * ibias)


def test_drawn_configuration_keeps_each_amplifiers_polarity_and_bulk(mixed):
    drawn = block.drawn_config(mixed)
    assert [amp.polarity for amp in drawn.amps] == ["pmos", "nmos", "nmos"]
    assert [amp.bulk_to_source for amp in drawn.amps] == [True, None, None]
    assert drawn.pmos_tail.width_um == pytest.approx(sum(unit.w for unit in group(mixed.amps[0], "MT")))
    modelled = sizing.block(drawn)
    assert modelled.amps[0].bulk_to_source and not modelled.amps[1].bulk_to_source
    assert modelled.bias_pmos.tail.width_um == pytest.approx(sum(unit.w for unit in group(mixed.bias, "MPRT")))


# the netlist
@pytest.fixture(scope="module")
def rendered(mixed, tmp_path_factory):
    out = tmp_path_factory.mktemp("mixed")
    return netlist.render_block(mixed, MIXED, out)


def test_netlist_holds_no_multiplier_and_no_ideal_element(rendered):
    text = rendered.read_text()
    assert multipliers(text) == []
    assert ideal_elements(read_subckts(text)) == []


@pytest.mark.parametrize("design", [SKY130, MIXED], ids=["nmos only", "mixed"])
def test_every_unit_carries_its_junctions(design, tmp_path):
    drawn = block.load(design)
    cells = read_subckts(netlist.render_block(drawn, design, tmp_path).read_text())
    checked = 0
    for cell in cells.values():
        for card in cell.cards:
            if card[5] not in (kits.SKY130.nmos, kits.SKY130.pmos):
                continue
            width = float(card[6].removeprefix("W="))
            assert " ".join(card[8:]) == junctions.unit("sky130", width).parameters("sky130"), card
            checked += 1
    assert checked == sum(len(cell.units) for cell in drawn.cells)


def test_block_ports_and_wiring(rendered, mixed):
    top = read_subckts(rendered.read_text())["folding_block"]
    assert top.ports == mixed.ports == block.BLOCK_PORTS + ("IFPS", "IFNS")
    instances = {card[0]: card[1:] for card in top.cards}
    assert instances["XBIAS"] == [*PMOS_BIAS_PORTS, "bias"]
    assert instances["XA1"] == ["VDD", "VIN", "TAP1", "TAP2", "TAP3", "VBP", "VCP", "IFPS", "IFNS", "folding_amp1"]
    assert instances["XA2"] == ["VSS", "VIN", "TAP4", "TAP5", "TAP6", "IBIAS", "VCN", "IFP", "IFN", "folding_amp2"]
    assert instances["XA3"] == ["VSS", "VIN", "TAP7", "TAP8", "TAP9", "IBIAS", "VCN", "IFN", "IFP", "folding_amp3"]


@pytest.mark.parametrize("polarities", [("nmos", "nmos", "nmos"), ("pmos", "nmos", "nmos"), ("pmos", "pmos", "nmos")])
def test_outputs_fold_as_the_model_sums_them(mixed, polarities):
    # a stage of sign +1 puts its OUTA on the positive output of its polarity (model.transfer)
    config = replace(mixed.config, amps=tuple(replace(amp, polarity=polarity)
                                              for amp, polarity in zip(mixed.config.amps, polarities)))
    drawn = block.build(config, mixed.drawing)
    for index, stage in enumerate(sizing.block(config).stages(), start=1):
        positive = "IFP" if stage.sizes.polarity == "nmos" else "IFPS"
        outa, outb = drawn.outputs(index)
        assert (outa == positive) == (stage.sign > 0), (index, outa, stage.sign)
        assert {outa, outb} == ({"IFP", "IFN"} if stage.sizes.polarity == "nmos" else {"IFPS", "IFNS"})


# the benches
FOLDED = "i(vsensep) - i(vsensen) + i(vsenseps) - i(vsensens)"


@pytest.fixture(scope="module")
def decks(mixed, tmp_path_factory):
    out = tmp_path_factory.mktemp("decks")
    return {"dc": netlist.render_block_dc(mixed, MIXED, out).read_text(),
            "ac": block_ac.render(mixed, MIXED, out).read_text(),
            "tran": block_tran.render(mixed, MIXED, out).read_text()}


@pytest.mark.parametrize("bench", ["dc", "ac", "tran"])
def test_every_bench_loads_the_four_outputs_and_folds_their_sum(decks, bench):
    text = decks[bench]
    assert re.search(r"^XDUT vdd vss vin tap1 .* tap9 ibias ifp ifn ifps ifns folding_block$", text, re.MULTILINE)
    for card in ("VSENSEP vdd loadp 0", "RLOADP loadp ifp 1000", "VSENSEN vdd loadn 0", "RLOADN loadn ifn 1000",
                 "RLOADPS ifps loadps 1000", "VSENSEPS loadps vss 0", "RLOADNS ifns loadns 1000",
                 "VSENSENS loadns vss 0"):
        assert f"\n{card}\n" in text, card
    lets = re.findall(r"^let ifold\d* = (.*)$", text, re.MULTILINE)
    assert lets and set(lets) - {f"ac{index}.ifold{index}" for index in range(1, 10)} == {FOLDED}
    saved = next(line for line in text.splitlines() if line.startswith("save "))
    assert all(f"i({name})" in saved for name in netlist.SENSES.values())


def test_dc_bench_probes_the_pmos_tail_on_its_own_model(decks):
    tails = dict(re.findall(r"^let (tail\d) = (.*)$", decks["dc"], re.MULTILINE))
    assert set(tails) == {"tail1", "tail2", "tail3"}
    assert tails["tail1"].count("msky130_fd_pr__pfet_01v8[id]") == 10 and "nfet" not in tails["tail1"]
    assert "pfet" not in tails["tail2"] + tails["tail3"]


@pytest.mark.parametrize("output", ["IFPS", "IFNS", "IFQ"])
def test_asking_an_nmos_only_block_for_an_output_it_lacks_fails(nmos_only, output):
    with pytest.raises(BlockError, match=f"the block has no output {output} \\(its outputs: IFP, IFN\\)"):
        netlist.sense(nmos_only, output)


def test_post_script_asked_for_a_missing_output_fails(tmp_path):
    raw_folder = tmp_path / "three"
    raw_folder.mkdir()
    subprocess.run(["ngspice", "-b", "-n", str(ROOT / "tests" / "cases" / "dc_three.cir")], cwd=raw_folder,
                   capture_output=True, check=True)
    result = subprocess.run([sys.executable, "-m", "ellfoldsize.benches.dc_post", "--raw",
                             str(raw_folder / "amp_dc.raw"), "--input", "v(vin)", "--diff", "i(vsenseps)",
                             "--taps", "v(ref1),v(ref2),v(ref3)", "--limits", LIMITS], cwd=ROOT,
                            capture_output=True, text=True)
    fails(result, "dc_post", r"vector i\(vsenseps\) not in")


# the drain current probe of a PMOS device on each kit
@pytest.mark.parametrize("kit", [kits.SKY130, kits.SG13G2], ids=["sky130", "sg13g2"])
def test_pmos_drain_current_probe_is_positive_from_source_to_drain(kit, tmp_path):
    corner = kits.corner(kit, "tt")
    suffix = kit.length_suffix
    probe = f"@{kit.inner_prefix}.xp.{kit.inner_pmos}[{kit.op_names['id']}]"
    deck = tmp_path / "sign.sp"
    deck.write_text("\n".join([
        "pmos drain current sign", kit.library("tt"), f"VDD vdd 0 {corner.vdd:g}", "VS vdd s 0", "VG g 0 0",
        "VD d 0 0", f"XP d g s vdd {kit.pmos} W=10{suffix} L=1{suffix}", ".control", "op",
        f"let probe = {probe}", "let source = i(vs)", "print probe source", ".endc", ".end", ""]))
    assert kit.run_ngspice(deck, tmp_path / "sign.log") == 0
    printed = dict(re.findall(r"^(probe|source) = (\S+)$", (tmp_path / "sign.log").read_text(), re.MULTILINE))
    probe_a, source_a = float(printed["probe"]), float(printed["source"])
    assert source_a > 1e-6
    assert probe_a == pytest.approx(source_a, rel=1e-4)


# the dc bench of the mixed block at tt
@pytest.fixture(scope="module")
def swept(mixed, rendered, tmp_path_factory):
    folder = tmp_path_factory.mktemp("mixed_dc")
    deck = netlist.render_block_dc(mixed, MIXED, folder)
    raw = block_run.run(deck, kits.SKY130, kits.corner(kits.SKY130, "tt"), [rendered], folder / "tt")
    result = subprocess.run([sys.executable, "-m", "ellfoldsize.benches.dc_post", "--raw", str(raw), "--input",
                             "v(vin)", "--diff", "ifold", "--taps", ",".join(f"v(tap{index})" for index in range(1, 10)),
                             "--tap-drift-mv", "0.5", "--supply", "idd", "--tails", "tail1,tail2,tail3",
                             "--limits", LIMITS], cwd=ROOT, capture_output=True, text=True)
    return raw, figures(result)


def test_mixed_block_keeps_nine_crossings_where_the_model_puts_them(swept, mixed):
    raw, found = swept
    assert found["crossings"] == [9]
    data = read_raw(raw)
    vin, ifold = find_vector(data, "v(vin)", raw), find_vector(data, "ifold", raw)
    taps = [float(find_vector(data, f"v(tap{index})", raw).mean()) for index in range(1, 10)]
    bench = crossings.analyse(vin, ifold, taps).crossings
    modelled = model.evaluate(sizing.block(block.drawn_config(mixed)), model.Devices("sky130", "tt", TABLES))
    assert modelled.count == 9
    assert np.max(np.abs(bench - modelled.crossings)) * 1e3 <= MODEL_MV


def test_mixed_block_tails_of_both_polarities_copy_ibias(swept, mixed):
    _, found = swept
    expected = mixed.ibias_ua * 10 / 6
    for name in ("tail_ua", "tail_min_ua", "tail_max_ua"):
        assert found[name] == pytest.approx([expected] * 3, rel=BIAS_REL), name
    for least, mean, greatest in zip(found["tail_min_ua"], found["tail_ua"], found["tail_max_ua"]):
        assert least <= mean <= greatest
    assert found["idd_ua"][0] == pytest.approx(block.supply_ua(mixed), rel=BIAS_REL)
