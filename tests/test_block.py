import copy
import re
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest
import yaml

from ellfoldsize import block, crossings, kits, netlist, sizing, templating
from ellfoldsize.benches import block_run
from ellfoldsize.benches.dc_post import find_vector, read_raw
from ellfoldsize.block import AMP_PORTS, BIAS_PORTS, BLOCK_PORTS, LADDER_PORTS, BlockError

ROOT = Path(__file__).resolve().parents[1]
SKY130 = ROOT / "designs" / "sky130.yaml"
CASE_NETLIST = ROOT / "tests" / "cases" / "block_netlist.spice"
TAPS = LADDER_PORTS[:-1]
LADDER_MODEL = "sky130_fd_pr__res_high_po_0p69"
UNITS_PER_STEP = 4
# ideal element cards, which no cell of the block may hold
IDEAL = set("VIEFGHBR")

# The hand figure of the ladder follows the model card term by term and matched ngspice to twelve digits
# (this file's operating point at tt), so 0.1% is room enough and still fails a temperature term of the
# wrong sign (0.3%), let alone a dropped head (41%) or a factor of 2.
LADDER_CURRENT_REL = 1e-3
TAP_MV = 1.0
# Mismatch is off, so the tails copy the reference at its own density and drain voltage. The copy MKT is not
# cascoded, so channel-length modulation makes it run 4.6% high at tt on the resized block with its 1/4 um
# mirror (6.5% with the 4/1 um mirror drawn before), which the 5% covers with little to spare.
BIAS_REL = 0.05
# short against full form of the dc bench (finding R18)
FORMS_MV = 0.2


@pytest.fixture(scope="module")
def sized():
    return block.load(SKY130)


@pytest.fixture(scope="module")
def drawn_yaml():
    return yaml.safe_load(SKY130.read_text())["block_cell"]


# netlist reading
@dataclass
class Subckt:
    name: str
    ports: tuple
    cards: list


