import klayout.db as kdb
import pytest

from gilt.layout import tech
from gilt.layout.cells import abba_order, chopper, inpair
from gilt.layout.draw import Canvas, LayoutError
from gilt.layout.mos import Gate, mos_row
from gilt.layout.ring import tap_ring
from layout_probe import closed_rings


# ABBA PAIR
def test_abba_order_has_dummies_at_both_ends():
    assert abba_order(4) == list("DAABBBBAAD")
    assert abba_order(2) == list("DAABBD")


def test_abba_centroids_coincide(cell_sizes):
    canvas = inpair(cell_sizes["inpair"])
    centres = {"A": [], "B": []}
    for side, (left, right) in zip(canvas.order, canvas.row.gates):
        if side in centres:
            centres[side].append((left + right) / 2)
    assert len(centres["A"]) == len(centres["B"]) == cell_sizes["inpair"]["fingers_per_side"]
    assert sum(centres["A"]) / 4 == pytest.approx(sum(centres["B"]) / 4)


def test_dummies_sit_at_the_ends_and_are_tied_to_tail(cell_sizes):
    canvas = inpair(cell_sizes["inpair"])
    assert canvas.order[0] == canvas.order[-1] == "D"
    assert "D" not in canvas.order[1:-1]
    assert canvas.nets[0] == canvas.nets[1] == "tail"
    assert canvas.nets[-1] == canvas.nets[-2] == "tail"


def test_gate_heads_follow_the_abba_pattern(cell_sizes):
    canvas = inpair(cell_sizes["inpair"])
    active = canvas.row.active
    for side, head in zip(canvas.order, canvas.row.heads):
        above = head[1] > active[3]
        assert above == (side in "AD"), f"{side} head at {head}"


# GUARD RINGS
def test_pair_ring_is_closed_around_the_pair(cell_sizes):
    canvas = inpair(cell_sizes["inpair"])
    assert len(closed_rings(canvas, tech.ACTIV, "ptap", canvas.row.active)) == 1
    assert len(closed_rings(canvas, tech.METAL1, inside_of=canvas.row.active)) == 1


def test_chopper_rings_are_closed(cell_sizes):
    canvas = chopper(cell_sizes["chopper"])
    nmos, pmos = canvas.rows
    assert len(closed_rings(canvas, tech.ACTIV, "ptap", nmos.active)) == 1
    assert len(closed_rings(canvas, tech.ACTIV, "ntap", pmos.active)) == 1
    assert not closed_rings(canvas, tech.ACTIV, "ntap", nmos.active)


def test_ring_with_a_gap_is_not_closed():
    canvas = Canvas("gap")
    row = mos_row(canvas, "sg13_lv_nmos", 1, 0.13, [Gate("g")])
    outer = tap_ring(canvas, "ptap")
    assert len(closed_rings(canvas, tech.ACTIV, "ptap", row.active)) == 1
    slot = kdb.Region(kdb.Box(outer[0], row.active[1], row.active[0] - 200, row.active[3]))
    cut = canvas.region(tech.ACTIV) - slot
    canvas.cell.shapes(canvas.layer(tech.ACTIV)).clear()
    canvas.cell.shapes(canvas.layer(tech.ACTIV)).insert(cut)
    assert not closed_rings(canvas, tech.ACTIV, "ptap", row.active)


# REQUESTS THAT CANNOT BE DRAWN
# Each rule one 5 nm grid step short: Act.a at 150 nm, a contacted finger at 300 nm, Gat.a1 at 130 nm
@pytest.mark.parametrize("device, width, length, message", [
    ("sg13_lv_nmos", 0.145, 0.13, "finger width 145 nm is below the kit minimum"),
    ("sg13_lv_nmos", 0.295, 0.13, "finger width 295 nm leaves no room for a source/drain contact"),
    ("sg13_lv_pmos", 0.295, 0.13, "finger width 295 nm leaves no room for a source/drain contact"),
    ("sg13_lv_nmos", 0.3, 0.125, "gate length 125 nm is below the kit minimum"),
    ("sg13_lv_pmos", 0.3, 0.125, "gate length 125 nm is below the kit minimum"),
    ("sg13_lv_pmos", 1.002, 0.13, "off the 5 nm grid"),
    ("sg13_lv_nmos", 1, 0.1325, "off the 5 nm grid"),
    ("sg13_lv_nmos", 1, 0.12, "below the kit minimum"),
    ("nokit", 1, 0.13, "unknown device 'nokit'"),
])
def test_bad_requests_fail_clearly(device, width, length, message):
    with pytest.raises(LayoutError, match=message):
        mos_row(Canvas("bad"), device, width, length, [Gate("g")])


def test_activ_minimum_passes_its_own_rule():
    with pytest.raises(LayoutError, match="finger width 150 nm leaves no room"):
        mos_row(Canvas("activ"), "sg13_lv_nmos", 0.15, 0.13, [Gate("g")])


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_smallest_legal_finger_draws(device):
    row = mos_row(Canvas("small"), device, 0.3, 0.13, [Gate("g")])
    assert row.active[3] - row.active[1] == 300
    assert [right - left for left, right in row.gates] == [130]


def test_odd_finger_count_is_refused():
    with pytest.raises(LayoutError, match="even number"):
        abba_order(3)


def test_unknown_ring_kind_is_refused():
    with pytest.raises(LayoutError, match="unknown tap kind"):
        tap_ring(Canvas("ring"), "nokit", (0, 0, 1000, 1000))
