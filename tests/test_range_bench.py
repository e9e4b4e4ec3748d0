import contextlib
import io
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ellfoldsize import block, gmid, kits, model, netlist, predict, sizing
from ellfoldsize.benches import range_bench
from ellfoldsize.benches.dc_post import find_vector, read_raw
from ellfoldsize.benches.range_bounds import TOP_DEVICES, BoundError, block_bounds
from ellfoldsize.design import AMP_DEVICES

ROOT = Path(__file__).resolve().parents[1]
SKY130 = ROOT / "designs" / "sky130.yaml"
TABLES = ROOT / "build" / "tables"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$", re.MULTILINE)
# The table's VDS,sat is interpolated over 25 mV of VGS, 50 mV of VDS and 150 mV of VSB. On the
# amplifier alone it moved the bounds by 0.6 mV at most over the five corners, so 2 mV leaves room for
# a rebuilt table and is still a twenty-fifth of the 50 mV rows.
VDSAT_AGREEMENT_MV = 2.0
# the corner where the table read lay furthest from the model's vdsat on the amplifier
COMPARED_CORNER = "ss_hot"
# a resistor from the middle tap to VSS, so that the ladder carries current
LEAK = "RLEAK TAP5 VSS 100k\n"


def tables_at(corner):
    path = gmid.table_path(TABLES, "sky130", "nmos", corner)
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `make tables`")
    return gmid.load("sky130", "nmos", corner, TABLES)


@pytest.fixture(scope="module")
def drawn():
    return block.load(SKY130)


def signoff_environment(folder, corner="tt", cell=None):
    """What signoff sets for a command bench, with a header of our own and the block's schematic as the netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = kits.SKY130
    locked = kits.corner(kit, corner)
    header = folder / "header.spice"
    header.write_text(f"* {corner}\n{kit.corner_library(locked)}\n.temp {locked.temp:g}\n.param vdd={locked.vdd:g}\n")
    if cell is None:
        cell = netlist.render_block(block.load(SKY130), SKY130, folder / "cell")
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": f"{locked.vdd:g}", "SIGNOFF_TEMP": f"{locked.temp:g}",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cell), "SIGNOFF_DIR": str(folder)}


def bench(environ, capsys):
    status = range_bench.main(["--design", str(SKY130), "--tables", str(TABLES)], environ)
    captured = capsys.readouterr()
    return status, {name: float(value) for name, value in FIGURE.findall(captured.out)}, captured.err


@pytest.fixture(scope="module")
def swept_tt(tmp_path_factory):
    """One whole run of the bench on the block's schematic at tt, as `signoff sim` makes it."""
    tables_at("tt")
    folder = tmp_path_factory.mktemp("range_tt")
    environ = signoff_environment(folder)
    printed, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
        status = range_bench.main(["--design", str(SKY130), "--tables", str(TABLES)], environ)
    assert status == 0, errors.getvalue()
    raw = folder / range_bench.RAW
    figures = {name: float(value) for name, value in FIGURE.findall(printed.getvalue())}
    return raw, figures, range_bench.read_nodes(raw, range_bench.sweep_end(float(environ["SIGNOFF_VDD"])))


@pytest.fixture(scope="module")
def nodes_tt(swept_tt):
    return swept_tt[2]


def cut(nodes, keep):
    return {name: values[keep] for name, values in nodes.items()}


# the bench as signoff runs it
def test_bench_prints_both_errors_within_the_rows(swept_tt):
    _, figures, _ = swept_tt
    for name in ("vin_min_err_mv", "vin_max_err_mv"):
        assert abs(figures[name]) <= 50, figures
    assert figures["vin_max_v"] > kits.corner(kits.SKY130, "tt").vdd


def test_every_tap_follows_vin_in_the_sweep(nodes_tt):
    for index in range(1, 10):
        assert np.max(np.abs(nodes_tt[f"TAP{index}"] - nodes_tt["VIN"])) < 1e-6


