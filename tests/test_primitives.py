import pytest

from katrim.cells import CELLS
from katrim.primitives.common_centroid_pair import CommonCentroidPair, centroids, check_rows
from katrim.primitives.latch_pair import CrossCoupledPair
from katrim.primitives.magic import Box, SizeError, draw_devices
from katrim.primitives.reset_switches import finger_order


def test_abba_over_baab_has_equal_centroids():
    for a, b in centroids(("ABBA", "BAAB")):
        assert a == b


def test_longer_rows_keep_equal_centroids():
    assert check_rows(("ABBAABBA", "BAABBAAB"))


@pytest.mark.parametrize("rows", [
    ("ABBA", "BAA"),
    ("ABA", "BAB"),
    ("AABB", "BBAA"),
    ("ABBA",),
    ("ABCA", "BAAB"),
    ("", ""),
])
def test_unbalanced_orders_are_rejected(rows):
    with pytest.raises(SizeError):
        check_rows(rows)


def test_drawn_pair_puts_a_and_b_on_one_centroid_in_each_row(tmp_path):
    pair = CommonCentroidPair("pair", width=1.0, length=0.15)
    canvas = pair.draw(draw_devices(pair.devices(), tmp_path))
    for row in ("upper", "lower"):
        gates = {}
        for placed in canvas.instances:
            position, letter = placed.name.split("_")[0], placed.name.split("_")[1][0]
            if position == row:
                gates.setdefault(letter, []).append(placed.gate.center_x)
        assert len(gates["A"]) == len(gates["B"]) == 2
        assert sum(gates["A"]) == sum(gates["B"])
        assert len(gates["D"]) == 2


def test_pair_counts_fingers_per_side():
    pair = CommonCentroidPair("pair", width=1.0, length=0.15)
    assert pair.fingers() == 4
    assert pair.ports == ("gate_a", "gate_b", "drain_a", "drain_b", "source", "vss")


@pytest.mark.parametrize("switches, fingers", [(2, 2), (3, 2), (2, 4)])
def test_even_finger_counts_share_one_centroid(switches, fingers):
    order = finger_order(switches, fingers)
    means = [sum(i for i, s in enumerate(order) if s == k) / fingers for k in range(switches)]
    assert max(means) - min(means) < 1e-9


def test_every_test_cell_has_two_sizes_of_each_kind():
    kinds = {}
    for cell in CELLS:
        sizes = tuple(value for key, value in vars(cell).items() if key != "name")
        kinds.setdefault(type(cell).__name__, set()).add(sizes)
    assert set(kinds) == {"CommonCentroidPair", "LatchPair", "CrossCoupledPair", "ResetSwitches"}
    assert all(len(sizes) >= 2 for sizes in kinds.values())


def test_cross_coupled_pair_is_its_own_half_turn(tmp_path):
    pair = CrossCoupledPair("cross", width=1.0, length=0.15)
    canvas = pair.draw(draw_devices(pair.devices(), tmp_path))
    shapes = {(layer, box) for layer, box in canvas.shapes}
    turned = {(layer, Box(-box.x1, -box.y1, -box.x0, -box.y0)) for layer, box in canvas.shapes}
    assert shapes == turned

    side_a, side_b = canvas.instances
    assert (side_b.x, side_b.y) == (-side_a.x, -side_a.y)
    assert (side_a.flip_x, side_a.flip_y, side_b.flip_x, side_b.flip_y) == (False, False, True, True)

    ports = {name: box for name, _, box in canvas.ports}
    out_a, out_b = ports["out_a"], ports["out_b"]
    assert out_b == Box(-out_a.x1, -out_a.y1, -out_a.x0, -out_a.y0)