def read_subckts(text: str) -> dict:
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise ValueError("continuation line before any card")
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)

    cells = {}
    current = None
    for card in cards:
        fields = card.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f".subckt inside {current.name}")
            if len(fields) < 2 or fields[1] in cells:
                raise ValueError(f"unnamed or repeated subckt: {card}")
            current = Subckt(fields[1], tuple(fields[2:]), [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f".ends outside a subckt: {card}")
            cells[current.name] = current
            current = None
        elif current is not None:
            current.cards.append(fields)
    if current is not None:
        raise ValueError(f"subckt {current.name} has no .ends")
    return cells


# netlist checks, each a list of faults
def multipliers(text: str) -> list:
    return [line for line in text.splitlines() if re.search(r"\bm\s*=", line, re.IGNORECASE)]


def ideal_elements(cells: dict) -> list:
    return [f"{cell.name}: {' '.join(card)}" for cell in cells.values() for card in cell.cards
            if card[0][0].upper() in IDEAL]


def port_faults(cells: dict, drawn: block.Block) -> list:
    expected = {cell.name: tuple(cell.ports) for cell in drawn.cells}
    expected["folding_block"] = BLOCK_PORTS
    faults = [f"{name}: missing" for name in expected if name not in cells]
    faults += [f"{name}: ports {' '.join(cells[name].ports)}, expected {' '.join(ports)}"
               for name, ports in expected.items() if name in cells and cells[name].ports != ports]
    faults += [f"{name}: not a cell of the block" for name in cells if name not in expected]
    if "folding_block" in cells and len(set(cells["folding_block"].ports)) != len(cells["folding_block"].ports):
        faults.append("folding_block: a port name repeats")
    return faults


def ladder_faults(cell: Subckt, model=LADDER_MODEL, length=1.0, per_step=UNITS_PER_STEP, suffix="", width=None) -> list:
    """Walks the ladder from TAP1 and counts its units between adjacent taps."""
    faults = []
    edges = []
    ends = defaultdict(list)
    parameters = [f"l={length:g}{suffix}"] + ([] if width is None else [f"w={width:g}{suffix}"])
    for card in cell.cards:
        if card[0][0].upper() != "X" or card[4:] != [model, *parameters]:
            faults.append(f"{' '.join(card)}: not a {model} unit of {' '.join(parameters)}")
            continue
        if card[3] != "VSS":
            faults.append(f"{card[0]}: body on {card[3]}, not VSS")
        for node in card[1:3]:
            ends[node].append(len(edges))
        edges.append((card[1], card[2]))
    for node, touching in ends.items():
        wanted = 1 if node in ("TAP1", "TAP9") else 2
        if len(touching) != wanted:
            faults.append(f"{node}: {len(touching)} unit ends, expected {wanted}")
    if "TAP1" not in ends:
        faults.append("TAP1: no unit on it")
    if faults:
        return faults

    node, used, reached, count = "TAP1", set(), [], 0
    while True:
        free = [edge for edge in ends[node] if edge not in used]
        if not free:
            break
        used.add(free[0])
        first, second = edges[free[0]]
        node = second if first == node else first
        count += 1
        if node in TAPS:
            reached.append((node, count))
            count = 0
    order = ["TAP1"] + [tap for tap, _ in reached]
    if order != list(TAPS):
        faults.append(f"taps in the order {', '.join(order)}")
    for (start, _), (stop, units) in zip([("TAP1", 0)] + reached, reached):
        if units != per_step:
            faults.append(f"{start} to {stop}: {units} units, expected {per_step}")
    if len(used) != len(edges):
        faults.append(f"{len(edges) - len(used)} units off the chain from TAP1 to TAP9")
    return faults


def wiring_faults(top: Subckt, amps: int = 3) -> list:
    """Instances of the block cell: ladder, bias, each amplifier on its taps, and the cross-coupled outputs."""
    instances = {card[0]: card for card in top.cards}
    expected = {"XLADDER": (*LADDER_PORTS, "ladder"), "XBIAS": (*BIAS_PORTS, "bias")}
    outputs = {}
    for index in range(1, amps + 1):
        refs = [f"TAP{3 * (index - 1) + tap}" for tap in (1, 2, 3)]
        name = f"XA{index}"
        expected[name] = ("VSS", "VIN", *refs, "IBIAS", "VCN", None, None, f"folding_amp{index}")
        if name in instances and len(instances[name]) == len(AMP_PORTS) + 2:
            nets = dict(zip(AMP_PORTS, instances[name][1:-1]))
            outputs[f"A{index}.OUTA"] = nets["OUTA"]
            outputs[f"A{index}.OUTB"] = nets["OUTB"]

    faults = [f"{name}: missing" for name in expected if name not in instances]
    faults += [f"{name}: not an instance of the block" for name in instances if name not in expected]
    for name, wanted in expected.items():
        found = instances.get(name)
        if found is None:
            continue
        if len(found) != len(wanted) + 1 or any(net is not None and net != got for net, got in zip(wanted, found[1:])):
            faults.append(f"{name}: {' '.join(found[1:])}, expected {' '.join(net or '*' for net in wanted)}")

    folded = {net: sorted(pin for pin, found in outputs.items() if found == net) for net in ("IFP", "IFN")}
    if folded["IFP"] != ["A1.OUTB", "A2.OUTA", "A3.OUTB"] or folded["IFN"] != ["A1.OUTA", "A2.OUTB", "A3.OUTA"]:
        faults.append(f"IFP = {' + '.join(folded['IFP'])}, IFN = {' + '.join(folded['IFN'])}")
    supplied = [name for name, card in instances.items() if "VDD" in card[1:-1]]
    if supplied != ["XBIAS"]:
        faults.append(f"VDD reaches {', '.join(supplied) or 'nothing'}, expected the bias cell alone")
    return faults


def netlist_faults(text: str, drawn: block.Block) -> list:
    cells = read_subckts(text)
    faults = multipliers(text) + ideal_elements(cells) + port_faults(cells, drawn)
    if "ladder" in cells:
        faults += ladder_faults(cells["ladder"])
    if "folding_block" in cells:
        faults += wiring_faults(cells["folding_block"])
    return faults


@pytest.fixture(scope="module")
def rendered(sized, tmp_path_factory):
    out = tmp_path_factory.mktemp("block")
    return out, netlist.render_block(sized, SKY130, out)


@pytest.fixture(scope="module")
def cells(rendered):
    return read_subckts(rendered[1].read_text())


# the drawing
def test_every_choice_has_a_value_and_a_reason(sized, drawn_yaml):
    assert set(drawn_yaml) == set(block.Drawing.__dataclass_fields__) - set(block.PMOS_CHOICES)
    for key, entry in drawn_yaml.items():
        assert set(entry) == {"value", "why"}, key
        assert str(entry["why"]).strip(), key
        assert getattr(sized.drawing, key).why == str(entry["why"]).strip()


DELETE = object()

DRAWING_FAULTS = [
    ("no reason", ("tail_units", "why"), DELETE, "why"),
    ("blank reason", ("mirror", "why"), "   ", "why"),
    ("no value", ("copy_units", "value"), DELETE, "value"),
    ("choice missing", ("copy_units",), DELETE, "copy_units"),
    ("zero count", ("tail_units", "value"), 0, "at least 1"),
    ("negative count", ("copy_units", "value"), -3, "at least 1"),
    ("non-whole count", ("bottom_units", "value"), 2.5, "whole number"),
    ("count given as true", ("cascode_units", "value"), True, "whole number"),
    ("count given as text", ("tail_units", "value"), "10", "whole number"),
    ("zero unit width", ("top_unit_um", "value"), 0, "positive"),
    ("negative mirror width", ("mirror", "value", "w"), -4, "positive"),
    ("mirror without its length", ("mirror", "value", "l"), DELETE, "missing l"),
    ("ladder without its model", ("ladder", "value", "model"), DELETE, "missing model"),
    ("ladder unit of zero length", ("ladder", "value", "l"), 0, "positive"),
    ("non-whole units per step", ("ladder", "value", "units_per_step"), 4.5, "whole number"),
    ("unknown key", ("tail_unit",), {"value": 10, "why": "misspelt"}, "unknown keys"),
]


def edited(data, path, value):
    data = copy.deepcopy(data)
    place = data
    for key in path[:-1]:
        place = place[key]
    if value is DELETE:
        del place[path[-1]]
    else:
        place[path[-1]] = value
    return data


@pytest.mark.parametrize("path, value, match", [case[1:] for case in DRAWING_FAULTS],
                         ids=[case[0] for case in DRAWING_FAULTS])
def test_a_faulty_choice_is_refused(drawn_yaml, path, value, match):
    with pytest.raises(BlockError, match=match):
        block.drawing_from(edited(drawn_yaml, path, value))


def test_an_unknown_key_inside_the_ladder_is_refused(drawn_yaml):
    # w is the ladder's one optional key, so a misspelt width stands in for an unknown one
    with pytest.raises(BlockError, match=r"ladder: unknown keys \['width'\]"):
        block.drawing_from(edited(drawn_yaml, ("ladder", "value", "width"), 1.41))


def test_counts_of_one_and_a_small_unit_are_accepted(drawn_yaml):
    data = edited(edited(drawn_yaml, ("bottom_units", "value"), 1), ("top_unit_um", "value"), 0.01)
    drawing = block.drawing_from(data)
    assert drawing.bottom_units.value == 1
    assert drawing.top_unit_um.value == 0.01


@pytest.mark.parametrize("data", [None, [], "block_cell"], ids=["empty", "list", "text"])
def test_a_block_cell_that_is_not_a_mapping_is_refused(data):
    with pytest.raises(BlockError, match="not a mapping"):
        block.drawing_from(data)


def test_a_design_without_block_cell_is_refused(tmp_path):
    data = yaml.safe_load(SKY130.read_text())
    del data["block_cell"]
    path = tmp_path / "design.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(BlockError, match="no block_cell"):
        block.load(path)


@pytest.mark.parametrize("cascodes", [4, 6])
def test_cascode_units_that_break_the_reference_density_are_refused(sized, drawn_yaml, cascodes):
    drawing = block.drawing_from(edited(drawn_yaml, ("cascode_units", "value"), cascodes))
    with pytest.raises(BlockError, match="ratio"):
        block.build(sized.config, drawing)


@pytest.mark.parametrize("change, error", [({"end_pairs": True}, BlockError), ({"assignment": "spread"}, BlockError),
                                           ({"kit": "nokit"}, kits.KitError)], ids=["end pairs", "spread", "nokit"])
def test_a_configuration_the_cell_does_not_draw_is_refused(sized, change, error):
    with pytest.raises(error):
        block.build(replace(sized.config, **change), sized.drawing)


# unit counts
def side(cell: block.Cell, name: str) -> tuple:
    units = [unit for unit in cell.units if unit.name.rsplit("_", 1)[0] == name]
    return len(units), sum(unit.w for unit in units), {unit.w for unit in units}


def pair_faults(cell: block.Cell, pair, plain: str, wide: str) -> list:
    """A top pair's unit counts against the search's width and ratio."""
    plain_count, plain_width, plain_units = side(cell, plain)
    wide_count, wide_width, wide_units = side(cell, wide)
    faults = []
    if len(plain_units | wide_units) != 1:
        return [f"{cell.name} {plain}/{wide}: units of widths {sorted(plain_units | wide_units)}"]
    unit = plain_units.pop()
    if abs(plain_width - pair.width_um) > unit:
        faults.append(f"{cell.name} {plain}: {plain_width:g} um against {pair.width_um:g} um")
    if abs(wide_width - pair.width_um * pair.ratio) > unit:
        faults.append(f"{cell.name} {wide}: {wide_width:g} um against {pair.width_um * pair.ratio:g} um")
    if abs(wide_count - plain_count * pair.ratio) > 0.5:
        faults.append(f"{cell.name} {wide}/{plain}: {wide_count}/{plain_count} units against a ratio of {pair.ratio:g}")
    return faults


def test_top_pairs_keep_the_search_widths_and_ratios(sized):
    faults = []
    for cell, amp in zip(sized.amps, sized.config.amps):
        faults += pair_faults(cell, amp.lower, "ML2", "ML1")
        faults += pair_faults(cell, amp.upper, "MU1", "MU2")
    assert faults == []


def test_bottom_pairs_keep_the_search_width(sized):
    for cell, amp in zip(sized.amps, sized.config.amps):
        for name in ("MB1", "MB2"):
            count, width, units = side(cell, name)
            assert count == sized.drawing.bottom_units.value
            assert width == pytest.approx(amp.bottom.width_um, abs=max(units))


def test_pair_check_fails_just_past_its_limits():
    unit = 16.0

    def cell(plain, wide):
        units = [block.Unit(f"ML2_{index}", "OUTB", "REF1", "SL", "VSS", "nfet", unit, 0.15) for index in range(plain)]
        units += [block.Unit(f"ML1_{index}", "OUTA", "VIN", "SL", "VSS", "nfet", unit, 0.15) for index in range(wide)]
        return block.Cell("folding_amp1", AMP_PORTS, tuple(units))

    # 24 units of 16 um are 384 um, and 30 wide units sit 0.45 and 0.55 of a unit off these ratios
    assert pair_faults(cell(24, 30), sizing.Pair(384.0, 0.15, 29.55 / 24), "ML2", "ML1") == []
    assert any("ratio" in fault for fault in pair_faults(cell(24, 30), sizing.Pair(384.0, 0.15, 29.45 / 24),
                                                          "ML2", "ML1"))
    assert pair_faults(cell(24, 24), sizing.Pair(384.0 + 0.99 * unit, 0.15), "ML2", "ML1") == []
    assert any("ML2:" in fault for fault in pair_faults(cell(24, 24), sizing.Pair(384.0 + 1.01 * unit, 0.15),
                                                         "ML2", "ML1"))


def density_faults(drawn: block.Block, relative=1e-3) -> list:
    """Current per um of width of every tail, cascode and copy unit against the amplifiers' tail units."""

    def density(cell, name, current):
        return current / side(cell, name)[1]

    tail = [density(cell, "MT", drawn.tail_ua) for cell in drawn.amps]
    cascode = [density(cell, "MC", drawn.tail_ua) for cell in drawn.amps]
    groups = {"MT": tail, "MC": cascode,
              "MRT": [density(drawn.bias, "MRT", drawn.ibias_ua)],
              "MRC": [density(drawn.bias, "MRC", drawn.ibias_ua)],
              "MKT": [density(drawn.bias, "MKT", drawn.branch_ua)]}
    reference = {"MT": tail[0], "MRT": tail[0], "MKT": tail[0], "MC": cascode[0], "MRC": cascode[0]}
    return [f"{name}: {value:.5f} uA/um against {reference[name]:.5f}" for name, values in groups.items()
            for value in values if abs(value / reference[name] - 1) > relative]


def test_tail_cascode_reference_and_copy_keep_one_density(sized):
    amp, bias = sized.amps[0], sized.bias
    assert [side(amp, name)[0] for name in ("MT", "MC")] == [10, 5]
    assert [side(bias, name)[0] for name in ("MRT", "MRC", "MKT")] == [2, 1, 1]
    assert side(amp, "MT")[2] == side(bias, "MRT")[2] == side(bias, "MKT")[2]
    assert side(amp, "MC")[2] == side(bias, "MRC")[2]
    assert density_faults(sized) == []


def test_density_check_fails_just_past_its_limit(sized):
    assert density_faults(replace(sized, ibias_ua=sized.ibias_ua * 1.0009)) == []
    assert any(fault.startswith("MRT") for fault in density_faults(replace(sized, ibias_ua=sized.ibias_ua * 1.0011)))
    assert any(fault.startswith("MKT") for fault in density_faults(replace(sized, branch_ua=sized.branch_ua * 0.9989)))


def test_supply_current_is_three_tails_ibias_and_two_vcn_branches(sized):
    tail = 16.07
    # the reference holds 2 of the tail's 10 units, and the copy 1 of the reference's 2
    ibias = tail * 2 / 10
    branch = ibias * 1 / 2
    assert sized.ibias_ua == pytest.approx(3.214, abs=1e-6)
    assert sized.branch_ua == pytest.approx(1.607, abs=1e-6)
    assert block.supply_ua(sized) == pytest.approx(3 * tail + ibias + 2 * branch, abs=1e-6)


# the netlist
def test_netlist_holds_no_multiplier(rendered):
    assert multipliers(rendered[1].read_text()) == []


def test_no_cell_holds_an_ideal_element(cells):
    assert ideal_elements(cells) == []
    assert all(card[0].upper().startswith("X") for cell in cells.values() for card in cell.cards)


def test_every_cell_has_the_ports_of_block_py(cells, sized):
    assert port_faults(cells, sized) == []


def test_ladder_has_four_units_between_adjacent_taps(cells):
    assert ladder_faults(cells["ladder"]) == []
    assert len(cells["ladder"].cards) == 8 * UNITS_PER_STEP


def test_tap1_and_tap9_are_the_ladder_ends_and_their_only_names(cells):
    ladder = cells["ladder"]
    on_net = defaultdict(int)
    for card in ladder.cards:
        for node in card[1:3]:
            on_net[node] += 1
    assert on_net["TAP1"] == on_net["TAP9"] == 1
    top = cells["folding_block"]
    assert top.ports.count("TAP1") == top.ports.count("TAP9") == 1
    assert not any(port.startswith("VREF") for port in top.ports)
    xladder = next(card for card in top.cards if card[0] == "XLADDER")
    assert (xladder[1], xladder[9]) == ("TAP1", "TAP9")
    # only an ideal element could give those nets a second name
    assert ideal_elements(cells) == []


def test_amplifiers_sit_on_their_taps_with_outputs_cross_coupled(cells):
    assert wiring_faults(cells["folding_block"]) == []


# the netlist checks against a reduced block with one fault each
NETLIST_FAULTS = [
    ("multiplier", [("XMD_1 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1.17 L=4.03",
                     "XMD_1 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1.17 L=4.03 M=1")], "M=1"),
    ("ideal resistor in the ladder", [("XR5_2 N5_1 N5_2 VSS sky130_fd_pr__res_high_po_0p69 l=1",
                                       "R5_2 N5_1 N5_2 1k")], "ladder: R5_2"),
    ("second name on TAP1 (R5)", [("IBIAS IFP IFN\nXLADDER", "IBIAS IFP IFN VREFN\nVREFN VREFN TAP1 0\nXLADDER")],
     "folding_block: VREFN"),
    ("behavioural copy current", [("XMKT_1 NP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=1.95 L=4",
                                   "BMKT NP VSS I=3.585u")], "bias: BMKT"),
    ("bias ports exchanged", [(".subckt bias VDD VSS IBIAS VCN", ".subckt bias VDD VSS VCN IBIAS")],
     "bias: ports"),
    ("three units between TAP3 and TAP4", [
        ("XR3_3 N3_2 N3_3 VSS sky130_fd_pr__res_high_po_0p69 l=1\nXR3_4 N3_3 TAP4 VSS sky130_fd_pr__res_high_po_0p69 l=1",
         "XR3_3 N3_2 TAP4 VSS sky130_fd_pr__res_high_po_0p69 l=1")], "TAP3 to TAP4: 3 units"),
    ("five units between TAP3 and TAP4", [
        ("XR3_4 N3_3 TAP4 VSS sky130_fd_pr__res_high_po_0p69 l=1",
         "XR3_4 N3_3 N3_4 VSS sky130_fd_pr__res_high_po_0p69 l=1\nXR3_5 N3_4 TAP4 VSS sky130_fd_pr__res_high_po_0p69 l=1")],
     "TAP3 to TAP4: 5 units"),
    ("TAP2 and TAP3 exchanged in the ladder", [("XR1_4 N1_3 TAP2", "XR1_4 N1_3 TAP3"), ("XR2_1 TAP2", "XR2_1 TAP3"),
                                               ("XR2_4 N2_3 TAP3", "XR2_4 N2_3 TAP2"), ("XR3_1 TAP3", "XR3_1 TAP2")],
     "taps in the order TAP1, TAP3, TAP2"),
    ("TAP1 inside the ladder", [(".ends ladder", "XR0_1 TAP1 N1_2 VSS sky130_fd_pr__res_high_po_0p69 l=1\n.ends ladder")],
     "TAP1: 2 unit ends"),
    ("unit of another length", [("XR7_2 N7_1 N7_2 VSS sky130_fd_pr__res_high_po_0p69 l=1",
                                 "XR7_2 N7_1 N7_2 VSS sky130_fd_pr__res_high_po_0p69 l=2")], "XR7_2"),
    ("A2 outputs not crossed", [("XA2 VSS VIN TAP4 TAP5 TAP6 IBIAS VCN IFP IFN",
                                 "XA2 VSS VIN TAP4 TAP5 TAP6 IBIAS VCN IFN IFP")], "IFP = A1.OUTB + A2.OUTB + A3.OUTB"),
    ("A1 on exchanged taps", [("XA1 VSS VIN TAP1 TAP2 TAP3", "XA1 VSS VIN TAP2 TAP1 TAP3")], "XA1:"),
    ("ladder instance on exchanged taps", [("XLADDER TAP1 TAP2 TAP3", "XLADDER TAP1 TAP3 TAP2")], "XLADDER:"),
    ("VDD on an amplifier", [("XA3 VSS VIN", "XA3 VDD VIN")], "VDD reaches XBIAS, XA3"),
]


def test_reduced_block_passes_the_netlist_checks(sized):
    assert netlist_faults(CASE_NETLIST.read_text(), sized) == []


@pytest.mark.parametrize("edits, expected", [case[1:] for case in NETLIST_FAULTS], ids=[case[0] for case in NETLIST_FAULTS])
def test_netlist_checks_find_each_fault(sized, edits, expected):
    text = CASE_NETLIST.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    faults = netlist_faults(text, sized)
    assert any(expected in fault for fault in faults), faults


@pytest.mark.parametrize("old, new", [(".ends ladder\n", ""), (".subckt bias", ".ends bias\n.subckt bias"),
                                      ("* folding_block reduced", "+ W=1\n* folding_block reduced")],
                         ids=["no ends", "ends before subckt", "stray continuation"])
def test_a_garbled_netlist_is_refused(old, new):
    text = CASE_NETLIST.read_text()
    assert text.count(old) == 1
    with pytest.raises(ValueError):
        read_subckts(text.replace(old, new))


def test_an_empty_netlist_misses_every_cell(sized):
    faults = netlist_faults("", sized)
    assert {fault.split(":")[0] for fault in faults} == {cell.name for cell in sized.cells} | {"folding_block"}


def test_a_netlist_without_a_cell_fails(sized):
    text = CASE_NETLIST.read_text()
    start, stop = text.index(".subckt folding_amp2"), text.index(".ends folding_amp2\n") + len(".ends folding_amp2\n")
    assert "folding_amp2: missing" in netlist_faults(text[:start] + text[stop:], sized)


# ladder from the model file's formulas at tt: sky130_fd_pr__res_high_po_0p69 at l = 1 um, nominal passives, 27 C
# continuous/models_resistors.spice, subckt sky130_fd_pr__res_high_po:
#   weff = w + rbody_dw - 0.0672 max(0.69 - w, 0) + 2 sw_polycd, with rbody_dw = -0.001 + 2e6 sw_polycd
#   leff = l + 0.247
#   head: rhead_ps times sw_poly_head_res per square, weff + 0.1558 wide and 1 long, no temperature term
#   body: sw_sky130_fd_pr__res_high_po_rs per square, weff wide and leff long, tc1 and tc2 about tnom = 30 C
# continuous/parameters_res_nom.spice: sw_sky130_fd_pr__res_high_po_rs = 325, sw_poly_head_res = 1
# continuous/parameters_fet_tt.spice: sw_polycd = 0
RHEAD_PS = 345.8312
HEAD_FACTOR = 1.0
BODY_RS = 325.0
POLYCD = 0.0
TC1, TC2, TNOM = 0.514e-3, 0.122e-5, 30.0


def unit_ohm(w=0.69, l=1.0, temp=27.0):
    weff = w + (-0.001 + 2e6 * POLYCD) - 0.0672 * max(0.69 - w, 0) + 2 * POLYCD
    leff = l + 0.247
    head = RHEAD_PS * HEAD_FACTOR * 1.0 / (weff + 0.1558)
    body = BODY_RS * leff / weff * (1 + TC1 * (temp - TNOM) + TC2 * (temp - TNOM) ** 2)
    return head + body


def test_hand_unit_is_head_and_body():
    # 409.4 Ohm of head and 587.3 Ohm of body, so the 32 units make 31.9 kOhm
    assert unit_ohm() == pytest.approx(409.365 + 587.307, abs=0.01)
    assert 32 * unit_ohm() == pytest.approx(31893, abs=1)


def test_kit_holds_the_figures_of_the_hand_calculation():
    root = kits.SKY130.kit_root() / "libs.tech" / "combined"
    models = (root / "continuous" / "models_resistors.spice").read_text()
    start = models.index(".subckt  sky130_fd_pr__res_high_po ")
    card = models[start:models.index(".ends sky130_fd_pr__res_high_po", start)]
    for text in (f"rhead_ps = {RHEAD_PS}", "rbody_dw = {-0.001+sw_polycd*2e6}",
                 "weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}", "leff = {l+0.247}",
                 "rhead_model w = {weff+0.1558} l = 1", "rbody_model w = {weff} l = {leff}", f"tnom = {TNOM:g}"):
        assert text in card, text
    assert re.search(r"tc1sky130_fd_pr__res_generic_pobody\s*=\s*0\.514e-3\b", models)
    assert re.search(r"tc2sky130_fd_pr__res_generic_pobody\s*=\s*0\.122e-5\b", models)
    nominal = (root / "continuous" / "parameters_res_nom.spice").read_text()
    assert re.search(rf"sw_sky130_fd_pr__res_high_po_rs = \{{{BODY_RS}\+corner_factor", nominal)
    assert re.search(rf"sw_poly_head_res = \{{{HEAD_FACTOR}\+corner_factor", nominal)
    typical = (root / "continuous" / "parameters_fet_tt.spice").read_text()
    assert re.search(rf"sw_polycd = \{{{POLYCD}\+corner_factor", typical)
    wrapper = (root / "rescap" / "sky130_fd_pr__model__res.model.spice").read_text()
    assert "x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=0.69 mult=mult" in wrapper


# one operating point at tt, VIN on TAP5, with the bias cell's own supply sensed
def probe(kit, cell, unit):
    inner = kit.inner("pmos" if unit.model == kit.pmos else "nmos")
    return f"@{kit.inner_prefix}.xdut.{cell}.x{unit.name.lower()}.{inner}[id]"


@pytest.fixture(scope="module")
def operating_point(sized, rendered, tmp_path_factory):
    kit = kits.SKY130
    folder = tmp_path_factory.mktemp("op")
    sources = templating.environment().get_template("block_sources.sp.j2").render(
        taps_v=sized.config.taps_v, ibias_ua=sized.ibias_ua, load_ohm=netlist.LOAD_OHM)
    groups = {name: [probe(kit, "xbias", unit) for unit in sized.bias.units if unit.name.rsplit("_", 1)[0] == name]
              for name in ("MRT", "MKT", "MD")}
    vectors = [f"v({tap.lower()})" for tap in TAPS] + ["i(vtap1)", "i(vtap9)", "i(vsensebias)", "i(vdd)"]
    vectors += [item for group in groups.values() for item in group]
    dut = ("vddbias", *netlist.BLOCK_DUT[1:])
    text = "\n".join([
        "op: folding block with VIN on TAP5",
        sources,
        f"VIN vin 0 {sized.config.taps_v[4]:g}",
        "* the block's VDD reaches its bias cell alone",
        "VSENSEBIAS vdd vddbias 0",
        f"XDUT {' '.join(dut)} folding_block",
        ".control",
        # an operating point's raw file leads with the first saved vector as its scale, so VIN goes first
        f"save v(vin) {' '.join(vectors)}",
        "op",
        f"write op.raw {' '.join(vectors)}",
        ".endc",
        ".end",
        ""])
    deck = folder / "op.sp"
    deck.write_text(text)
    raw = block_run.run(deck, kit, kits.corner(kit, "tt"), [rendered[1]], folder / "tt")
    data = read_raw(raw)
    values = {}
    for name in vectors:
        wave = find_vector(data, name, raw)
        assert wave.size == 1, name
        values[name] = float(wave[0])
    values["copy"] = sum(values[name] for name in groups["MKT"])
    values["reference"] = sum(values[name] for name in groups["MRT"])
    values["diode"] = sum(values[name] for name in groups["MD"])
    return values


def test_ladder_current_against_hand(operating_point):
    tap1, tap9 = operating_point["v(tap1)"], operating_point["v(tap9)"]
    expected = (tap9 - tap1) / (32 * unit_ohm())
    # eight steps of 117.17 mV over 32 units of 996.67 Ohm
    assert expected == pytest.approx(29.39e-6, rel=1e-3)
    assert operating_point["i(vtap1)"] == pytest.approx(expected, rel=LADDER_CURRENT_REL)
    assert -operating_point["i(vtap9)"] == pytest.approx(expected, rel=LADDER_CURRENT_REL)


@pytest.mark.parametrize("tap", range(2, 9))
def test_inner_tap_against_hand(operating_point, tap):
    tap1, tap9 = operating_point["v(tap1)"], operating_point["v(tap9)"]
    expected = tap1 + (tap - 1) * (tap9 - tap1) / 8
    if tap == 5:
        assert expected == pytest.approx((tap1 + tap9) / 2, abs=1e-12)
    assert abs(operating_point[f"v(tap{tap})"] - expected) * 1e3 <= TAP_MV


def test_reference_carries_ibias(operating_point, sized):
    # IBIAS has no other way to VSS, so this holds the probes' sign and scale
    assert operating_point["reference"] == pytest.approx(sized.ibias_ua * 1e-6, rel=1e-3)


def test_copy_branch_against_hand(operating_point, sized):
    expected = sized.ibias_ua * 1e-6 * 1 / 2
    assert operating_point["copy"] == pytest.approx(expected, rel=BIAS_REL)
    assert operating_point["diode"] == pytest.approx(expected, rel=BIAS_REL)


def test_bias_cell_supply_against_hand(operating_point, sized):
    # MP1 carries the copy and MP2 mirrors it into MD
    expected = 2 * sized.ibias_ua * 1e-6 * 1 / 2
    assert operating_point["i(vsensebias)"] == pytest.approx(expected, rel=BIAS_REL)
    assert -operating_point["i(vdd)"] == pytest.approx(block.supply_ua(sized) * 1e-6, rel=BIAS_REL)


# the dc bench at tt in its short and full forms
@dataclass(frozen=True)
class Sweep:
    vin: np.ndarray
    ifold: np.ndarray
    taps: list
    tails: list


@pytest.fixture(scope="module")
def forms(sized, rendered, tmp_path_factory):
    kit = kits.SKY130
    corner = kits.corner(kit, "tt")
    folder = tmp_path_factory.mktemp("dc")
    decks = {form: netlist.render_block_dc(sized, SKY130, folder, form=form, name=f"dc_{form}")
             for form in ("short", "full")}

    def run(form):
        raw = block_run.run(decks[form], kit, corner, [rendered[1]], folder / form)
        data = read_raw(raw)
        return Sweep(find_vector(data, "v(vin)", raw), find_vector(data, "ifold", raw),
                     [float(find_vector(data, f"v({tap.lower()})", raw).mean()) for tap in TAPS],
                     [find_vector(data, f"tail{index}", raw) for index in (1, 2, 3)])

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(decks, pool.map(run, decks)))


def test_tails_against_hand(forms, sized):
    sweep = forms["short"]
    inside = (sweep.vin >= sweep.taps[0]) & (sweep.vin <= sweep.taps[-1])
    expected = sized.ibias_ua * 1e-6 * 10 / 2
    for tail in sweep.tails:
        assert tail[inside].min() == pytest.approx(expected, rel=BIAS_REL)
        assert tail[inside].max() == pytest.approx(expected, rel=BIAS_REL)


def test_both_forms_keep_nine_crossings(forms):
    for sweep in forms.values():
        assert crossings.analyse(sweep.vin, sweep.ifold, sweep.taps).count == 9


def test_short_and_full_forms_agree(forms):
    found = {form: crossings.analyse(sweep.vin, sweep.ifold, sweep.taps).crossings for form, sweep in forms.items()}
    assert found["short"].size == found["full"].size == 9
    difference_mv = (found["short"] - found["full"]) * 1e3
    assert np.max(np.abs(difference_mv)) <= FORMS_MV, f"short minus full: {np.round(difference_mv, 3)} mV"
