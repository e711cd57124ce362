"""One row of LVT fingers on a shared diffusion, with its tracks and guard ring."""

import dataclasses

import klayout.db as db

from .. import geometry as geo
from .. import tech
from . import guard_ring

CONTACT_TO_GATE = tech.LICON_TO_GATE + tech.LICON_SIZE / 2
TRACK_HEIGHT = tech.VIA1_SIZE + 2 * tech.MET2_AROUND_VIA1
TRACK_PITCH = 0.54
STUB_WIDTH = tech.VIA1_SIZE + 2 * tech.MET1_AROUND_VIA1
STRAP_PITCH = 0.6
HEAD_ABOVE_DIFF = 0.45
RING_GAP = 0.5


@dataclasses.dataclass
class Row:
    cell: db.Cell
    tracks: dict
    ring: guard_ring.Ring
    ring_net: str
    kind: str
    fingers: dict


def check_sizes(kind, width, length, gates, diffusions):
    if kind not in ("n", "p"):
        raise ValueError(f"kind must be 'n' or 'p', not {kind!r}")
    if length < tech.L_MIN - 1e-9:
        raise ValueError(f"L = {length} um is below the {tech.L_MIN} um that the LVT devices are used at")
    if width < tech.W_MIN - 1e-9:
        raise ValueError(f"W = {width} um per finger is below {tech.W_MIN} um")
    if not gates:
        raise ValueError("a row needs at least one gate")
    if len(diffusions) != len(gates) + 1:
        raise ValueError(f"{len(gates)} gates need {len(gates) + 1} diffusion nets, not {len(diffusions)}")
    for value in (width, length):
        if abs(tech.snap(value) - value) > 1e-9:
            raise ValueError(f"{value} um is off the {tech.GRID} um grid")


