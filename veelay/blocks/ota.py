"""Two-stage Miller OTA: PMOS pair, NMOS mirror load, NMOS second stage, PMOS bias mirror, Cc with Rz."""

import klayout.db as db

from .. import geometry as geo
from ..primitives import mirror, mosfet, pair
from . import route

PORTS = ["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"]
INTERNAL = ["TAIL", "D1", "X1", "CZ"]
ROW_GAP = 1.5

SIZES = {
    "bias": dict(kind="p", width=2.0, length=1.0, branches={"IBIAS": 2, "TAIL": 4, "OUT": 4}, gate="IBIAS"),
    "pair": dict(kind="p", width=4.0, length=1.0, fingers=8, nets=("D1", "X1", "INN", "INP", "TAIL")),
    "load": dict(kind="n", width=1.0, length=1.0, branches={"D1": 2, "X1": 2}, gate="D1"),
    "second": dict(kind="n", width=2.0, length=0.5, fingers=4),
}


def second_stage(layout, name, kind, width, length, fingers):
    """Common-source device with its source on the rail at both ends of the row."""
    if fingers % 2:
        raise ValueError(f"the second stage needs an even number of fingers, not {fingers}")
    rail = "VSS" if kind == "n" else "VDD"
    gates = [rail] + ["X1"] * fingers + [rail]
    diffusions = [rail, rail] + ["OUT", rail] * (fingers // 2) + [rail]
    return mosfet.draw(layout, name, kind, width, length, gates, diffusions, rail)


def draw(layout, name="ota", sizes=SIZES):
    cell = layout.create_cell(name)
    rows = [
        mirror.draw(layout, f"{name}_bias", **sizes["bias"]),
        pair.draw(layout, f"{name}_pair", **sizes["pair"]),
        mirror.draw(layout, f"{name}_load", **sizes["load"]),
        second_stage(layout, f"{name}_second", **sizes["second"]),
    ]

    # stack the rows downwards, left edges aligned
    placed, y = [], 0.0
    for row in rows:
        box = row.cell.dbbox()
        dx, dy = -box.left, y - box.top
        geo.place(cell, row.cell, dx, dy)
        placed.append((row, db.DVector(dx, dy)))
        y = y - box.height() - ROW_GAP

    # buses to the right of every row
    right = max(row.cell.dbbox().right + shift.x for row, shift in placed)
    buses = route.Buses(cell, [*PORTS, *INTERNAL], right + 1.0)
    for row, shift in placed:
        for net, tracks in row.tracks.items():
            for track in tracks:
                moved = track.moved(shift)
                buses.tap(net, moved.center().y, moved.right - 0.1)
    buses.draw(PORTS)
    return cell
