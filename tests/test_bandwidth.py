import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from ellfoldsize import bandwidth, block, crossings, gmid, kits, ladder, model, netlist, sizing
from ellfoldsize.benches import block_ac, block_run, dc_post

DESIGN = "designs/sky130.yaml"
LADDER = ladder.Unit("sky130_fd_pr__res_high_po_0p69", 1.0, 4)
# the model against the ac bench (design review R32): the worst tap and the taps at the amplifier
# boundaries within 15%, every other tap within 30%
BOUNDARY_TAPS = (3, 4, 6, 7)
CLOSE = bandwidth.HELD_WITHIN
LOOSE = 0.30


def devices(corner):
    path = gmid.table_path(gmid.DEFAULT_FOLDER, "sky130", "nmos", corner)
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `make tables`")
    return model.Devices("sky130", corner)


@pytest.fixture(scope="module")
def drawn():
    return block.load(DESIGN)


def modelled(drawn, corner):
    blk = sizing.block(block.drawn_config(drawn))
    found = devices(corner)
    point = model.solve_bias(found, blk.bias)
    return blk, found, point


# a network written out: one transconductance into a load with its capacitance
def single_pole(gm, load_ohm, capacitance):
    nodes = ["IFP", "IFN"]
    conductance = np.diag([1 / load_ohm, 1 / load_ohm])[None]
    capacitances = np.diag([capacitance, capacitance])[None]
    # the device on IFP sinks gm times VIN from its node
    return bandwidth.Network(nodes=nodes, conductance=conductance, capacitance=capacitances,
                             input_conductance=np.array([[gm, 0.0]]), input_capacitance=np.zeros((1, 2)),
                             outputs={"nmos": ("IFP", "IFN")})


def test_single_pole_against_hand_calculation():
    # the folded current is gm / (1 + j w R C), so its bandwidth is 1 / (2 pi R C)
    gm, load, capacitance = 100e-6, 1000.0, 2e-12
    network = single_pole(gm, load, capacitance)
    frequency = bandwidth.frequencies()
    response = bandwidth.folded(network, frequency, load)[0]
    assert response[0].real == pytest.approx(gm, rel=1e-6)
    expected = 1 / (2 * math.pi * load * capacitance)
    assert block_ac.bandwidth_hz(frequency, response) == pytest.approx(expected, rel=0.005)
    # half the load and twice the capacitance leave the pole where it was, so neither is taken twice
    assert block_ac.bandwidth_hz(frequency, bandwidth.folded(single_pole(gm, 500.0, 4e-12), frequency, 500.0)[0]) \
        == pytest.approx(expected, rel=0.005)


def test_current_sunk_from_the_negative_output_changes_the_sign():
    network = single_pole(100e-6, 1000.0, 2e-12)
    swapped = bandwidth.Network(nodes=["IFN", "IFP"], conductance=network.conductance,
                                capacitance=network.capacitance, input_conductance=network.input_conductance,
                                input_capacitance=network.input_capacitance, outputs=network.outputs)
    assert bandwidth.folded(swapped, [1e3], 1000.0)[0, 0].real == pytest.approx(-100e-6, rel=1e-6)


def test_pmos_outputs_count_the_other_way():
    # a PMOS output sources into its load, so a current drawn out of IFPS lowers the folded current
    network = single_pole(100e-6, 1000.0, 2e-12)
    sourced = bandwidth.Network(nodes=["IFPS", "IFNS"], conductance=network.conductance,
                                capacitance=network.capacitance, input_conductance=network.input_conductance,
                                input_capacitance=network.input_capacitance, outputs={"pmos": ("IFPS", "IFNS")})
    assert bandwidth.folded(sourced, [1e3], 1000.0)[0, 0].real == pytest.approx(-100e-6, rel=1e-6)


def test_capacitance_matrix_keeps_charge():
    values = {"cgs": 3.0, "cgd": 0.5, "cgb": 1.0, "cdg": 1.2, "cdd": 0.1, "cds": -0.7, "csg": 2.1, "csd": 0.02,
              "css": 2.9}
    matrix = bandwidth._matrix(values)
    for x in "gdsb":
        assert sum(matrix[(x, y)] for y in "gdsb") == pytest.approx(0.0, abs=1e-12)
        assert sum(matrix[(y, x)] for y in "gdsb") == pytest.approx(0.0, abs=1e-12)
    assert matrix[("g", "g")] == pytest.approx(4.5)


