import dataclasses
from pathlib import Path

import pytest

from veelay.blocks import vcmi

ROOT = Path(__file__).parent.parent
SCHEMATIC = (ROOT / "cells" / "vcmi.spice").read_text()


def test_committed_schematic_is_what_the_description_gives():
    assert (ROOT / "cells" / "vcmi.spice").read_text() == vcmi.schematic_file(), "make vcmi-schematic rewrites it"


def test_input_diode_is_the_wake_bench_load():
    assert "XMPIN IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2\n" in SCHEMATIC


def test_level_shift_and_follower_are_fed_from_one_mirror():
    for name in ("MPIN", "MPF", "MPS"):
        device = vcmi.device(name)
        assert (device.nets[1], device.nets[2], device.width, device.length) == ("IBIAS", "VDD", 4.0, 2.0), name
    assert vcmi.device("MPF").fingers == 10 * vcmi.device("MPIN").fingers


@pytest.mark.parametrize("damage, message", [
    ("twin", "share a name"),
    ("short", "under 0.35 um"),
    ("kind", "not one of"),
    ("nets", "has 2 nets"),
    ("port", "no device reaches VCMQ"),
])
def test_damaged_description_fails(damage, message):
    devices = list(vcmi.DEVICES)
    first = devices[0]
    if damage == "twin":
        devices.append(first)
    elif damage == "short":
        devices[0] = dataclasses.replace(first, length=0.3)
    elif damage == "kind":
        devices[0] = dataclasses.replace(first, kind="q")
    elif damage == "nets":
        devices[0] = dataclasses.replace(first, nets=first.nets[:2])
    else:
        devices = [device for device in devices if "VCMQ" not in device.nets]
    with pytest.raises(ValueError, match=message):
        vcmi.schematic(devices=devices)