@pytest.mark.parametrize("name", range_bench.ENVIRONMENT)
def test_missing_signoff_variable_fails(tmp_path, capsys, name):
    environ = signoff_environment(tmp_path, cell=tmp_path / "cell.spice")
    (tmp_path / "cell.spice").write_text("")
    del environ[name]
    status, figures, errors = bench(environ, capsys)
    assert status != 0
    assert name in errors
    assert not figures


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VDD", "high", "not a number"),
    ("SIGNOFF_TEMP", "nan", "not a number"),
    ("SIGNOFF_HEADER", "nowhere/header.spice", "not a file"),
    ("SIGNOFF_NETLIST", "nowhere/cells.spice", "not a file"),
    ("SIGNOFF_DIR", "nowhere", "not a folder"),
    ("SIGNOFF_CORNER", "sf", "no corner 'sf'"),
    ("SIGNOFF_VDD", "1.7", "the tables hold 1.8 V"),
])
def test_bad_signoff_variable_fails(tmp_path, capsys, name, value, message):
    environ = signoff_environment(tmp_path, cell=tmp_path / "cell.spice")
    (tmp_path / "cell.spice").write_text("")
    environ[name] = value
    status, figures, errors = bench(environ, capsys)
    assert status != 0
    assert message in errors
    assert not figures


def test_garbled_design_fails(tmp_path, capsys):
    environ = signoff_environment(tmp_path, cell=tmp_path / "cell.spice")
    (tmp_path / "cell.spice").write_text("")
    status = range_bench.main(["--design", str(CASES / "garbled_design.yaml"), "--tables", str(TABLES)], environ)
    captured = capsys.readouterr()
    assert status != 0
    assert "not readable as YAML" in captured.err
    assert not FIGURE.findall(captured.out)


CELLS = {
    "ngspice fails": ("range_ports_only.spice", "ngspice failed"),
    "no amplifiers": ("range_no_amplifiers.spice", "vector v(xdut.xa1.t) not in"),
}


@pytest.mark.parametrize("case", CELLS, ids=list(CELLS))
def test_netlist_that_fails_the_sweep_fails(tmp_path, capsys, case):
    tables_at("tt")
    name, message = CELLS[case]
    status, figures, errors = bench(signoff_environment(tmp_path, cell=CASES / name), capsys)
    assert status != 0
    assert message in errors
    assert not figures


def test_a_leak_on_an_inner_tap_is_fed_by_its_own_source(drawn, tmp_path, capsys):
    # Every tap has its own source on VIN, so a leak inside the block can't pull a tap off VIN through the
    # ladder (check_taps, tested below on its own, still guards the deck). Before every tap had its source,
    # a 100 kOhm leak on TAP5 failed the bench here.
    tables_at("tt")
    cell = netlist.render_block(drawn, SKY130, tmp_path / "cell")
    text = cell.read_text()
    marker = "XLADDER "
    assert marker in text
    cell.write_text(text.replace(marker, LEAK + marker, 1))
    status, figures, errors = bench(signoff_environment(tmp_path, cell=cell), capsys)
    assert status == 0, errors
    assert {"vin_min_err_mv", "vin_max_err_mv"} <= set(figures)
    deck = (tmp_path / "range_bench.sp").read_text()
    assert all(f"VTAP{index} tap{index} vin 0" in deck for index in range(1, 10))


# the prediction of the block
@pytest.mark.parametrize("lowers, uppers, lower, upper", [
    ((0.90, 0.95, 0.92), (2.40, 2.30, 2.35), "xa2", "xa2"),
    ((0.95, 0.90, 0.92), (2.30, 2.40, 2.35), "xa1", "xa1"),
    ((0.90, 0.92, 0.9201), (2.35, 2.40, 2.3499), "xa3", "xa3"),
    ((0.9201, 0.92, 0.90), (2.3499, 2.40, 2.35), "xa1", "xa1"),
])
def test_block_prediction_takes_the_highest_lower_bound_and_the_lowest_upper_bound(drawn, monkeypatch, lowers, uppers,
                                                                                  lower, upper):
    tables_at("tt")

    def stub(amp):
        index = int(amp.cell.name[-1]) - 1
        return predict.AmpRange(vcn=0.9, tail_node=0.2, vdsat_mc=0.1, s0_min=0.3, vgs_mb=0.6, vin_min=lowers[index],
                                vin_min_tables=lowers[index], vout=1.78, vin_max=uppers[index], limiting="MU2")

    monkeypatch.setattr(predict.BlockAmp, "input_range", stub)
    found = predict.block_range(drawn, "tt", TABLES)
    assert (found.vin_min, found.lower_limiting) == (max(lowers), lower)
    assert (found.vin_max, found.limiting) == (min(uppers), f"{upper}.MU2")


