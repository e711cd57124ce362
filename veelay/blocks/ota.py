"""Two-stage Miller OTA: PMOS pair, NMOS mirror load, NMOS second stage, PMOS bias mirror, Cc with Rz, and a
hold input that turns the second stage off."""

import tomllib
from pathlib import Path

import klayout.db as db

from .. import geometry as geo
from .. import route
from .. import tech
from ..primitives import mim_cap, mirror, mosfet, pair, resistor

PORTS = ["INP", "INN", "OUT", "IBIAS", "HOLD", "VDD", "VSS"]
INTERNAL = ["tail", "n1", "n2", "nz", "nb", "holdb"]
# buses left to right; the hold nets come last, so that the buses of the amplifier keep their places
BUSES = ["INP", "INN", "OUT", "IBIAS", "VDD", "VSS", "tail", "n1", "n2", "nz", "HOLD", "holdb", "nb"]
ROW_GAP = 1.5
# Magic keeps unrelated met3 1.34 um from capm.
CAPM_CLEARANCE = 2.0

ROOT = Path(__file__).resolve().parent.parent.parent
SIZES_FILE = ROOT / "veelay" / "ota_sizes.toml"
COMMAND = "python -m veelay.blocks.ota"
RZ_WIDTH = 0.35
# width of the diffusion between two gates of a row
STRIP = 2 * mosfet.CONTACT_TO_GATE


# keys of each part of a design
PARTS = {
    "bias": ("width", "length", "fingers"),
    "pair": ("width", "length", "fingers"),
    "load": ("width", "length", "fingers"),
    "second": ("width", "length", "fingers"),
    "rz": ("length",),
    "cc": ("side",),
}
BIAS_BRANCHES = ("IBIAS", "tail", "OUT")
# XM7 takes its gate from nb, which the hold devices join to IBIAS or pull to VDD
BIAS_GATES = {"IBIAS": "IBIAS", "tail": "IBIAS", "OUT": "nb"}

# hold devices: instance, drain, gate, source and kind
HOLD_DEVICES = (
    ("XM9", "n2", "HOLD", "VSS", "n"),
    ("XM10", "nb", "holdb", "VDD", "p"),
    ("XM11", "nb", "holdb", "IBIAS", "n"),
    ("XM12", "nb", "HOLD", "IBIAS", "p"),
    ("XM13", "holdb", "HOLD", "VSS", "n"),
    ("XM14", "holdb", "HOLD", "VDD", "p"),
)

# The hold rows are the same in every design: kind, width and length per finger in um, then gates
# and diffusions as mosfet.draw takes them, with a dummy finger at each end. They carry no running
# current, so they are drawn narrow, which keeps the drain that XM9 adds to n2 small. An LVT PMOS of
# 0.35 um leaks strongly with its gate on its source at ff, 125 C, and XM10 leaks into nb while HOLD
# is low (XM12 into IBIAS while it is high), so the PMOS row is long and XM10 has one finger. The
# NMOS of the pass gate has a row of its own, since neither of its terminals is a rail.
HOLD_ROWS = {
    "hold_n": ("n", tech.W_MIN, tech.L_MIN, ["VSS", "HOLD", "HOLD", "HOLD", "HOLD", "VSS"],
               ["VSS", "VSS", "n2", "VSS", "holdb", "VSS", "VSS"]),
    "hold_p": ("p", tech.W_MIN, 1.0, ["VDD", "HOLD", "HOLD", "holdb", "HOLD", "HOLD", "nb"],
               ["VDD", "VDD", "holdb", "VDD", "nb", "IBIAS", "nb", "nb"]),
    "hold_pass": ("n", 1.0, tech.L_MIN, ["IBIAS", "holdb", "holdb", "IBIAS"],
                  ["IBIAS", "IBIAS", "nb", "IBIAS", "IBIAS"]),
}


