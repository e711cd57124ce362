"""Small drawing helpers on klayout.db, in um."""

import klayout.db as db

from . import tech


def layer(layout, pair):
    return layout.layer(*pair)


def box(cell, pair, x1, y1, x2, y2):
    """Draws a rectangle and returns it as a DBox."""
    shape = db.DBox(tech.snap(min(x1, x2)), tech.snap(min(y1, y2)), tech.snap(max(x1, x2)), tech.snap(max(y1, y2)))
    if shape.width() <= 0 or shape.height() <= 0:
        raise ValueError(f"empty box on layer {pair}: {x1}, {y1}, {x2}, {y2}")
    cell.shapes(layer(cell.layout(), pair)).insert(shape)
    return shape


def label(cell, metal, text, x, y, pin_box=None):
    """Puts a port label on a metal layer, with a pin shape where one is given."""
    cell.shapes(layer(cell.layout(), tech.LABEL_OF[metal])).insert(db.DText(text, db.DTrans(db.DVector(tech.snap(x), tech.snap(y)))))
    if pin_box is not None:
        cell.shapes(layer(cell.layout(), tech.PIN_OF[metal])).insert(pin_box)


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def place(parent, child, x=0.0, y=0.0, mirror_x=False, rotation=0):
    """Places a child cell; mirror_x flips it about the x axis before the move."""
    trans = db.DCplxTrans(1.0, rotation, mirror_x, db.DVector(tech.snap(x), tech.snap(y)))
    return parent.insert(db.DCellInstArray(child.cell_index(), trans))


def bbox(cell):
    return cell.dbbox()


def cuts(start, end, size, space):
    """Centres of as many cuts of `size` at pitch size + space as fit between start and end, centred."""
    length = end - start
    count = int((length - size) // (size + space)) + 1 if length >= size else 0
    if count <= 0:
        return []
    used = count * size + (count - 1) * space
    # The first centre is snapped before the pitch is added, because a centre half a grid step off would be
    # rounded up at some cuts and down at others, and two cuts would then close up by one step.
    first = tech.snap(start + (length - used) / 2 + size / 2)
    return [tech.snap(first + i * (size + space)) for i in range(count)]


def save(layout, cell, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)


def strip_labels(cell):
    """Removes the text and pin shapes of a cell, so that it can be placed without naming the nets of its parent."""
    layout = cell.layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (5, 16):
            cell.shapes(index).clear()


VIAS = {
    1: (tech.VIA1, tech.VIA1_SIZE, tech.MET1, (tech.MET1_AROUND_VIA1, tech.MET1_AROUND_VIA1_END),
        tech.MET2, (tech.MET2_AROUND_VIA1_END, tech.MET2_AROUND_VIA1)),
    2: (tech.VIA2, tech.VIA2_SIZE, tech.MET2, (tech.MET2_AROUND_VIA2_END, tech.MET2_AROUND_VIA2),
        tech.MET3, (tech.MET3_AROUND_VIA2, tech.MET3_AROUND_VIA2)),
    3: (tech.VIA3, tech.VIA3_SIZE, tech.MET3, (tech.MET3_AROUND_VIA3, tech.MET3_AROUND_VIA3_END),
        tech.MET4, (tech.MET4_AROUND_VIA3, tech.MET4_AROUND_VIA3)),
}


def via(cell, level, x, y):
    """One cut from metal `level` to the metal above, with the enclosure of each metal (x, y)."""
    cut, size, below, below_around, above, above_around = VIAS[level]
    half = size / 2
    box(cell, cut, x - half, y - half, x + half, y + half)
    for metal, (around_x, around_y) in ((below, below_around), (above, above_around)):
        box(cell, metal, x - half - around_x, y - half - around_y, x + half + around_x, y + half + around_y)