@pytest.mark.parametrize("value", [0.0, -1e-15])
def test_node_without_capacitance_is_refused(value):
    capacitance = np.diag([1e-13, value, 2e-13])[None]
    with pytest.raises(bandwidth.BandwidthError, match=r"node A1\.SL has a capacitance of"):
        bandwidth.check_capacitances(["A1.S0", "A1.SL", "A1.SR"], capacitance)


def test_positive_capacitances_pass_the_check():
    bandwidth.check_capacitances(["A1.S0", "A1.SL"], np.diag([1e-13, 2e-13])[None])


def test_unknown_polarity_has_no_connections(drawn):
    blk, found, point = modelled(drawn, "tt")
    with pytest.raises(bandwidth.BandwidthError, match="unknown polarity 'cmos'"):
        bandwidth.connections("cmos")


def test_block_with_end_pairs_is_refused(drawn):
    from dataclasses import replace

    blk, found, point = modelled(drawn, "tt")
    config = replace(block.drawn_config(drawn), end_pairs=True, end_pair_ua=5.0)
    with pytest.raises(bandwidth.BandwidthError, match="no end pairs"):
        bandwidth.network(sizing.block(config), found, point, [0.8])


# the small-signal model against the model's own DC transfer
def test_low_frequency_value_is_the_slope_of_the_transfer(drawn):
    blk, found, point = modelled(drawn, "ss_hot")
    taps = np.asarray(blk.taps_v)
    step = 1e-4
    around = model.transfer(found, blk.stages(), point, np.r_[taps - step, taps + step], blk.load_ohm)
    slope = (around.difference[9:] - around.difference[:9]) / (2 * step)
    result = bandwidth.at_taps(blk, found, point, ladder.step_ohm("sky130", "ss_hot", LADDER))
    # the bench senses the current from VDD through each load, which is the current the block sinks
    assert result.low_frequency_gm == pytest.approx(slope, rel=0.01)


def test_ladder_unit_against_hand_calculation():
    # res_high_po of w = 0.69 um: a head of 345.83 Ohm/sq over weff + 0.1558 um and a body of 325 Ohm/sq
    # over leff = l + 0.247 um, with weff = w - 0.001 um, body at -3 C from its tnom with tc1 = 0.514e-3
    weff = 0.69 - 0.001
    head = 345.8312 / (weff + 0.1558)
    body = 325.0 * (1.0 + 0.247) / weff * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * 9)
    assert ladder.unit_ohm("sky130", "tt", LADDER) == pytest.approx(head + body, rel=0.01)
    assert ladder.step_ohm("sky130", "tt", LADDER) == pytest.approx(4 * (head + body), rel=0.01)


def test_ladder_unit_is_higher_at_high_passives():
    assert ladder.unit_ohm("sky130", "ss_hot", LADDER) > ladder.unit_ohm("sky130", "tt", LADDER) \
        > ladder.unit_ohm("sky130", "ff_cold", LADDER)


@pytest.mark.parametrize("arguments, message", [
    (("", 1.0, 4), "needs a resistor model"),
    (("sky130_fd_pr__res_high_po_0p69", 0.0, 4), "must be positive"),
    (("sky130_fd_pr__res_high_po_0p69", 1.0, 0), "at least 1"),
    (("sky130_fd_pr__res_high_po_0p69", 1.0, True), "at least 1"),
])
def test_ladder_unit_refuses_bad_input(arguments, message):
    with pytest.raises(ladder.LadderError, match=message):
        ladder.Unit(*arguments)


def test_unknown_resistor_model_fails():
    with pytest.raises(ladder.LadderError, match="no current"):
        ladder.unit_ohm("sky130", "tt", ladder.Unit("sky130_fd_pr__res_nokit", 1.0, 4))


# second simulation: the model against the benches of the landed block, at the corners that set its rows
SECOND_CORNERS = ("tt", "ss_hot", "ss_cold")
CROSSINGS_MV = 2.0


