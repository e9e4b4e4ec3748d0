import numpy as np
import pytest

from ellfoldsize.benches.range_bounds import (BoundError, Bounds, block_bounds, find_bounds, intersection, pmos_bounds,
                                             read_sweep)

VIN = np.round(np.arange(0.0, 3.0001, 0.01), 6)


def margins(lower=0.9, uppers=(2.4, 2.5)):
    tail = VIN - lower
    tops = {f"M{number}": upper - VIN for number, upper in enumerate(uppers, start=1)}
    return tail, tops


# bounds
def test_bounds_of_straight_margins():
    tail, tops = margins()
    found = find_bounds(VIN, tail, tops)
    assert found.vin_min == pytest.approx(0.9, abs=1e-9)
    assert found.vin_max == pytest.approx(2.4, abs=1e-9)
    assert found.limiting == "M1"


@pytest.mark.parametrize("uppers, limiting, bound", [((2.4, 2.5), "M1", 2.4), ((2.5, 2.4), "M2", 2.4),
                                                     ((2.405, 2.4), "M2", 2.4), ((2.4, 2.405), "M1", 2.4)])
def test_first_top_device_to_leave_saturation_sets_the_upper_bound(uppers, limiting, bound):
    tail, tops = margins(uppers=uppers)
    found = find_bounds(VIN, tail, tops)
    assert found.limiting == limiting
    assert found.vin_max == pytest.approx(bound, abs=1e-9)


def test_bound_between_samples_is_interpolated():
    tail, tops = margins(lower=0.9037, uppers=(2.4163,))
    found = find_bounds(VIN, tail, tops)
    assert found.vin_min == pytest.approx(0.9037, abs=1e-9)
    assert found.vin_max == pytest.approx(2.4163, abs=1e-9)


def test_a_top_device_that_falls_and_recovers_below_the_lower_bound_is_not_the_bound():
    tail, tops = margins()
    tops["M3"] = np.where(VIN < 0.5, -0.1, 3.0 - VIN)
    assert find_bounds(VIN, tail, tops).vin_max == pytest.approx(2.4, abs=1e-9)


# a sweep without a bound fails
def test_sweep_that_ends_just_before_the_upper_bound_fails():
    tail, tops = margins()
    keep = VIN <= 2.39
    with pytest.raises(BoundError, match="no upper bound"):
        find_bounds(VIN[keep], tail[keep], {name: values[keep] for name, values in tops.items()})


def test_sweep_that_ends_just_past_the_upper_bound_finds_it():
    tail, tops = margins()
    keep = VIN <= 2.41
    found = find_bounds(VIN[keep], tail[keep], {name: values[keep] for name, values in tops.items()})
    assert found.vin_max == pytest.approx(2.4, abs=1e-9)


def test_tail_that_never_saturates_fails():
    tail, tops = margins(lower=3.5)
    with pytest.raises(BoundError, match="no lower bound"):
        find_bounds(VIN, tail, tops)


def test_sweep_that_starts_inside_the_range_fails():
    tail, tops = margins(lower=-0.01)
    with pytest.raises(BoundError, match="already saturated"):
        find_bounds(VIN, tail, tops)


def test_top_device_out_of_saturation_at_the_lower_bound_fails():
    tail, tops = margins()
    tops["M3"] = 0.8 - VIN
    with pytest.raises(BoundError, match="M3 is out of saturation"):
        find_bounds(VIN, tail, tops)


# three amplifiers on one input
def tails(*lowers):
    return {f"xa{number}.MC": VIN - lower for number, lower in enumerate(lowers, start=1)}


@pytest.mark.parametrize("lowers, limiting", [((0.90, 0.95, 0.92), "xa2.MC"), ((0.95, 0.90, 0.92), "xa1.MC"),
                                              ((0.90, 0.9037, 0.92), "xa3.MC"), ((0.92, 0.9037, 0.90), "xa1.MC")])
def test_last_tail_cascode_to_saturate_sets_the_block_lower_bound(lowers, limiting):
    _, tops = margins()
    found = block_bounds(VIN, tails(*lowers), tops)
    assert found.lower_limiting == limiting
    assert found.vin_min == pytest.approx(max(lowers), abs=1e-9)


