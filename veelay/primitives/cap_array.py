"""Common-centroid array of cap_mim_m3_1 units of one size, inside a ring of dummy units."""

import dataclasses
import math

from .. import geometry as geo
from .. import route
from .. import tech
from . import mim_cap

# Every unit keeps its own met3 plate. A via2 must stay 0.14 um off capm, so the plate reaches 0.45 um past
# the capm on its left, 0.31 um beyond the usual enclosure, and the via2 and via3 cuts land there.
STRIP = 0.31
VIA_X = 0.17
PLATE_SPACE = 1.2
PITCH_X_EXTRA = STRIP + 2 * tech.MET3_AROUND_CAPM + PLATE_SPACE
PITCH_Y_EXTRA = 2 * tech.MET3_AROUND_CAPM + PLATE_SPACE

# met2 tracks under each row, for the filler, one other capacitor and the dummies
BOTTOM_TRACKS = 3
BOTTOM_TRACK_PITCH = 0.42

# Met4 tracks in the channel above and below each row. A row reaches only the track next to it on each side,
# so a row holds units of at most two capacitors. The gap is that of met4 wider than 3 um (met4.5b).
TRACK_WIDTH = 0.3
TRACK_GAP = 0.4
STUB_WIDTH = 0.5
TIE_HEIGHT = 0.33

# Magic keeps unrelated met3 1.34 um from capm (capm.11), which sets where the buses start.
CAPM_TO_BUS = 1.34
BUS_MARGIN = 0.06

ASPECT_LIMIT = 1.5
DUMMY_NET = "VSS"


def top_port(capacitor):
    return f"{capacitor}_TOP"


def bottom_port(capacitor):
    return f"{capacitor}_BOT"


@dataclasses.dataclass
class Placement:
    """Active grid of rows x columns, both odd, with (0, 0) at its centre; cells left out are dummies."""
    rows: int
    columns: int
    cells: dict
    filler: str

    def row_nets(self, row):
        return {net for (i, _), net in self.cells.items() if i == row}


def check_group(counts, side):
    if not counts:
        raise ValueError("a capacitor array needs at least one capacitor")
    for capacitor, count in counts.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"{capacitor} has {count!r} units; every capacitor needs a whole number of at least one")
    mim_cap.check_sizes(side, side)
    room = side + 2 * tech.MET3_AROUND_CAPM - 2 * (tech.VIA2_SIZE / 2 + tech.MET3_AROUND_VIA2)
    if (BOTTOM_TRACKS - 1) * BOTTOM_TRACK_PITCH > room:
        raise ValueError(f"a unit side of {side} um leaves no room for the bottom-plate tracks")
    singles = [capacitor for capacitor, count in counts.items() if count == 1]
    if len(singles) > 1:
        raise ValueError(f"{', '.join(singles)} have one unit each, and only one unit can sit at the centre")


def spread(candidates, count):
    """count items of candidates, evenly spaced along the list."""
    return [candidates[math.floor((k + 0.5) * len(candidates) / count)] for k in range(count)]


