import re
from pathlib import Path

import klayout.db as db
import pytest

from veelay import geometry as geo
from veelay import switch_hand, tech
from veelay.primitives import tgate

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LOG = (CASES / "switch_hand_tt.txt").read_text()


@pytest.fixture
def layout():
    return geo.new_layout()


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))


def fingers(gates, diffusions):
    return list(zip(gates, diffusions, diffusions[1:]))


# finger pattern

@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("units", [1, 2, 3])
def test_dummies_are_half_the_main_switch_on_each_side(kind, units):
    phase, other = ("CK", "CKB") if kind == "n" else ("CKB", "CK")
    row = fingers(*tgate.pattern(kind, units, "A", "B"))
    main = [f for f in row if f[0] == phase]
    assert len(main) == 2 * units
    assert all({source, drain} == {"A", "B"} for _, source, drain in main)
    for terminal in ("A", "B"):
        assert row.count((other, terminal, terminal)) == units


@pytest.mark.parametrize("kind, rail", [("n", "VSS"), ("p", "VDD")])
def test_every_row_ends_in_a_shorted_finger(kind, rail):
    row = fingers(*tgate.pattern(kind, 2, "A", "B"))
    for gate, source, drain in (row[0], row[-1]):
        assert source == drain
    assert row[-1][0] == rail
    assert [f for f in row if f[0] == rail] == [row[-1]]


def test_nmos_and_pmos_rows_end_on_opposite_terminals():
    ends = [fingers(*tgate.pattern(kind, 2, near, far))[-1][1] for kind, near, far in tgate.rows("tg")]
    assert sorted(ends) == ["A", "B"]


@pytest.mark.parametrize("units", [0, -1, 1.5, "2"])
def test_bad_unit_count_is_refused(units):
    with pytest.raises(ValueError):
        tgate.pattern("n", units, "A", "B")


@pytest.mark.parametrize("bad", [dict(kind="x"), dict(units=0), dict(width=0.41), dict(length=0.34), dict(width=9.003)])
def test_bad_switch_is_refused(bad, layout):
    with pytest.raises(ValueError):
        tgate.draw(layout, "bad", **bad)


# drawn cell

@pytest.mark.parametrize("kind, rows", [("tg", 2), ("n", 1)])
def test_every_finger_is_drawn(kind, rows, layout):
    cell = tgate.draw(layout, "switch", kind)
    units = tgate.SIZES[kind]["units"]
    gates = region(cell, tech.POLY) & region(cell, tech.DIFF)
    assert gates.count() == rows * (4 * units + 1)
    for gate in gates.each():
        assert gate.bbox().height() * tech.DBU == pytest.approx(tgate.SIZES[kind]["width"])
        assert gate.bbox().width() * tech.DBU == pytest.approx(tgate.SIZES[kind]["length"])


@pytest.mark.parametrize("kind, rings", [("tg", 2), ("n", 1)])
def test_every_row_sits_in_a_closed_ring(kind, rings, layout):
    cell = tgate.draw(layout, "switch", kind)
    taps = region(cell, tech.TAP).merged()
    assert taps.count() == rings
    inside = db.Region()
    for ring in taps.each():
        assert ring.holes() == 1
        inside += db.Region(ring.bbox()) - db.Region(ring)
    assert (region(cell, tech.DIFF) - inside).is_empty()


def test_pmos_row_and_its_ring_sit_in_the_well(layout):
    cell = tgate.draw(layout, "tgate", "tg")
    well = region(cell, tech.NWELL)
    pmos = region(cell, tech.DIFF) & region(cell, tech.PSDM)
    assert not pmos.is_empty() and (pmos - well).is_empty()
    assert (region(cell, tech.DIFF) & region(cell, tech.NSDM) & well).is_empty()
    assert region(tgate.draw(layout, "nswitch", "n"), tech.NWELL).is_empty()


@pytest.mark.parametrize("kind", ["tg", "n"])
def test_ports_are_labelled_on_metal3(kind, layout):
    cell = tgate.draw(layout, "switch", kind)
    texts = {shape.text.string for shape in cell.shapes(layout.layer(*tech.MET3_LABEL)).each()}
    assert texts == set(tgate.PORTS[kind])
    for level in (tech.MET1_LABEL, tech.MET2_LABEL):
        assert not list(cell.begin_shapes_rec(layout.layer(*level)).each())


# schematic and bench against the generator

def devices(text, subcircuit):
    body = re.search(rf"(?ims)^\.subckt\s+{subcircuit}\s.*?^\.ends", text)[0]
    found = {}
    for line in re.findall(r"(?im)^x\S+\s.*$", body):
        words = line.split()
        sizes = dict(re.findall(r"(\w+)=(\S+)", line))
        key = (words[5], tuple(words[1:5]))
        found[key] = found.get(key, 0) + float(sizes["W"])
        assert float(sizes["L"]) == tgate.SIZES["tg"]["length"]
    return found


def test_schematic_holds_the_drawn_fingers():
    width, units = tgate.SIZES["tg"]["width"], tgate.SIZES["tg"]["units"]
    found = devices((ROOT / "cells/tgate.spice").read_text(), "tgate")
    nfet, pfet = tech.NFET, tech.PFET
    assert found == {
        (nfet, ("A", "CK", "B", "VSS")): 4 * units * width / 2,
        (pfet, ("A", "CKB", "B", "VDD")): 4 * units * width / 2,
        (nfet, ("A", "CKB", "A", "VSS")): units * width,
        (nfet, ("B", "CKB", "B", "VSS")): units * width,
        (pfet, ("A", "CK", "A", "VDD")): units * width,
        (pfet, ("B", "CK", "B", "VDD")): units * width,
        (nfet, ("A", "VSS", "A", "VSS")): width,
        (pfet, ("B", "VDD", "B", "VDD")): width,
    }


def test_bench_main_switches_are_those_of_the_schematic():
    schematic = devices((ROOT / "cells/tgate.spice").read_text(), "tgate")
    main = devices((ROOT / "benches/switch.sp").read_text(), "tgate_main")
    assert main == {key: value for key, value in schematic.items() if key[1][1] in ("CK", "CKB") and key[1][0] != key[1][2]}


def test_bench_nmos_switch_is_the_drawn_one():
    width, length, held = switch_hand.setup((ROOT / "benches/switch.sp").read_text())
    sizes = tgate.SIZES["n"]
    assert width == pytest.approx(2 * sizes["units"] * sizes["width"] * 1e-6)
    assert length == pytest.approx(sizes["length"] * 1e-6)
    assert held == pytest.approx(25e-15)
