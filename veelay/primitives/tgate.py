"""Transmission gate, or NMOS switch, with half-size charge-cancelling dummies on both terminals."""

import klayout.db as db

from .. import geometry as geo
from .. import route
from .. import tech
from . import mosfet

PORTS = {"tg": ["A", "B", "CK", "CKB", "VDD", "VSS"], "n": ["A", "B", "CK", "CKB", "VSS"]}
# The buses of A and B sit at opposite ends, because their coupling bypasses the open switch.
ORDER = {"tg": ["A", "CK", "VDD", "VSS", "CKB", "B"], "n": ["A", "CK", "VSS", "CKB", "B"]}
ROW_GAP = 1.5

SIZES = {
    "tg": dict(width=9.0, length=0.35, units=2),
    "n": dict(width=2.5, length=0.35, units=1),
}


def pattern(kind, units, near, far):
    """Gate and diffusion nets of one row, as mosfet.draw takes them.

    Each unit is a dummy on `near`, a main finger, a dummy on `far` and a main finger, so the
    main switch has 2 x units fingers and each terminal a dummy of half its width. One more
    finger, held off, closes the row on `near`, so both ends are shorted fingers.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    if not isinstance(units, int) or units < 1:
        raise ValueError(f"a switch needs a whole number of units of at least 1, not {units!r}")
    phase, other, rail = ("CK", "CKB", "VSS") if kind == "n" else ("CKB", "CK", "VDD")
    gates, diffusions = [], [near]
    for _ in range(units):
        gates += [other, phase, other, phase]
        diffusions += [near, far, far, near]
    gates.append(rail)
    diffusions.append(near)
    return gates, diffusions


def rows(kind):
    """(row kind, terminal that the row starts and ends on, other terminal) of each row of the cell."""
    if kind == "tg":
        # the PMOS row starts on B, so that A and B each carry one end finger
        return [("n", "A", "B"), ("p", "B", "A")]
    if kind == "n":
        return [("n", "A", "B")]
    raise ValueError(f"kind must be 'tg' or 'n', not {kind!r}")


def draw(layout, name="tgate", kind="tg", width=None, length=None, units=None):
    """A transmission gate (kind 'tg') or an NMOS switch (kind 'n'), closed while CK is high."""
    plan = rows(kind)
    sizes = dict(SIZES[kind])
    sizes.update({key: value for key, value in (("width", width), ("length", length), ("units", units)) if value is not None})
    cell = layout.create_cell(name)
    drawn = []
    for row_kind, near, far in plan:
        gates, diffusions = pattern(row_kind, sizes["units"], near, far)
        rail = "VSS" if row_kind == "n" else "VDD"
        drawn.append(mosfet.draw(layout, f"{name}_{row_kind}", row_kind, sizes["width"], sizes["length"], gates, diffusions, rail))

    # rows stacked, right edges on x = 0
    shifts, y = [], 0.0
    for row in drawn:
        box = row.cell.dbbox()
        shift = db.DVector(tech.snap(-box.right), tech.snap(y - box.top))
        geo.place(cell, row.cell, shift.x, shift.y)
        shifts.append(shift)
        y -= box.height() + ROW_GAP

    # one met3 bus a net, labelled at its top
    buses = route.Buses(cell, ORDER[kind], 1.0)
    for row, shift in zip(drawn, shifts):
        for net, tracks in row.tracks.items():
            for track in tracks:
                moved = track.moved(shift)
                buses.tap(net, moved.center().y, moved.right - 0.1)
    buses.draw(PORTS[kind])
    return cell
