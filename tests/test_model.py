from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np
import pytest

from ellfoldsize import crossings, design, gmid, kits, mismatch, model, sizing
from ellfoldsize.benches import model_check

SKY130 = "designs/sky130.yaml"
# the model's crossings against ngspice's, in mV
AGREEMENT_MV = 2.0
# contiguous taps of a 0.8 V span whose top tap sits at the lowest corner supply
TAPS = tuple(round(0.82 + 0.1 * index, 6) for index in range(9))
BLOCK = (model_check.Placed((0, 1, 2), -1), model_check.Placed((3, 4, 5), 1), model_check.Placed((6, 7, 8), -1))


def devices(kit, corner):
    path = gmid.table_path(gmid.DEFAULT_FOLDER, kit, "nmos", corner)
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `make tables`")
    return model.Devices(kit, corner)


# bracketed search
def test_search_finds_each_root():
    roots = np.array([0.1, 0.45, 1.2])
    found = model.solve_rising(lambda x: np.tanh((x - roots) / 0.04), np.zeros(3), np.full(3, 1.5), "x")
    assert found == pytest.approx(roots, abs=1e-6)


def test_search_holds_an_unbracketed_root_at_the_nearer_end():
    found = model.solve_rising(lambda x: x - np.array([2.0, -1.0]), np.zeros(2), np.ones(2), "x")
    assert list(found) == [1.0, 0.0]


def test_search_falls_back_to_the_wide_bracket():
    found = model.solve_rising(lambda x: x - 0.9, np.full(1, 0.2), np.full(1, 0.3), "x", wide=(0.0, 1.5))
    assert found == pytest.approx([0.9], abs=1e-6)


def test_search_fails_on_a_function_that_is_not_a_number():
    with pytest.raises(model.ModelError, match="not a number"):
        model.solve_rising(lambda x: np.where(x > 0.5, np.nan, x - 0.7), np.zeros(1), np.ones(1), "x")


def test_balance_is_bounded_and_signed():
    assert model.balance(3e-6, 1e-6) == pytest.approx(0.5)
    assert model.balance(1e-6, 3e-6) == pytest.approx(-0.5)
    assert model.balance(0.0, 0.0) == 0.0


# vectorized table lookup
def test_surface_matches_the_table_on_the_grid():
    table = devices("sky130", "tt").table
    surface = gmid.Surface(table, "vth", 0.5)
    assert surface(0.6, 0.9, 0.3) == pytest.approx(table.at("vth", 0.5, 0.6, 0.9, 0.3), rel=1e-9)
    current = gmid.Surface(table, "id", 0.5)
    assert current(0.7, 0.9, 0.3) == pytest.approx(table.at("id", 0.5, 0.7, 0.9, 0.3), rel=1e-6)


def test_surface_holds_biases_beyond_the_grid_at_its_edge():
    table = devices("sky130", "tt").table
    surface = gmid.Surface(table, "vth", 0.5)
    assert surface(-0.2, 0.9, 0.0) == pytest.approx(surface(0.0, 0.9, 0.0))
    assert gmid.Surface(table, "id", 0.5)(0.7, -0.1, 0.0) == 0.0


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_current_below_zero_vgs_goes_on_along_the_first_step(kit):
    # an off device of a wide SG13G2 pair held at its VGS = 0 current leaked microamps at ff_hot
    table = devices(kit, "tt").table
    surface = gmid.Surface(table, "id", 0.5)
    step = float(table.vgs[1] - table.vgs[0])
    at_zero, first = surface(0.0, 0.9, 0.0), surface(step, 0.9, 0.0)
    assert surface(-step, 0.9, 0.0) == pytest.approx(at_zero ** 2 / first, rel=1e-6)
    assert surface(-2.5 * step, 0.9, 0.0) == pytest.approx(at_zero * (at_zero / first) ** 2.5, rel=1e-6)
    # far below the grid it keeps falling, and never wraps round to the other end of the table
    far = surface(np.array([-0.3, -1.0]), 0.9, 0.0)
    assert 0.0 <= far[1] < far[0] < at_zero


def test_surface_refuses_a_bias_that_is_not_a_number():
    surface = gmid.Surface(devices("sky130", "tt").table, "id", 0.5)
    with pytest.raises(gmid.TableError, match="not a number"):
        surface(np.array([0.5, np.nan]), 0.9, 0.0)


# configurations
def amp_sizes():
    amp = design.load(SKY130)
    return model.AmpSizes({name: model.Device(group.w * group.units, group.l) for name, group in amp.groups.items()})


