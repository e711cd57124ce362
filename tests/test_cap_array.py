import os
import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from veelay import cap_report
from veelay import geometry as geo
from veelay import layout_check
from veelay import tech
from veelay.filter import plan
from veelay.primitives import cap_array

ROOT = Path(__file__).resolve().parents[1]
GROUPS = plan.read()


def region(cell, pair):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*pair)))


def labels(cell, pair):
    return {shape.text_string for shape in cell.shapes(cell.layout().layer(*pair)).each(db.Shapes.STexts)}


# Each fixture holds its layout until the test ends, because klayout destroys the cells with it.
@pytest.fixture(scope="module", params=list(GROUPS))
def drawn(request):
    entry = GROUPS[request.param]
    layout = geo.new_layout()
    cell, placement = cap_array.draw(layout, "cap_array", entry["counts"], entry["side_um"])
    yield entry, cell, placement, layout_check.mim_units(cell)


def live_units(units):
    return [unit for unit in units if not unit.shorted]


# placement

@pytest.mark.parametrize("counts", [
    {"A": 1}, {"A": 2}, {"A": 1, "B": 25}, {"A": 3, "B": 5, "C": 7, "D": 40}, {"A": 4, "B": 4}, {"A": 9, "B": 9, "C": 9},
    {"A": 6, "B": 1, "C": 11, "D": 13, "E": 200},
])
def test_placement_centres_every_capacitor(counts):
    placement = cap_array.arrange(counts, 2.0)
    assert Counter(placement.cells.values()) == Counter(counts)
    for net in counts:
        keys = [key for key, name in placement.cells.items() if name == net]
        assert sum(i for i, _ in keys) == 0 and sum(j for _, j in keys) == 0
    assert placement.rows % 2 == 1 and placement.columns % 2 == 1