def draw(layout, name, kind, width, length, gates, diffusions, ring_net):
    """Draws gates[i] between diffusions[i] and diffusions[i + 1]; nets name the tracks.

    A finger whose gate and both diffusions are on one net is a dummy.
    """
    check_sizes(kind, width, length, gates, diffusions)
    cell = layout.create_cell(name)
    pitch = tech.snap(length + 2 * CONTACT_TO_GATE)
    columns = [i * pitch for i in range(len(diffusions))]
    centres = [x + CONTACT_TO_GATE + length / 2 for x in columns[:-1]]

    # diffusion and gates
    left = columns[0] - tech.LICON_SIZE / 2 - tech.LICON_IN_DIFF
    right = columns[-1] + tech.LICON_SIZE / 2 + tech.LICON_IN_DIFF
    geo.box(cell, tech.DIFF, left, 0, right, width)
    head = width + HEAD_ABOVE_DIFF
    for x in centres:
        geo.box(cell, tech.POLY, x - length / 2, -tech.POLY_ENDCAP, x + length / 2, head + tech.LICON_SIZE / 2 + tech.LICON_IN_POLY_END)
        geo.box(cell, tech.LICON, x - tech.LICON_SIZE / 2, head - tech.LICON_SIZE / 2, x + tech.LICON_SIZE / 2, head + tech.LICON_SIZE / 2)
        geo.box(cell, tech.LI, x - tech.LI_WIDTH / 2, head - tech.LICON_SIZE / 2 - tech.LI_AROUND_LICON_END,
                x + tech.LI_WIDTH / 2, head + tech.LICON_SIZE / 2 + tech.LI_AROUND_LICON_END)
        geo.box(cell, tech.MCON, x - tech.MCON_SIZE / 2, head - tech.MCON_SIZE / 2, x + tech.MCON_SIZE / 2, head + tech.MCON_SIZE / 2)
    geo.box(cell, tech.NPC, left, head - tech.LICON_SIZE / 2 - tech.NPC_AROUND_LICON, right, head + tech.LICON_SIZE / 2 + tech.NPC_AROUND_LICON)

    # source and drain contacts
    rows = geo.cuts(tech.LICON_IN_DIFF_END, width - tech.LICON_IN_DIFF_END, tech.LICON_SIZE, tech.LICON_SPACE)
    li_bottom = rows[0] - tech.LICON_SIZE / 2 - tech.LI_AROUND_LICON_END
    li_top = rows[-1] + tech.LICON_SIZE / 2 + tech.LI_AROUND_LICON_END
    vias = geo.cuts(li_bottom, li_top, tech.MCON_SIZE, tech.MCON_SPACE)
    for x in columns:
        for y in rows:
            geo.box(cell, tech.LICON, x - tech.LICON_SIZE / 2, y - tech.LICON_SIZE / 2, x + tech.LICON_SIZE / 2, y + tech.LICON_SIZE / 2)
        geo.box(cell, tech.LI, x - tech.LI_WIDTH / 2, li_bottom, x + tech.LI_WIDTH / 2, li_top)
        for y in vias:
            geo.box(cell, tech.MCON, x - tech.MCON_SIZE / 2, y - tech.MCON_SIZE / 2, x + tech.MCON_SIZE / 2, y + tech.MCON_SIZE / 2)

    # tracks: diffusion nets below, gate nets above
    order = list(dict.fromkeys(diffusions))
    bottom = {net: -0.6 - i * TRACK_PITCH for i, net in enumerate(order)}
    # the ring's net always has a track on top, so that every row can be fed from its side
    above = list(dict.fromkeys([*gates, ring_net]))
    top_first = head + 0.6
    top = {net: top_first + i * TRACK_PITCH for i, net in enumerate(above)}
    both = [net for net in above if net in bottom and net != ring_net]
    strap_x = [left - 0.6 - i * STRAP_PITCH for i in range(len(both))]
    track_left = (strap_x[-1] if strap_x else left) - STUB_WIDTH / 2 - 0.3
    track_right = right + 0.3

    # stubs from contacts to tracks
    top_of_column = vias[-1] + tech.MCON_SIZE / 2 + tech.MET1_AROUND_MCON_END
    for x, net in zip(columns, diffusions):
        y = bottom[net]
        geo.box(cell, tech.MET1, x - STUB_WIDTH / 2, y - tech.VIA1_SIZE / 2 - tech.MET1_AROUND_VIA1_END, x + STUB_WIDTH / 2, top_of_column)
        geo.via(cell, 1, x, y)
    for x, net in zip(centres, gates):
        y = top[net]
        geo.box(cell, tech.MET1, x - STUB_WIDTH / 2, head - tech.MCON_SIZE / 2 - tech.MET1_AROUND_MCON_END,
                x + STUB_WIDTH / 2, y + tech.VIA1_SIZE / 2 + tech.MET1_AROUND_VIA1_END)
        geo.via(cell, 1, x, y)
    for x, net in zip(strap_x, both):
        geo.box(cell, tech.MET1, x - STUB_WIDTH / 2, bottom[net] - tech.VIA1_SIZE / 2 - tech.MET1_AROUND_VIA1_END,
                x + STUB_WIDTH / 2, top[net] + tech.VIA1_SIZE / 2 + tech.MET1_AROUND_VIA1_END)
        geo.via(cell, 1, x, bottom[net])
        geo.via(cell, 1, x, top[net])

    # implants and threshold
    implant = tech.NSDM if kind == "n" else tech.PSDM
    margin = tech.IMPLANT_AROUND_DIFF
    geo.box(cell, implant, left - margin, -margin, right + margin, width + margin)
    geo.box(cell, tech.LVTN, left - tech.LVTN_AROUND_GATE, -tech.LVTN_AROUND_GATE - tech.POLY_ENDCAP,
            right + tech.LVTN_AROUND_GATE, width + tech.LVTN_AROUND_GATE)

    # guard ring around all but the track ends
    lowest = min(bottom.values()) - TRACK_HEIGHT / 2
    highest = max(top.values()) + TRACK_HEIGHT / 2
    inner = db.DBox(track_left, lowest - RING_GAP, track_right, highest + RING_GAP)
    ring = guard_ring.draw_into(cell, inner, "p" if kind == "n" else "n")
    ring_left, ring_right = ring.outer.left - 0.3, ring.outer.right + 0.3

    tracks = {}
    for net, y in [*bottom.items(), *top.items()]:
        shape = geo.box(cell, tech.MET2, ring_left, y - TRACK_HEIGHT / 2, ring_right, y + TRACK_HEIGHT / 2)
        tracks.setdefault(net, []).append(shape)
        if net == ring_net:
            for x in (ring.inner.left - ring.width / 2, ring.inner.right + ring.width / 2):
                geo.via(cell, 1, x, y)
    fingers = {}
    for gate, source, drain in zip(gates, diffusions, diffusions[1:]):
        if not gate == source == drain:
            fingers[gate] = fingers.get(gate, 0) + 1
    return Row(cell, tracks, ring, ring_net, kind, fingers)


def label_tracks(row, ports):
    """Labels the right end of each named net's first track on met2."""
    for net in ports:
        shapes = row.tracks.get(net)
        if not shapes:
            raise ValueError(f"net {net} has no track in {row.cell.name}")
        shape = shapes[0]
        pin = db.DBox(shape.right - 0.3, shape.bottom, shape.right, shape.top)
        geo.label(row.cell, tech.MET2, net, shape.right - 0.15, shape.center().y, pin)
