import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from veelay import geometry as geo
from veelay import layout_check
from veelay import tech
from veelay.blocks import ota

ROOT = Path(__file__).resolve().parent.parent
EDGES = Path(__file__).parent / "cases" / "ota_edges.toml"
SIZES_TEXT = (Path(__file__).parent / "cases" / "ota_sizes_first.toml").read_text()


def sizes_file(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def garbled(old, new):
    assert SIZES_TEXT.count(old) == 1, old
    return SIZES_TEXT.replace(old, new)


# schematic

def test_committed_schematic_is_the_one_written_from_the_sizes_file():
    assert (ROOT / "cells" / "ota.spice").read_text() == ota.schematic_file(), "make ota-schematic rewrites it"


def test_committed_deglitcher_schematic_is_the_one_written_from_the_sizes_file():
    out = ROOT / "cells" / "ota_deglitcher.spice"
    text = ota.schematic_file(design="ota_deglitcher", out=out)
    assert out.read_text() == text, "make ota-schematic rewrites it"
    assert re.search(r"(?m)^\.subckt ota_deglitcher INP INN OUT IBIAS HOLD VDD VSS$", text)


def test_schematic_says_it_is_generated_and_keeps_its_ports_and_names():
    text = ota.schematic_file()
    assert text.splitlines()[0] == ("* Generated from veelay/ota_sizes.toml by python -m veelay.blocks.ota "
                                    "--schematic cells/ota.spice; do not edit.")
    assert re.search(r"(?m)^\.subckt ota INP INN OUT IBIAS HOLD VDD VSS$", text)
    names = re.findall(r"(?m)^(X\w+) ", text)
    assert sorted(names) == sorted([f"XM{k}" for k in range(1, 15)] + ["XR1", "XC1"])
    assert " m=" not in text.lower()


def test_command_writes_the_schematic(tmp_path):
    out = tmp_path / "ota.spice"
    done = subprocess.run([sys.executable, "-m", "veelay.blocks.ota", "--schematic", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    written = out.read_text().splitlines()
    committed = (ROOT / "cells" / "ota.spice").read_text().splitlines()
    assert written[0].startswith("* Generated from veelay/ota_sizes.toml by python -m veelay.blocks.ota --schematic ")
    assert written[1:] == committed[1:]


def test_schematic_follows_the_sizes(tmp_path):
    path = sizes_file(tmp_path, garbled("second = { width = 4.0, length = 0.35, fingers = 12 }",
                                        "second = { width = 4.5, length = 0.4, fingers = 14 }"))
    text = ota.schematic_file(path)
    assert "XM6 OUT n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.4 W=63 nf=14" in text
    assert f"--sizes {path}" in text.splitlines()[0]


# garbled or missing sizes

GARBLED = {
    "no table": ("[ota]", "[otb]", "has no design ota"),
    "no part": ("cc = { side = 15.0 }\n", "", "[ota] misses cc"),
    "no width": ("pair = { width = 12.5, length", "pair = { length", "pair misses width"),
    "no bias branch": ("IBIAS = 2, tail = 8, OUT = 20", "IBIAS = 2, tail = 8", "bias fingers must be a table of IBIAS, tail, OUT"),
    "unknown key": ("rz = { length = 2.1 }", "rz = { length = 2.1, width = 0.35 }", "rz has unknown width"),
    "odd load": ("fingers = 4 }", "fingers = 3 }", "load fingers must be a whole multiple of 2"),
    "odd second": ("fingers = 12 }", "fingers = 13 }", "second fingers must be a whole multiple of 2"),
    "odd tail": ("tail = 8", "tail = 7", "bias fingers tail must be a whole multiple of 2"),
    "pair of 10": ("fingers = 8 }", "fingers = 10 }", "pair fingers must be a whole multiple of 4"),
    "pair of 6": ("fingers = 8 }", "fingers = 6 }", "pair fingers must be a whole multiple of 4"),
    "fingers as a float": ("fingers = 8 }", "fingers = 8.0 }", "pair fingers must be a whole multiple of 4, at least 4, not 8.0"),
    "off-grid width": ("width = 12.5", "width = 12.503", "pair width 12.503 um is off the 0.005 um grid"),
    "off-grid Cc": ("side = 15.0", "side = 15.002", "cc side 15.002 um is off the 0.005 um grid"),
    "width as text": ("width = 12.5", "width = '12.5'", "pair width must be a positive number of um"),
    "short gate": ("length = 0.35", "length = 0.3", "second length 0.3 um is below 0.35 um"),
    "short Rz": ("rz = { length = 2.1 }", "rz = { length = 0.5 }", "rz length 0.5 um is below 0.51 um"),
    "no bias current": ("ibias_ua = 2.0", "ibias_ua = 0", "ibias_ua must be a positive number"),
    "not TOML": ("[ota]", "[ota", "is not TOML"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_sizes_are_refused(case, tmp_path):
    old, new, says = GARBLED[case]
    path = sizes_file(tmp_path, garbled(old, new))
    with pytest.raises(ValueError, match=re.escape(str(path))) as raised:
        ota.read_sizes(path)
    assert says in str(raised.value)


@pytest.mark.parametrize("old, new", [
    ("width = 12.5", "width = 12.505"),
    ("rz = { length = 2.1 }", "rz = { length = 0.51 }"),
    ("side = 15.0", "side = 1"),
    ("fingers = 8 }", "fingers = 4 }"),
    ("fingers = 4 }", "fingers = 2 }"),
    ("tail = 8", "tail = 2"),
])
def test_sizes_at_the_limits_are_taken(old, new, tmp_path):
    assert ota.read_sizes(sizes_file(tmp_path, garbled(old, new)))


def test_missing_sizes_file_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no sizes file"):
        ota.read_sizes(tmp_path / "none.toml")


@pytest.mark.parametrize("part, key, value, says", [
    ("pair", "fingers", 10, "pair fingers must be a whole multiple of 4"),
    ("load", "fingers", 5, "load fingers must be a whole multiple of 2"),
    ("second", "width", 4.001, "second width 4.001 um is off the 0.005 um grid"),
    ("cc", "side", None, "cc misses side"),
])
def test_layout_sizes_refuses_a_bad_design(part, key, value, says):
    design = ota.read_sizes()
    design = {**design, part: dict(design[part])}
    if value is None:
        del design[part][key]
    else:
        design[part][key] = value
    with pytest.raises(ValueError, match=re.escape(says)):
        ota.layout_sizes(design)


def test_committed_sizes_pass():
    assert ota.layout_sizes(ota.read_sizes()) == ota.SIZES


def test_command_fails_on_a_garbled_file(tmp_path):
    path = sizes_file(tmp_path, garbled(*GARBLED["odd load"][:2]))
    out = tmp_path / "ota.spice"
    done = subprocess.run([sys.executable, "-m", "veelay.blocks.ota", "--sizes", str(path), "--schematic", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "load fingers must be a whole multiple of 2" in done.stderr
    assert not out.exists()


# layout over the optimiser's range

VARIANTS = ["smallest", "largest", "wide_pair", "wide_second"]


@pytest.fixture(scope="module", params=VARIANTS)
def drawn(request):
    design = ota.read_sizes(EDGES, request.param)
    layout = geo.new_layout()
    cell = ota.draw(layout, "ota", ota.layout_sizes(design))
    return design, layout_check.flat_copy(cell)


def port_nets(layout):
    """{label: name of the met3 net under it} of each port label that sits on a pin."""
    cell = layout.top_cell()
    nets = layout_check.Connectivity(layout)
    pins = db.Region(cell.begin_shapes_rec(layout.layer(*tech.MET3_PIN)))
    found = {}
    for text in db.Texts(cell.begin_shapes_rec(layout.layer(*tech.MET3_LABEL))).each():
        spot = db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))
        if not pins.interacting(spot).is_empty():
            point = db.DPoint(text.position().x * layout.dbu, text.position().y * layout.dbu)
            found[text.string] = layout_check.name(nets.net("met3", point))
    return found


def test_edge_variant_labels_each_port_on_its_own_net(drawn):
    assert port_nets(drawn[1]) == {port: port for port in ota.PORTS}


def test_port_check_sees_two_buses_shorted():
    drawn_layout = geo.new_layout()
    layout = layout_check.flat_copy(ota.draw(drawn_layout, "ota"))
    top = layout.top_cell()
    box = top.dbbox()
    geo.box(top, tech.MET3, 1.0, box.bottom, 2.2, box.top)
    found = port_nets(layout)
    assert found["INP"] == found["INN"] != "INP"


def test_edge_variant_draws_every_finger_and_passes_the_layout_check(drawn):
    design, layout = drawn
    cell = layout.top_cell()
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*tech.POLY))) & db.Region(cell.begin_shapes_rec(layout.layer(*tech.DIFF)))
    # each of the four rows has a dummy at both ends
    fingers = (sum(design["bias"]["fingers"].values()) + 2 * design["pair"]["fingers"]
               + 2 * design["load"]["fingers"] + design["second"]["fingers"])
    hold = sum(len(gates) for _, _, _, gates, _ in ota.HOLD_ROWS.values())
    assert gates.count() == fingers + 4 * 2 + hold
    found, problems = layout_check.check_cell(layout)
    assert problems == [], found
    assert "7 in closed tap rings, 7 with end dummies" in found
    assert "1 single MIM unit" in found


# hold input

def schematic_devices(text):
    """{instance: (drain, gate, source, bulk, model)} of the MOSFET lines of a schematic."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            found[fields[0]] = tuple(fields[1:6])
    return found


@pytest.mark.parametrize("name", ["ota", "ota2", "ota_deglitcher"])
def test_hold_devices_are_in_every_schematic_with_their_nets(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    assert re.search(rf"(?m)^\.subckt {name} INP INN OUT IBIAS HOLD VDD VSS$", text)
    devices = schematic_devices(text)
    nfet, pfet = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
    assert devices["XM7"] == ("OUT", "nb", "VDD", "VDD", pfet)
    assert devices["XM9"] == ("n2", "HOLD", "VSS", "VSS", nfet)
    assert devices["XM10"] == ("nb", "holdb", "VDD", "VDD", pfet)
    assert devices["XM11"] == ("nb", "holdb", "IBIAS", "VSS", nfet)
    assert devices["XM12"] == ("nb", "HOLD", "IBIAS", "VDD", pfet)
    assert devices["XM13"] == ("holdb", "HOLD", "VSS", "VSS", nfet)
    assert devices["XM14"] == ("holdb", "HOLD", "VDD", "VDD", pfet)
    # the bias diode and the tail stay on IBIAS
    assert devices["XM8"][:2] == ("IBIAS", "IBIAS") and devices["XM5"][:2] == ("tail", "IBIAS")


def test_hold_devices_take_the_fingers_and_sizes_of_their_rows():
    lines = {line.split()[0]: line for line in ota.schematic_file().splitlines() if line.startswith("XM")}
    assert "L=0.35 W=0.84 nf=2 " in lines["XM9"]
    assert "L=1 W=0.42 nf=1 " in lines["XM10"]
    assert "L=0.35 W=2 nf=2 " in lines["XM11"]
    assert "L=1 W=0.84 nf=2 " in lines["XM12"]
    assert ota.hold_fingers() == {"XM9": ("hold_n", 2), "XM10": ("hold_p", 1), "XM11": ("hold_pass", 2),
                                  "XM12": ("hold_p", 2), "XM13": ("hold_n", 2), "XM14": ("hold_p", 2)}


@pytest.mark.parametrize("row, gates, diffusions, says", [
    ("hold_n", ["VSS", "HOLD", "VDD", "VSS"], ["VSS", "VSS", "n2", "holdb", "VSS"], "which is no hold device"),
    ("hold_pass", ["VSS", "HOLD", "n2"], ["VSS", "VSS", "n2", "n2"], "drawn in rows"),
    ("hold_pass", ["IBIAS", "IBIAS"], ["IBIAS", "IBIAS", "IBIAS"], "no finger of XM11"),
])
def test_hold_rows_refuse_a_stray_a_doubled_or_a_missing_device(row, gates, diffusions, says):
    rows = dict(ota.HOLD_ROWS)
    kind, width, length, _, _ = rows[row]
    rows[row] = (kind, width, length, gates, diffusions)
    with pytest.raises(ValueError, match=says):
        ota.hold_fingers(rows)


def test_xm7_fingers_take_nb_in_the_bias_row():
    layout = geo.new_layout()
    row = ota.mirror.draw(layout, "bias", **ota.SIZES["bias"])
    fingers = ota.read_sizes()["bias"]["fingers"]
    assert row.fingers == {"IBIAS": fingers["IBIAS"] + fingers["tail"], "nb": fingers["OUT"]}
    assert "nb" in row.tracks