@pytest.mark.parametrize("group", list(GROUPS))
def test_each_row_holds_at_most_two_capacitors(group):
    placement = cap_array.arrange(GROUPS[group]["counts"], GROUPS[group]["side_um"])
    for row in range(-(placement.rows // 2), placement.rows // 2 + 1):
        assert len(placement.row_nets(row) - {placement.filler}) <= 1


def test_a_single_unit_takes_the_centre():
    placement = cap_array.arrange({"C21": 1, "C22": 25}, 10.96)
    assert placement.cells[(0, 0)] == "C21"


def test_check_placement_catches_an_off_centre_unit():
    placement = cap_array.arrange({"A": 2, "B": 20}, 2.0)
    moved = dict(placement.cells)
    key = next(key for key, net in moved.items() if net == "A")
    free = next((i, j) for i in range(placement.rows) for j in range(placement.columns) if (i, j) not in moved)
    moved[free] = moved.pop(key)
    with pytest.raises(AssertionError, match="not centred"):
        cap_array.check_placement(cap_array.Placement(placement.rows, placement.columns, moved, "B"), {"A": 2, "B": 20})


# refusals

@pytest.mark.parametrize("counts, side, message", [
    ({}, 3.0, "at least one capacitor"),
    ({"C11": 0, "CA": 10}, 3.0, "at least one"),
    ({"C11": 2.5, "CA": 10}, 3.0, "whole number"),
    ({"C11": 2, "CA": 10}, 0.995, "below"),
    ({"C11": 2, "CA": 10}, 3.712, "off the"),
    ({"C11": 1, "C12": 1, "CA": 10}, 3.0, "only one unit"),
])
def test_generator_refuses(counts, side, message):
    with pytest.raises(ValueError, match=message):
        cap_array.draw(geo.new_layout(), "cap_array", counts, side)


def test_the_smallest_side_is_drawn():
    layout = geo.new_layout()
    cell, _ = cap_array.draw(layout, "cap_array", {"C11": 3, "CA": 20}, tech.CAPM_WIDTH)
    assert len(layout_check.mim_units(cell)) > 23


# drawn arrays of the plan's groups

def test_units_per_capacitor_follow_the_plan(drawn):
    entry, _, _, units = drawn
    found = Counter((unit.top, unit.bottom) for unit in live_units(units))
    assert found == Counter({(f"{name}_TOP", f"{name}_BOT"): count for name, count in entry["counts"].items()})


def test_drawn_centroids_are_exact(drawn):
    entry, _, _, units = drawn
    centre = db.DBox()
    for unit in units:
        centre += unit.box
    for name in entry["counts"]:
        mine = [unit.box.center() for unit in units if unit.top == f"{name}_TOP"]
        x = sum(round(point.x / tech.DBU) for point in mine) - len(mine) * round(centre.center().x / tech.DBU)
        y = sum(round(point.y / tech.DBU) for point in mine) - len(mine) * round(centre.center().y / tech.DBU)
        assert (x, y) == (0, 0)


def test_dummy_ring_is_complete_and_on_vss(drawn):
    _, cell, placement, units = drawn
    arrays, singles = layout_check.arrays_of(units, tech.DBU)
    assert not singles and len(arrays) == 1
    array = arrays[0]
    assert (array.columns, array.rows) == (placement.columns + 2, placement.rows + 2)
    assert array.problems == []
    dummies = [unit for unit in units if unit.shorted]
    assert {unit.top for unit in dummies} == {"VSS"}
    assert len(dummies) == len(units) - len(placement.cells)


def test_ports_are_labelled_on_met3(drawn):
    entry, cell, _, _ = drawn
    ports = {f"{name}_{plate}" for name in entry["counts"] for plate in ("TOP", "BOT")} | {"VSS"}
    assert labels(cell, tech.MET3_LABEL) == ports
    assert not labels(cell, tech.MET4_LABEL) and not labels(cell, tech.MET2_LABEL)


def test_capm_pitch_is_the_rule_spacing(drawn):
    entry, _, _, units = drawn
    side = entry["side_um"]
    lefts = sorted({round(unit.box.left, 3) for unit in units})
    bottoms = sorted({round(unit.box.bottom, 3) for unit in units})
    assert lefts[1] - lefts[0] == pytest.approx(side + cap_array.PITCH_X_EXTRA)
    assert bottoms[1] - bottoms[0] == pytest.approx(side + 2 * tech.MET3_AROUND_CAPM + 1.2)


def test_no_via2_or_via3_lands_near_capm(drawn):
    _, cell, _, _ = drawn
    capm = region(cell, tech.CAPM)
    for via in (tech.VIA2, tech.VIA3):
        outside = region(cell, via) - capm
        assert outside.separation_check(capm, round(0.14 / tech.DBU)).is_empty()


# schematic

def test_committed_schematic_is_the_one_written_from_the_plan():
    entry = GROUPS["oa1"]
    text = cap_array.schematic("cap_array", "oa1", entry["counts"], entry["side_um"])
    assert (ROOT / "cells" / "cap_array.spice").read_text() == text
    assert text.count(tech.MIM) == sum(entry["counts"].values())
    assert " m=" not in text.lower()


# centroid and capacitance report

OA1 = GROUPS["oa1"]
UNIT_F = OA1["unit_nom_ff"] * 1e-15


def centred(**errors):
    return {name: cap_report.Centroid(count, errors.get(name, 0.0), 0.0) for name, count in OA1["counts"].items()}


def exact(**scale):
    return {name: cap_report.Capacitance(count * UNIT_F * scale.get(name, 1.0), count * UNIT_F)
            for name, count in OA1["counts"].items()}


def judged(found=None, caps=None):
    return cap_report.judge(OA1, "C11", found or centred(), caps or exact())


def test_report_passes_an_exact_array():
    lines, problems = judged()
    assert problems == []
    assert any(line.startswith("CA/C11") for line in lines)


@pytest.mark.parametrize("error, fails", [(0.0049, False), (0.0051, True)])
def test_centroid_limit(error, fails):
    _, problems = judged(found=centred(C12=error))
    assert bool(problems) == fails
    assert all("centroid of C12" in problem for problem in problems)


@pytest.mark.parametrize("first, second, worst", [(0.003, 0.001, "C11"), (0.001, 0.003, "C12")])
def test_worst_centroid_is_named(first, second, worst):
    lines, _ = judged(found=centred(C11=first, C12=second))
    assert f"worst centroid error: {worst}, 0.0030 um (limit 0.005 um)" in lines


def test_a_unit_count_off_the_plan_fails():
    found = centred()
    found["CA"] = cap_report.Centroid(361, 0.0, 0.0)
    _, problems = judged(found=found)
    assert problems == ["CA has 361 units in the layout against 362 in the plan"]


@pytest.mark.parametrize("scale, fails", [(1.0049, False), (1.0051, True), (0.9949, True)])
def test_ratio_tolerance(scale, fails):
    _, problems = judged(caps=exact(C12=scale))
    assert bool(problems) == fails


@pytest.mark.parametrize("c12, ca, worst", [(1.004, 1.002, "C12/C11, +0.400%"), (1.002, 0.996, "CA/C11, -0.400%")])
def test_worst_ratio_is_named(c12, ca, worst):
    lines, _ = judged(caps=exact(C12=c12, CA=ca))
    assert f"worst ratio error: {worst} (limit 0.5%)" in lines


@pytest.mark.parametrize("factor, fails", [(1.0099, False), (1.0101, True), (0.9899, True), (2.0, True)])
def test_mim_tolerance(factor, fails):
    caps = exact()
    caps["C11"] = cap_report.Capacitance(caps["C11"].total, caps["C11"].mim * factor)
    _, problems = judged(caps=caps)
    assert bool(problems) == fails


def test_mim_check_catches_the_edge_term_taken_off():
    side, dw, ca = OA1["side_um"], tech.MIM_DW["nom"], tech.MIM_CA["nom"]
    caps = exact()
    caps["C11"] = cap_report.Capacitance(caps["C11"].total, 8 * ca * (side - dw) ** 2)
    _, problems = judged(caps=caps)
    assert any("MIM devices of C11" in problem for problem in problems)


def test_unit_figure_of_the_plan_is_the_kits_formula():
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice").read_text()
    kit = {name: float(value) for name, value in re.findall(r"\.param (sw_cap_mim_\w+) = \{([-0-9.e]+)", text)}
    assert kit["sw_cap_mim_ca"] == tech.MIM_CA["nom"]
    assert kit["sw_cap_mim_dw"] * 1e6 == pytest.approx(tech.MIM_DW["nom"])
    side = OA1["side_um"]
    assert OA1["unit_nom_ff"] == pytest.approx(2.0 * (side + 0.15) ** 2, abs=5e-4)


@pytest.fixture(scope="module")
def oa1_units():
    layout = geo.new_layout()
    cell, _ = cap_array.draw(layout, "cap_array", OA1["counts"], OA1["side_um"])
    yield layout_check.mim_units(cell)


def test_centroids_of_the_drawn_array_are_zero(oa1_units):
    found, dummies = cap_report.centroids(oa1_units, OA1["counts"])
    assert {name: (c.units, c.dx, c.dy) for name, c in found.items()} == {
        name: (count, 0.0, 0.0) for name, count in OA1["counts"].items()}
    assert dummies == len(oa1_units) - sum(OA1["counts"].values())


def test_a_moved_unit_shifts_the_centroid_past_the_limit(oa1_units):
    units = list(oa1_units)
    index = next(k for k, unit in enumerate(units) if unit.top == "C11_TOP")
    moved = units[index]
    units[index] = layout_check.MimUnit(moved.box.moved(db.DVector(0.048, 0.0)), moved.top, moved.bottom, moved.shorted)
    found, _ = cap_report.centroids(units, OA1["counts"])
    assert found["C11"].dx == pytest.approx(0.006)
    _, problems = cap_report.judge(OA1, "C11", found, exact())
    assert problems and "centroid of C11" in problems[0]


def test_a_unit_with_plates_of_two_capacitors_fails(oa1_units):
    units = list(oa1_units)
    index = next(k for k, unit in enumerate(units) if unit.top == "C11_TOP")
    units[index] = layout_check.MimUnit(units[index].box, "C11_TOP", "CA_BOT", False)
    with pytest.raises(cap_report.ReportError, match="C11_TOP and CA_BOT"):
        cap_report.centroids(units, OA1["counts"])


def test_no_units_fails():
    with pytest.raises(cap_report.ReportError, match="no capm"):
        cap_report.centroids([], OA1["counts"])


SMALL = {"C11": 2, "CA": 5}


def small_netlist(tmp_path, extra=()):
    text = cap_array.schematic("cap_array", "oa1", SMALL, OA1["side_um"])
    text = text.replace(".ends cap_array", "\n".join([*extra, ".ends cap_array"]))
    path = tmp_path / "cap_array.spice"
    path.write_text(text)
    return path


def test_capacitance_is_measured_between_the_plates_of_each_capacitor(tmp_path):
    # 1 fF of wiring across C11 and 2 fF from C11's top plate to CA's bottom plate, which is no part of either
    path = small_netlist(tmp_path, ["Cw0 C11_BOT C11_TOP 1f", "Cw1 C11_TOP CA_BOT 2f"])
    caps = cap_report.capacitances(path, SMALL)
    assert caps["C11"].mim == pytest.approx(2 * UNIT_F, rel=1e-4)
    assert caps["C11"].total - caps["C11"].mim == pytest.approx(1e-15, rel=1e-3)
    assert caps["CA"].total == pytest.approx(5 * UNIT_F, rel=1e-4)
    assert caps["CA"].mim == pytest.approx(caps["CA"].total, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("* not a netlist\nR1 a b 1k\n", "not a SPICE subcircuit"),
    (".subckt cap_array C11_TOP C11_BOT VSS\n.ends cap_array\n", "no port CA_TOP, CA_BOT"),
    (".subckt cap_array C11_TOP C11_BOT CA_TOP CA_BOT\nR1 C11_TOP CA_TOP 1k\n.ends cap_array\n", "holds no"),
])
def test_unreadable_netlists_fail(tmp_path, text, message):
    path = tmp_path / "cap_array.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(cap_report.ReportError, match=message):
        cap_report.capacitances(path, SMALL)


def test_a_netlist_that_ngspice_refuses_fails(tmp_path):
    path = small_netlist(tmp_path, ["Xbad C11_TOP CA_TOP no_such_model"])
    with pytest.raises(cap_report.ReportError, match="ngspice did not measure"):
        cap_report.capacitances(path, SMALL)


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(cap_report.ReportError, match="PDK_ROOT"):
        cap_report.capacitances(small_netlist(tmp_path), SMALL)
    with pytest.raises(cap_report.ReportError, match="no such file"):
        cap_report.capacitances(small_netlist(tmp_path), SMALL, pdk_root=str(tmp_path / "nokit"))


def test_a_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cap_report.ReportError, match="ngspice is not on the PATH"):
        cap_report.capacitances(small_netlist(tmp_path), SMALL)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    layout = geo.new_layout()
    cell, _ = cap_array.draw(layout, "cap_array", OA1["counts"], OA1["side_um"])
    geo.save(layout, cell, folder / "cap_array.gds")
    (folder / "cap_array.spice").write_text(cap_array.schematic("cap_array", "oa1", OA1["counts"], OA1["side_um"]))
    return folder


