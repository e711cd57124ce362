"""Bias cell: a switched-capacitor PTAT reference with enable, start-up, ripple filter, ready and four outputs.

The reference is a beta multiplier whose resistor is two MIM capacitors switched from CLK in turn, so its
current follows C_mim x T. One description below gives both the schematic and the layout: rows of fingers
on a shared diffusion and the MIM capacitors, each with its nets.
"""

import collections
import dataclasses
from pathlib import Path

import klayout.db as db

from .. import geometry as geo
from .. import route
from .. import tech
from ..primitives import mim_cap, mosfet
from .ota import CAPM_CLEARANCE, ROW_GAP

ROOT = Path(__file__).resolve().parent.parent.parent
COMMAND = "python -m veelay.blocks.bias"
PORTS = ["VDD", "VSS", "EN", "CLK", "IBIAS_OTA", "IBIAS_OTA2", "IBIAS_DEG", "IBIAS_VCMI", "READY"]

# the output of each design of veelay/ota_sizes.toml, and the VCMI buffer's
OUTPUTS = {"ota": "IBIAS_OTA", "ota2": "IBIAS_OTA2", "ota_deglitcher": "IBIAS_DEG", "vcmi": "IBIAS_VCMI"}

# the beta multiplier: M2 is RATIO fingers of M1's size
RATIO = 16


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    kind: str
    width: float
    length: float
    gates: tuple
    diffusions: tuple
    about: str


@dataclasses.dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    side: float
    about: str


def chain(*groups):
    """Joins groups of (diffusions, gates) that share their end diffusion into one row's (gates, diffusions)."""
    diffusions, gates = list(groups[0][0]), list(groups[0][1])
    for more, more_gates in groups[1:]:
        if more[0] != diffusions[-1]:
            raise ValueError(f"a group starting on {more[0]} cannot follow one ending on {diffusions[-1]}")
        diffusions += more[1:]
        gates += more_gates
    return tuple(gates), tuple(diffusions)


def inverter(rail, output, gate):
    """Two fingers of one inverter's device between the rail and its output."""
    return (rail, output, rail), (gate, gate)


def pulls(rail, nets, gate):
    """Two fingers from each net to the rail, all on one gate."""
    diffusions, gates = [rail], []
    for net in nets:
        diffusions += [net, rail]
        gates += [gate, gate]
    return tuple(diffusions), tuple(gates)


def dummies(rail, gates, diffusions):
    """The row with a dummy finger on the rail at each end."""
    return (rail, *gates, rail), (rail, *diffusions, rail)


def ends(gates, diffusions):
    """The row with a dummy finger at each end, gate and diffusions on the net of the end it sits on.

    LVS drops such a finger and the schematic leaves it out, but where the end is a signal net (u, T, K, D) its gate
    still loads that net in silicon and in the extraction.
    """
    first, last = diffusions[0], diffusions[-1]
    return (first, *gates, last), (first, *diffusions, last)


# the inverters: output and input, in the order of the rows
INVERTERS = [("ENB", "EN"), ("a_b", "pa"), ("a_d", "a_b"), ("b_b", "pb"), ("b_d", "b_b")]
READY_INVERTERS = [("R1", "T"), ("READY", "R1")]


def logic_n():
    groups = [inverter("VSS", out, gate) for out, gate in INVERTERS]
    groups += [
        # CLKB, a NAND of CLK and EN, so that CLK drives nothing inside while EN is low
        (("VSS", "xc", "CLKB", "xc", "VSS"), ("EN", "CLK", "CLK", "EN")),
        # NOR3 of the phases, each input on its own finger, ENB on two
        (("VSS", "pa", "VSS", "pa", "VSS"), ("CLKB", "b_d", "ENB", "ENB")),
        (("VSS", "pb", "VSS", "pb", "VSS"), ("CLK", "a_d", "ENB", "ENB")),
    ]
    return ends(*chain(*groups))


def logic_p():
    groups = [inverter("VDD", out, gate) for out, gate in INVERTERS]
    groups += [
        (("VDD", "CLKB", "VDD"), ("CLK", "EN")),
        # NOR3: two stacks of three in parallel
        (("VDD", "xa1", "xa2", "pa", "xa2", "xa1", "VDD"), ("CLKB", "b_d", "ENB", "ENB", "b_d", "CLKB")),
        (("VDD", "xb1", "xb2", "pb", "xb2", "xb1", "VDD"), ("CLK", "a_d", "ENB", "ENB", "a_d", "CLK")),
    ]
    return ends(*chain(*groups))


