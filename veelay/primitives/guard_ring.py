"""Tap guard ring: p tap to the substrate, or n tap in an n-well that covers the ring and all inside."""

import dataclasses

import klayout.db as db

from .. import geometry as geo
from .. import tech

WIDTH = 0.41
NWELL_AROUND = tech.NWELL_AROUND_NTAP


@dataclasses.dataclass
class Ring:
    inner: db.DBox
    outer: db.DBox
    width: float


def draw_into(cell, inner, kind):
    """Draws a ring of tap just outside the box `inner`; kind 'p' taps the substrate, 'n' an n-well."""
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    if inner.width() < 1.0 or inner.height() < 1.0:
        raise ValueError(f"the inside of a guard ring must be at least 1 um each way, not {inner.width():.3f} x {inner.height():.3f}")
    inner = db.DBox(tech.snap(inner.left), tech.snap(inner.bottom), tech.snap(inner.right), tech.snap(inner.top))
    outer = inner.enlarged(WIDTH, WIDTH)
    sides = [
        (outer.left, outer.bottom, outer.right, inner.bottom),
        (outer.left, inner.top, outer.right, outer.top),
        (outer.left, inner.bottom, inner.left, inner.top),
        (inner.right, inner.bottom, outer.right, inner.top),
    ]
    for layer in (tech.TAP, tech.LI, tech.MET1):
        for side in sides:
            geo.box(cell, layer, *side)

    # contacts along each side, clear of the corners
    half = tech.LICON_SIZE / 2
    for x1, y1, x2, y2 in sides[:2]:
        y = (y1 + y2) / 2
        for x in geo.cuts(inner.left + 0.1, inner.right - 0.1, tech.LICON_SIZE, tech.LICON_SPACE):
            geo.box(cell, tech.LICON, x - half, y - half, x + half, y + half)
        for x in geo.cuts(inner.left + 0.1, inner.right - 0.1, tech.MCON_SIZE, tech.MCON_SPACE):
            geo.box(cell, tech.MCON, x - half, y - half, x + half, y + half)
    for x1, y1, x2, y2 in sides[2:]:
        x = (x1 + x2) / 2
        for y in geo.cuts(inner.bottom + 0.1, inner.top - 0.1, tech.LICON_SIZE, tech.LICON_SPACE):
            geo.box(cell, tech.LICON, x - half, y - half, x + half, y + half)
        for y in geo.cuts(inner.bottom + 0.1, inner.top - 0.1, tech.MCON_SIZE, tech.MCON_SPACE):
            geo.box(cell, tech.MCON, x - half, y - half, x + half, y + half)

    # implant and well
    margin = tech.IMPLANT_AROUND_DIFF
    implant = tech.PSDM if kind == "p" else tech.NSDM
    implanted = db.DBox(outer.left - margin, outer.bottom - margin, outer.right + margin, outer.top + margin)
    hole = db.DBox(inner.left + margin, inner.bottom + margin, inner.right - margin, inner.top - margin)
    region = db.Region(implanted.to_itype(tech.DBU)) - db.Region(hole.to_itype(tech.DBU))
    cell.shapes(geo.layer(cell.layout(), implant)).insert(region)
    if kind == "n":
        geo.box(cell, tech.NWELL, outer.left - NWELL_AROUND, outer.bottom - NWELL_AROUND, outer.right + NWELL_AROUND, outer.top + NWELL_AROUND)
    return Ring(inner, outer, WIDTH)

