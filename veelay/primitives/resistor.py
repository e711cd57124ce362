"""One sky130_fd_pr__res_xhigh_po along x, with the kit's 2 um contact slots at each end."""

import klayout.db as db

from .. import geometry as geo
from .. import tech


def check_sizes(length, width):
    if not any(abs(width - allowed) < 1e-9 for allowed in tech.XHIGH_PO_WIDTHS):
        raise ValueError(f"res_xhigh_po comes in the widths {tech.XHIGH_PO_WIDTHS} um, not {width}")
    if length < tech.PRES_LENGTH_MIN - 1e-9:
        raise ValueError(f"L = {length} um is below the {tech.PRES_LENGTH_MIN} um of the kit's resistor")
    if abs(tech.snap(length) - length) > 1e-9:
        raise ValueError(f"{length} um is off the {tech.GRID} um grid")


def draw(layout, name, length, width=0.35):
    """Draws a body of length by width um and returns the cell with {port: DBox of its met1}.

    The body is the poly under the resistor marker (66/13), whose length is the L that Magic extracts. The urpm starts
    at the origin. The substrate is the third terminal, and the cell does not tap it.
    """
    check_sizes(length, width)
    cell = layout.create_cell(name)
    height = max(tech.URPM_WIDTH, width + 2 * tech.URPM_AROUND_PRES)
    bottom = tech.snap((height - width) / 2)
    start = tech.URPM_AROUND_PRES + tech.PRES_HEAD
    end = start + length
    poly = db.DBox(start - tech.PRES_HEAD, bottom, end + tech.PRES_HEAD, bottom + width)

    # body and markers
    geo.box(cell, tech.POLY, poly.left, poly.bottom, poly.right, poly.top)
    geo.box(cell, tech.POLY_RES, start, poly.bottom, end, poly.top)
    for layer, margin in ((tech.NPC, tech.NPC_AROUND_PRES), (tech.PSDM, tech.PSDM_AROUND_PRES)):
        geo.box(cell, layer, poly.left - margin, poly.bottom - margin, poly.right + margin, poly.top + margin)
    geo.box(cell, tech.URPM, 0, 0, poly.right + tech.URPM_AROUND_PRES, height)

    # Each end is one contact region of 2.16 um that reaches 0.08 um into the body, as Magic reads xpc.
    inset = tech.PRES_CONTACT_INSET
    ports = {}
    for port, head in (("PLUS", db.DBox(poly.left, poly.bottom, start + inset, poly.top)),
                       ("MINUS", db.DBox(end - inset, poly.bottom, poly.right, poly.top))):
        for y in geo.cuts(head.bottom + inset, head.top - inset, tech.PRES_CONTACT_WIDTH, tech.PRES_CONTACT_SPACE):
            geo.box(cell, tech.LICON, head.left + inset, y - tech.PRES_CONTACT_WIDTH / 2, head.right - inset, y + tech.PRES_CONTACT_WIDTH / 2)
        geo.box(cell, tech.LI, head.left, head.bottom, head.right, head.top)
        metal = geo.box(cell, tech.MET1, head.left, head.bottom, head.right, head.top)
        half = tech.MCON_SIZE / 2
        for x in geo.cuts(head.left + tech.MET1_AROUND_MCON_END, head.right - tech.MET1_AROUND_MCON_END, tech.MCON_SIZE, tech.MCON_SPACE):
            for y in geo.cuts(head.bottom + tech.MET1_AROUND_MCON, head.top - tech.MET1_AROUND_MCON, tech.MCON_SIZE, tech.MCON_SPACE):
                geo.box(cell, tech.MCON, x - half, y - half, x + half, y + half)
        geo.label(cell, tech.MET1, port, metal.center().x, metal.center().y, metal)
        ports[port] = metal
    return cell, ports