def bench_bias(amp):
    bench = design.load(SKY130)
    diode = bench.bench["vcn_diode"]
    return model.Bias(bench.tail_ua, model.Device(diode["w"], diode["l"]), amp["MT"], amp["MC"])


@pytest.mark.parametrize("change, message", [
    ({"taps_v": TAPS[:8]}, "nine rising taps"),
    ({"taps_v": TAPS[::-1]}, "nine rising taps"),
    ({"assignment": "interleaved"}, "unknown tap assignment"),
])
def test_block_refuses_a_bad_configuration(change, message):
    amp = amp_sizes()
    arguments = dict(kit="sky130", taps_v=TAPS, amps=(amp, amp, amp), bias=bench_bias(amp))
    arguments.update(change)
    with pytest.raises(model.ModelError, match=message):
        model.Block(**arguments)


def test_block_needs_three_amplifiers():
    amp = amp_sizes()
    with pytest.raises(model.ModelError, match="three amplifiers"):
        model.Block(kit="sky130", taps_v=TAPS, amps=(amp, amp), bias=bench_bias(amp))


def test_amplifier_needs_every_group():
    with pytest.raises(model.ModelError, match="lacks the groups MU2"):
        model.AmpSizes({name: model.Device(10, 0.5) for name in model.GROUPS if name != "MU2"})


def test_device_size_must_be_positive():
    with pytest.raises(model.ModelError, match="must be positive"):
        model.Device(0.0, 0.5)


def test_spread_assignment_gives_each_amplifier_every_third_tap():
    amp = amp_sizes()
    block = model.Block(kit="sky130", taps_v=TAPS, amps=(amp, amp, amp), bias=bench_bias(amp), assignment="spread")
    assert [stage.refs for stage in block.stages()] == [TAPS[0::3], TAPS[1::3], TAPS[2::3]]


# second simulation: the model's crossings against ngspice sweeps of the same cells
@pytest.fixture(scope="module")
def landed():
    return design.load(SKY130)


def model_errors(corner, placed, taps):
    amp = amp_sizes()
    stages = [model.Stage(amp, tuple(taps[index] for index in item.taps), item.sign) for item in placed]
    found_devices = devices("sky130", corner)
    point = model.solve_bias(found_devices, bench_bias(amp))
    vin = np.arange(taps[0] - 0.3, taps[-1] + 0.3 + 1e-9, 0.002)
    found = model.find_crossings(found_devices, stages, point, vin, 1000.0)
    return crossings.pair_with_taps(found, taps)


def test_amplifier_crossings_agree_with_ngspice(landed, tmp_path):
    refs = landed.bench["refs_v"]
    placed = [model_check.Placed((0, 1, 2), 1)]
    vin, folded = model_check.simulate(landed, "tt", refs, placed, (0.92, 1.52), 0.001, tmp_path)
    swept = crossings.analyse(vin, folded, refs)
    predicted = model_errors("tt", placed, refs)
    assert swept.count == predicted.count == 3
    difference = predicted.errors_mv - swept.errors_mv
    assert np.max(np.abs(difference)) <= AGREEMENT_MV, f"model minus ngspice: {difference} mV"


@pytest.mark.parametrize("corner, count", [("tt", 9), ("ss_hot", 5)])
def test_block_crossings_agree_with_ngspice(landed, tmp_path, corner, count):
    # three copies of the landed cell: nine crossings at tt, five at ss_hot (design review R17)
    vin, folded = model_check.simulate(landed, corner, TAPS, BLOCK, (0.52, 1.92), 0.001, tmp_path)
    swept = crossings.analyse(vin, folded, TAPS)
    predicted = model_errors(corner, BLOCK, TAPS)
    assert swept.count == predicted.count == count
    difference = predicted.errors_mv - swept.errors_mv
    assert np.max(np.abs(difference)) <= AGREEMENT_MV, f"model minus ngspice: {difference} mV"


# second simulation of the sigma: 40 ngspice samples of the amplifier at 125 C
MONTE_CARLO_SAMPLES = 40
# a 40-sample sigma scatters by about 11%, so three times that is allowed; a factor of 2 still fails
SIGMA_AGREEMENT = 0.35


