import subprocess
import sys

import klayout.db as db
import pytest

from veelay import geometry as geo
from veelay import route
from veelay import tech
from veelay.blocks import ota
from veelay.primitives import guard_ring, mirror, mosfet, pair


@pytest.fixture
def layout():
    return geo.new_layout()


def region(cell, pair_of_numbers):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair_of_numbers)))


def gates(cell):
    return region(cell, tech.POLY) & region(cell, tech.DIFF)


def test_row_draws_one_gate_a_finger(layout):
    row = mosfet.draw(layout, "row", "n", 1.0, 0.5, ["G", "G", "G"], ["S", "D", "S", "D"], "VSS")
    assert gates(row.cell).count() == 3
    assert row.fingers == {"G": 3}


def test_gate_width_and_length_are_drawn(layout):
    row = mosfet.draw(layout, "row", "p", 1.3, 0.45, ["G"], ["S", "D"], "VDD")
    gate = next(gates(row.cell).each()).bbox()
    assert gate.width() * tech.DBU == pytest.approx(0.45)
    assert gate.height() * tech.DBU == pytest.approx(1.3)


def test_dummy_fingers_are_not_counted(layout):
    row = mosfet.draw(layout, "row", "n", 1.0, 0.5, ["VSS", "G", "G", "VSS"], ["VSS", "VSS", "D", "VSS", "VSS"], "VSS")
    assert gates(row.cell).count() == 4
    assert row.fingers == {"G": 2}


@pytest.mark.parametrize("kind", ["n", "p"])
def test_guard_ring_encloses_the_device(kind, layout):
    row = mosfet.draw(layout, "row", kind, 1.0, 0.5, ["G"], ["S", "D"], "VSS" if kind == "n" else "VDD")
    ring = region(row.cell, tech.TAP)
    inside = db.Region(ring.bbox()) - ring
    assert (region(row.cell, tech.DIFF) - inside).is_empty()
    assert (gates(row.cell) - inside).is_empty()
    assert ring.merged().count() == 1 and ring.merged().holes().count() == 1


def test_p_ring_sits_in_a_well_that_covers_the_pmos(layout):
    row = mosfet.draw(layout, "row", "p", 1.0, 0.5, ["G"], ["S", "D"], "VDD")
    well = region(row.cell, tech.NWELL)
    assert (region(row.cell, tech.DIFF) - well).is_empty()
    assert (region(row.cell, tech.TAP) - well).is_empty()


def test_n_row_has_no_well(layout):
    row = mosfet.draw(layout, "row", "n", 1.0, 0.5, ["G"], ["S", "D"], "VSS")
    assert region(row.cell, tech.NWELL).is_empty()


def test_every_net_gets_a_track(layout):
    row = mosfet.draw(layout, "row", "n", 1.0, 0.5, ["A", "B"], ["S", "D", "E"], "VSS")
    assert set(row.tracks) == {"A", "B", "S", "D", "E", "VSS"}


@pytest.mark.parametrize("bad", [
    dict(kind="x"),
    dict(length=0.34),
    dict(width=0.41),
    dict(width=1.003),
    dict(gates=[]),
    dict(diffusions=["S", "D", "S"]),
])
def test_bad_row_is_refused(bad, layout):
    given = dict(kind="n", width=1.0, length=0.5, gates=["G"], diffusions=["S", "D"], ring_net="VSS") | bad
    with pytest.raises(ValueError):
        mosfet.draw(layout, "row", **given)


def test_pair_is_common_centroid():
    order = pair.pattern(4)
    where = {side: sum(i for i, unit in enumerate(order) if unit == side) for side in "AB"}
    assert order.count("A") == order.count("B") == 4
    assert where["A"] == where["B"]


def test_pair_has_a_dummy_at_each_end(layout):
    row = pair.draw(layout, "pair", "p", 1.0, 0.5, 4)
    assert gates(row.cell).count() == 4 + 4 + 2
    assert row.fingers == {"GA": 4, "GB": 4}


@pytest.mark.parametrize("fingers", [2, 6, 0])
def test_pair_needs_a_multiple_of_four(fingers, layout):
    with pytest.raises(ValueError):
        pair.draw(layout, "pair", "p", 1.0, 0.5, fingers)


@pytest.mark.parametrize("units", [{"A": 1, "B": 3}, {"A": 3, "B": 1}, {"A": 2, "B": 4, "C": 1}])
def test_mirror_pattern_keeps_the_counts(units):
    order = mirror.pattern(units)
    assert {net: order.count(net) for net in units} == units


def test_mirror_pattern_spreads_the_branches():
    assert mirror.pattern({"A": 2, "B": 2}) in (["A", "B", "B", "A"], ["B", "A", "A", "B"], ["A", "B", "A", "B"], ["B", "A", "B", "A"])


@pytest.mark.parametrize("branches", [{"G": 3, "D": 2}, {"G": 2, "D": 0}])
def test_mirror_refuses_odd_or_empty_branches(branches, layout):
    with pytest.raises(ValueError):
        mirror.draw(layout, "mirror", "n", 1.0, 0.5, branches, "G")


def test_mirror_gate_must_be_a_branch(layout):
    with pytest.raises(ValueError):
        mirror.draw(layout, "mirror", "n", 1.0, 0.5, {"A": 2}, "G")