def place(counts, rows, columns):
    """Places every unit so that each capacitor's units have their centroid at (0, 0), or returns None.

    The largest capacitor fills the grid. Each other one is given whole rows, mirrored about the centre, and shares
    them with the largest only. Units go in pairs about the centre. A capacitor of odd count takes the centre unit
    or, failing that, three units whose positions add up to zero, such as (p, c), (p, -c) and (-2p, 0).
    """
    half_rows, half_columns = rows // 2, columns // 2
    cells = {}
    filler = max(counts, key=counts.get)
    minors = sorted((name for name in counts if name != filler), key=counts.get)
    left = dict(counts)
    owner = {}

    def free(*keys):
        return all(key not in cells and abs(key[0]) <= half_rows and abs(key[1]) <= half_columns for key in keys)

    def put(net, keys):
        for key in keys:
            cells[key] = net
        if net is not None:
            left[net] -= len(keys)

    # centre unit
    odd_minors = [name for name in minors if counts[name] % 2]
    singles = [name for name in counts if counts[name] == 1]
    centre = next(iter(singles + odd_minors), filler if counts[filler] % 2 else None)
    if centre is not None:
        put(centre, [(0, 0)])
        if centre != filler:
            owner[0] = centre

    # odd counts away from the centre: a triple each, whose mirror image goes to the filler or stays dummy
    c = max(1, half_columns // 2)
    images = []
    for net in (name for name in odd_minors if name != centre):
        for p in range(1, half_rows // 2 + 1):
            triple = [(p, c), (p, -c), (-2 * p, 0)]
            image = [(-i, -j) for i, j in triple]
            if p not in owner and 2 * p not in owner and free(*triple, *image):
                break
        else:
            return None
        owner[p] = owner[2 * p] = net
        put(net, triple)
        images.append(image)
    for image in images:
        put(filler if left[filler] >= 3 else None, image)
    given = [image for image in images if cells[image[0]] == filler]
    if left[filler] % 2 and given:
        put(None, given[0])
        left[filler] += 3
    if left[filler] % 2:
        for p in range(half_rows // 2, 0, -1):
            for k in range(half_columns, 0, -1):
                triple = [(-p, k), (-p, -k), (2 * p, 0)]
                image = [(-i, -j) for i, j in triple]
                if free(*triple, *image):
                    break
            else:
                continue
            break
        else:
            return None
        put(filler, triple)
        put(None, image)

    # pairs of the other capacitors, on their own rows, smallest nearest the centre
    def pairs_in(row):
        if row == 0:
            return [j for j in range(1, half_columns + 1) if free((0, j), (0, -j))]
        return [j for j in range(-half_columns, half_columns + 1) if free((row, j), (-row, -j))]

    for net in minors:
        pairs = left[net] // 2
        if left[net] % 2:
            return None
        mine = sorted(row for row, name in owner.items() if name == net)
        spare_rows = [row for row in range(0, half_rows + 1) if row not in owner]
        while sum(len(pairs_in(row)) for row in mine) < pairs:
            if not spare_rows:
                return None
            row = spare_rows.pop(0)
            owner[row] = net
            mine.append(row)
        share = {row: 0 for row in mine}
        while sum(share.values()) < pairs:
            for row in mine:
                if sum(share.values()) < pairs and share[row] < len(pairs_in(row)):
                    share[row] += 1
        for row in mine:
            if share[row]:
                for j in spread(pairs_in(row), share[row]):
                    put(net, [(row, j), (-row, -j)])

    # the filler nearest the centre, dummies at the corners
    if left[filler] % 2:
        return None
    open_pairs = [(i, j) for i in range(0, half_rows + 1) for j in range(-half_columns, half_columns + 1)
                  if (i > 0 or j > 0) and free((i, j), (-i, -j))]
    open_pairs.sort(key=lambda key: (key[0] ** 2 + key[1] ** 2, key))
    if len(open_pairs) < left[filler] // 2:
        return None
    for i, j in open_pairs[:left[filler] // 2]:
        put(filler, [(i, j), (-i, -j)])
    placement = Placement(rows, columns, {key: net for key, net in cells.items() if net is not None}, filler)
    check_placement(placement, counts)
    return placement


def check_placement(placement, counts):
    for net, count in counts.items():
        keys = [key for key, name in placement.cells.items() if name == net]
        if len(keys) != count:
            raise AssertionError(f"{net} was given {len(keys)} units for {count}")
        if sum(i for i, _ in keys) or sum(j for _, j in keys):
            raise AssertionError(f"the units of {net} are not centred")
    for row in range(-(placement.rows // 2), placement.rows // 2 + 1):
        if len(placement.row_nets(row) - {placement.filler}) > 1:
            raise AssertionError(f"row {row} holds {', '.join(sorted(placement.row_nets(row)))}")


def pitches(side):
    return tech.snap(side + PITCH_X_EXTRA), tech.snap(side + PITCH_Y_EXTRA)


def arrange(counts, side):
    """The placement on the smallest odd grid, of aspect within ASPECT_LIMIT, that place() can fill."""
    check_group(counts, side)
    total = sum(counts.values())
    pitch_x, pitch_y = pitches(side)
    grids = []
    for rows in range(1, 2 * total + 2, 2):
        for columns in range(1, 2 * total + 2, 2):
            aspect = columns * pitch_x / (rows * pitch_y)
            if rows * columns >= total and 1 / ASPECT_LIMIT <= aspect <= ASPECT_LIMIT:
                grids.append((rows * columns, abs(math.log(aspect)), rows, columns))
    for _, _, rows, columns in sorted(grids):
        placement = place(counts, rows, columns)
        if placement is not None:
            return placement
    raise ValueError(f"no grid holds the units {counts}")


def tracks_of(placement, row):
    """(net of the met4 track above the row, net of the one below) for the top plates of an active row."""
    nets = placement.row_nets(row)
    filler = placement.filler if placement.filler in nets else None
    minor = next(iter(nets - {placement.filler}), None)
    # the filler keeps to the outer side of every row and the others to the inner side
    return (minor, filler) if row < 0 else (filler, minor)


def draw(layout, name, counts, side):
    """Draws the array for {capacitor: units} of square units of side um, and returns (cell, placement).

    Ports are CAP_TOP (met4 plate) and CAP_BOT (met3 plate) for each capacitor, and VSS for both plates of the
    dummies, each labelled on a met3 bus beside the array.
    """
    placement = arrange(counts, side)
    cell = layout.create_cell(name)
    unit, unit_ports = mim_cap.draw(layout, f"{name}_unit", side, side, strip=STRIP)
    geo.strip_labels(unit)
    pitch_x, pitch_y = pitches(side)
    half_rows, half_columns = placement.rows // 2 + 1, placement.columns // 2 + 1
    plate = unit.dbbox()
    top_plate = unit_ports["TOP"]
    capm_left = STRIP + tech.MET3_AROUND_CAPM
    middle = plate.height() / 2

    def origin(i, j):
        return tech.snap((j + half_columns) * pitch_x), tech.snap((i + half_rows) * pitch_y)

    def net_at(i, j):
        return placement.cells.get((i, j))

    # buses: top plates to the left, bottom plates and dummies to the right
    capacitors = list(counts)
    right_edge = origin(0, half_columns)[0] + plate.width()
    left_buses = route.Buses(cell, [top_port(c) for c in capacitors],
                             capm_left - CAPM_TO_BUS - BUS_MARGIN - route.BUS_WIDTH / 2 - (len(capacitors) - 1) * route.BUS_PITCH)
    right_buses = route.Buses(cell, [bottom_port(c) for c in capacitors] + [DUMMY_NET],
                              right_edge + CAPM_TO_BUS - tech.MET3_AROUND_CAPM + BUS_MARGIN + route.BUS_WIDTH / 2)

    for i in range(-half_rows, half_rows + 1):
        x0, y0 = origin(i, -half_columns)
        ring = abs(i) == half_rows

        # met2 tracks: the filler on the outer side, the dummies on the inner side
        nets = set() if ring else placement.row_nets(i)
        outward = 1 if i >= 0 else -1
        offsets = {DUMMY_NET: -outward, placement.filler: outward}
        offsets.update({net: 0 for net in nets - {placement.filler}})
        slot_y = {net: tech.snap(y0 + middle + offset * BOTTOM_TRACK_PITCH) for net, offset in offsets.items()}
        right_buses.tap(DUMMY_NET, slot_y[DUMMY_NET], x0)
        for net in sorted(nets):
            right_buses.tap(bottom_port(net), slot_y[net], x0)

        # met4 tracks above and below
        above, below = (None, None) if ring else tracks_of(placement, i)
        for net, y in ((above, top_plate.top + TRACK_GAP), (below, top_plate.bottom - TRACK_GAP - TRACK_WIDTH)):
            if net is not None:
                left_buses.tap(top_port(net), tech.snap(y0 + y + TRACK_WIDTH / 2), right_edge, metal=4, height=TRACK_WIDTH)

        for j in range(-half_columns, half_columns + 1):
            x, y = origin(i, j)
            geo.place(cell, unit, x, y)
            net = None if ring or abs(j) == half_columns else net_at(i, j)
            if net is None:
                # dummy: both plates on VSS, the top one through a via3 on the strip
                geo.via(cell, 2, x + VIA_X, slot_y[DUMMY_NET])
                geo.via(cell, 3, x + VIA_X, y + middle)
                geo.box(cell, tech.MET4, x + VIA_X - TIE_HEIGHT / 2, y + middle - TIE_HEIGHT / 2,
                        x + top_plate.left + STUB_WIDTH, y + middle + TIE_HEIGHT / 2)
                continue
            geo.via(cell, 2, x + VIA_X, slot_y[net])
            centre_x = x + top_plate.center().x
            if net == above:
                far = y + top_plate.top + TRACK_GAP + TRACK_WIDTH
                geo.box(cell, tech.MET4, centre_x - STUB_WIDTH / 2, y + top_plate.top - STUB_WIDTH, centre_x + STUB_WIDTH / 2, far)
            else:
                far = y + top_plate.bottom - TRACK_GAP - TRACK_WIDTH
                geo.box(cell, tech.MET4, centre_x - STUB_WIDTH / 2, far, centre_x + STUB_WIDTH / 2, y + top_plate.bottom + STUB_WIDTH)

    left_buses.draw([top_port(c) for c in capacitors])
    right_buses.draw([bottom_port(c) for c in capacitors] + [DUMMY_NET])
    return cell, placement


def schematic(name, group, counts, side):
    """The schematic of the array as SPICE text: every unit one instance, the dummies left out."""
    ports = [port for capacitor in counts for port in (top_port(capacitor), bottom_port(capacitor))] + [DUMMY_NET]
    lines = [
        f"* {name}: group {group} of the capacitor plan, cap_mim_m3_1 units of {side:.2f} um",
        f"* Generated by python -m veelay.primitives.cap_array {group} from veelay/filter/cap_plan.toml; do not edit.",
        "* The dummy units have both plates on VSS, and LVS drops them, so they are not listed.",
        "",
        f".subckt {name} {' '.join(ports)}",
    ]
    for capacitor, count in counts.items():
        lines += ["", f"* {capacitor}, {count} units"]
        lines += [f"X{capacitor}_{k} {top_port(capacitor)} {bottom_port(capacitor)} {tech.MIM} W={side:.2f} L={side:.2f}"
                  for k in range(1, count + 1)]
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)


def main(argv=None):
    import argparse

    from ..filter import plan

    parser = argparse.ArgumentParser(prog="python -m veelay.primitives.cap_array",
                                     description="Prints the schematic of the array of one group of the capacitor plan.")
    parser.add_argument("group")
    parser.add_argument("--name", default="cap_array")
    parser.add_argument("--plan", default=plan.PLAN)
    args = parser.parse_args(argv)
    groups = plan.read(args.plan)
    if args.group not in groups:
        parser.error(f"the plan has no group {args.group}; it has {', '.join(groups)}")
    entry = groups[args.group]
    print(schematic(args.name, args.group, entry["counts"], entry["side_um"]), end="")


if __name__ == "__main__":
    main()