def check_design(design, where="the design"):
    """Raises ValueError, naming the key, on a design that the generators cannot draw as it stands."""
    if not isinstance(design, dict):
        raise ValueError(f"{where} is not a table")
    if not isinstance(design.get("written_by", ""), str):
        raise ValueError(f"{where}: written_by must be the text of a command")
    check_keys(where, {key: value for key, value in design.items() if key != "written_by"}, ["ibias_ua", *PARTS])
    ibias = design["ibias_ua"]
    if not is_number(ibias) or ibias <= 0:
        raise ValueError(f"{where}: ibias_ua must be a positive number, not {ibias!r}")

    for part, keys in PARTS.items():
        table = design[part]
        if not isinstance(table, dict):
            raise ValueError(f"{where}: {part} is not a table")
        check_keys(f"{where}: {part}", table, keys)
        for key in keys:
            if key != "fingers":
                check_size(where, f"{part} {key}", table[key])

    # device limits
    for part in ("bias", "pair", "load", "second"):
        if design[part]["width"] < tech.W_MIN - 1e-9:
            raise ValueError(f"{where}: {part} width {design[part]['width']} um is below {tech.W_MIN} um")
        if design[part]["length"] < tech.L_MIN - 1e-9:
            raise ValueError(f"{where}: {part} length {design[part]['length']} um is below {tech.L_MIN} um")
    if design["rz"]["length"] < tech.PRES_LENGTH_MIN - 1e-9:
        raise ValueError(f"{where}: rz length {design['rz']['length']} um is below {tech.PRES_LENGTH_MIN} um")
    if design["cc"]["side"] < tech.CAPM_WIDTH - 1e-9:
        raise ValueError(f"{where}: cc side {design['cc']['side']} um is below {tech.CAPM_WIDTH} um")

    # finger counts
    branches = design["bias"]["fingers"]
    if not isinstance(branches, dict) or set(branches) != set(BIAS_BRANCHES):
        raise ValueError(f"{where}: bias fingers must be a table of {', '.join(BIAS_BRANCHES)}, not {branches!r}")
    counts = [(f"bias fingers {branch}", branches[branch], 2) for branch in BIAS_BRANCHES]
    counts += [(f"{part} fingers", design[part]["fingers"], rule) for part, rule in (("pair", 4), ("load", 2), ("second", 2))]
    for name, count, multiple in counts:
        if not isinstance(count, int) or isinstance(count, bool) or count < multiple or count % multiple:
            raise ValueError(f"{where}: {name} must be a whole multiple of {multiple}, at least {multiple}, not {count!r}")


def check_keys(where, table, keys):
    missing = [key for key in keys if key not in table]
    unknown = sorted(set(table) - set(keys))
    if missing:
        raise ValueError(f"{where} misses {', '.join(missing)}")
    if unknown:
        raise ValueError(f"{where} has unknown {', '.join(unknown)}")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def check_size(where, name, value):
    if not is_number(value) or value <= 0:
        raise ValueError(f"{where}: {name} must be a positive number of um, not {value!r}")
    if abs(tech.snap(value) - value) > 1e-9:
        raise ValueError(f"{where}: {name} {value} um is off the {tech.GRID} um grid")