def test_block_prediction_loads_the_outputs_with_every_tail(drawn):
    tables_at("ss_hot")
    found = predict.block_range(drawn, "ss_hot", TABLES, netlist.LOAD_OHM)
    vdd = kits.corner(kits.SKY130, "ss_hot").vdd
    drawn_ua = sum(vdd - voltage for voltage in found.outputs_v.values()) / netlist.LOAD_OHM * 1e6
    assert drawn_ua == pytest.approx(sum(found.tails_ua), rel=1e-9)
    for tail in found.tails_ua:
        assert tail == pytest.approx(drawn.tail_ua, rel=0.02)
    assert all(amp.vin_min < found.vin_min + 1e-12 and amp.vin_max > found.vin_max - 1e-12 for amp in found.amps)


def test_block_prediction_without_output_voltages_fails(drawn):
    tables_at("tt")
    devices = model.Devices(drawn.kit, "tt", TABLES)
    point = model.solve_bias(devices, sizing.block(block.drawn_config(drawn)).bias)
    with pytest.raises(gmid.TableError, match="output voltages are not set"):
        predict.BlockAmp(drawn, 0, "tt", TABLES, point).input_range()


def test_block_prediction_without_tables_fails(drawn, tmp_path):
    with pytest.raises(gmid.TableError, match="not found"):
        predict.block_range(drawn, "tt", tmp_path)


# taps against VIN, one microvolt either side of the tolerance
@pytest.mark.parametrize("offset_v, fails", [(range_bench.TAP_TOLERANCE_V + 1e-6, True),
                                             (-(range_bench.TAP_TOLERANCE_V + 1e-6), True),
                                             (range_bench.TAP_TOLERANCE_V - 1e-6, False)],
                         ids=["just above", "just below", "just inside"])
def test_tap_off_vin_by_more_than_the_tolerance_fails(offset_v, fails):
    vin = np.linspace(0.0, 3.0, 7)
    nodes = {"VIN": vin, **{f"TAP{index}": vin.copy() for index in range(1, 10)}}
    nodes["TAP4"] = vin + np.where(vin == 1.5, offset_v, 0.0)
    if fails:
        with pytest.raises(range_bench.BenchError, match="TAP4 lies .* off VIN at VIN = 1.5 V"):
            range_bench.check_taps(nodes, "sweep")
    else:
        range_bench.check_taps(nodes, "sweep")


# raw file
def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(range_bench.BenchError, match="not found"):
        range_bench.read_nodes(tmp_path / range_bench.RAW)


@pytest.mark.parametrize("content", [b"", b"garbage\n", b"Title: range_bench\nNo. Variables: 8\nNo. Points: 601\n"],
                         ids=["empty", "text", "header only"])
def test_garbled_raw_file_fails(tmp_path, content):
    raw = tmp_path / range_bench.RAW
    raw.write_bytes(content)
    with pytest.raises(range_bench.BenchError):
        range_bench.read_nodes(raw)


def test_sweep_that_stops_short_of_its_end_fails(swept_tt):
    raw = swept_tt[0]
    with pytest.raises(range_bench.BenchError, match="runs from 0 V to 3 V, not from 0 V to 3.5 V"):
        range_bench.read_nodes(raw, 3.5)


# bounds
def test_sweep_cut_before_the_upper_bound_fails(drawn, nodes_tt):
    found = range_bench.swept_bounds(nodes_tt, drawn, tables_at("tt"))
    keep = nodes_tt["VIN"] < found.vin_max - 0.01
    with pytest.raises(BoundError, match="no upper bound"):
        range_bench.swept_bounds(cut(nodes_tt, keep), drawn, tables_at("tt"))