def test_amplifier_sigma_agrees_with_a_monte_carlo(landed, tmp_path):
    corner = "ss_hot"
    refs = landed.bench["refs_v"]
    placed = [model_check.Placed((0, 1, 2), 1)]

    def sample(seed):
        vin, folded = model_check.simulate(landed, corner, refs, placed, (0.92, 1.52), 0.002, tmp_path / str(seed), seed)
        return crossings.analyse(vin, folded, refs).errors_mv

    with ThreadPoolExecutor(max_workers=2) as pool:
        errors = np.array(list(pool.map(sample, range(1, MONTE_CARLO_SAMPLES + 1))))
    swept = errors.std(axis=0, ddof=1)

    amp = amp_sizes()
    found_devices = devices("sky130", corner)
    point = model.solve_bias(found_devices, bench_bias(amp))
    stages = [model.Stage(amp, tuple(refs), 1)]
    found = model.find_crossings(found_devices, stages, point, np.arange(0.92, 1.52, 0.002), 1000.0)

    def spread(device, current):
        return mismatch.sigma_vgs("sky130", corner, device.width_um, device.length_um, current)

    predicted, _ = model.crossing_sigma(stages, found_devices, point, found, spread, 1000.0)
    ratio = predicted / swept
    print(f"\nsigma at {corner}, model: {np.round(predicted, 2)} mV, Monte Carlo: {np.round(swept, 2)} mV")
    assert np.all(np.abs(ratio - 1) <= SIGMA_AGREEMENT), f"model {predicted} mV, Monte Carlo {swept} mV"


# end crossings with and without end pairs (design review R15)
def test_end_pairs_centre_the_end_crossings():
    from ellfoldsize import study

    plain = study._equal_sides(sizing.start("sky130"))
    ended = replace(plain, end_pairs=True, end_pair_ua=2 * plain.tail_ua)
    alone = sizing.figures(plain, ["tt", "ss_hot"], with_sigma=False)
    paired = sizing.figures(ended, ["tt", "ss_hot"], with_sigma=False)

    # a missing neighbour pulls crossings 1 and 9 inwards, by about 11 mV at 27 C and 32 mV at 125 C
    assert alone["tt"].count == 9 and alone["ss_hot"].count == 9
    assert 6 < alone["tt"].errors_mv[0] < 16 and -16 < alone["tt"].errors_mv[-1] < -6
    assert alone["ss_hot"].errors_mv[0] > 25 and alone["ss_hot"].errors_mv[-1] < -20

    # end pairs of two tails give them a neighbour each, and two crossings of their own
    assert paired["tt"].count == 11
    assert abs(paired["tt"].errors_mv[0]) < 5 and abs(paired["tt"].errors_mv[-1]) < 5


# the sized designs, against ngspice sweeps of the same blocks with ideal taps
def sized(kit):
    return sizing.load_config(f"designs/{kit}.yaml")


def block_errors(config, corner, folder, seed=None, step_v=0.001):
    vin, folded = model_check.simulate_block(config, corner, model_check.sweep_range(config), step_v, folder, seed)
    return crossings.analyse(vin, folded, config.taps_v)


def test_sky130_design_meets_every_row_in_the_model():
    config = sized("sky130")
    results = sizing.figures(config)
    verdict = sizing.verdict(results, sizing.rows("sky130"))
    assert verdict.missed == [], verdict.shortfalls


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_hot"])
def test_sky130_design_agrees_with_ngspice(tmp_path, corner):
    config = sized("sky130")
    swept = block_errors(config, corner, tmp_path)
    predicted = sizing.figures(config, [corner], with_sigma=False)[corner]
    assert swept.count == predicted.count == 9
    difference = predicted.errors_mv - swept.errors_mv
    assert np.max(np.abs(difference)) <= AGREEMENT_MV, f"model minus ngspice: {difference} mV"


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_sg13g2_design_keeps_the_crossing_count_of_ngspice(tmp_path, corner):
    # the SG13G2 block misses the crossing row in both, so only the count is held
    config = sized("sg13g2")
    swept = block_errors(config, corner, tmp_path)
    predicted = sizing.figures(config, [corner], with_sigma=False)[corner]
    assert swept.count == predicted.count


def test_sky130_design_sigma_agrees_with_a_monte_carlo(tmp_path):
    # the block at 125 C, where the fold is shallowest and the sigma largest (design review R13, R21)
    config = sized("sky130")
    corner = "ss_hot"

    def sample(seed):
        return block_errors(config, corner, tmp_path / str(seed), seed, step_v=0.002).errors_mv

    with ThreadPoolExecutor(max_workers=2) as pool:
        errors = np.array(list(pool.map(sample, range(1, MONTE_CARLO_SAMPLES + 1))))
    swept = errors.std(axis=0, ddof=1)
    predicted = sizing.figures(config, [corner])[corner].sigma_mv
    ratio = predicted / swept
    print(f"\nsigma at {corner}, model: {np.round(predicted, 2)} mV, Monte Carlo: {np.round(swept, 2)} mV")
    assert np.all(np.abs(ratio - 1) <= SIGMA_AGREEMENT), f"model {predicted} mV, Monte Carlo {swept} mV"