def ready_n():
    groups = [inverter("VSS", out, gate) for out, gate in READY_INVERTERS]
    # T emptied while EN is low, then fed one step of Cu in each phase b
    groups.append((("VSS", "T", "u"), ("ENB", "pb")))
    return ends(*chain(*groups))


def ready_p():
    groups = [inverter("VDD", out, gate) for out, gate in READY_INVERTERS]
    # Cu charged to VDD in phase a until READY rises, and T then held at VDD, so that the counter stops
    # switching next to the reference once it has counted
    groups.append((("VDD", "u1", "u", "T", "VDD"), ("READY", "a_b", "b_b", "R1")))
    return ends(*chain(*groups))


def core_m2():
    diffusions = ["S"]
    for _ in range(RATIO):
        diffusions += ["D", "S"]
    gates, diffusions = dummies("S", ["G"] * (2 * RATIO), diffusions)
    return gates, diffusions


ROWS = [
    Row("logic_n", "n", 1.0, 0.35, *logic_n(), "inverters and the NOR3 phase generator"),
    Row("logic_p", "p", 1.0, 1.0, *logic_p(), "inverters and the NOR3 phase generator"),
    # the switched capacitors CA and CB, one charged from S while the other is emptied
    Row("switches", "n", 1.0, 0.35, *ends(("pb", "pa", "pb", "pa"), ("VSS", "sa", "S", "sb", "VSS")),
        "the switches of CA and CB"),
    # the zero-current state while EN is low, in rows of their own to keep the gate lines away from the phases
    Row("pulls_n", "n", 1.0, 0.35, *ends(*pulls("VSS", ("G", "S", "Q"), "ENB")[::-1]), "NMOS gate lines to VSS while EN is low"),
    Row("pulls_p", "p", 1.0, 1.0, *ends(*pulls("VDD", ("D",), "EN")[::-1]), "the PMOS gate line to VDD while EN is low"),
    Row("m2", "n", 4.0, 1.0, *core_m2(), f"M2, {2 * RATIO} fingers from D to S"),
    # M1 (two fingers on G), then the NOR2 of the start-up: one finger on G matched to M1's, one on ENB
    Row("m1", "n", 4.0, 1.0, ("VSS", "G", "G", "G", "ENB", "VSS"), ("VSS", "VSS", "G", "VSS", "K", "VSS", "VSS"),
        "M1, and the NMOS of the start-up NOR2"),
    # the NOR2's PMOS stack, long so that its current is a fraction of one finger of M1's
    Row("startup_p", "p", 0.42, 10.0, *ends(("ENB", "G", "G"), ("VDD", "k1", "k2", "K")), "the PMOS stack of the start-up NOR2"),
    # the start-up pull-down of the PMOS gate line, narrow so that the loop takes over without a large overshoot
    Row("startup_n", "n", 0.42, 1.0, *ends(("K",), ("VSS", "D")), "the start-up pull-down"),
    # M3 the diode, M4 into M1, MQ into the output diode at twice the current
    Row("mirror_p", "p", 2.0, 4.0, *dummies("VDD", ["D"] * 8, ["VDD", "D", "VDD", "G", "VDD", "Q", "VDD", "Q", "VDD"]),
        "M3 (diode), M4 and MQ"),
    # the output diode and the VCMI buffer's output, alike
    Row("out_q", "n", 2.0, 8.0, *dummies("VSS", ["Q"] * 4 + ["Q"] * 4,
                                        ["VSS", "Q", "VSS", "Q", "VSS", "IBIAS_VCMI", "VSS", "IBIAS_VCMI", "VSS"]),
        "the output diode and the VCMI buffer's output"),
]


def output_row(name, net, width):
    return Row(name, "n", width, 8.0, *dummies("VSS", ["Q"] * 4, ["VSS", net, "VSS", net, "VSS"]), f"the output {net}")


