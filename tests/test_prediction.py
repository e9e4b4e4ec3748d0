import pytest

from ellfoldsize import design, equations, gmid, kits, predict
from ellfoldsize.benches import range_sweep
from ellfoldsize.benches.range_bounds import BoundError, find_bounds, read_sweep

SKY130 = "designs/sky130.yaml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
# a VSB well past the fitted range, near the sources of the top pairs
LARGE_VSB = {"sky130": 1.5, "sg13g2": 1.0}
# the specification's range rows hold the prediction within 50 mV of the sweep
RANGE_MV = 50.0


def table(kit, corner, device="nmos"):
    path = gmid.table_path(gmid.DEFAULT_FOLDER, kit, device, corner)
    if not path.is_file():
        pytest.fail(f"{path} is missing; run `make tables`")
    return gmid.load(kit, device, corner)


# body effect of eq. (4) against the model's threshold shift
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_body_effect_term(kit, corner):
    nmos = table(kit, corner)
    vdd = kits.corner(kits.get(kit), corner).vdd
    vds = round(vdd / 2 / nmos.vds[1]) * float(nmos.vds[1])
    gamma, phi2f = gmid.fit_body(nmos, 0.5, vds, predict.FIT_VSB[kit])
    vsb = LARGE_VSB[kit]
    threshold = nmos.threshold(0.5, vds, 0.0)

    # eq. (4) itself, with and without its body term, at the source voltage vsb
    term = (equations.vin_min(threshold, gamma, phi2f, 0.1, vout_min1=vsb)
            - equations.vin_min(threshold, 0.0, phi2f, 0.1, vout_min1=vsb))
    shift = nmos.threshold(0.5, vds, vsb) - threshold
    assert shift > 0.05
    assert term == pytest.approx(shift, rel=0.1), (
        f"body-effect term of eq. (4) is {term * 1e3:+.1f} mV at VSB = {vsb} V, the model shifts by {shift * 1e3:+.1f} mV")


# the same for a PMOS amplifier, whose eq. (4) bound lies below VDD by the tail and the input's VSG
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_pmos_body_effect_term(kit, corner):
    pmos = table(kit, corner, "pmos")
    vdd = kits.corner(kits.get(kit), corner).vdd
    vds = round(vdd / 2 / pmos.vds[1]) * float(pmos.vds[1])
    gamma, phi2f = gmid.fit_body(pmos, 0.5, vds, predict.FIT_VSB[kit])
    vbs = LARGE_VSB[kit]
    threshold = pmos.threshold(0.5, vds, 0.0)

    # the PMOS eq. (4) itself, without and with its body term, with the source vbs below VDD
    term = (equations.vin_max_pmos(vdd, -threshold, 0.0, phi2f, 0.1, vout_min1=vbs)
            - equations.vin_max_pmos(vdd, -threshold, gamma, phi2f, 0.1, vout_min1=vbs))
    shift = pmos.threshold(0.5, vds, vbs) - threshold
    assert shift > 0.05
    assert term == pytest.approx(shift, rel=0.1), (
        f"body-effect term of the PMOS eq. (4) is {term * 1e3:+.1f} mV at VBS = {vbs} V, the model shifts by "
        f"{shift * 1e3:+.1f} mV")


# input range of three_level_amp: prediction against the ngspice sweep of its schematic
@pytest.fixture(scope="module")
def amplifier():
    return design.load(SKY130)


@pytest.fixture(scope="module")
def swept(amplifier, tmp_path_factory):
    folder = tmp_path_factory.mktemp("range")
    return {corner: range_sweep.bounds(amplifier, corner, folder / corner) for corner in CORNERS}


@pytest.mark.parametrize("bound", ["vin_min", "vin_max"])
@pytest.mark.parametrize("corner", CORNERS)
def test_range_prediction(amplifier, swept, corner, bound):
    table(amplifier.kit, corner)
    predicted = getattr(predict.Amp(amplifier, corner).input_range(), bound)
    found = getattr(swept[corner], bound)
    assert abs(predicted - found) * 1e3 <= RANGE_MV, f"{corner}: predicted {bound} {predicted:.3f} V, sweep {found:.3f} V"


def test_upper_bound_lies_above_the_supply(swept):
    # with 1 kOhm loads the top pairs stay saturated past VDD, which is why the sweep runs to VDD + 1.2 V
    for corner in CORNERS:
        assert swept[corner].vin_max > kits.corner(kits.SKY130, corner).vdd


def test_sweep_cut_before_the_upper_bound_fails(amplifier, tmp_path):
    raw = range_sweep.simulate(amplifier, "tt", tmp_path)
    vin, tail, tops = read_sweep(raw, amplifier.nmos)
    found = find_bounds(vin, tail, tops)
    keep = vin < found.vin_max - 0.01
    with pytest.raises(BoundError, match="no upper bound"):
        find_bounds(vin[keep], tail[keep], {name: values[keep] for name, values in tops.items()})


# fixed-point steps of the prediction
def test_settle_stops_when_the_value_stands_still():
    assert predict.settle(lambda value: 0.5 * value + 0.3, 0.0, "x") == pytest.approx(0.6, abs=1e-6)


def test_settle_fails_on_a_value_that_keeps_moving():
    with pytest.raises(gmid.TableError, match="x did not settle"):
        predict.settle(lambda value: -value + 1.0, 0.0, "x")