# PMOS amplifiers
CASES = "tests/cases/pmos_amplifiers.yaml"
MIXED = "tests/cases/mixed_sky130.yaml"
# a window of the model against one read from ngspice's node voltages, in mV
WINDOW_AGREEMENT_MV = 10.0


def pmos_case(kit):
    import yaml

    with open(CASES) as handle:
        case = yaml.safe_load(handle)[kit]

    def device(entry, scale=1.0):
        return model.Device(entry["width_um"] * scale, entry["length_um"])

    scale = case["bias_ua"] / case["tail_ua"]
    sizes = model.AmpSizes({"MT": device(case["tail"]), "MC": device(case["cascode"]), "MB1": device(case["bottom"]),
                            "MB2": device(case["bottom"]), **{name: device(case["top"]) for name in ("ML1", "ML2", "MU1", "MU2")}},
                           bulk_to_source=case["bulk_to_source"], polarity="pmos")
    bias = model.Bias(case["bias_ua"], device(case["diode"]), device(case["tail"], scale), device(case["cascode"], scale),
                      polarity="pmos")
    return sizes, bias, tuple(case["refs_v"])


def pmos_devices(kit, corner):
    path = gmid.table_path(gmid.DEFAULT_FOLDER, kit, "pmos", corner)
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `make tables`")
    return devices(kit, corner)


def lone_pmos(kit, corner, vin):
    sizes, bias, refs = pmos_case(kit)
    found_devices = pmos_devices(kit, corner)
    point = model.solve_bias(found_devices, bias)
    return model.transfer(found_devices, [model.Stage(sizes, refs, 1)], point, vin, 1000.0), sizes, point


def test_pmos_amplifier_keeps_to_its_own_terminals():
    # the solver works in the mirrored frame, so each current is read again from the PMOS tables at the
    # biases of the amplifier's real terminals, and the currents must meet at each node
    sizes, _, refs = pmos_case("sky130")
    vin = np.linspace(refs[0] - 0.2, refs[-1] + 0.2, 41)
    result, sizes, _ = lone_pmos("sky130", "tt", vin)
    amp = result.points[0]
    table = pmos_devices("sky130", "tt").of("pmos")
    for name, (vgs, vds, vsb) in model.device_biases(amp, sizes).items():
        # the solver keeps MT's current for the cascode it feeds, which is settled to a tolerance
        expected, tolerance = (amp.currents["MT"], 1e-3) if name == "MC" else (amp.currents[name], 1e-6)
        assert table.current(sizes[name], vgs, vds, vsb) == pytest.approx(expected, rel=tolerance, abs=1e-15), name
    currents = amp.currents
    assert currents["MB1"] == pytest.approx(currents["ML1"] + currents["ML2"], rel=1e-4)
    assert currents["MB2"] == pytest.approx(currents["MU1"] + currents["MU2"], rel=1e-4)
    assert currents["MT"] == pytest.approx(currents["MB1"] + currents["MB2"], rel=1e-4)
    # every node sits between VSS and VDD in the order of the stack, and the outputs source into VSS
    assert np.all((amp.tail > amp.s0) & (amp.s0 > amp.sl) & (amp.s0 > amp.sr) & (amp.tail < 1.8))
    assert np.all(result.loads["IFPS"] > 0) and not np.any(result.loads["IFP"])
    assert result.loads["IFPS"] * 1000 == pytest.approx(amp.outa, abs=1e-4)


def test_pmos_amplifier_output_changes_sign_at_each_reference():
    # below REF1 the VIN side of the pair on REF1 wins, so OUTA leads, the other way round from NMOS
    sizes, _, refs = pmos_case("sky130")
    between = np.array([refs[0] - 0.08, (refs[0] + refs[1]) / 2, (refs[1] + refs[2]) / 2, refs[2] + 0.08])
    result, _, _ = lone_pmos("sky130", "tt", between)
    assert list(np.sign(result.difference)) == [1, -1, 1, -1]
    assert np.all(np.abs(result.difference) > 0.15 * 11.95e-6)