def read_sizes(path=SIZES_FILE, design="ota"):
    """One design of the sizes file, as its table, checked."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"there is no sizes file {path}")
    try:
        tables = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} is not TOML: {error}") from None
    if design not in tables:
        raise ValueError(f"{path} has no design {design}")
    check_design(tables[design], f"{path} [{design}]")
    return tables[design]


def hold_fingers(rows=HOLD_ROWS):
    """{instance of HOLD_DEVICES: (row, fingers)} of the hold rows.

    A finger that is neither a dummy nor a hold device fails, as does a device drawn in two rows or in none.
    """
    devices = {(kind, gate, frozenset((drain, source))): instance for instance, drain, gate, source, kind in HOLD_DEVICES}
    found = {}
    for row, (kind, _, _, gates, diffusions) in rows.items():
        for gate, left, right in zip(gates, diffusions, diffusions[1:]):
            if gate == left == right:
                continue
            instance = devices.get((kind, gate, frozenset((left, right))))
            if instance is None:
                raise ValueError(f"row {row} has a finger of gate {gate} between {left} and {right}, which is no hold device")
            if found.get(instance, (row,))[0] != row:
                raise ValueError(f"{instance} is drawn in rows {found[instance][0]} and {row}")
            found[instance] = (row, found.get(instance, (row, 0))[1] + 1)
    missing = [device[0] for device in HOLD_DEVICES if device[0] not in found]
    if missing:
        raise ValueError(f"the hold rows draw no finger of {', '.join(missing)}")
    return found


def layout_sizes(design):
    """The arguments of draw for each part, from a table of the sizes file."""
    check_design(design)
    bias, pair, load, second = (design[part] for part in ("bias", "pair", "load", "second"))
    return {
        "bias": dict(kind="p", width=bias["width"], length=bias["length"], branches=dict(bias["fingers"]),
                     gate=dict(BIAS_GATES)),
        "pair": dict(kind="p", width=pair["width"], length=pair["length"], fingers=pair["fingers"],
                     nets=("n1", "n2", "INN", "INP", "tail")),
        "load": dict(kind="n", width=load["width"], length=load["length"],
                     branches={"n1": load["fingers"], "n2": load["fingers"]}, gate="n1"),
        "second": dict(kind="n", width=second["width"], length=second["length"], fingers=second["fingers"]),
        "rz": dict(length=design["rz"]["length"]),
        "cc": dict(width=design["cc"]["side"], length=design["cc"]["side"]),
    }


SIZES = layout_sizes(read_sizes())


def schematic(design, name="ota"):
    """The subcircuit of one design of the sizes file; W is the total of the fingers."""
    bias, pair, load, second = (design[part] for part in ("bias", "pair", "load", "second"))
    fingers = bias["fingers"]
    hold = hold_fingers()

    def device(instance, drain, gate, source, bulk, kind, part, count):
        # drain and source areas of the drawn row, where each strip between two gates is shared by two fingers
        area = count * part["width"] * STRIP / 2
        perimeter = count * (part["width"] + STRIP)
        return (f"{instance} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}fet_01v8_lvt "
                f"L={part['length']:g} W={part['width'] * count:g} nf={count} "
                f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")

    return "\n".join([
        "* two-stage Miller OTA, PMOS input",
        "",
        f".subckt {name} {' '.join(PORTS)}",
        "",
        "* input pair",
        device("XM1", "n1", "INN", "tail", "VDD", "p", pair, pair["fingers"]),
        device("XM2", "n2", "INP", "tail", "VDD", "p", pair, pair["fingers"]),
        "",
        "* mirror load",
        device("XM3", "n1", "n1", "VSS", "VSS", "n", load, load["fingers"]),
        device("XM4", "n2", "n1", "VSS", "VSS", "n", load, load["fingers"]),
        "",
        "* bias",
        device("XM8", "IBIAS", "IBIAS", "VDD", "VDD", "p", bias, fingers["IBIAS"]),
        device("XM5", "tail", "IBIAS", "VDD", "VDD", "p", bias, fingers["tail"]),
        "",
        "* second stage",
        device("XM6", "OUT", "n2", "VSS", "VSS", "n", second, second["fingers"]),
        device("XM7", "OUT", "nb", "VDD", "VDD", "p", bias, fingers["OUT"]),
        "",
        "* hold: XM9 pulls n2 to VSS, XM10 pulls nb to VDD, XM11 and XM12 pass IBIAS to nb while HOLD is low",
        *(device(instance, drain, gate, source, "VSS" if kind == "n" else "VDD", kind,
                 dict(zip(("width", "length"), HOLD_ROWS[hold[instance][0]][1:3])), hold[instance][1])
          for instance, drain, gate, source, kind in HOLD_DEVICES),
        "",
        "* compensation",
        f"XR1 n2 nz VSS sky130_fd_pr__res_xhigh_po W={RZ_WIDTH:g} L={design['rz']['length']:g}",
        f"XC1 nz OUT sky130_fd_pr__cap_mim_m3_1 W={design['cc']['side']:g} L={design['cc']['side']:g}",
        "",
        f".ends {name}",
        "",
    ])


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


def hold_row(layout, name, row):
    kind, width, length, gates, diffusions = HOLD_ROWS[row]
    rail = "VSS" if kind == "n" else "VDD"
    return mosfet.draw(layout, f"{name}_{row}", kind, width, length, gates, diffusions, rail)


def draw(layout, name="ota", sizes=SIZES):
    cell = layout.create_cell(name)
    hold_fingers()
    rows = {
        "bias": mirror.draw(layout, f"{name}_bias", **sizes["bias"]),
        "pair": pair.draw(layout, f"{name}_pair", **sizes["pair"]),
        "load": mirror.draw(layout, f"{name}_load", **sizes["load"]),
        "second": second_stage(layout, f"{name}_second", **sizes["second"]),
        **{row: hold_row(layout, name, row) for row in HOLD_ROWS},
    }
    rz, rz_ports = resistor.draw(layout, f"{name}_rz", **sizes["rz"])
    cc, cc_ports = mim_cap.draw(layout, f"{name}_cc", **sizes["cc"])
    for part in (rz, cc):
        geo.strip_labels(part)

    # The hold row on n2 sits under the second stage, so that the n2 bus grows only by one row;
    # the other hold rows go under the capacitor. Right edges are aligned next to the buses, the
    # capacitor held back from them.
    order = ["bias", "pair", "load", "second", "hold_n", "rz", "cc", "hold_p", "hold_pass"]
    parts = {**{row: drawn.cell for row, drawn in rows.items()}, "rz": rz, "cc": cc}
    shifts = dict(zip(order, stack(cell, [parts[part] for part in order],
                                   [-CAPM_CLEARANCE if part == "cc" else 0.0 for part in order])))
    buses = route.Buses(cell, BUSES, 1.0)
    for part, row in rows.items():
        shift = shifts[part]
        for net, tracks in row.tracks.items():
            for track in tracks:
                moved = track.moved(shift)
                buses.tap(net, moved.center().y, moved.right - 0.1)

    # Rz ends: PLUS up and MINUS down to their own met2 heights
    rz_box = rz.dbbox().moved(shifts["rz"])
    for port, net, y in (("PLUS", "n2", rz_box.top + 0.4), ("MINUS", "nz", rz_box.bottom - 0.4)):
        end = rz_ports[port].moved(shifts["rz"])
        x = end.center().x
        half = mosfet.STUB_WIDTH / 2
        geo.box(cell, tech.MET1, x - half, min(y, end.bottom) - 0.2, x + half, max(y, end.top) + 0.2)
        geo.via(cell, 1, x, y)
        buses.tap(net, y, x)

    # Cc: bottom plate to OUT through met2 under the plate, top plate to nz on met4
    bottom = cc_ports["BOT"].moved(shifts["cc"])
    y = bottom.center().y
    geo.via(cell, 2, bottom.center().x, y)
    buses.tap("OUT", y, bottom.center().x)
    top = cc_ports["TOP"].moved(shifts["cc"])
    buses.tap("nz", top.center().y, top.right - 0.5, metal=4)

    buses.draw(PORTS)
    return cell


def shown(path):
    """The path as the command line from the project's root gives it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def schematic_file(sizes=SIZES_FILE, design="ota", out=ROOT / "cells" / "ota.spice"):
    """The text of the generated schematic file, with the line that names its source and command first."""
    options = f"--schematic {shown(out)}"
    if Path(sizes).resolve() != SIZES_FILE:
        options += f" --sizes {shown(sizes)}"
    if design != "ota":
        options += f" --design {design}"
    header = f"* Generated from {shown(sizes)} by {COMMAND} {options}; do not edit."
    return header + "\n" + schematic(read_sizes(sizes, design), name=design)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog=COMMAND, description="Writes the OTA's schematic or layout from a sizes file.")
    parser.add_argument("--sizes", type=Path, default=SIZES_FILE, help="the sizes file (default: %(default)s)")
    parser.add_argument("--design", default="ota", help="the table of the sizes file (default: %(default)s)")
    parser.add_argument("--schematic", type=Path, help="writes the subcircuit here")
    parser.add_argument("--gds", type=Path, help="writes the layout here, as a cell named after the design")
    args = parser.parse_args(argv)
    if not (args.schematic or args.gds):
        parser.error("give --schematic, --gds or both")
    try:
        design = read_sizes(args.sizes, args.design)
    except ValueError as error:
        parser.exit(1, f"{parser.prog}: {error}\n")
    if args.schematic:
        args.schematic.parent.mkdir(parents=True, exist_ok=True)
        args.schematic.write_text(schematic_file(args.sizes, args.design, args.schematic))
        print(args.schematic)
    if args.gds:
        layout = geo.new_layout()
        geo.save(layout, draw(layout, args.design, layout_sizes(design)), args.gds)
        print(args.gds)


if __name__ == "__main__":
    main()