# each kit's landed design, with the corners of its ac bench
DESIGNS = {"sky130": DESIGN, "sg13g2": "designs/sg13g2.yaml"}
AC_CORNERS = {"sky130": SECOND_CORNERS, "sg13g2": ("tt", "ss_hot")}


@pytest.fixture(scope="module")
def landed():
    return {name: block.load(path) for name, path in DESIGNS.items()}


def ac_runs(drawn, design, corners, base, probes=None):
    """The ac bench of a design at each corner, with the capacitance sums of probes at tap 3."""
    kit = kits.get(drawn.kit)
    cell = netlist.render_block(drawn, design, base)
    runs = {}
    for corner in corners:
        deck = block_ac.render(drawn, design, base / corner, name="ac", probe_tap=3 if probes else None,
                               probes=probes)
        raw = block_run.run(deck, kit, kits.corner(kit, corner), [cell], base / corner / "run")
        data = dc_post.read_raw(raw)
        frequency = block_ac.frequencies(data, raw)
        waves = [block_ac.find_wave(data, name, raw) for name in block_ac.RESPONSES]
        sums = {}
        if probes:
            op = dc_post.read_raw(raw.parent / "ac_op.raw")
            sums = {name: float(dc_post.find_vector(op, name, raw)[0]) for name in ("sl_capacitance",)}
        runs[corner] = (frequency, waves, sums)
    return runs


@pytest.fixture(scope="module")
def bench(drawn, tmp_path_factory):
    """The SKY130 ac bench at tt, ss_hot and ss_cold, with the capacitance sums of one SL node at tap 3."""
    return ac_runs(drawn, DESIGN, SECOND_CORNERS, tmp_path_factory.mktemp("bandwidth"),
                   block_ac.node_capacitance_sums(drawn, 1, "SL"))


@pytest.fixture(scope="module")
def ac_benches(bench, landed, tmp_path_factory):
    runs = {"sky130": bench}
    for name in DESIGNS:
        if name not in runs:
            runs[name] = ac_runs(landed[name], DESIGNS[name], AC_CORNERS[name], tmp_path_factory.mktemp(name))
    return runs


def measured_bandwidths(frequency, waves):
    values = []
    for wave in waves:
        try:
            values.append(block_ac.bandwidth_hz(frequency, wave) / 1e6)
        except block_ac.InBand:
            values.append(math.nan)
    return np.array(values)


def bandwidth_faults(predicted, swept) -> list:
    """The taps where the model misses the bench: the worst tap and the boundary taps by more than CLOSE,
    the others by more than LOOSE."""
    # a response inside the band over the whole sweep has no bandwidth in either
    if list(np.isnan(predicted)) != list(np.isnan(swept)):
        return [f"taps without a bandwidth: model {list(np.isnan(predicted))}, bench {list(np.isnan(swept))}"]
    if np.all(np.isnan(swept)):
        return []
    worst = int(np.nanargmin(swept)) + 1
    faults = []
    for tap in range(1, 10):
        if np.isnan(swept[tap - 1]):
            continue
        tolerance = CLOSE if tap in BOUNDARY_TAPS or tap == worst else LOOSE
        error = predicted[tap - 1] / swept[tap - 1] - 1
        if abs(error) > tolerance:
            faults.append(f"tap {tap}: model {predicted[tap - 1]:.2f} MHz, bench {swept[tap - 1]:.2f} MHz "
                          f"({error:+.1%}, within {tolerance:.0%})")
    return faults


def predicted_bandwidth(drawn, design, corner):
    config = block.drawn_config(drawn)
    return sizing.figures(config, [corner], with_sigma=False, bandwidth_of=block.ladder_unit(design))[corner].bw_mhz