def test_pmos_crossing_moves_with_its_own_reference_device():
    # A threshold offset on ML2 (REF1 side) makes it weaker, so VIN must rise as far for the balance:
    # the REF1 crossing moves by about the offset, upwards, where an NMOS pair's moves downwards. A lone
    # pair moves 1:1; here the bottom pair's leak into the idle pair flattens the fold, which makes it
    # about 1.2 (and 1.2 to 1.25 on the landed NMOS cell).
    sizes, bias, refs = pmos_case("sky130")
    found_devices = pmos_devices("sky130", "tt")
    point = model.solve_bias(found_devices, bias)
    stages = [model.Stage(sizes, refs, 1)]
    found = model.find_crossings(found_devices, stages, point, np.arange(refs[0] - 0.1, refs[-1] + 0.1, 0.002), 1000.0)
    assert found.size == 3
    spread = 1e-3

    def only(name):
        return lambda device, current: spread if device is sizes[name] else 0.0

    for name, crossing, sign in (("ML2", 0, 1), ("ML1", 0, -1), ("MU2", 2, 1), ("MU1", 2, -1)):
        _, contributions = model.crossing_sigma(stages, found_devices, point, found, only(name), 1000.0)
        assert 0.8 < sign * contributions[("A1", name)][crossing] / (spread * 1e3) < 1.5, name
    total, _ = model.crossing_sigma(stages, found_devices, point, found, lambda device, current: spread, 1000.0)
    assert np.all(np.isfinite(total)) and np.all(total > 1.0)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_pmos_amplifier_crossings_agree_with_ngspice(tmp_path, kit, corner):
    sizes, bias, refs = pmos_case(kit)
    stages = [model.Stage(sizes, refs, 1)]
    sweep = (round(refs[0] - 0.3, 6), round(refs[-1] + 0.3, 6))
    vin, folded = model_check.simulate_stages(kit, corner, stages, refs, {"pmos": bias}, sweep, 0.001, tmp_path)
    swept = crossings.analyse(vin, folded, refs)
    found_devices = pmos_devices(kit, corner)
    point = model.solve_bias(found_devices, bias)
    found = model.find_crossings(found_devices, stages, point, np.arange(sweep[0], sweep[1] + 1e-9, 0.002), 1000.0)
    predicted = crossings.pair_with_taps(found, refs)
    assert swept.count == predicted.count == 3
    difference = predicted.errors_mv - swept.errors_mv
    print(f"\n{kit} {corner}: model {np.round(predicted.errors_mv, 2)} mV, ngspice {np.round(swept.errors_mv, 2)} mV")
    assert np.max(np.abs(difference)) <= AGREEMENT_MV, f"model minus ngspice: {difference} mV"


def test_pmos_check_deck_draws_the_mirror_image(tmp_path):
    sizes, bias, refs = pmos_case("sg13g2")
    corner = kits.corner(kits.get("sg13g2"), "tt")
    deck = model_check.render_stages("sg13g2", corner, [model.Stage(sizes, refs, 1)], refs, {"pmos": bias}, 1000.0,
                                     (0.0, 0.5), 0.001, tmp_path).read_text()
    # MB1 on VIN feeds SL, the tail hangs from VDD, the pairs' bulk is on their source, every group is
    # units of at most 10 um with its junctions, and the outputs source into loads to VSS
    assert "XMB1 sl vin s0 s0 sg13_lv_pmos W=8u L=0.5u AS=2.72p AD=2.72p PS=16.68u PD=16.68u" in deck
    assert "XMT_1 t vbp vdd vdd sg13_lv_pmos W=10u L=2u" in deck and "XMT_16 " in deck and "XMT_17 " not in deck
    assert "XMU2_1 outb ref3 sr sr sg13_lv_pmos W=9.6u" in deck
    assert "IBIASP vbp vss 5u" in deck and "XPD vcp vcp vdd vdd sg13_lv_pmos W=6u L=2u" in deck
    assert "VSENSEPS loadps 0 0" in deck and "RLOADP " not in deck
    assert "XA1 vin tap1 tap2 tap3 vbp vcp ifps ifns vdd amp1" in deck
    assert "let ifold = i(vsenseps) - i(vsensens)" in deck


def test_check_deck_needs_a_reference_of_each_polarity(tmp_path):
    sizes, _, refs = pmos_case("sky130")
    corner = kits.corner(kits.SKY130, "tt")
    with pytest.raises(model_check.CheckError, match="no pmos reference"):
        model_check.render_stages("sky130", corner, [model.Stage(sizes, refs, 1)], refs, {"nmos": None}, 1000.0,
                                  (0.0, 1.0), 0.001, tmp_path)


# blocks with both polarities
def mixed():
    return sizing.load_config(MIXED)


