import pytest

from katrim.build import group_list
from katrim.cells import CELLS
from katrim.checks.guard_ring_rule import load_groups
from katrim.primitives.common_centroid_pair import CommonCentroidPair, centroids, check_rows
from katrim.primitives.finger_cap_array import (
    BITS,
    SIDEWALL_AF,
    SIDEWALL_OFFSET_UM,
    FingerCapArray,
    length_for,
    padded,
    row_roles,
    unit_estimate_ff,
)
from katrim.primitives.guard_ring import draw_ring, ring_kind
from katrim.primitives.latch_pair import CrossCoupledPair
from katrim.primitives.magic import Box, Canvas, LayoutError, SizeError, draw_devices
from katrim.primitives.nfet_switch import NfetSwitch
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
    assert set(kinds) == {"CommonCentroidPair", "LatchPair", "CrossCoupledPair", "ResetSwitches",
                          "NfetSwitch", "FingerCapArray", "GuardRing"}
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


def gradient_error(rows):
    """Largest code-step error, in plate fingers times finger pitches, of the rows under a unit gradient."""
    positions = {bit: [i for roles in rows for i, role in enumerate(roles) if role == bit] for bit in range(BITS)}
    middle = sum(sum(p) for p in positions.values()) / sum(len(p) for p in positions.values())
    errors = {bit: sum(x - middle for x in p) for bit, p in positions.items()}
    return max(abs(sum(errors[bit] * (((code + 1) >> bit & 1) - (code >> bit & 1)) for bit in range(BITS)))
               for code in range(2 ** BITS - 1))


def test_runs_hold_two_to_the_k_units_each():
    cell = FingerCapArray("caps", finger_length=0.74)
    lower, upper = cell.rows()
    assert len(lower) == len(upper)
    for bit in range(BITS):
        assert (lower + upper).count(bit) == 2 ** bit * cell.plate_fingers
    assert set(lower) - {"dummy", "top", "edge"} == {BITS - 1}
    for roles in (lower, upper):
        assert roles[0] == roles[-1] == "dummy" and "dummy" not in roles[1:-1]
        plates = [i for i, role in enumerate(roles) if isinstance(role, int)]
        assert all(roles[i - 1] in ("top", "edge") and roles[i + 1] in ("top", "edge") for i in plates)


def test_upper_row_order_moves_least_under_a_gradient():
    cell = FingerCapArray("caps", finger_length=0.74)
    lower, upper = cell.rows()
    chosen = gradient_error([lower, upper])
    for order in [(0, 1, 2, 3, 4), (4, 3, 2, 1, 0), (4, 2, 0, 1, 3)]:
        roles = row_roles(order, cell.edge_fingers, cell.plate_fingers)
        assert chosen <= gradient_error([lower, padded(roles, len(lower))])


def test_reset_share_sets_each_bits_reset_fingers():
    assert [FingerCapArray("caps", finger_length=0.74).reset_fingers(bit) for bit in range(BITS)] == [1] * BITS
    cell = FingerCapArray("caps", finger_length=1.525, reset_share=0.125)
    assert [cell.switch(bit).reset_fingers for bit in range(BITS)] == [1, 1, 1, 1, 2, 4]
    assert cell.switch(0).gates == ("reset",)
    assert cell.gates == ("reset0",) + tuple(f"{gate}{bit}" for bit in range(1, BITS) for gate in ("gate", "reset"))
    assert "gate0" not in cell.ports


@pytest.mark.parametrize("share", [-0.125, 1.5, float("nan"), "0.125", True])
def test_garbled_reset_share_is_rejected(share):
    with pytest.raises(SizeError):
        FingerCapArray("caps", finger_length=1.525, reset_share=share)


def test_reset_tracks_reach_only_their_fingers(tmp_path):
    cell = FingerCapArray("caps", finger_length=1.525, reset_share=0.125)
    canvas = cell.draw(draw_devices(cell.devices(), tmp_path))
    ports = {name: box for name, _, box in canvas.ports}
    vias = [box for layer, box in canvas.shapes if layer == "via1"]

    def landed(track):
        return sorted(box.center_x for box in vias
                      if box.center_y == track.center_y and track.x0 <= box.center_x <= track.x1)

    for bit in range(BITS):
        fingers = sorted((placed for placed in canvas.instances if f"_bit{bit}_" in placed.name),
                         key=lambda placed: placed.gate.center_x)
        resets = fingers[-cell.reset_fingers(bit):]
        track = ports[f"reset{bit}"]
        assert landed(track) == [placed.gate.center_x for placed in resets]
        assert (track.x0, track.x1) == (resets[0].body.x0, resets[-1].body.x1)
        if bit:
            others = fingers[:-cell.reset_fingers(bit)]
            assert landed(ports[f"gate{bit}"]) == [placed.gate.center_x for placed in others]


