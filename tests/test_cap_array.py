from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from veelay import geometry as geo
from veelay import layout_check
from veelay import tech
from veelay.filter import plan
from veelay.primitives import cap_array

ROOT = Path(__file__).resolve().parents[1]
GROUPS = plan.read()


def region(cell, pair):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*pair)))


def labels(cell, pair):
    return {shape.text_string for shape in cell.shapes(cell.layout().layer(*pair)).each(db.Shapes.STexts)}


# Each fixture holds its layout until the test ends, because klayout destroys the cells with it.
@pytest.fixture(scope="module", params=list(GROUPS))
def drawn(request):
    entry = GROUPS[request.param]
    layout = geo.new_layout()
    cell, placement = cap_array.draw(layout, "cap_array", entry["counts"], entry["side_um"])
    yield entry, cell, placement, layout_check.mim_units(cell)


def live_units(units):
    return [unit for unit in units if not unit.shorted]


# placement

@pytest.mark.parametrize("counts", [
    {"A": 1}, {"A": 2}, {"A": 1, "B": 25}, {"A": 3, "B": 5, "C": 7, "D": 40}, {"A": 4, "B": 4}, {"A": 9, "B": 9, "C": 9},
    {"A": 6, "B": 1, "C": 11, "D": 13, "E": 200},
])
def test_placement_centres_every_capacitor(counts):
    placement = cap_array.arrange(counts, 2.0)
    assert Counter(placement.cells.values()) == Counter(counts)
    for net in counts:
        keys = [key for key, name in placement.cells.items() if name == net]
        assert sum(i for i, _ in keys) == 0 and sum(j for _, j in keys) == 0
    assert placement.rows % 2 == 1 and placement.columns % 2 == 1


@pytest.mark.parametrize("group", list(GROUPS))
def test_each_row_holds_at_most_two_capacitors(group):
    placement = cap_array.arrange(GROUPS[group]["counts"], GROUPS[group]["side_um"])
    for row in range(-(placement.rows // 2), placement.rows // 2 + 1):
        assert len(placement.row_nets(row) - {placement.filler}) <= 1


def test_a_single_unit_takes_the_centre():
    placement = cap_array.arrange({"C21": 1, "C22": 25}, 10.96)
    assert placement.cells[(0, 0)] == "C21"


def test_check_placement_catches_an_off_centre_unit():
    placement = cap_array.arrange({"A": 2, "B": 20}, 2.0)
    moved = dict(placement.cells)
    key = next(key for key, net in moved.items() if net == "A")
    free = next((i, j) for i in range(placement.rows) for j in range(placement.columns) if (i, j) not in moved)
    moved[free] = moved.pop(key)
    with pytest.raises(AssertionError, match="not centred"):
        cap_array.check_placement(cap_array.Placement(placement.rows, placement.columns, moved, "B"), {"A": 2, "B": 20})


# refusals

@pytest.mark.parametrize("counts, side, message", [
    ({}, 3.0, "at least one capacitor"),
    ({"C11": 0, "CA": 10}, 3.0, "at least one"),
    ({"C11": 2.5, "CA": 10}, 3.0, "whole number"),
    ({"C11": 2, "CA": 10}, 0.995, "below"),
    ({"C11": 2, "CA": 10}, 3.712, "off the"),
    ({"C11": 1, "C12": 1, "CA": 10}, 3.0, "only one unit"),
])
def test_generator_refuses(counts, side, message):
    with pytest.raises(ValueError, match=message):
        cap_array.draw(geo.new_layout(), "cap_array", counts, side)


def test_the_smallest_side_is_drawn():
    layout = geo.new_layout()
    cell, _ = cap_array.draw(layout, "cap_array", {"C11": 3, "CA": 20}, tech.CAPM_WIDTH)
    assert len(layout_check.mim_units(cell)) > 23


# drawn arrays of the plan's groups

def test_units_per_capacitor_follow_the_plan(drawn):
    entry, _, _, units = drawn
    found = Counter((unit.top, unit.bottom) for unit in live_units(units))
    assert found == Counter({(f"{name}_TOP", f"{name}_BOT"): count for name, count in entry["counts"].items()})


def test_drawn_centroids_are_exact(drawn):
    entry, _, _, units = drawn
    centre = db.DBox()
    for unit in units:
        centre += unit.box
    for name in entry["counts"]:
        mine = [unit.box.center() for unit in units if unit.top == f"{name}_TOP"]
        x = sum(round(point.x / tech.DBU) for point in mine) - len(mine) * round(centre.center().x / tech.DBU)
        y = sum(round(point.y / tech.DBU) for point in mine) - len(mine) * round(centre.center().y / tech.DBU)
        assert (x, y) == (0, 0)


def test_dummy_ring_is_complete_and_on_vss(drawn):
    _, cell, placement, units = drawn
    arrays, singles = layout_check.arrays_of(units, tech.DBU)
    assert not singles and len(arrays) == 1
    array = arrays[0]
    assert (array.columns, array.rows) == (placement.columns + 2, placement.rows + 2)
    assert array.problems == []
    dummies = [unit for unit in units if unit.shorted]
    assert {unit.top for unit in dummies} == {"VSS"}
    assert len(dummies) == len(units) - len(placement.cells)


def test_ports_are_labelled_on_met3(drawn):
    entry, cell, _, _ = drawn
    ports = {f"{name}_{plate}" for name in entry["counts"] for plate in ("TOP", "BOT")} | {"VSS"}
    assert labels(cell, tech.MET3_LABEL) == ports
    assert not labels(cell, tech.MET4_LABEL) and not labels(cell, tech.MET2_LABEL)


def test_capm_pitch_is_the_rule_spacing(drawn):
    entry, _, _, units = drawn
    side = entry["side_um"]
    lefts = sorted({round(unit.box.left, 3) for unit in units})
    bottoms = sorted({round(unit.box.bottom, 3) for unit in units})
    assert lefts[1] - lefts[0] == pytest.approx(side + cap_array.PITCH_X_EXTRA)
    assert bottoms[1] - bottoms[0] == pytest.approx(side + 2 * tech.MET3_AROUND_CAPM + 1.2)


def test_no_via2_or_via3_lands_near_capm(drawn):
    _, cell, _, _ = drawn
    capm = region(cell, tech.CAPM)
    for via in (tech.VIA2, tech.VIA3):
        outside = region(cell, via) - capm
        assert outside.separation_check(capm, round(0.14 / tech.DBU)).is_empty()


# schematic

def test_committed_schematic_is_the_one_written_from_the_plan():
    entry = GROUPS["oa1"]
    text = cap_array.schematic("cap_array", "oa1", entry["counts"], entry["side_um"])
    assert (ROOT / "cells" / "cap_array.spice").read_text() == text
    assert text.count(tech.MIM) == sum(entry["counts"].values())
    assert " m=" not in text.lower()