# Where the model misses on SG13G2 the case stays in as a strict xfail, with the taps and figures it missed by
# (this file's runs on the design with the level shift and fingered units, commit 4f82942 and after).
BANDWIDTH_MISSES = {
    ("sg13g2", "tt"): "the model reads low at every tap but tap 8, 18% to 41%: 4.43 MHz against 5.41 MHz at tap 2, "
                      "the worst, 11.33 against 15.36 at tap 4 and 8.94 against 15.23 at tap 7 (boundary taps), "
                      "10.86 against 18.46 at tap 9",
    ("sg13g2", "ss_hot"): "the model reads low at every tap, 13% to 41%: 2.69 MHz against 3.30 MHz at tap 2, the "
                          "worst, 8.94 against 12.03 at tap 4 and 6.71 against 11.21 at tap 7 (boundary taps), "
                          "8.62 against 14.50 at tap 9",
}
BANDWIDTH_CASES = [pytest.param(name, corner, id=f"{name}-{corner}",
                                marks=[pytest.mark.xfail(strict=True, reason=BANDWIDTH_MISSES[name, corner])]
                                if (name, corner) in BANDWIDTH_MISSES else [])
                   for name in DESIGNS for corner in AC_CORNERS[name]]


@pytest.mark.parametrize("kit_name, corner", BANDWIDTH_CASES)
def test_bandwidth_against_the_ac_bench(landed, ac_benches, kit_name, corner):
    frequency, waves, _ = ac_benches[kit_name][corner]
    swept = measured_bandwidths(frequency, waves)
    predicted = np.asarray(predicted_bandwidth(landed[kit_name], DESIGNS[kit_name], corner), dtype=float)
    print(f"\n{kit_name} {corner} bandwidth (MHz), model: {np.round(predicted, 2)}, bench: {np.round(swept, 2)}")
    assert bandwidth_faults(predicted, swept) == []


def test_bandwidth_check_fails_just_past_each_limit():
    swept = np.array([10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0, 80.0, 90.0])
    # the worst tap (1) and a boundary tap (6) by 15%, an inner tap (5) by 30%, all just inside
    inside = swept * np.array([1 + CLOSE - 1e-3, 1, 1, 1, 1 + LOOSE - 1e-3, 1 - CLOSE + 1e-3, 1, 1, 1])
    assert bandwidth_faults(inside, swept) == []
    for tap, factor in ((1, 1 + CLOSE + 1e-3), (1, 1 - CLOSE - 1e-3), (6, 1 + CLOSE + 1e-3), (5, 1 + LOOSE + 1e-3),
                        (5, 1 - LOOSE - 1e-3)):
        outside = swept.copy()
        outside[tap - 1] *= factor
        faults = bandwidth_faults(outside, swept)
        assert len(faults) == 1 and faults[0].startswith(f"tap {tap}:"), (tap, factor, faults)


@pytest.mark.parametrize("worst", [2, 8])
def test_bandwidth_check_holds_the_least_bench_tap_close(worst):
    swept = np.full(9, 50.0)
    swept[worst - 1] = 10.0
    swept[10 - worst - 1] = 20.0
    predicted = swept.copy()
    # 20% off passes at an inner tap and fails at the worst one
    predicted[worst - 1] *= 1.2
    assert [fault.split(":")[0] for fault in bandwidth_faults(predicted, swept)] == [f"tap {worst}"]
    predicted = swept.copy()
    predicted[10 - worst - 1] *= 1.2
    assert bandwidth_faults(predicted, swept) == []


def test_bandwidth_check_fails_a_tap_missing_in_one():
    swept = np.full(9, 50.0)
    predicted = swept.copy()
    predicted[3] = math.nan
    assert bandwidth_faults(predicted, swept) != []
    assert bandwidth_faults(swept, predicted) != []


def test_low_frequency_gm_against_the_ac_bench(drawn, bench):
    frequency, waves, _ = bench["ss_hot"]
    blk, found, point = modelled(drawn, "ss_hot")
    predicted = bandwidth.at_taps(blk, found, point, ladder.step_ohm("sky130", "ss_hot", LADDER)).low_frequency_gm
    print(f"\nfolded gm at tap 3, ss_hot: model {predicted[2] * 1e6:.2f} uS, bench {waves[2][0].real * 1e6:.2f} uS")
    assert predicted[2] == pytest.approx(waves[2][0].real, rel=0.05)