def test_mixed_block_signs_and_loads():
    config = mixed()
    block = sizing.block(config)
    # the PMOS amplifier takes the sign that turns its output over
    assert [stage.sign for stage in block.stages()] == [1, 1, -1]
    assert block.polarities == ("pmos", "nmos", "nmos")
    assert block.bias_pmos.current_ua == block.bias.current_ua == config.bias_ua
    found_devices = pmos_devices("sky130", "tt")
    point = model.solve_biases(found_devices, block)
    vin = np.array(config.taps_v) + 0.05
    result = model.transfer(found_devices, block.stages(), point, vin, block.load_ohm)
    loads = result.loads
    assert result.difference == pytest.approx((loads["IFP"] - loads["IFN"]) + (loads["IFPS"] - loads["IFNS"]), abs=1e-15)
    # the PMOS amplifier's tail goes wholly to its own loads, the NMOS ones' to theirs
    assert loads["IFPS"] + loads["IFNS"] == pytest.approx(result.points[0].currents["MT"], rel=1e-3)
    nmos_tails = result.points[1].currents["MT"] + result.points[2].currents["MT"]
    assert loads["IFP"] + loads["IFN"] == pytest.approx(nmos_tails, rel=1e-3)


def test_mixed_block_supply_counts_every_tail_and_both_references():
    config = mixed()
    figures = model.evaluate(sizing.block(config), pmos_devices("sky130", "tt"))
    # three tails of 11.95 uA and two branches of 7.22 uA on each reference
    hand = float(np.sum(figures.tails_ua)) + 4 * config.bias_ua
    assert figures.supply_ua == pytest.approx(hand, abs=0.3)
    assert 64 < figures.supply_ua < 65.5


def mid_taps(taps):
    taps = np.asarray(taps)
    return np.r_[taps[0] - 0.08, (taps[:-1] + taps[1:]) / 2, taps[-1] + 0.08]


def test_mixed_block_alternates_at_every_tap(tmp_path):
    config = mixed()
    block = sizing.block(config)
    found_devices = pmos_devices("sky130", "tt")
    predicted = model.evaluate(block, found_devices)
    point = model.solve_biases(found_devices, block)
    between = mid_taps(config.taps_v)
    alternating = [(-1) ** index for index in range(10)]
    assert list(np.sign(model.transfer(found_devices, block.stages(), point, between, 1000.0).difference)) == alternating

    vin, folded = model_check.simulate_block(config, "tt", model_check.sweep_range(config), 0.001, tmp_path)
    swept = crossings.analyse(vin, folded, config.taps_v)
    assert list(np.sign(np.interp(between, vin, folded))) == alternating
    assert swept.count == predicted.count == 9
    difference = predicted.errors_mv - swept.errors_mv
    print(f"\nmixed block at tt: model {np.round(predicted.errors_mv, 2)} mV, ngspice {np.round(swept.errors_mv, 2)} mV")
    assert np.max(np.abs(difference)) <= AGREEMENT_MV, f"model minus ngspice: {difference} mV"


def test_block_keeps_pmos_amplifiers_lowest():
    block = sizing.block(mixed())
    amps = block.amps
    with pytest.raises(model.ModelError, match="PMOS amplifiers take the lowest taps"):
        replace(block, amps=(amps[1], amps[0], amps[2]))


def test_block_with_a_pmos_amplifier_refuses_what_it_can_not_model():
    block = sizing.block(mixed())
    with pytest.raises(model.ModelError, match="needs a PMOS bias reference"):
        replace(block, bias_pmos=None)
    with pytest.raises(model.ModelError, match="needs a PMOS bias reference"):
        replace(block, bias_pmos=block.bias)
    with pytest.raises(model.ModelError, match="contiguous taps, not 'spread'"):
        replace(block, assignment="spread")
    end = model.EndPair(0.1, model.Device(10, 0.5), model.Device(10, 4), model.Device(5, 1), "ref", -1)
    with pytest.raises(model.ModelError, match="end pairs"):
        replace(block, end_pairs=(end,))


@pytest.mark.parametrize("make", [
    lambda: model.AmpSizes({name: model.Device(10, 0.5) for name in model.GROUPS}, polarity="cmos"),
    lambda: model.Bias(5.0, model.Device(1, 2), model.Device(10, 4), model.Device(5, 1), polarity="cmos"),
    lambda: model.Devices("sky130", "tt", polarity="cmos"),
])
def test_unknown_polarity_fails(make):
    with pytest.raises(model.ModelError, match="unknown polarity 'cmos'"):
        make()


def test_pmos_amplifier_without_pmos_tables_fails(tmp_path):
    # a copy of the tables folder with the PMOS table of tt moved aside
    source = gmid.table_path(gmid.DEFAULT_FOLDER, "sky130", "nmos", "tt").resolve().parent
    copy = tmp_path / "tables" / "sky130"
    copy.mkdir(parents=True)
    for path in source.glob("*.npz"):
        (copy / path.name).symlink_to(path)
    (copy / "pmos_tt.npz").rename(tmp_path / "pmos_tt.npz")
    found_devices = model.Devices("sky130", "tt", tmp_path / "tables")
    with pytest.raises(model.ModelError, match=r"PMOS amplifier needs the PMOS tables: .*pmos_tt\.npz not found"):
        model.evaluate(sizing.block(mixed()), found_devices)
    # an NMOS-only block never asks for them
    assert model.evaluate(sizing.block(sized("sky130")), found_devices, step_v=0.004).count == 9


