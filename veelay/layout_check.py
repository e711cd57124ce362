"""Layout check of built GDS: tap rings and end dummies of MOSFET rows, the dummy ring of MIM arrays."""

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from . import tech

GDS_HEADER = b"\x00\x06\x00\x02"

LABELS = [(tech.LI, tech.LI_LABEL), *tech.LABEL_OF.items()]


class LayoutError(Exception):
    """A file or cell that cannot be checked."""


@dataclasses.dataclass
class MimUnit:
    box: db.DBox
    top: str
    bottom: str | None
    shorted: bool


def flat_copy(cell):
    """A new layout that holds a flat copy of the cell, with the labels of the cell itself and none of its subcells."""
    layout = db.Layout()
    layout.dbu = cell.layout().dbu
    top = layout.create_cell(cell.name)
    top.copy_tree(cell)
    texts = [layout.layer(*text) for _, text in LABELS]
    for index in top.called_cells():
        for text in texts:
            layout.cell(index).shapes(text).clear()
    top.flatten(True)
    return layout


def load(path):
    """Reads a GDS file and returns a flat copy of its one top cell, as flat_copy does."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise LayoutError(f"{path}: empty file")
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, not one")
    return flat_copy(tops[0])


class Connectivity:
    """Nets of a flat cell through the kit's stack, named by the labels that reach them."""

    def __init__(self, layout):
        cell = layout.top_cell()
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n = l2n
        drawn = {pair: l2n.make_layer(layout.layer(*pair), f"{pair[0]}_{pair[1]}") for pair in (
            tech.DIFF, tech.TAP, tech.POLY, tech.POLY_RES, tech.LICON, tech.LI, tech.MCON, tech.MET1, tech.VIA1,
            tech.MET2, tech.VIA2, tech.MET3, tech.VIA3, tech.MET4, tech.CAPM)}

        # derived conductors
        # The gates split the diffusion into its sources and drains, and the resistor body does not conduct.
        # A via3 on capm lands on the top plate and never on the met3 under it.
        self.layers = {
            "sd": drawn[tech.DIFF] - drawn[tech.POLY],
            "poly": drawn[tech.POLY] - drawn[tech.POLY_RES],
            "via3_metal": drawn[tech.VIA3] - drawn[tech.CAPM],
            "via3_capm": drawn[tech.VIA3] & drawn[tech.CAPM],
        }
        for name, region in self.layers.items():
            l2n.register(region, name)
        self.layers.update(tap=drawn[tech.TAP], met3=drawn[tech.MET3], capm=drawn[tech.CAPM])

        # the kit's stack
        sd, poly, via3_metal, via3_capm = (self.layers[name] for name in ("sd", "poly", "via3_metal", "via3_capm"))
        pairs = [
            (sd, drawn[tech.LICON]), (drawn[tech.TAP], drawn[tech.LICON]), (poly, drawn[tech.LICON]),
            (drawn[tech.LICON], drawn[tech.LI]), (drawn[tech.LI], drawn[tech.MCON]), (drawn[tech.MCON], drawn[tech.MET1]),
            (drawn[tech.MET1], drawn[tech.VIA1]), (drawn[tech.VIA1], drawn[tech.MET2]), (drawn[tech.MET2], drawn[tech.VIA2]),
            (drawn[tech.VIA2], drawn[tech.MET3]), (drawn[tech.MET3], via3_metal), (via3_metal, drawn[tech.MET4]),
            (drawn[tech.CAPM], via3_capm), (via3_capm, drawn[tech.MET4]),
        ]
        for lower, upper in pairs:
            l2n.connect(lower)
            l2n.connect(upper)
            l2n.connect(lower, upper)

        # labels
        for metal, text in LABELS:
            labels = l2n.make_text_layer(layout.layer(*text), f"{text[0]}_{text[1]}")
            l2n.connect(drawn[metal], labels)

        l2n.extract_netlist()

    def net(self, layer, point):
        """The net on a layer at a point in um, or None where the layer is absent."""
        return self.l2n.probe_net(self.layers[layer], point)


def name(net):
    if net is None:
        return None
    return net.name or net.expanded_name()


def same(first, second):
    return first is not None and second is not None and first.cluster_id == second.cluster_id


def merged(cell, pair):
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*pair)))
    # Shapes that touch at a corner only stay apart, so that such a ring does not count as closed.
    region.min_coherence = True
    return region.merged()


def dbox(box, dbu):
    return db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def units_of(layout, nets):
    cell, dbu = layout.top_cell(), layout.dbu
    units = []
    for polygon in merged(cell, tech.CAPM).each():
        box = dbox(polygon.bbox(), dbu)
        if not polygon.is_box():
            raise LayoutError(f"{cell.name}: capm at ({box.left:.3f}, {box.bottom:.3f}) is not a rectangle")
        top, bottom = nets.net("capm", box.center()), nets.net("met3", box.center())
        units.append(MimUnit(box, name(top), name(bottom), same(top, bottom)))
    return sorted(units, key=lambda unit: (unit.box.bottom, unit.box.left))


def mim_units(source):
    """Returns every capm of a cell as a MimUnit, lowest row first and each row left to right.

    source is a GDS path (its one top cell is read) or a klayout.db.Cell; the hierarchy is flattened. A unit holds
    its box in um, the net of its top plate (capm, via3, met4) and the net of the met3 under it (None where there
    is none), and whether the two are one net. A net is named by the labels of the cell (not of its subcells) that
    reach it, joined by commas where several do, and otherwise by a name such as $12 that holds only within one call.
    """
    layout = load(source) if isinstance(source, (str, Path)) else flat_copy(source)
    return units_of(layout, Connectivity(layout))
