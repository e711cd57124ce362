"""VCMI buffer: a flipped voltage follower from a divider of VDD, and VCMQ, its quiet copy through an RC filter.

The follower MN1 and MN2 drive VCMI. Its gate comes from the divider's tap through MNS, a diode whose drop
cancels most of MN1's, so that VCMI sits near the tap (VDD / 5 plus the drop of MNS's current in the divider).
VCMQ follows VCMI through RQ and CQ, so that noise of the buffer and divider in band is common to both. One
description below gives the schematic; no layout is drawn yet.
"""

import dataclasses
from pathlib import Path

from .. import tech

ROOT = Path(__file__).resolve().parent.parent.parent
COMMAND = "python -m veelay.blocks.vcmi"
PORTS = ["VCMI", "VCMQ", "IBIAS", "VDD", "VSS"]
KINDS = ("n", "p", "r", "c")
MIN_LENGTH = 0.35


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nets: tuple
    width: float
    length: float
    fingers: int
    about: str


def divider(units, tap, length):
    """The divider's unit resistors from VDD down to VSS, the tap after the first units - 1 of them."""
    nets = ["VDD", *(f"d{index}" for index in range(1, units - 1)), tap, "VSS"]
    return [Device(f"RD{index}", "r", (top, bottom), 0.35, length, 1, "divider unit")
            for index, (top, bottom) in enumerate(zip(nets, nets[1:]), start=1)]


# MOS nets are (drain, gate, source), resistors (one end, other end), capacitors (top plate, bottom plate)
DEVICES = [
    # bias: the input diode, as the bias cell's wake bench loads IBIAS_VCMI, and its mirrors
    Device("MPIN", "p", ("IBIAS", "IBIAS", "VDD"), 4.0, 2.0, 2, "input diode of the bias cell's sink"),
    Device("MPF", "p", ("drive", "IBIAS", "VDD"), 4.0, 2.0, 20, "the follower's current, ten times IBIAS"),
    Device("MPS", "p", ("gate", "IBIAS", "VDD"), 4.0, 2.0, 1, "the level shift's current, half of IBIAS"),

    # The level shift's drop cancels most of MN1's. It is long and wide for its flicker noise, which VCMQ
    # carries in band with VCMI, and at 3 um its lower threshold puts VCMI near the tap.
    Device("MNS", "n", ("gate", "gate", "tap"), 4.0, 3.0, 1, "level shift diode"),

    # the flipped voltage follower
    Device("MN1", "n", ("drive", "gate", "VCMI"), 8.0, 0.5, 5, "follower"),
    Device("MN2", "n", ("VCMI", "drive", "VSS"), 4.0, 0.5, 1, "output sink, in the follower's loop"),

    # A resistor in series with CL puts a zero in the loop below its crossing, so that the loop rolls off
    # with one pole into the CO capacitors and its bandwidth, which sets the wideband noise, stays where RL puts it.
    Device("RL", "r", ("drive", "lead"), 0.35, 8.0, 1, "lead of the follower's loop"),
    Device("CL", "c", ("lead", "VSS"), 12.0, 12.0, 1, "lead of the follower's loop"),

    # decoupling
    # MPS charges CG at start-up, so a larger CG delays VCMI after IBIAS appears
    Device("CG", "c", ("gate", "VSS"), 30.0, 30.0, 1, "filters the divider and the level shift"),
    *(Device(f"CO{index}", "c", ("VCMI", "VSS"), 50.0, 50.0, 1, "the follower's output pole and its noise bandwidth")
      for index in range(1, 5)),

    # the quiet copy
    Device("RQ", "r", ("VCMI", "VCMQ"), 0.35, 0.7, 1, "quiet copy filter"),
    Device("CQ", "c", ("VCMQ", "VSS"), 50.0, 50.0, 1, "quiet copy filter, against the pairs' kick-back"),
] + divider(5, "tap", 10.0)


def check(devices=DEVICES):
    """Raises ValueError on a description that the generator cannot write as it stands."""
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise ValueError("two devices share a name")
    for device in devices:
        if device.kind not in KINDS:
            raise ValueError(f"{device.name} is of kind {device.kind!r}, not one of {', '.join(KINDS)}")
        if len(device.nets) != (3 if device.kind in "np" else 2):
            raise ValueError(f"{device.name} has {len(device.nets)} nets")
        if device.kind in "np" and device.length < MIN_LENGTH:
            raise ValueError(f"{device.name} is {device.length:g} um long, under {MIN_LENGTH:g} um")
        if device.width <= 0 or device.length <= 0 or device.fingers < 1:
            raise ValueError(f"{device.name} has no size")
    nets = {net for device in devices for net in device.nets}
    if missing := [port for port in PORTS if port not in nets]:
        raise ValueError(f"no device reaches {', '.join(missing)}")


def line(device):
    if device.kind in "np":
        drain, gate, source = device.nets
        bulk = "VSS" if device.kind == "n" else "VDD"
        return (f"X{device.name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device.kind}fet_01v8_lvt "
                f"L={device.length:g} W={device.width * device.fingers:g} nf={device.fingers}")
    if device.kind == "r":
        return f"X{device.name} {' '.join(device.nets)} VSS {tech.XHIGH_PO} W={device.width:g} L={device.length:g}"
    return f"X{device.name} {' '.join(device.nets)} {tech.MIM} W={device.width:g} L={device.length:g}"


def schematic(name="vcmi", devices=DEVICES):
    check(devices)
    lines = ["* VCMI buffer: flipped voltage follower from a divider of VDD, quiet copy VCMQ", "",
             f".subckt {name} {' '.join(PORTS)}"]
    about = None
    for device in devices:
        if device.about != about:
            lines += ["", f"* {device.about}"]
            about = device.about
        lines.append(line(device))
    lines += ["", f".ends {name}", ""]
    return "\n".join(lines)


def schematic_file():
    header = f"* Generated by {COMMAND} --schematic cells/vcmi.spice from the description in veelay/blocks/vcmi.py; do not edit."
    return header + "\n" + schematic()


def capacitance(device, area=2e-15, shrink=0.15):
    """A MIM capacitor's nominal value in F, as the kit's model computes it from its sides."""
    if device.kind != "c":
        raise ValueError(f"{device.name} is not a capacitor")
    return area * (device.width + shrink) * (device.length + shrink)


def device(name, devices=DEVICES):
    found = [part for part in devices if part.name == name]
    if len(found) != 1:
        raise ValueError(f"the description has {len(found)} devices {name}")
    return found[0]


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog=COMMAND, description="Writes the VCMI buffer's schematic.")
    parser.add_argument("--schematic", type=Path, required=True, help="writes the subcircuit here")
    args = parser.parse_args(argv)
    args.schematic.parent.mkdir(parents=True, exist_ok=True)
    args.schematic.write_text(schematic_file())
    print(args.schematic)


if __name__ == "__main__":
    main()
