from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import numpy as np
import pytest

from ellfoldsize import crossings, design, gmid, mismatch, model, sizing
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
    surface = gmid.Surface(table, "id", 0.5)
    assert surface(-0.2, 0.9, 0.0) == pytest.approx(surface(0.0, 0.9, 0.0))
    assert surface(0.7, -0.1, 0.0) == 0.0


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