def test_source_node_capacitance_against_the_operating_point(drawn, bench):
    # A1's SL at tap 3 at ss_hot, where its lower pair stands idle (design review R22): the model's
    # diagonal entry against the op's css, cgso and capbs of ML1 and ML2 and cdd, cgdo and capbd of MB2
    _, _, sums = bench["ss_hot"]
    blk, found, point = modelled(drawn, "ss_hot")
    network, _ = bandwidth.network(blk, found, point, np.array([blk.taps_v[2]]),
                                   ladder.step_ohm("sky130", "ss_hot", LADDER))
    index = network.index("A1.SL")
    predicted = network.capacitance[0, index, index]
    print(f"\nA1.SL at tap 3, ss_hot: model {predicted * 1e15:.1f} fF, operating point {sums['sl_capacitance'] * 1e15:.1f} fF")
    # pytest.approx adds 1e-12 of absolute slack by default, more than the figure itself, so it is taken out
    assert predicted == pytest.approx(sums["sl_capacitance"], rel=0.10, abs=0)


# a block with a PMOS amplifier (design review R24's shape) against an ac run of its own check deck
MIXED = "tests/cases/mixed_sky130.yaml"


def ac_control(deck_text, taps, folded):
    """The check deck with its dc sweep replaced by the ac bench's sweeps, VIN on each tap in turn."""
    head, _, _ = deck_text.partition(".control")
    lines = [".control"]
    for index, tap in enumerate(taps, start=1):
        lines += [f"alter VIN dc = {tap:g}", "alter VIN ac = 1",
                  f"ac dec {block_ac.POINTS_PER_DECADE} {block_ac.START_HZ:g} {block_ac.STOP_HZ:g}",
                  f"let ifold{index} = {folded}"]
    lines.append(f"setplot ac{len(taps)}")
    for index in range(1, len(taps)):
        lines.append(f"let ifold{index} = ac{index}.ifold{index}")
    lines += ["write mixed_ac.raw " + " ".join(f"ifold{index}" for index in range(1, len(taps) + 1)), ".endc", ".end", ""]
    return head + "\n".join(lines)


def test_mixed_block_bandwidth_against_ngspice(tmp_path):
    from ellfoldsize.benches import model_check

    config = sizing.load_config(MIXED)
    blk = sizing.block(config)
    corner = kits.corner(kits.SKY130, "tt")
    biases = {"nmos": blk.bias, "pmos": blk.bias_pmos}
    deck = model_check.render_stages("sky130", corner, blk.stages(), config.taps_v, biases, blk.load_ohm,
                                     (0.0, 1.0), 0.01, tmp_path, name="mixed")
    text = deck.read_text()
    folded = text.split("let ifold = ")[1].splitlines()[0]
    deck.write_text(ac_control(text, config.taps_v, folded))
    status = kits.SKY130.run_ngspice(deck, tmp_path / "mixed.log")
    raw = tmp_path / "mixed_ac.raw"
    assert status == 0 and raw.is_file(), (tmp_path / "mixed.log").read_text()[-2000:]
    data = dc_post.read_raw(raw)
    frequency = block_ac.frequencies(data, raw)
    waves = [block_ac.find_wave(data, f"ifold{index}", raw) for index in range(1, 10)]
    swept = measured_bandwidths(frequency, waves)

    found = devices("tt")
    predicted = bandwidth.at_taps(blk, found, model.solve_biases(found, blk))
    print(f"\nmixed block at tt, bandwidth (MHz), model: {np.round(predicted.bw_mhz, 1)}, ngspice: {np.round(swept, 1)}")
    assert predicted.low_frequency_gm == pytest.approx([wave[0].real for wave in waves], rel=0.05)
    assert list(np.isnan(predicted.bw_mhz)) == list(np.isnan(swept))
    measured = ~np.isnan(swept)
    assert predicted.bw_mhz[measured] == pytest.approx(swept[measured], rel=CLOSE)


# the ladder of a design file
def test_design_ladder_unit():
    assert block.ladder_unit(DESIGN) == LADDER


def test_design_without_a_drawn_block_has_no_ladder():
    assert block.ladder_unit("tests/cases/mixed_sky130.yaml") is None


def test_design_with_a_garbled_ladder_fails(tmp_path):
    text = open(DESIGN).read().replace("units_per_step: 4}", "units_per_step: four}")
    path = tmp_path / "design.yaml"
    path.write_text(text)
    with pytest.raises(block.BlockError, match="units_per_step"):
        block.ladder_unit(path)


