"""Two-stage Miller OTA: PMOS pair, NMOS mirror load, NMOS second stage, PMOS bias mirror, Cc with Rz."""

import klayout.db as db

from .. import geometry as geo
from .. import tech
from ..primitives import mim_cap, mirror, mosfet, pair, resistor
from . import route

PORTS = ["INP", "INN", "OUT", "IBIAS", "VDD", "VSS"]
INTERNAL = ["tail", "n1", "n2", "nz"]
ROW_GAP = 1.5
# Magic keeps unrelated met3 1.34 um from capm.
CAPM_CLEARANCE = 2.0

SIZES = {
    "bias": dict(kind="p", width=4.0, length=2.0, branches={"IBIAS": 2, "tail": 8, "OUT": 20}, gate="IBIAS"),
    "pair": dict(kind="p", width=12.5, length=2.0, fingers=8, nets=("n1", "n2", "INN", "INP", "tail")),
    "load": dict(kind="n", width=5.0, length=2.0, branches={"n1": 4, "n2": 4}, gate="n1"),
    "second": dict(kind="n", width=4.0, length=0.35, fingers=12),
    "rz": dict(length=2.1),
    "cc": dict(width=15.0, length=15.0),
}


def second_stage(layout, name, kind, width, length, fingers):
    """Common-source device with its source on the rail at both ends of the row."""
    if fingers % 2:
        raise ValueError(f"the second stage needs an even number of fingers, not {fingers}")
    rail = "VSS" if kind == "n" else "VDD"
    gates = [rail] + ["n2"] * fingers + [rail]
    diffusions = [rail, rail] + ["OUT", rail] * (fingers // 2) + [rail]
    return mosfet.draw(layout, name, kind, width, length, gates, diffusions, rail)


def stack(cell, parts, ends):
    """Places the cells one under another, each with its right edge at the x given; returns their offsets."""
    shifts, y = [], 0.0
    for part, end in zip(parts, ends):
        box = part.dbbox()
        shift = db.DVector(tech.snap(end - box.right), tech.snap(y - box.top))
        geo.place(cell, part, shift.x, shift.y)
        shifts.append(shift)
        y = y - box.height() - ROW_GAP
    return shifts


def draw(layout, name="ota", sizes=SIZES):
    cell = layout.create_cell(name)
    rows = [
        mirror.draw(layout, f"{name}_bias", **sizes["bias"]),
        pair.draw(layout, f"{name}_pair", **sizes["pair"]),
        mirror.draw(layout, f"{name}_load", **sizes["load"]),
        second_stage(layout, f"{name}_second", **sizes["second"]),
    ]
    rz, rz_ports = resistor.draw(layout, f"{name}_rz", **sizes["rz"])
    cc, cc_ports = mim_cap.draw(layout, f"{name}_cc", **sizes["cc"])
    for part in (rz, cc):
        geo.strip_labels(part)
    # right edges aligned next to the buses, the capacitor held back from them
    shifts = stack(cell, [row.cell for row in rows] + [rz, cc], [0.0] * 5 + [-CAPM_CLEARANCE])
    buses = route.Buses(cell, [*PORTS, *INTERNAL], 1.0)
    for row, shift in zip(rows, shifts):
        for net, tracks in row.tracks.items():
            for track in tracks:
                moved = track.moved(shift)
                buses.tap(net, moved.center().y, moved.right - 0.1)

    # Rz ends: PLUS up and MINUS down to their own met2 heights
    rz_box = rz.dbbox().moved(shifts[-2])
    for port, net, y in (("PLUS", "n2", rz_box.top + 0.4), ("MINUS", "nz", rz_box.bottom - 0.4)):
        end = rz_ports[port].moved(shifts[-2])
        x = end.center().x
        half = mosfet.STUB_WIDTH / 2
        geo.box(cell, tech.MET1, x - half, min(y, end.bottom) - 0.2, x + half, max(y, end.top) + 0.2)
        geo.via(cell, 1, x, y)
        buses.tap(net, y, x)

    # Cc: bottom plate to OUT through met2 under the plate, top plate to nz on met4
    bottom = cc_ports["BOT"].moved(shifts[-1])
    y = bottom.center().y
    geo.via(cell, 2, bottom.center().x, y)
    buses.tap("OUT", y, bottom.center().x)
    top = cc_ports["TOP"].moved(shifts[-1])
    buses.tap("nz", top.center().y, top.right - 0.5, metal=4)

    buses.draw(PORTS)
    return cell