def test_sweep_cut_just_past_the_upper_bound_finds_it(drawn, nodes_tt):
    found = range_bench.swept_bounds(nodes_tt, drawn, tables_at("tt"))
    keep = nodes_tt["VIN"] < found.vin_max + 0.01
    assert range_bench.swept_bounds(cut(nodes_tt, keep), drawn, tables_at("tt")) == found


@pytest.mark.parametrize("side, message", [("below", "no lower bound"), ("above", "already saturated")])
def test_lower_bound_absent_fails(drawn, nodes_tt, side, message):
    found = range_bench.swept_bounds(nodes_tt, drawn, tables_at("tt"))
    vin = nodes_tt["VIN"]
    keep = vin < found.vin_min - 0.01 if side == "below" else vin > found.vin_min + 0.01
    with pytest.raises(BoundError, match=message):
        range_bench.swept_bounds(cut(nodes_tt, keep), drawn, tables_at("tt"))


@pytest.mark.parametrize("amplifier", ["xa1", "xa3"])
def test_amplifier_whose_tail_saturates_last_sets_the_lower_bound(drawn, nodes_tt, amplifier):
    # a tail node 40 mV higher leaves that cascode less VDS, so it saturates later
    found = range_bench.swept_bounds(nodes_tt, drawn, tables_at("tt"))
    nodes = dict(nodes_tt)
    nodes[f"{amplifier}.T"] = nodes_tt[f"{amplifier}.T"] + 0.04
    late = range_bench.swept_bounds(nodes, drawn, tables_at("tt"))
    assert late.lower_limiting == f"{amplifier}.MC"
    assert late.vin_min > found.vin_min + 0.005


def test_bias_outside_the_table_between_the_bounds_fails(drawn, nodes_tt):
    nodes = dict(nodes_tt)
    nodes["xa2.T"] = np.where(np.isclose(nodes_tt["VIN"], 1.5), -0.2, nodes_tt["xa2.T"])
    with pytest.raises(BoundError, match="bias of xa2.MC at VIN = 1.5 V lies outside"):
        range_bench.swept_bounds(nodes, drawn, tables_at("tt"))


def test_bias_outside_the_table_below_the_lower_bound_is_read_at_its_edge(drawn, nodes_tt):
    # near VIN = 0 the top pairs' sources float above VIN
    nets = range_bench.amp_nets(nodes_tt, 1)
    _, outside = range_bench.margin(nets, drawn.amps[0], tables_at("tt"), "ML1")
    assert outside[0]
    assert not outside[nodes_tt["VIN"] > 0.5].any()


def test_outputs_of_each_amplifier_follow_the_block(nodes_tt):
    # A1 and A3 sink OUTA from IFN, A2 from IFP
    for index, (outa, outb) in enumerate(block.OUTPUTS, start=1):
        nets = range_bench.amp_nets(nodes_tt, index)
        assert nets["OUTA"] is nodes_tt[outa] and nets["OUTB"] is nodes_tt[outb]
        assert nets["REF1"] is nodes_tt[f"TAP{3 * index - 2}"] and nets["REF3"] is nodes_tt[f"TAP{3 * index}"]


# the tables' VDS,sat against the model's own, on the block's schematic
@pytest.fixture(scope="module")
def compared(drawn, tmp_path_factory):
    """Margins of every watched device from the tables and from the model's own vdsat, in one sweep."""
    table = tables_at(COMPARED_CORNER)
    kit = kits.SKY130
    environ = signoff_environment(tmp_path_factory.mktemp("range_vdsat"), COMPARED_CORNER)
    setting = range_bench.read_environment(environ)
    units = {(index, device): f"@{kit.inner_prefix}.xdut.xa{index}.x{device.lower()}_1.{kit.inner_nmos}[vdsat]"
             for index in range(1, 4) for device in ("MC", *TOP_DEVICES)}
    raw = range_bench.simulate(drawn, SKY130, setting, extra=units.values())
    nodes = range_bench.read_nodes(raw, range_bench.sweep_end(setting.vdd))
    stored = read_raw(raw)

    tables, own = {}, {}
    for (index, device), vector in units.items():
        nets = range_bench.amp_nets(nodes, index)
        _, source, drain = AMP_DEVICES[device]
        name = f"xa{index}.{device}"
        tables[name] = range_bench.margin(nets, drawn.amps[index - 1], table, device)[0]
        own[name] = nets[drain] - nets[source] - find_vector(stored, vector, raw)
    from_tables = range_bench.swept_bounds(nodes, drawn, table)
    tails = {name: values for name, values in own.items() if name.endswith(".MC")}
    tops = {name: values for name, values in own.items() if not name.endswith(".MC")}
    from_model = block_bounds(nodes["VIN"], tails, tops)
    inside = (nodes["VIN"] >= from_tables.vin_min) & (nodes["VIN"] <= from_tables.vin_max)
    return tables, own, inside, from_tables, from_model