@pytest.mark.parametrize("uppers, limiting", [((2.4, 2.3, 2.5), "M2"), ((2.3, 2.4, 2.5), "M1"),
                                              ((2.5, 2.4, 2.395), "M3"), ((2.395, 2.4, 2.5), "M1")])
def test_first_top_device_of_any_amplifier_sets_the_block_upper_bound(uppers, limiting):
    tops = {f"M{number}": upper - VIN for number, upper in enumerate(uppers, start=1)}
    found = block_bounds(VIN, tails(0.9, 0.95, 0.92), tops)
    assert found.limiting == limiting
    assert found.vin_max == pytest.approx(min(uppers), abs=1e-9)


def test_amplifier_whose_tail_never_saturates_fails():
    _, tops = margins()
    with pytest.raises(BoundError, match="no lower bound: xa3.MC stays out of saturation"):
        block_bounds(VIN, tails(0.9, 0.95, 3.5), tops)


def test_top_device_out_of_saturation_at_the_block_lower_bound_fails():
    # saturated at the first amplifier's lower bound, out of it at the last one's
    _, tops = margins()
    tops["M3"] = 0.93 - VIN
    with pytest.raises(BoundError, match="M3 is out of saturation"):
        block_bounds(VIN, tails(0.9, 0.95), tops)


def test_block_sweep_that_ends_just_before_the_upper_bound_fails():
    tail, tops = margins()
    keep = VIN <= 2.39
    with pytest.raises(BoundError, match="no upper bound"):
        block_bounds(VIN[keep], {name: values[keep] for name, values in tails(0.9, 0.95).items()},
                     {name: values[keep] for name, values in tops.items()})


@pytest.mark.parametrize("tail_margins, message", [({}, "no tail cascode"),
                                                   ({"xa1.MC": VIN - 0.9, "xa2.MC": (VIN - 0.9)[:-1]}, "xa2.MC margin has"),
                                                   ({"xa1.MC": np.where(VIN == 1.0, np.nan, VIN - 0.9)}, "NaN or inf")],
                         ids=["none", "one too short", "NaN"])
def test_garbled_tail_margins_fail(tail_margins, message):
    _, tops = margins()
    with pytest.raises(BoundError, match=message):
        block_bounds(VIN, tail_margins, tops)


# garbled input
GARBLED = {
    "NaN in VIN": (np.where(VIN == 1.0, np.nan, VIN), None, None, "NaN or inf"),
    "VIN falls": (VIN[::-1], None, None, "strictly increasing"),
    "VIN repeats": (np.r_[VIN[:10], VIN[9:]], None, None, "strictly increasing"),
    "tail too short": (VIN, (VIN - 0.9)[:-1], None, "samples"),
    "top too short": (VIN, None, {"M1": (2.4 - VIN)[:-1]}, "samples"),
    "inf in a top margin": (VIN, None, {"M1": np.where(VIN == 2.0, np.inf, 2.4 - VIN)}, "NaN or inf"),
    "no top device": (VIN, None, {}, "no top device"),
    "text": (["a", "b"], None, None, "not numeric"),
    "two-dimensional": (np.vstack([VIN, VIN]), None, None, "one-dimensional"),
    "one sample": (VIN[:1], None, None, "at least two"),
}


@pytest.mark.parametrize("case", GARBLED, ids=list(GARBLED))
def test_garbled_sweep_fails(case):
    vin, tail, tops, message = GARBLED[case]
    default_tail, default_tops = margins()
    tail = default_tail[: np.size(vin)] if tail is None else tail
    tops = default_tops if tops is None else tops
    with pytest.raises(BoundError, match=message):
        find_bounds(vin, tail, tops)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BoundError, match="not found"):
        read_sweep(tmp_path / "amp_range.raw", "sky130_fd_pr__nfet_01v8")


def test_raw_file_without_the_device_vectors_fails(tmp_path):
    raw = tmp_path / "amp_range.raw"
    raw.write_bytes(b"garbage\n")
    with pytest.raises(BoundError):
        read_sweep(raw, "sky130_fd_pr__nfet_01v8")