# windows and the polarity boundary (design review R24, R27)
def test_window_lies_where_the_margin_reaches_zero():
    config = mixed()
    block = sizing.block(config)
    found_devices = pmos_devices("sky130", "ss_cold")
    point = model.solve_biases(found_devices, block)
    for sizes in block.amps[:2]:
        bound = model.window(found_devices, sizes, point, block.step_v)
        margins = model.least_margin(found_devices, sizes, point, np.array([bound - 1e-3, bound, bound + 1e-3]),
                                     block.step_v)
        assert abs(margins[1]) < 2e-4
        # an NMOS amplifier gains room upwards, a PMOS one downwards
        assert (margins[2] > 0 > margins[0]) if sizes.polarity == "nmos" else (margins[0] > 0 > margins[2])


def test_window_without_room_is_none():
    sizes, bias, _ = pmos_case("sky130")
    starved = replace(bias, diode=model.Device(60.0, 2.0))
    found_devices = pmos_devices("sky130", "tt")
    assert np.isnan(model.window(found_devices, sizes, model.solve_bias(found_devices, starved), 0.16))


@pytest.mark.parametrize("kit, corner", [("sky130", "tt"), ("sky130", "ss_cold"), ("sg13g2", "ss_cold")])
def test_pmos_window_agrees_with_ngspice(tmp_path, kit, corner):
    sizes, bias, refs = pmos_case(kit)
    found_devices = pmos_devices(kit, corner)
    point = model.solve_bias(found_devices, bias)
    step = refs[1] - refs[0]
    bound = model.window(found_devices, sizes, point, step)
    swept = swept_window(tmp_path, kit, corner, sizes, bias, step, bound, found_devices)
    assert abs(bound - swept) * 1e3 <= WINDOW_AGREEMENT_MV, f"model {bound:.4f} V, ngspice {swept:.4f} V"


@pytest.mark.xfail(strict=True, reason="the VCN diode (1.18 um) is narrower than the tables' 10 um, so the model's "
                                       "VCN and with it the window of an NMOS amplifier read 31 to 42 mV low")
def test_nmos_window_of_the_sky130_design_agrees_with_ngspice(tmp_path):
    block = sizing.block(sized("sky130"))
    found_devices = devices("sky130", "ss_cold")
    point = model.solve_bias(found_devices, block.bias)
    bound = model.window(found_devices, block.amps[0], point, block.step_v)
    swept = swept_window(tmp_path, "sky130", "ss_cold", block.amps[0], block.bias, block.step_v, bound, found_devices)
    assert abs(bound - swept) * 1e3 <= WINDOW_AGREEMENT_MV, f"model {bound:.4f} V, ngspice {swept:.4f} V"


def swept_window(folder, kit, corner, sizes, bias, step, bound, found_devices):
    """Where the least margin of the window's devices, read from ngspice's node voltages and the tables'
    VDS,sat, reaches zero with the amplifier's references following VIN."""
    offsets = (0.0, step, 2 * step) if sizes.polarity == "nmos" else (-2 * step, -step, 0.0)
    stage = model.Stage(sizes, tuple(bound + offset for offset in offsets), 1)
    nodes = model_check.sweep_nodes(kit, corner, stage, bias, bound, (round(bound - 0.05, 6), round(bound + 0.05, 6)),
                                    0.001, folder)
    vin = nodes["vin"]
    amp = model.AmpPoint(vin=vin, tail=nodes["tail"], s0=nodes["s0"], sl=nodes["sl"], sr=nodes["sr"], outa=nodes["outa"],
                         outb=nodes["outb"], polarity=sizes.polarity, refs=tuple(vin + offset for offset in offsets),
                         gates=nodes["gates"], vdd=found_devices.corner.vdd)
    biases = model.device_biases(amp, sizes)
    own = found_devices.of(sizes.polarity)
    least = np.min([biases[name][1] - own.value("vdsat", sizes[name], *biases[name])
                    for name in model.WINDOW_DEVICES[sizes.polarity]], axis=0)
    flips = np.flatnonzero(np.sign(least[:-1]) != np.sign(least[1:]))
    assert flips.size == 1, f"the least margin changes sign {flips.size} times in the sweep"
    index = flips[0]
    return float(vin[index] - least[index] * (vin[index + 1] - vin[index]) / (least[index + 1] - least[index]))


