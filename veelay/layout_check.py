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
        for key, region in self.layers.items():
            l2n.register(region, key)
        self.layers.update(met3=drawn[tech.MET3], capm=drawn[tech.CAPM])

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


@dataclasses.dataclass
class MosRow:
    box: db.DBox
    gates: int
    ringed: bool
    dummies: bool
    problems: list


def end_nets(nets, diffusion, gates, along_x):
    """The nets of the diffusion on each side of the first and of the last gate, sampled halfway to the next edge."""
    if along_x:
        edges = [diffusion.left] + [x for gate in gates for x in (gate.left, gate.right)] + [diffusion.right]
        point = lambda position: db.DPoint(position, diffusion.center().y)
    else:
        edges = [diffusion.bottom] + [y for gate in gates for y in (gate.bottom, gate.top)] + [diffusion.top]
        point = lambda position: db.DPoint(diffusion.center().x, position)
    strips = []
    for start, end in zip(edges[::2], edges[1::2]):
        strips.append(nets.net("sd", point((start + end) / 2)) if end > start else None)
    return (strips[0], strips[1]), (strips[-2], strips[-1])


def rows_of(layout, nets):
    cell, dbu = layout.top_cell(), layout.dbu
    gates = merged(cell, tech.DIFF) & (merged(cell, tech.POLY) - merged(cell, tech.POLY_RES))
    holes = merged(cell, tech.TAP).holes()
    rows = []
    for polygon in merged(cell, tech.DIFF).each():
        shape = db.Region(polygon)
        polygons = list((gates & shape).merged().each())
        if not polygons:
            continue
        inside = [dbox(gate.bbox(), dbu) for gate in polygons]
        box = dbox(polygon.bbox(), dbu)
        row = MosRow(box, len(inside), (shape - holes).is_empty(), False, [])
        rows.append(row)
        if not row.ringed:
            row.problems.append("has no closed tap ring")
        if not polygon.is_box():
            row.problems.append("has a diffusion that is not a rectangle, so its ends are not checked")
            continue
        if not all(gate.is_box() for gate in polygons):
            row.problems.append("has a gate that is not a rectangle, so its ends are not checked")
            continue
        if all(gate.bottom == box.bottom and gate.top == box.top for gate in inside):
            along_x = True
        elif all(gate.left == box.left and gate.right == box.right for gate in inside):
            along_x = False
        else:
            row.problems.append("has a gate that does not cross its diffusion, so its ends are not checked")
            continue
        inside.sort(key=lambda gate: gate.left if along_x else gate.bottom)
        first, last = end_nets(nets, box, inside, along_x)
        row.dummies = True
        for end, (source, drain) in (("first", first), ("last", last)):
            if not same(source, drain):
                row.dummies = False
                side = ("left" if end == "first" else "right") if along_x else ("bottom" if end == "first" else "top")
                row.problems.append(f"has no dummy finger at its {side} end ({name(source)} and {name(drain)} beside the {end} gate)")
    return sorted(rows, key=lambda row: (-row.box.top, row.box.left))


@dataclasses.dataclass
class MimArray:
    units: list
    columns: int
    rows: int
    problems: list


def gap(first, second):
    """The larger of the x and y gaps between two boxes in dbu, 0 where they overlap."""
    return max(0, second.left - first.right, first.left - second.right, second.bottom - first.top, first.bottom - second.top)


def clusters(units, dbu):
    """Groups units of one size that lie less than their longer side plus the pitch allowance apart."""
    groups = []
    for unit in units:
        box = unit.box.to_itype(dbu)
        size = (box.width(), box.height())
        reach = max(size) + round(tech.CAPM_PITCH_EXTRA / dbu)
        near = [group for group in groups if group[0] == size and any(gap(box, other) < reach for other in group[1])]
        joined = (size, [box], [unit])
        for group in near:
            joined[1].extend(group[1])
            joined[2].extend(group[2])
            groups.remove(group)
        groups.append(joined)
    return [members for _, _, members in groups]