# per finger width of each OTA's output, 4 fingers against the diode's 4 of 2 um at 2 uA
OUTPUT_WIDTHS = {"ota": 4.935, "ota2": 4.545, "ota_deglitcher": 4.485}
ROWS += [output_row(f"out_{design}", OUTPUTS[design], width) for design, width in OUTPUT_WIDTHS.items()]

# the ready counter last, next to its capacitors, so that u and T stay short and away from the reference
ROWS += [Row("ready_n", "n", 1.0, 0.35, *ready_n(), "the ready counter"),
         Row("ready_p", "p", 1.0, 1.0, *ready_p(), "the ready counter")]
COUNTER_CAPACITORS = ("CU", "CT")


CAPACITORS = [
    Capacitor("CA", "sa", "VSS", 19.3, "switched capacitor of the reference, charged from S in phase a"),
    Capacitor("CB", "sb", "VSS", 19.3, "switched capacitor of the reference, charged from S in phase b"),
    Capacitor("CS", "S", "VSS", 40.0, "reservoir at M2's source"),
    Capacitor("CG", "G", "VSS", 20.0, "holds the NMOS gate line of the reference against the switching"),
    Capacitor("CD", "D", "VDD", 20.0, "holds the PMOS gate line of the reference against the switching"),
    Capacitor("CQ", "Q", "VSS", 30.0, "with the output diode, the pole of the ripple filter"),
    Capacitor("CU", "u", "VSS", 5.0, "the step of the ready counter"),
    Capacitor("CT", "T", "VSS", 37.0, "the ready counter's integrating capacitor"),
]


def devices(row):
    """{(drain, gate, source): fingers} of a row; a finger whose gate and diffusions share one net is a dummy,
    and the two diffusions of a finger are sorted, so that a device's fingers in both directions add up."""
    found = {}
    for gate, left, right in zip(row.gates, row.diffusions, row.diffusions[1:]):
        if gate == left == right:
            continue
        drain, source = sorted((left, right))
        found[(drain, gate, source)] = found.get((drain, gate, source), 0) + 1
    return found


def schematic(name="bias"):
    lines = ["* bias cell: switched-capacitor PTAT reference, enable, start-up, ripple filter, ready, four outputs",
             "", f".subckt {name} {' '.join(PORTS)}"]
    count = 0
    for row in ROWS:
        lines += ["", f"* {row.name}: {row.about}"]
        bulk = "VSS" if row.kind == "n" else "VDD"
        for (drain, gate, source), fingers in devices(row).items():
            count += 1
            lines.append(f"XM{count} {drain} {gate} {source} {bulk} sky130_fd_pr__{row.kind}fet_01v8_lvt "
                         f"L={row.length:g} W={row.width * fingers:g} nf={fingers}")
    lines += ["", "* capacitors, top plate first"]
    for capacitor in CAPACITORS:
        lines.append(f"X{capacitor.name} {capacitor.top} {capacitor.bottom} {tech.MIM} W={capacitor.side:g} L={capacitor.side:g}")
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)


def ring_net(row):
    return "VSS" if row.kind == "n" else "VDD"


# the reference's nodes and the outputs, whose buses sit together next to the parts
QUIET = ["S", "G", "D", "Q", "IBIAS_VCMI", "IBIAS_DEG", "IBIAS_OTA2", "IBIAS_OTA"]


def bused_nets():
    """Every port and every other net that more than one part reaches, in the order of their buses.

    The quiet nets sit next to the parts, then VSS, the switched node sa, VDD, the other switched node sb and
    K, which is static while the cell runs, so that each switched node has a quiet neighbour on both sides,
    then the other switching nets. The order follows the description, never the hashing of a set, so that
    every build draws the same layout.
    """
    parts = [dict.fromkeys([*row.gates, *row.diffusions, ring_net(row)]) for row in ROWS]
    parts += [dict.fromkeys([part.top, part.bottom]) for part in CAPACITORS]
    counts = collections.Counter(net for part in parts for net in part)
    nets = [*PORTS, *(net for net, count in counts.items() if count > 1 and net not in PORTS)]
    middle = ["VSS", "sa", "VDD", "sb", "K"]
    rest = [net for net in nets if net not in QUIET and net not in middle]
    return [*(net for net in QUIET if net in nets), *(net for net in middle if net in nets), *rest]