def worst_mv(compared, device):
    tables, own, inside, _, _ = compared
    return {name: np.max(np.abs(tables[name] - own[name])[inside]) * 1e3 for name in tables if name.endswith(device)}


@pytest.mark.parametrize("device", TOP_DEVICES)
def test_table_vdsat_of_the_top_devices_agrees_with_the_model(compared, device):
    for name, worst in worst_mv(compared, device).items():
        assert worst <= VDSAT_AGREEMENT_MV, f"{name}: tables and model differ by {worst:.2f} mV"
    _, _, _, from_tables, from_model = compared
    assert from_tables.limiting == from_model.limiting
    assert abs(from_tables.vin_max - from_model.vin_max) * 1e3 <= VDSAT_AGREEMENT_MV


@pytest.mark.xfail(strict=True, reason="the cascode units are 2.18 um wide against the tables' 10 um, and at ss_hot "
                                       "the table reads their VDS,sat about 4 mV above the model's own, which puts "
                                       "the lower bound about 5 mV higher")
def test_table_vdsat_of_the_tail_cascode_agrees_with_the_model(compared):
    for name, worst in worst_mv(compared, "MC").items():
        assert worst <= VDSAT_AGREEMENT_MV, f"{name}: tables and model differ by {worst:.2f} mV"
    _, _, _, from_tables, from_model = compared
    assert abs(from_tables.vin_min - from_model.vin_min) * 1e3 <= VDSAT_AGREEMENT_MV


# a block with a PMOS amplifier
MIXED = CASES / "mixed_sky130_block.yaml"


@pytest.fixture(scope="module")
def mixed():
    return block.load(MIXED)


@pytest.fixture(scope="module")
def swept_mixed(mixed, tmp_path_factory):
    """One whole run of the bench on the mixed block's schematic at tt."""
    tables_at("tt")
    folder = tmp_path_factory.mktemp("range_mixed")
    environ = signoff_environment(folder, cell=netlist.render_block(mixed, MIXED, folder / "cell"))
    printed, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
        status = range_bench.main(["--design", str(MIXED), "--tables", str(TABLES)], environ)
    assert status == 0, errors.getvalue()
    figures = {name: float(value) for name, value in FIGURE.findall(printed.getvalue())}
    return folder, figures, errors.getvalue()


def test_mixed_sweep_starts_below_vss_and_loads_the_pmos_outputs_to_vss(swept_mixed):
    text = (swept_mixed[0] / range_bench.DECK).read_text()
    assert text.startswith("range_bench: folding_block with every tap tied to VIN, swept from -1.2 V past the supply")
    assert "\ndc VIN -1.2 3 0.005\n" in text
    assert "\nRLOADPS ifps vss 1000\nRLOADNS ifns vss 1000\n" in text
    assert re.search(r"^XDUT .* ifp ifn ifps ifns folding_block$", text, re.MULTILINE)


def test_mixed_bench_holds_each_polaritys_bounds_to_the_prediction(swept_mixed):
    _, figures, _ = swept_mixed
    for name in ("vin_min_err_mv", "vin_max_err_mv", "nmos_vin_min_err_mv", "nmos_vin_max_err_mv",
                 "pmos_vin_min_err_mv", "pmos_vin_max_err_mv"):
        assert abs(figures[name]) <= 50, (name, figures)
    # a PMOS top pair leaves saturation below VSS, and its tail cascode sets the block's upper bound
    assert figures["pmos_vin_min_v"] < -0.3
    assert figures["vin_max_v"] == figures["pmos_vin_max_v"]
    assert figures["vin_min_v"] == figures["nmos_vin_min_v"]
    assert abs(figures["vcp_v"] - figures["vcp_predicted_v"]) < 0.01


