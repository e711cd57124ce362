import collections
import re

import pytest

from veelay.blocks import switched
from veelay.filter import plan
from veelay.filter.model import GROUPS, WIRING

ROOT = switched.ROOT


@pytest.mark.parametrize("cell", list(switched.CELLS))
def test_committed_schematic_is_what_the_generator_gives(cell):
    assert (ROOT / "cells" / f"{cell}.spice").read_text() == switched.schematic_file(cell), "make filter-schematics rewrites it"


def instances(cell):
    text = switched.schematic(cell)
    return [line.split() for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("cell", list(switched.CELLS))
def test_no_instance_has_a_multiplier(cell):
    assert not re.search(r"(?i)\bm\s*=", switched.schematic(cell))


def test_every_capacitor_has_the_units_of_the_plan():
    groups = plan.read()
    found = collections.Counter()
    for cell in switched.CELLS:
        for words in instances(cell):
            if words[3] == "sky130_fd_pr__cap_mim_m3_1":
                found[words[0][1:].rsplit("_", 1)[0]] += 1
    expected = {name: count for group in groups.values() for name, count in group["counts"].items()}
    assert dict(found) == expected


def test_top_plates_face_the_virtual_grounds():
    for cell in switched.CELLS:
        for words in instances(cell):
            if words[3] == "sky130_fd_pr__cap_mim_m3_1":
                assert words[1].startswith("vg") or words[1].endswith("r"), words


def switch_nets(cell, name):
    """{(kind, phase): (first, second)} of the switches of one capacitor."""
    return {(words[0][1], words[0].rsplit("_", 1)[1]): (words[1], words[2], words[3])
            for words in instances(cell) if words[0][2:].rsplit("_", 1)[0] == name}


def test_switches_follow_the_wiring_of_the_model():
    for cell, description in switched.CELLS.items():
        for group in description["groups"]:
            for name in GROUPS[group]:
                wiring = WIRING[name]
                if wiring[0] == wiring[1]:
                    assert switch_nets(cell, name) == {}
                    continue
                left, right = f"{name.lower()}l", f"{name.lower()}r"
                for phase, (signal, ground) in zip(("P1", "P2"), wiring):
                    gate = switch_nets(cell, name)[("T", phase)]
                    assert gate == (switched.SIGNAL[signal], left, phase)
                    # the virtual-ground side opens on the early phase
                    nmos = switch_nets(cell, name)[("N", phase)]
                    assert nmos == (right, switched.GROUND[ground], f"{phase}E")


def test_c11_samples_vin_into_oa1_in_phase_2():
    nets = switch_nets("biquad", "C11")
    assert nets[("T", "P2")][0] == "VIN" and nets[("N", "P2")][1] == "vg1"


def test_hold_puts_each_output_at_vref_and_each_virtual_ground_at_vcmi():
    for cell in switched.CELLS:
        for words in instances(cell):
            if words[0].startswith("XTH_"):
                assert words[2:5] == ["VREF", "HOLD", "HOLDB"]
            if words[0].startswith("XNH_"):
                assert words[1].startswith("vg") and words[2:5] == ["VCMI", "HOLD", "HOLDB"]
    holds = [words[1] for cell in switched.CELLS for words in instances(cell) if words[0].startswith(("XTH_", "XNH_"))]
    assert sorted(holds) == sorted(["V1", "V2", "VOUT", "vg1", "vg2", "vg3"])


def test_each_ota_takes_the_quiet_copy_and_the_hold():
    for cell in switched.CELLS:
        amplifiers = [words for words in instances(cell) if words[0].startswith("XA_")]
        assert amplifiers and all(words[1] == "VCMQ" and words[5] == "HOLD" for words in amplifiers)


def test_a_plan_group_with_other_members_is_refused():
    groups = plan.read()
    groups["oa1"] = dict(groups["oa1"], counts={"C11": 8, "CA": 362})
    with pytest.raises(ValueError, match="oa1"):
        switched.schematic("biquad", groups)
