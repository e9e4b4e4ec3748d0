import contextlib
import io
import re
from pathlib import Path

import numpy as np
import pytest

from ellfoldsize import design, gmid, kits, netlist
from ellfoldsize.benches import range_bench, range_sweep
from ellfoldsize.benches.dc_post import find_vector, read_raw
from ellfoldsize.benches.range_bounds import TOP_DEVICES, BoundError, find_bounds, vdsat_vector
from ellfoldsize.design import AMP_DEVICES

ROOT = Path(__file__).resolve().parents[1]
SKY130 = ROOT / "designs" / "sky130.yaml"
TABLES = ROOT / "build" / "tables"
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$", re.MULTILINE)
# The table's VDS,sat is interpolated over 25 mV of VGS, 50 mV of VDS and 150 mV of VSB. Against the
# model's own vdsat it moved the bounds by 0.6 mV at most over the five corners, so 2 mV leaves room for
# a rebuilt table and is still a twenty-fifth of the 50 mV rows.
VDSAT_AGREEMENT_MV = 2.0
# the corner where the table read lay furthest from the model's vdsat
COMPARED_CORNER = "ss_hot"


def tables_at(corner):
    path = gmid.table_path(TABLES, "sky130", "nmos", corner)
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `make tables`")
    return gmid.load("sky130", "nmos", corner, TABLES)


def signoff_environment(folder, corner="tt", cell=None):
    """What signoff sets for a command bench, with a header of our own and the schematic as the netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = kits.SKY130
    locked = kits.corner(kit, corner)
    header = folder / "header.spice"
    header.write_text(f"* {corner}\n{kit.library(locked.process)}\n.temp {locked.temp:g}\n.param vdd={locked.vdd:g}\n")
    if cell is None:
        cell = netlist.render_amp(design.load(SKY130), folder / "cell")
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": f"{locked.vdd:g}", "SIGNOFF_TEMP": f"{locked.temp:g}",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cell), "SIGNOFF_DIR": str(folder)}


def bench(environ, capsys):
    status = range_bench.main(["--design", str(SKY130), "--tables", str(TABLES)], environ)
    captured = capsys.readouterr()
    return status, {name: float(value) for name, value in FIGURE.findall(captured.out)}, captured.err


@pytest.fixture(scope="module")
def amplifier():
    return design.load(SKY130)


@pytest.fixture(scope="module")
def swept_tt(tmp_path_factory):
    """One whole run of the bench on the schematic at tt, as `signoff sim --schematic` makes it."""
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


CELLS = {
    "ngspice fails": (".subckt three_level_amp VDD VSS\n.ends three_level_amp\n", "ngspice failed"),
    "no inner nets": (".subckt three_level_amp VDD VSS VIN REF1 REF2 REF3 VBN VCN OUTA OUTB\n"
                      "R1 VIN OUTA 1k\nR2 VIN OUTB 1k\nR3 VCN VSS 1k\nR4 VBN VSS 1k\n.ends three_level_amp\n",
                      "vector v(xdut.s0) not in"),
}


@pytest.mark.parametrize("case", CELLS, ids=list(CELLS))
def test_netlist_that_fails_the_sweep_fails(tmp_path, capsys, case):
    tables_at("tt")
    text, message = CELLS[case]
    cell = tmp_path / "cell.spice"
    cell.write_text(text)
    status, figures, errors = bench(signoff_environment(tmp_path, cell=cell), capsys)
    assert status != 0
    assert message in errors
    assert not figures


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
def test_sweep_cut_before_the_upper_bound_fails(amplifier, nodes_tt):
    found = range_bench.swept_bounds(nodes_tt, amplifier, tables_at("tt"))
    keep = nodes_tt["VIN"] < found.vin_max - 0.01
    with pytest.raises(BoundError, match="no upper bound"):
        range_bench.swept_bounds(cut(nodes_tt, keep), amplifier, tables_at("tt"))


@pytest.mark.parametrize("side, message", [("below", "no lower bound"), ("above", "already saturated")])
def test_lower_bound_absent_fails(amplifier, nodes_tt, side, message):
    found = range_bench.swept_bounds(nodes_tt, amplifier, tables_at("tt"))
    vin = nodes_tt["VIN"]
    keep = vin < found.vin_min - 0.01 if side == "below" else vin > found.vin_min + 0.01
    with pytest.raises(BoundError, match=message):
        range_bench.swept_bounds(cut(nodes_tt, keep), amplifier, tables_at("tt"))


def test_bias_outside_the_table_between_the_bounds_fails(amplifier, nodes_tt):
    nodes = dict(nodes_tt)
    nodes["T"] = np.where(np.isclose(nodes_tt["VIN"], 1.5), -0.2, nodes_tt["T"])
    with pytest.raises(BoundError, match="bias of MC at VIN = 1.5 V lies outside"):
        range_bench.swept_bounds(nodes, amplifier, tables_at("tt"))


def test_bias_outside_the_table_below_the_lower_bound_is_read_at_its_edge(amplifier, nodes_tt):
    # near VIN = 0 the top pairs' sources float above VIN
    _, outside = range_bench.margin(nodes_tt, amplifier, tables_at("tt"), "ML1")
    assert outside[0]
    assert not outside[nodes_tt["VIN"] > 0.5].any()


# the tables' VDS,sat against the model's own, on the schematic
def test_table_vdsat_agrees_with_the_model_vdsat(amplifier, tmp_path):
    table = tables_at(COMPARED_CORNER)
    environ = signoff_environment(tmp_path / "bench", COMPARED_CORNER)
    setting = range_bench.read_environment(environ)
    units = {device: vdsat_vector(f"{device}_1", amplifier.nmos) for device in ("MC", *TOP_DEVICES)}
    raw = range_bench.simulate(amplifier, setting, extra=units.values())
    nodes = range_bench.read_nodes(raw, range_bench.sweep_end(setting.vdd))
    stored = read_raw(raw)

    tables = {}
    model = {}
    for device, vector in units.items():
        _, source, drain = AMP_DEVICES[device]
        tables[device] = range_bench.margin(nodes, amplifier, table, device)[0]
        model[device] = nodes[drain] - nodes[source] - find_vector(stored, vector, raw)
    from_tables = range_bench.swept_bounds(nodes, amplifier, table)
    from_model = find_bounds(nodes["VIN"], model["MC"], {device: model[device] for device in TOP_DEVICES})

    # margins over the range, then the bounds of the same sweep
    inside = (nodes["VIN"] >= from_tables.vin_min) & (nodes["VIN"] <= from_tables.vin_max)
    for device in units:
        worst = np.max(np.abs(tables[device] - model[device])[inside]) * 1e3
        assert worst <= VDSAT_AGREEMENT_MV, f"{device}: tables and model differ by {worst:.2f} mV"
    assert from_tables.limiting == from_model.limiting
    for bound in ("vin_min", "vin_max"):
        assert abs(getattr(from_tables, bound) - getattr(from_model, bound)) * 1e3 <= VDSAT_AGREEMENT_MV

    # and against the schematic sweep of the prediction test, a deck of its own with the kit's library
    swept = range_sweep.bounds(amplifier, COMPARED_CORNER, tmp_path / "sweep")
    assert from_tables.limiting == swept.limiting
    for bound in ("vin_min", "vin_max"):
        assert abs(getattr(from_tables, bound) - getattr(swept, bound)) * 1e3 <= VDSAT_AGREEMENT_MV
