import pytest

from rfcells.cells.current_mirror import centroid_order


def centroid(order, side):
    slots = [index for index, name in enumerate(order) if name == side]
    return sum(slots) / len(slots)


def test_one_to_four_order():
    assert "".join(centroid_order(4, 16)) == "BBABBBBABBBBABBBBABB"


@pytest.mark.parametrize("reference, output", [(4, 16), (2, 6), (2, 2), (6, 6), (1, 2), (3, 6), (4, 4)])
def test_both_sides_share_one_centroid(reference, output):
    order = centroid_order(reference, output)
    assert order.count("A") == reference and order.count("B") == output
    assert centroid(order, "A") == pytest.approx(centroid(order, "B"))
    assert order == order[::-1]


@pytest.mark.parametrize("reference, output", [(3, 3), (1, 1), (0, 4), (4, 0)])
def test_orders_without_a_common_centroid_are_refused(reference, output):
    with pytest.raises(ValueError):
        centroid_order(reference, output)