def grid(positions):
    """The first position, the pitch and the count of a regular grid of positions (in dbu), or None if off one."""
    values = sorted(set(positions))
    if len(values) == 1:
        return values[0], 0, 1
    pitch = min(b - a for a, b in zip(values, values[1:]))
    if any((value - values[0]) % pitch for value in values):
        return None
    return values[0], pitch, (values[-1] - values[0]) // pitch + 1


def arrays_of(units, dbu):
    arrays, singles = [], []
    for members in clusters(units, dbu):
        if len(members) == 1:
            singles.extend(members)
            continue
        lefts = [round(unit.box.left / dbu) for unit in members]
        bottoms = [round(unit.box.bottom / dbu) for unit in members]
        x, y = grid(lefts), grid(bottoms)
        if x is None or y is None:
            arrays.append(MimArray(members, 0, 0, ["has units off a regular grid, so its dummy ring is not checked"]))
            continue
        array = MimArray(members, x[2], y[2], [])
        arrays.append(array)
        at = {((left - x[0]) // max(x[1], 1), (bottom - y[0]) // max(y[1], 1)): unit
              for left, bottom, unit in zip(lefts, bottoms, members)}
        for j in range(array.rows):
            for i in range(array.columns):
                if i not in (0, array.columns - 1) and j not in (0, array.rows - 1):
                    continue
                unit = at.get((i, j))
                if unit is None:
                    array.problems.append(f"misses the dummy unit at column {i + 1}, row {j + 1} of its ring")
                elif not unit.shorted:
                    array.problems.append(f"has a live unit at column {i + 1}, row {j + 1} of its dummy ring "
                                          f"(top {unit.top}, bottom {unit.bottom})")
    return arrays, singles


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def check_cell(layout):
    """Checks the top cell of a flat layout and returns what was found and the problems, one line each."""
    nets = Connectivity(layout)
    rows = rows_of(layout, nets)
    arrays, singles = arrays_of(units_of(layout, nets), layout.dbu)
    problems = []
    for row in rows:
        where = f"the row of {count(row.gates, 'gate')} at ({row.box.left:.3f}, {row.box.bottom:.3f})"
        problems += [f"{where} {problem}" for problem in row.problems]
    for array in arrays:
        left, bottom = min(unit.box.left for unit in array.units), min(unit.box.bottom for unit in array.units)
        where = f"the MIM array of {count(len(array.units), 'unit')} at ({left:.3f}, {bottom:.3f})"
        problems += [f"{where} {problem}" for problem in array.problems]
    if not rows and not arrays:
        problems.append("holds no MOSFET row and no MIM array to check")

    found = [count(len(rows), "MOSFET row")]
    if rows:
        found[0] += " of " + (count(rows[0].gates, "gate") if len(rows) == 1 else ", ".join(str(row.gates) for row in rows) + " gates")
        found.append(f"{sum(row.ringed for row in rows)} in closed tap rings")
        found.append(f"{sum(row.dummies for row in rows)} with end dummies")
    found.append(count(len(arrays), "MIM array"))
    if arrays:
        found[-1] += " (" + ", ".join(f"{array.columns} x {array.rows} grid, {count(len(array.units), 'unit')}"
                                      for array in arrays) + ")"
    if singles:
        found.append(count(len(singles), "single MIM unit"))
    return ", ".join(found), problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m veelay.layout_check", description=(
        "Checks that every MOSFET row of a GDS top cell has a closed tap ring and a dummy finger at each end, "
        "and that every MIM array has a complete ring of dummy units."))
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)
    failed = 0
    for path in args.gds:
        try:
            layout = load(path)
            cell = layout.top_cell().name
            summary, problems = check_cell(layout)
        except LayoutError as error:
            print(f"FAIL {error}")
            failed += 1
            continue
        print(f"{'FAIL' if problems else 'pass'} {path}: {cell}: {summary}")
        for problem in problems:
            print(f"FAIL {cell}: {problem}")
        failed += bool(problems)
    print(f"layout check: {len(args.gds) - failed} of {len(args.gds)} files pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
