import re
from pathlib import Path

import klayout.db as db
import pytest

from veelay import geometry as geo
from veelay import layout_check
from veelay import tech
from veelay.blocks import bias

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def built():
    layout = geo.new_layout()
    return layout, bias.draw(layout)


def region(cell, pair):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*pair))).merged()


def test_schematic_file_is_what_the_description_gives():
    assert (ROOT / "cells" / "bias.spice").read_text() == bias.schematic_file(), \
        "python -m veelay.blocks.bias --schematic cells/bias.spice rewrites it"


def test_every_port_is_labelled_on_its_bus(built):
    layout, cell = built
    met3 = region(cell, tech.MET3)
    labels = {}
    for shape in cell.shapes(layout.layer(*tech.MET3_LABEL)).each():
        labels[shape.text.string] = shape.text.position()
    assert set(labels) == set(bias.PORTS)
    for port, point in labels.items():
        assert met3.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, port


def test_layout_holds_the_fingers_and_capacitors_of_the_schematic(built):
    _, cell = built
    text = (ROOT / "cells" / "bias.spice").read_text()
    live = sum(int(count) for count in re.findall(r"^XM\d+ .* nf=(\d+)$", text, re.MULTILINE))
    dummies = sum(gate == left == right for row in bias.ROWS for gate, left, right in zip(row.gates, row.diffusions, row.diffusions[1:]))
    gates = region(cell, tech.POLY) & region(cell, tech.DIFF)
    assert gates.count() == live + dummies

    sides = sorted(float(side) for side in re.findall(r"^XC\w+ .* W=([\d.]+) L=\1$", text, re.MULTILINE))
    capm = sorted(round(box.bbox().width() * tech.DBU, 3) for box in region(cell, tech.CAPM).each())
    assert capm == sides and len(sides) == len(bias.CAPACITORS)


def test_layout_check_passes(built):
    summary, problems = layout_check.check_cell(layout_check.flat_copy(built[1]))
    assert problems == []
    assert f"{len(bias.ROWS)} in closed tap rings, {len(bias.ROWS)} with end dummies" in summary
    assert f"0 MIM arrays, {len(bias.CAPACITORS)} single MIM units" in summary


def test_a_row_without_its_guard_ring_fails_the_check():
    layout = geo.new_layout()
    cell = bias.draw(layout)
    layout.cell(f"bias_{bias.ROWS[0].name}").shapes(layout.layer(*tech.TAP)).clear()
    summary, problems = layout_check.check_cell(layout_check.flat_copy(cell))
    assert f"{len(bias.ROWS) - 1} in closed tap rings" in summary
    assert len(problems) == 1 and "has no closed tap ring" in problems[0]