def capacitor_order(capacitors):
    """The capacitors with those of one side spread apart, the most numerous side placed first at each step."""
    left = list(capacitors)
    order = []
    while left:
        sides = collections.Counter(part.side for part in left)
        last = order[-1].side if order else None
        side = max(sides, key=lambda value: (value != last, sides[value], value))
        chosen = next(part for part in left if part.side == side)
        order.append(chosen)
        left.remove(chosen)
    return order


def draw(layout, name="bias"):
    cell = layout.create_cell(name)
    rows = [mosfet.draw(layout, f"{name}_{row.name}", row.kind, row.width, row.length, row.gates, row.diffusions,
                        ring_net(row)) for row in ROWS]
    capacitors = {part.name: mim_cap.draw(layout, f"{name}_{part.name}", part.side, part.side) for part in CAPACITORS}
    for drawn, _ in capacitors.values():
        geo.strip_labels(drawn)

    # rows with their right edges on x = 0, the capacitors below them held back from the buses
    y = 0.0
    row_shifts = []
    for row in rows:
        box = row.cell.dbbox()
        row_shifts.append(db.DVector(tech.snap(-box.right), tech.snap(y - box.top)))
        geo.place(cell, row.cell, row_shifts[-1].x, row_shifts[-1].y)
        y -= box.height() + ROW_GAP

    # Capacitors of one side are kept their side plus the pitch allowance apart, because the layout check takes
    # closer ones for an array and wants a ring of dummies around them.
    capacitor_shifts, lowest = {}, {}
    counter = [part for part in CAPACITORS if part.name in COUNTER_CAPACITORS]
    for part in counter + capacitor_order([part for part in CAPACITORS if part not in counter]):
        drawn = capacitors[part.name][0]
        box = drawn.dbbox()
        capm_top = y - tech.MET3_AROUND_CAPM
        if part.side in lowest:
            capm_top = min(capm_top, lowest[part.side] - part.side - tech.CAPM_PITCH_EXTRA - 1.0)
        shift = db.DVector(tech.snap(-CAPM_CLEARANCE - box.right), tech.snap(capm_top + tech.MET3_AROUND_CAPM - box.top))
        geo.place(cell, drawn, shift.x, shift.y)
        capacitor_shifts[part.name] = shift
        lowest[part.side] = shift.y + box.top - tech.MET3_AROUND_CAPM - part.side
        y = shift.y + box.bottom - ROW_GAP

    buses = route.Buses(cell, bused_nets(), 1.0)

    # rows: every track of a bused net onto its bus
    for row, shift in zip(rows, row_shifts):
        for net, tracks in row.tracks.items():
            if net not in buses.x:
                continue
            for track in tracks:
                moved = track.moved(shift)
                buses.tap(net, moved.center().y, moved.right - 0.1)

    # capacitors: bottom plate through met2 under the plate, top plate on a met4 stub
    for part in CAPACITORS:
        ports, shift = capacitors[part.name][1], capacitor_shifts[part.name]
        bottom = ports["BOT"].moved(shift)
        geo.via(cell, 2, bottom.center().x, bottom.center().y)
        buses.tap(part.bottom, bottom.center().y, bottom.center().x)
        top = ports["TOP"].moved(shift)
        buses.tap(part.top, top.center().y, top.right - 0.5, metal=4)

    buses.draw(PORTS)
    return cell


def schematic_file(out=ROOT / "cells" / "bias.spice"):
    header = f"* Generated by {COMMAND} --schematic cells/bias.spice from the description in veelay/blocks/bias.py; do not edit."
    return header + "\n" + schematic()


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog=COMMAND, description="Writes the bias cell's schematic or layout.")
    parser.add_argument("--schematic", type=Path, help="writes the subcircuit here")
    parser.add_argument("--gds", type=Path, help="writes the layout here")
    args = parser.parse_args(argv)
    if not (args.schematic or args.gds):
        parser.error("give --schematic, --gds or both")
    if args.schematic:
        args.schematic.parent.mkdir(parents=True, exist_ok=True)
        args.schematic.write_text(schematic_file(args.schematic))
        print(args.schematic)
    if args.gds:
        layout = geo.new_layout()
        geo.save(layout, draw(layout), args.gds)
        print(args.gds)


if __name__ == "__main__":
    main()