def least_step(config):
    """The step at which a block's step equals the gap of its polarity boundary at ss_cold, which the
    gap itself follows because the windows move with the step."""
    from scipy.optimize import brentq

    found_devices = pmos_devices(config.kit, model.BOUNDARY_CORNER)

    def excess(step_mv):
        (boundary,) = model.boundaries(sizing.block(replace(config, step_mv=step_mv)), found_devices)
        return boundary.step_v - boundary.gap_v

    return brentq(excess, 160.0, 320.0, xtol=1e-4)


def test_boundary_refuses_a_step_just_below_its_gap():
    config = mixed()
    with pytest.raises(model.ModelError, match=r"step of 160\.00 mV .* smaller than their gap of 2\d\d\.\d\d mV at ss_cold"):
        sizing.figures(config, ["tt"], with_sigma=False)
    step = least_step(config)
    print(f"\nthe boundary needs a step of {step:.2f} mV at ss_cold")
    with pytest.raises(model.ModelError, match="smaller than their gap"):
        sizing.check_boundaries(replace(config, step_mv=step - 1.0))
    (boundary,) = sizing.check_boundaries(replace(config, step_mv=step + 1.0))
    assert 0 < boundary.step_v - boundary.gap_v < 0.01


# a tap set outside its windows at ss_cold
WINDOWS = "tests/cases/sg13g2_windows.yaml"


def window_edges(config):
    """The steps at which A1's REF3 meets its window (below it, REF3 lies above) and A2's REF1 meets its
    own (above it, REF1 lies below), at ss_cold."""
    from scipy.optimize import brentq

    found_devices = pmos_devices(config.kit, model.BOUNDARY_CORNER)

    def sides(step_mv):
        moved = sizing.block(replace(config, step_mv=step_mv))
        (boundary,) = model.boundaries(moved, found_devices)
        stages = moved.stages()
        return boundary.highest_pmos_v - stages[0].refs[2], stages[1].refs[0] - boundary.lowest_nmos_v

    pmos = brentq(lambda step: sides(step)[0], 90.0, 125.0, xtol=1e-4)
    nmos = brentq(lambda step: sides(step)[1], 90.0, 125.0, xtol=1e-4)
    return pmos, nmos


def test_taps_outside_their_windows_stop_with_a_clear_error():
    config = sizing.load_config(WINDOWS)
    pmos, nmos = window_edges(config)
    print(f"\nA1's REF3 meets its window at a {pmos:.2f} mV step, A2's REF1 at {nmos:.2f} mV")
    assert pmos < nmos
    with pytest.raises(model.ModelError, match=r"A1 \(PMOS\) has its REF3 at .* above its window .* at ss_cold"):
        sizing.check_windows(replace(config, step_mv=pmos - 0.5))
    with pytest.raises(model.ModelError, match=r"A2 \(NMOS\) has its REF1 at .* below its window .* at ss_cold"):
        sizing.check_windows(replace(config, step_mv=nmos + 0.5))
    assert len(sizing.check_windows(replace(config, step_mv=(pmos + nmos) / 2))) == 1
    # the model's figures refuse it too, before any corner is solved
    with pytest.raises(model.ModelError, match="below its window"):
        sizing.figures(replace(config, step_mv=nmos + 0.5), ["tt"], with_sigma=False)


def test_a_block_without_pmos_amplifiers_has_no_window_to_miss():
    config = sizing.load_config(WINDOWS)
    nmos = replace(config, amps=tuple(replace(amp, polarity="nmos", bulk_to_source=None) for amp in config.amps),
                   pmos_tail=None, pmos_cascode=None, pmos_diode=None)
    assert sizing.check_windows(nmos) == []


def test_vgs_below_the_grid_follows_the_first_step():
    # a 1507/1 um device at ss_hot passes more than 4.7 uA at VGS = 0 (the SG13G2 range prediction)
    table = devices("sg13g2", "ss_hot").table
    at_zero = table.current(1507.2, 1.0, 0.0, 0.6, 0.3)
    vgs = table.vgs_at(at_zero / 10, 1507.2, 1.0, 0.6, 0.3)
    assert vgs < 0
    surface = gmid.Surface(table, "id", 1.0)
    assert 1507.2 * surface(vgs, 0.6, 0.3) == pytest.approx(at_zero / 10, rel=1e-3)
    assert table.vgs_at(at_zero * 2, 1507.2, 1.0, 0.6, 0.3) > 0
    with pytest.raises(gmid.TableError, match="lies outside the table"):
        table.vgs_at(1.0, 1507.2, 1.0, 0.6, 0.3)