@pytest.mark.parametrize("width, height", [(0.995, 3.0), (3.0, 0.995)])
def test_guard_ring_refuses_an_inside_under_one_um(width, height, layout):
    with pytest.raises(ValueError):
        guard_ring.draw_into(layout.create_cell("ring"), db.DBox(0, 0, width, height), "p")


@pytest.mark.parametrize("width, height", [(1.0, 3.0), (3.0, 1.0)])
def test_guard_ring_takes_an_inside_of_one_um(width, height, layout):
    ring = guard_ring.draw_into(layout.create_cell("ring"), db.DBox(0, 0, width, height), "p")
    assert (ring.inner.width(), ring.inner.height()) == pytest.approx((width, height))


@pytest.mark.parametrize("kind", ["x", "N", "np", ""])
def test_guard_ring_refuses_an_unknown_kind(kind, layout):
    with pytest.raises(ValueError):
        guard_ring.draw_into(layout.create_cell("ring"), db.DBox(0, 0, 3, 3), kind)


def test_label_refuses_a_net_without_a_track(layout):
    row = mosfet.draw(layout, "row", "n", 1.0, 0.5, ["G"], ["S", "D"], "VSS")
    with pytest.raises(ValueError):
        mosfet.label_tracks(row, ["G", "Q"])


def test_mirror_takes_a_gate_net_per_branch(layout):
    row = mirror.draw(layout, "mirror", "p", 1.0, 0.5, {"A": 2, "B": 4}, {"A": "A", "B": "G"})
    assert row.fingers == {"A": 2, "G": 4}


@pytest.mark.parametrize("gate", [{"A": "A"}, {"A": "A", "B": "G", "C": "C"}, {"A": "G", "B": "G"}])
def test_mirror_refuses_gate_nets_off_its_branches_or_without_a_reference(gate, layout):
    with pytest.raises(ValueError):
        mirror.draw(layout, "mirror", "p", 1.0, 0.5, {"A": 2, "B": 2}, gate)


def test_mirror_pattern_refuses_an_empty_branch():
    with pytest.raises(ValueError):
        mirror.pattern({"A": 2, "B": 0})
    with pytest.raises(ValueError):
        mirror.pattern({})


def test_ota_labels_every_port_on_metal3(layout):
    cell = ota.draw(layout)
    texts = {shape.text.string for shape in cell.shapes(layout.layer(*tech.MET3_LABEL)).each()}
    assert texts == set(ota.PORTS)


def test_second_stage_needs_an_even_finger_count(layout):
    with pytest.raises(ValueError):
        ota.second_stage(layout, "odd", "n", 4.0, 0.35, 11)
    assert ota.second_stage(layout, "even", "n", 4.0, 0.35, 12).fingers == {"n2": 12}


@pytest.mark.parametrize("part, change", [
    ("second", dict(fingers=11)),
    ("second", dict(width=0.41)),
    ("pair", dict(fingers=6)),
    ("pair", dict(length=0.34)),
    ("bias", dict(branches={"IBIAS": 2, "tail": 7, "OUT": 20})),
    ("load", dict(gate="n3")),
    ("rz", dict(length=0.505)),
    ("rz", dict(length=2.102)),
    ("rz", dict(length=2.1, width=0.5)),
    ("cc", dict(width=0.995)),
    ("cc", dict(length=15.002)),
])
def test_ota_refuses_sizes_its_rows_refuse(part, change, layout):
    sizes = {name: dict(values) for name, values in ota.SIZES.items()}
    sizes[part].update(change)
    with pytest.raises(ValueError):
        ota.draw(layout, sizes=sizes)


def test_build_refuses_an_unknown_cell(tmp_path):
    result = subprocess.run([sys.executable, "-m", "veelay.build", "--out", str(tmp_path), "nocell"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "there is no cell nocell" in result.stderr


def test_bus_refuses_an_unknown_net_or_metal(layout):
    buses = route.Buses(layout.create_cell("top"), ["A"], 0.0)
    with pytest.raises(KeyError):
        buses.tap("B", 0.0, -2.0)
    with pytest.raises(ValueError):
        buses.tap("A", 0.0, -2.0, metal=3)


def test_bus_refuses_a_port_that_was_never_tapped(layout):
    buses = route.Buses(layout.create_cell("top"), ["A", "B"], 0.0)
    buses.tap("A", 0.0, -2.0)
    with pytest.raises(ValueError):
        buses.draw(["A", "B"])


@pytest.mark.parametrize("metal, layer, x_from", [(2, tech.MET2, -3.0), (2, tech.MET2, 3.0), (4, tech.MET4, -3.0), (4, tech.MET4, 3.0)])
def test_bus_tap_covers_its_via_from_either_side(layout, metal, layer, x_from):
    cell = layout.create_cell("top")
    buses = route.Buses(cell, ["A"], 0.0)
    buses.tap("A", 0.0, x_from, metal=metal, height=0.3)
    drawn = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    cut = db.Region(cell.begin_shapes_rec(layout.layer(*(tech.VIA2 if metal == 2 else tech.VIA3))))
    assert drawn.count() == 1
    assert (cut - drawn).is_empty()
    assert drawn.bbox().contains(db.Point(round(x_from / tech.DBU), 0))