def test_padding_fails_when_a_row_does_not_fit():
    with pytest.raises(LayoutError):
        padded(["dummy", "top", 0, "top", "dummy"], 4)
    assert padded(["dummy", "top", "dummy"], 6) == ["dummy", "edge", "top", "edge", "edge", "dummy"]


def test_sidewall_coefficient_matches_the_planning_probe():
    # six 5 um metal2 fingers at 0.42 um, three on each comb, face each other across five gaps
    estimate = SIDEWALL_AF * 5 * 5.0 / (0.42 + SIDEWALL_OFFSET_UM) * 1e-3
    assert estimate == pytest.approx(1.65, rel=0.1)


def test_unit_estimate_by_hand():
    # two plate fingers of 0.74 um at 0.14 um: four sides, four ends, three gaps onto the piece, one onto the track
    across = 50 / 0.44
    hand = (4 * 0.74 + 4 * 0.14) * across + 3 * 0.14 * 50 / 1.32 + 0.14 * 50 / 1.60
    assert unit_estimate_ff(0.74, 0.14, 0.14) * 1e3 == pytest.approx(hand, rel=1e-9)
    assert unit_estimate_ff(length_for(0.4208, 0.14, 0.14), 0.14, 0.14) == pytest.approx(0.4208, rel=0.005)


def test_reset_fingers_take_the_second_gate(tmp_path):
    switch = NfetSwitch("switch", width=1.0, length=0.15, fingers=4, reset_fingers=1)
    assert switch.ports == ("gate", "reset", "drain", "source", "vss")
    assert NfetSwitch("unit", width=0.42, length=0.15, reset_fingers=1).gates == ("reset",)
    canvas, terminals = switch.core(draw_devices(switch.devices(), tmp_path))
    gate_y, reset_y = terminals["gate"][1].center_y, terminals["reset"][1].center_y
    vias = [box for layer, box in canvas.shapes if layer == "via1"]
    at = {y: sorted(box.center_x for box in vias if box.center_y == y) for y in (gate_y, reset_y)}
    fingers = sorted(placed.gate.center_x for placed in canvas.instances)
    assert at[reset_y] == fingers[-1:]
    assert at[gate_y] == fingers[:-1]


def test_core_without_source_track_leaves_sources_open(tmp_path):
    switch = NfetSwitch("switch", width=0.42, length=0.15, fingers=2)
    canvas, terminals = switch.core(draw_devices(switch.devices(), tmp_path), source_track=False)
    assert set(terminals) == {"gate", "drain"}


def test_merge_mirrors_devices_paint_and_groups(tmp_path):
    switch = NfetSwitch("switch", width=0.42, length=0.15, fingers=2)
    core, terminals = switch.core(draw_devices(switch.devices(), tmp_path))
    core.group("row", "nfet", Box(0, 0, 10, 20))
    parent = Canvas("parent")
    moved = parent.merge(core, 1000, 500, flip_y=True, prefix="a_")
    for placed, original in zip(parent.instances, core.instances):
        assert placed.name == "a_" + original.name
        assert placed.gate == original.gate.moved(1000, 500, flip_y=True)
        assert placed.flip_y != original.flip_y
    assert moved["drain"][1] == terminals["drain"][1].moved(1000, 500, flip_y=True)
    assert parent.groups == [("a_row", "nfet", Box(1000, 480, 1010, 500))]
    assert not parent.ports


def test_bare_top_ring_has_no_metal1_on_its_top_side():
    canvas = Canvas("ring")
    inner = Box(0, 0, 1000, 400)
    band = draw_ring(canvas, inner, "ptap", group="inside", bare_top=True)
    metal = [box for layer, box in canvas.shapes if layer == "metal1"]
    assert not any(box.y0 > inner.y1 and box.x0 < band.center_x < box.x1 for box in metal)
    assert sum(layer == "psubdiffcont" for layer, _ in canvas.shapes) == 4
    assert sum(layer == "viali" for layer, _ in canvas.shapes) == 3
    assert canvas.groups == [("inside", "nfet", inner)]


def test_ring_kinds_follow_the_devices():
    assert ring_kind("nfet") == "ptap" and ring_kind("pfet") == "ntap"
    with pytest.raises(SizeError):
        ring_kind("resistor")
    with pytest.raises(SizeError):
        draw_ring(Canvas("ring"), Box(0, 0, 100, 100), "deep")
    with pytest.raises(SizeError):
        draw_ring(Canvas("ring"), Box(0, 0, 0, 100), "ptap")


def test_group_list_reads_back(tmp_path):
    canvas = Canvas("cell")
    canvas.group("switches", "nfet", Box(-100, -50, 300, 250))
    path = tmp_path / "cell.groups.toml"
    path.write_text(group_list(canvas))
    groups = load_groups(path)
    assert [(g.name, g.kind, tuple(g.box)) for g in groups] == [("switches", "nfet", (-0.5, -0.25, 1.5, 1.25))]
