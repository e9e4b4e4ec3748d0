import pytest

from ellfoldsize import design
from ellfoldsize.layout import placement


def centroid(order, side):
    places = [index for index, name in enumerate(order) if name == side]
    return sum(places) / len(places)


@pytest.mark.parametrize("count_a, count_b", [(2, 2), (8, 6), (6, 8), (4, 4), (3, 2), (2, 3), (1, 2), (8, 8), (10, 4)])
def test_centroid_order_shares_one_centroid(count_a, count_b):
    order = placement.centroid_order(count_a, count_b)
    assert order.count("A") == count_a and order.count("B") == count_b
    assert order == order[::-1]
    assert centroid(order, "A") == centroid(order, "B")


def test_centroid_order_interleaves():
    assert placement.centroid_order(2, 2) == "ABBA"
    assert "AAA" not in placement.centroid_order(8, 6)


@pytest.mark.parametrize("count_a, count_b", [(3, 3), (1, 1), (0, 2), (2, 0)])
def test_centroid_order_refuses(count_a, count_b):
    with pytest.raises(ValueError):
        placement.centroid_order(count_a, count_b)


@pytest.fixture
def amp():
    return placement.amp_placement(design.load("designs/sky130.yaml"))


def test_pair_rows_end_in_dummies(amp):
    for row in amp.rows[1:]:
        assert row.units[0].dummy and row.units[-1].dummy
        assert not any(unit.dummy for unit in row.units[1:-1])
        inner = row.units[1]
        assert (row.units[0].w, row.units[0].l) == (inner.w, inner.l)


def test_every_unit_is_placed_once(amp):
    loaded = design.load("designs/sky130.yaml")
    names = [unit.name for row in amp.rows for unit in row.units]
    assert len(names) == len(set(names))
    for group in loaded.groups.values():
        assert sum(unit.device == group.name for row in amp.rows for unit in row.units) == group.units


def test_placement_is_consistent(amp):
    assert placement.check_placement(amp)


def test_missing_track_is_caught(amp):
    amp.rows[2].diffusion_nets.remove("OUTB")
    with pytest.raises(ValueError, match="OUTB"):
        placement.check_placement(amp)


def test_missing_channel_wire_is_caught(amp):
    amp.channel_nets.remove("SL")
    with pytest.raises(ValueError, match="SL"):
        placement.check_placement(amp)