def test_well_of_a_pair_with_its_bulk_on_its_source(drawn):
    # The same block with every pair in an isolated p-well. A well table of twice the capacitance must add
    # to A1's SL node exactly the well under its lower pair once more: half of it from ML1, half from ML2.
    from dataclasses import replace

    from ellfoldsize import junctions, wells

    config = block.drawn_config(drawn)
    found = devices("ss_hot")
    table = wells.load("sky130", "ss_hot", gmid.DEFAULT_FOLDER)
    doubled = replace(table, parts={kind: {part: 2 * values for part, values in parts.items()}
                                    for kind, parts in table.parts.items()})
    vin = np.array([config.taps_v[2]])
    isolated = sizing.block(replace(config, bulk_to_source=True))
    point = model.solve_biases(found, isolated)
    with pytest.raises(bandwidth.BandwidthError, match="needs the well table"):
        bandwidth.network(isolated, found, point, vin)
    single, result = bandwidth.network(isolated, found, point, vin, wells=table)
    twice, _ = bandwidth.network(isolated, found, point, vin, wells=doubled)

    sizes = isolated.amps[0]
    total = sizes["ML1"].width_um + sizes["ML2"].width_um
    units = int(round(total / bandwidth.WELL_UNIT_UM))
    outline = junctions.well("sky130", units, total / units, sizes["ML1"].length_um, "isolated")
    well = float(table.capacitance("isolated", outline.area_um2, outline.perimeter_um,
                                   found.corner.vdd - result.points[0].sl[0]))
    index = single.index("A1.SL")
    added = twice.capacitance[0, index, index] - single.capacitance[0, index, index]
    # the well must be a fair share of the node, or the sum below would hold for a negligible well too
    assert well > 0.1 * single.capacitance[0, index, index]
    assert added == pytest.approx(well, rel=1e-6, abs=0)


@pytest.fixture(scope="module")
def dc_benches(landed, tmp_path_factory):
    """Each landed block's dc bench, in the form that signoff runs, at each of SECOND_CORNERS."""
    runs = {}
    for name, drawn in landed.items():
        kit = kits.get(drawn.kit)
        base = tmp_path_factory.mktemp(f"crossings_{name}")
        cell = netlist.render_block(drawn, DESIGNS[name], base)
        deck = netlist.render_block_dc(drawn, DESIGNS[name], base)

        def run(corner, kit=kit, cell=cell, deck=deck, base=base):
            raw = block_run.run(deck, kit, kits.corner(kit, corner), [cell], base / corner)
            data = dc_post.read_raw(raw)
            taps = [float(dc_post.find_vector(data, f"v(tap{index})", raw).mean()) for index in range(1, 10)]
            return crossings.analyse(dc_post.find_vector(data, "v(vin)", raw), dc_post.find_vector(data, "ifold", raw),
                                     taps)

        with ThreadPoolExecutor(max_workers=2) as pool:
            runs[name] = dict(zip(SECOND_CORNERS, pool.map(run, SECOND_CORNERS)))
    return runs


# The dc bench of the design of 86bda04 lost crossings 2 and 3 on SG13G2, because its units were drawn as
# single fingers of up to 54 um, which the kit's models get wrong; with fingers of at most 10 um the model
# and the bench agree.
CROSSING_MISSES = {}
CROSSING_CASES = [pytest.param(name, corner, id=f"{name}-{corner}",
                               marks=[pytest.mark.xfail(strict=True, reason=CROSSING_MISSES[name, corner])]
                               if (name, corner) in CROSSING_MISSES else [])
                  for name in DESIGNS for corner in SECOND_CORNERS]


@pytest.mark.parametrize("kit_name, corner", CROSSING_CASES)
def test_crossings_against_the_dc_bench(landed, dc_benches, kit_name, corner):
    swept = dc_benches[kit_name][corner]
    predicted = sizing.figures(block.drawn_config(landed[kit_name]), [corner], with_sigma=False)[corner]
    print(f"\n{kit_name} {corner} crossing errors (mV), model: {np.round(predicted.errors_mv, 2)}, "
          f"bench: {np.round(swept.errors_mv, 2)}")
    assert swept.count == predicted.count == 9
    difference = predicted.errors_mv - swept.errors_mv
    assert np.max(np.abs(difference)) <= CROSSINGS_MV, f"model minus bench: {np.round(difference, 2)} mV"