def test_mixed_block_range_on_sky130_is_empty_and_says_so(swept_mixed):
    # design review R24: no input keeps a PMOS and an NMOS amplifier of this kit saturated at once
    _, figures, errors = swept_mixed
    assert figures["vin_min_v"] > figures["vin_max_v"]
    assert "no input keeps every amplifier saturated" in errors
    assert "xa1.MC the upper one in the sweep" in errors


def test_mixed_sweep_read_from_zero_fails(swept_mixed):
    raw = swept_mixed[0] / range_bench.RAW
    with pytest.raises(range_bench.BenchError, match="runs from -1.2 V to 3 V, not from 0 V to 3 V"):
        range_bench.read_nodes(raw, 3.0, complementary=True)
    nodes = range_bench.read_nodes(raw, 3.0, start=-1.2, complementary=True)
    assert nodes["VIN"][0] == pytest.approx(-1.2)


def test_mixed_bench_without_the_pmos_table_fails(mixed, swept_mixed):
    nodes = range_bench.read_nodes(swept_mixed[0] / range_bench.RAW, 3.0, start=-1.2, complementary=True)
    with pytest.raises(range_bench.BenchError, match="no PMOS table"):
        range_bench.swept_groups(nodes, mixed, {"nmos": tables_at("tt")})


def test_block_prediction_mirrors_a_pmos_amplifier(mixed):
    tables_at("tt")
    found = predict.block_range(mixed, "tt", TABLES)
    pmos, *nmos = found.amps
    assert pmos.polarity == "pmos" and pmos.limiting == "MC" and pmos.lower_limiting in TOP_DEVICES
    assert pmos.vin_min < 0 < pmos.vin_max < min(amp.vin_min for amp in nmos)
    assert found.limiting == "xa1.MC" and found.vin_max == pmos.vin_max
    # the PMOS outputs sit a tail's share above VSS, the NMOS ones below VDD
    vdd = kits.corner(kits.SKY130, "tt").vdd
    sourced = (found.outputs_v["IFPS"] + found.outputs_v["IFNS"]) / netlist.LOAD_OHM * 1e6
    sunk = sum(vdd - found.outputs_v[net] for net in ("IFP", "IFN")) / netlist.LOAD_OHM * 1e6
    assert sourced == pytest.approx(found.tails_ua[0], rel=1e-9)
    assert sunk == pytest.approx(sum(found.tails_ua[1:]), rel=1e-9)
    assert found.vcp < found.vbp < vdd


def test_block_prediction_takes_each_amplifiers_own_bulk(mixed, drawn):
    tables_at("tt")

    def rebuilt(source, index, on_source):
        config = source.config
        amps = list(config.amps)
        amps[index] = replace(amps[index], bulk_to_source=on_source)
        return block.build(replace(config, amps=tuple(amps)), source.drawing)

    # without the body term of eq. (4) the tail side of the stack gains tens of mV on either polarity
    for source, index, bound, sign in ((mixed, 0, "vin_max", 1), (drawn, 1, "vin_min", -1)):
        on = getattr(predict.block_range(rebuilt(source, index, True), "tt", TABLES).amps[index], bound)
        off = getattr(predict.block_range(rebuilt(source, index, False), "tt", TABLES).amps[index], bound)
        assert sign * (on - off) > 0.02, (index, on, off)


@pytest.mark.parametrize("corner", ["ss_hot", "ff_hot"])
def test_prediction_of_a_pair_that_conducts_below_zero_vgs(corner):
    # The SG13G2 block's 1 um top pairs, up to 1507 um wide, carry their current below VGS = 0 at 125 C;
    # the prediction stopped there on the edge of the tables before it read below the grid.
    tables_at(corner)
    sg13g2 = block.load(ROOT / "designs" / "sg13g2.yaml")
    found = predict.block_range(sg13g2, corner, TABLES)
    assert 0.0 < found.vin_max < 1.32 and 0.0 < found.vin_min < 1.32
