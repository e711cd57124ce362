"""Writes the GDS of every cell into build/gds."""

import argparse
from pathlib import Path

from . import geometry as geo
from .blocks import bias, ota
from .filter import plan
from .primitives import cap_array, mirror, mosfet, pair, tgate

SIZES = {
    "pair": dict(kind="p", width=2.0, length=0.5, fingers=4),
    "mirror": dict(kind="n", width=1.0, length=1.0, branches={"D1": 2, "D2": 2}, gate="D1"),
}
CAP_ARRAY_GROUP = "oa1"


def guard_ring_cell(layout):
    row = mosfet.draw(layout, "guard_ring", "n", 1.0, 0.5, ["S", "G", "D"], ["S", "S", "D", "D"], "VSS")
    mosfet.label_tracks(row, ["D", "G", "S", "VSS"])
    return row.cell


def pair_cell(layout):
    row = pair.draw(layout, "pair", **SIZES["pair"])
    mosfet.label_tracks(row, ["DA", "DB", "GA", "GB", "S", "VDD"])
    return row.cell


def mirror_cell(layout):
    row = mirror.draw(layout, "mirror", **SIZES["mirror"])
    mosfet.label_tracks(row, ["D1", "D2", "VSS"])
    return row.cell


def cap_array_cell(layout):
    group = plan.read()[CAP_ARRAY_GROUP]
    return cap_array.draw(layout, "cap_array", group["counts"], group["side_um"])[0]


def ota_cell(layout):
    return ota.draw(layout, "ota")


def ota2_cell(layout):
    return ota.draw(layout, "ota2", ota.layout_sizes(ota.read_sizes(design="ota2")))


def ota_deglitcher_cell(layout):
    return ota.draw(layout, "ota_deglitcher", ota.layout_sizes(ota.read_sizes(design="ota_deglitcher")))


def bias_cell(layout):
    return bias.draw(layout, "bias")


def tgate_cell(layout):
    return tgate.draw(layout, "tgate")


CELLS = {"guard_ring": guard_ring_cell, "pair": pair_cell, "mirror": mirror_cell, "ota": ota_cell, "ota2": ota2_cell, "ota_deglitcher": ota_deglitcher_cell, "tgate": tgate_cell, "cap_array": cap_array_cell, "bias": bias_cell}


def main():
    parser = argparse.ArgumentParser(prog="python -m veelay.build")
    parser.add_argument("cells", nargs="*", help="cells to write; all when none is named")
    parser.add_argument("--out", default="build/gds", type=Path)
    args = parser.parse_args()
    for name in args.cells or CELLS:
        if name not in CELLS:
            parser.error(f"there is no cell {name}; there are {', '.join(CELLS)}")
        layout = geo.new_layout()
        cell = CELLS[name](layout)
        geo.save(layout, cell, args.out / f"{name}.gds")
        print(f"{args.out / name}.gds")


if __name__ == "__main__":
    main()