def test_command_passes_the_array_against_its_own_schematic(built, capsys):
    assert cap_report.main([str(built / "cap_array.gds"), str(built / "cap_array.spice")]) == 0
    out = capsys.readouterr().out
    assert "worst centroid error: C11, 0.0000 um" in out and out.rstrip().endswith("cap report: pass")


@pytest.mark.parametrize("damage, message", [
    ("no_gds", "no such file"),
    ("text_gds", "not a GDS file"),
    ("no_plan", "does not exist"),
    ("garbled_plan", "not a capacitor plan"),
    ("group", "no group"),
])
def test_command_fails_on_a_missing_or_garbled_input(built, tmp_path, capsys, damage, message):
    gds, netlist, plan_path, group = built / "cap_array.gds", built / "cap_array.spice", plan.PLAN, "oa1"
    if damage == "no_gds":
        gds = tmp_path / "none.gds"
    elif damage == "text_gds":
        gds = tmp_path / "text.gds"
        gds.write_text("not a layout\n")
    elif damage == "no_plan":
        plan_path = tmp_path / "none.toml"
    elif damage == "garbled_plan":
        plan_path = tmp_path / "plan.toml"
        plan_path.write_text("[[group]\nname = ")
    else:
        group = "oa3"
    assert cap_report.main([str(gds), str(netlist), "--group", group, "--plan", str(plan_path)]) == 1
    assert message in capsys.readouterr().out


def test_unit_strip_is_the_asked_width():
    layout = geo.new_layout()
    cell, ports = cap_array.mim_cap.draw(layout, "unit", 3.71, 3.71, strip=cap_array.STRIP)
    capm = region(cell, tech.CAPM).bbox()
    assert ports["BOT"].width() == pytest.approx(cap_array.STRIP)
    assert capm.left * tech.DBU == pytest.approx(cap_array.STRIP + tech.MET3_AROUND_CAPM)