# PMOS amplifiers: top devices enter saturation as VIN rises, and the tail cascode leaves it
PMOS_VIN = np.round(np.arange(-1.2, 3.0001, 0.01), 6)


def pmos_margins(lowers=(-0.6, -0.5), uppers=(0.8, 0.7)):
    tops = {f"xa1.M{number}": PMOS_VIN - lower for number, lower in enumerate(lowers, start=1)}
    tails = {f"xa{number}.MC": upper - PMOS_VIN for number, upper in enumerate(uppers, start=1)}
    return tails, tops


@pytest.mark.parametrize("lowers, limiting", [((-0.6, -0.5), "xa1.M2"), ((-0.5, -0.6), "xa1.M1"),
                                              ((-0.5, -0.505), "xa1.M1"), ((-0.505, -0.5), "xa1.M2")])
def test_last_pmos_top_device_to_saturate_sets_the_lower_bound(lowers, limiting):
    tails, tops = pmos_margins(lowers=lowers)
    found = pmos_bounds(PMOS_VIN, tails, tops)
    assert found.lower_limiting == limiting
    assert found.vin_min == pytest.approx(-0.5, abs=1e-9)


@pytest.mark.parametrize("uppers, limiting", [((0.8, 0.7), "xa2.MC"), ((0.7, 0.8), "xa1.MC"),
                                              ((0.7, 0.705), "xa1.MC"), ((0.705, 0.7), "xa2.MC")])
def test_first_pmos_tail_cascode_to_leave_saturation_sets_the_upper_bound(uppers, limiting):
    tails, tops = pmos_margins(uppers=uppers)
    found = pmos_bounds(PMOS_VIN, tails, tops)
    assert found.limiting == limiting
    assert found.vin_max == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda tails, tops: tops.update({"xa1.M1": PMOS_VIN + 1.3}), "already saturated at the start"),
    (lambda tails, tops: tops.update({"xa1.M1": -1.0 - 0 * PMOS_VIN}), "no lower bound"),
    (lambda tails, tops: tails.update({"xa1.MC": 3.5 - PMOS_VIN, "xa2.MC": 3.5 - PMOS_VIN}),
     "no upper bound: every tail cascode stays saturated"),
    (lambda tails, tops: tails.update({"xa1.MC": -0.55 - PMOS_VIN}), "out of saturation at the lower bound"),
    (lambda tails, tops: tails.clear(), "no tail cascode to watch"),
])
def test_pmos_sweep_without_its_bounds_fails(edit, message):
    tails, tops = pmos_margins()
    edit(tails, tops)
    with pytest.raises(BoundError, match=message):
        pmos_bounds(PMOS_VIN, tails, tops)


def test_pmos_bounds_just_inside_the_sweep_are_found():
    # a top device that saturates one sample after the start, and a tail that leaves at the last sample
    tails, tops = pmos_margins(lowers=(-1.19, -1.195), uppers=(2.995, 3.0))
    found = pmos_bounds(PMOS_VIN, tails, tops)
    assert found.vin_min == pytest.approx(-1.19, abs=1e-9)
    assert found.vin_max == pytest.approx(2.995, abs=1e-9)


# the block's range from each polarity's
@pytest.mark.parametrize("order", [("nmos", "pmos"), ("pmos", "nmos")])
def test_intersection_takes_the_highest_lower_and_the_lowest_upper_bound(order):
    groups = {"nmos": Bounds(0.9, 2.4, "xa2.ML1", "xa3.MC"), "pmos": Bounds(-0.5, 1.0, "xa1.MC", "xa1.MU2")}
    found = intersection({name: groups[name] for name in order})
    assert found == Bounds(0.9, 1.0, "xa1.MC", "xa3.MC")


def test_an_empty_intersection_is_returned_as_such():
    groups = {"nmos": Bounds(0.9, 2.4, "xa2.ML1", "xa3.MC"), "pmos": Bounds(-0.5, 0.8, "xa1.MC", "xa1.MU2")}
    found = intersection(groups)
    assert (found.vin_min, found.vin_max) == (0.9, 0.8)


def test_intersection_of_nothing_fails():
    with pytest.raises(BoundError, match="no amplifiers"):
        intersection({})
