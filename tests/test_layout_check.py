import subprocess
import sys

import klayout.db as db
import pytest

from veelay import build
from veelay import geometry as geo
from veelay import layout_check
from veelay import tech
from veelay.primitives import mim_cap, mosfet, resistor

UNIT = 2.0


@pytest.fixture
def layout():
    return geo.new_layout()


def cap_array(layout, columns, rows, live=(), missing=(), name="array"):
    """A grid of MIM units; every unit is a shorted dummy except those in `live`, and those in `missing` are left out."""
    cell = layout.create_cell(name)
    unit, ports = mim_cap.draw(layout, f"{name}_unit", UNIT, UNIT)
    pitch = unit.dbbox().width() + tech.CAPM_PITCH_EXTRA
    for i in range(columns):
        for j in range(rows):
            if (i, j) in missing:
                continue
            shift = db.DVector(i * pitch, j * pitch)
            geo.place(cell, unit, shift.x, shift.y)
            if (i, j) in live:
                continue

            # short the plates: via3 on the bottom plate's strip and met4 over to the top plate
            bottom, top = ports["BOT"].moved(shift).center(), ports["TOP"].moved(shift)
            geo.via(cell, 3, bottom.x, bottom.y)
            geo.box(cell, tech.MET4, bottom.x, bottom.y - 0.15, top.left + 0.1, bottom.y + 0.15)
    return cell, pitch, ports


def test_mim_units_gives_box_and_plate_nets(layout):
    cell, pitch, _ = cap_array(layout, 2, 1, live={(1, 0)})
    unit = layout.cell("array_unit")
    capm = next(unit.each_shape(layout.layer(*tech.CAPM))).dbox
    units = layout_check.mim_units(cell)
    assert [u.box for u in units] == [capm, capm.moved(db.DVector(pitch, 0))]
    assert units[0].shorted and units[0].top == units[0].bottom
    assert not units[1].shorted and units[1].top != units[1].bottom


def test_mim_units_names_nets_by_labels_of_the_cell(layout):
    cell, pitch, ports = cap_array(layout, 2, 1, live={(0, 0), (1, 0)})
    top, bottom = ports["TOP"].moved(db.DVector(pitch, 0)), ports["BOT"].moved(db.DVector(pitch, 0))
    geo.label(cell, tech.MET4, "C11_TOP", top.center().x, top.center().y)
    geo.label(cell, tech.MET3, "C11_BOT", bottom.center().x, bottom.center().y)
    units = layout_check.mim_units(cell)
    assert (units[1].top, units[1].bottom) == ("C11_TOP", "C11_BOT")

    # the unit cell's own TOP and BOT labels name nothing
    assert "TOP" not in (units[0].top, units[0].bottom) and units[0].top != units[0].bottom


def test_mim_units_reads_a_gds_and_orders_rows_from_the_bottom(layout, tmp_path):
    cell, pitch, _ = cap_array(layout, 2, 2, live={(0, 1)})
    path = tmp_path / "array.gds"
    geo.save(layout, cell, path)
    units = layout_check.mim_units(path)
    corners = [(round(u.box.left - units[0].box.left, 3), round(u.box.bottom - units[0].box.bottom, 3)) for u in units]
    assert corners == [(0, 0), (round(pitch, 3), 0), (0, round(pitch, 3)), (round(pitch, 3), round(pitch, 3))]
    assert [u.shorted for u in units] == [True, True, False, True]


def test_mim_units_of_a_missing_file_fails(tmp_path):
    with pytest.raises(layout_check.LayoutError, match="no such file"):
        layout_check.mim_units(tmp_path / "none.gds")


def write(layout, cell, tmp_path):
    path = tmp_path / f"{cell.name}.gds"
    geo.save(layout, cell, path)
    return path


def check(paths, capsys):
    code = layout_check.main([str(path) for path in paths])
    return code, capsys.readouterr().out


def row_with_dummies(layout, name="row"):
    return mosfet.draw(layout, name, "n", 1.0, 0.5, ["VSS", "G", "G", "VSS"], ["VSS", "VSS", "D", "S", "S"], "VSS")


def cut_tap(cell, *boxes):
    """Removes the tap under each box from the cell's guard ring."""
    layer = cell.layout().layer(*tech.TAP)
    tap = db.Region(cell.shapes(layer))
    for box in boxes:
        tap -= db.Region(box.to_itype(tech.DBU))
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(tap)


# rows

def test_row_with_ring_and_end_dummies_passes(layout, tmp_path, capsys):
    row = row_with_dummies(layout)
    code, out = check([write(layout, row.cell, tmp_path)], capsys)
    assert code == 0
    assert "pass" in out and "row: 1 MOSFET row of 4 gates, 1 in closed tap rings, 1 with end dummies" in out


@pytest.mark.parametrize("gates, diffusions, side", [
    (["G", "G", "VSS"], ["D", "S", "VSS", "VSS"], "left"),
    (["VSS", "G", "G"], ["VSS", "VSS", "D", "S"], "right"),
])
def test_live_finger_at_one_end_fails(gates, diffusions, side, layout, tmp_path, capsys):
    row = mosfet.draw(layout, "row", "n", 1.0, 0.5, gates, diffusions, "VSS")
    mosfet.label_tracks(row, ["D", "S"])
    code, out = check([write(layout, row.cell, tmp_path)], capsys)
    assert code == 1
    assert f"has no dummy finger at its {side} end (D and S" in out
    assert out.count("has no dummy finger") == 1


def test_end_finger_with_its_gate_on_another_net_is_a_dummy(layout, tmp_path, capsys):
    row = mosfet.draw(layout, "row", "n", 1.0, 0.5, ["VSS", "G", "VSS"], ["S", "S", "D", "D"], "VSS")
    code, out = check([write(layout, row.cell, tmp_path)], capsys)
    assert code == 0


def test_row_of_one_live_finger_fails_at_both_ends(layout, tmp_path, capsys):
    row = mosfet.draw(layout, "row", "n", 1.0, 0.5, ["G"], ["S", "D"], "VSS")
    mosfet.label_tracks(row, ["D", "S"])
    code, out = check([write(layout, row.cell, tmp_path)], capsys)
    assert code == 1
    assert "left end (S and D" in out and "right end (S and D" in out


def test_vertical_row_is_read_along_y(layout, tmp_path, capsys):
    top = layout.create_cell("turned")
    live = mosfet.draw(layout, "live", "n", 1.0, 0.5, ["G", "G", "VSS"], ["D", "S", "VSS", "VSS"], "VSS")
    geo.place(top, live.cell, rotation=90)
    code, out = check([write(layout, top, tmp_path)], capsys)
    assert code == 1
    assert "has no dummy finger at its bottom end" in out and "top end" not in out


def test_ring_with_one_side_open_fails(layout, tmp_path, capsys):
    row = row_with_dummies(layout)
    inner, outer = row.ring.inner, row.ring.outer
    cut_tap(row.cell, db.DBox(outer.left, inner.bottom, inner.left, inner.top))
    code, out = check([write(layout, row.cell, tmp_path)], capsys)
    assert code == 1
    assert "FAIL row: the row of 4 gates at" in out and "has no closed tap ring" in out


def test_ring_with_a_gap_of_one_grid_step_fails(layout, tmp_path, capsys):
    row = row_with_dummies(layout)
    inner, outer = row.ring.inner, row.ring.outer
    x = tech.snap(inner.center().x)
    cut_tap(row.cell, db.DBox(x, outer.top - 1.0, x + tech.GRID, outer.top + 1.0))
    code, out = check([write(layout, row.cell, tmp_path)], capsys)
    assert code == 1
    assert "has no closed tap ring" in out


def test_ring_closed_only_at_a_corner_point_fails(layout, tmp_path, capsys):
    row = row_with_dummies(layout)
    inner, outer = row.ring.inner, row.ring.outer
    cut_tap(row.cell, db.DBox(outer.left, outer.bottom, inner.left, inner.bottom))
    code, out = check([write(layout, row.cell, tmp_path)], capsys)
    assert code == 1
    assert "has no closed tap ring" in out


def test_ring_that_encloses_another_row_only_fails(layout, tmp_path, capsys):
    top = layout.create_cell("two")
    ringed = row_with_dummies(layout, "ringed")
    bare = row_with_dummies(layout, "bare")
    outer = bare.ring.outer
    cut_tap(bare.cell, outer.enlarged(1.0, 1.0))
    geo.place(top, ringed.cell)
    geo.place(top, bare.cell, 0, -20)
    code, out = check([write(layout, top, tmp_path)], capsys)
    assert code == 1
    assert "2 MOSFET rows of 4, 4 gates, 1 in closed tap rings" in out
    assert out.count("has no closed tap ring") == 1


# capacitor arrays

CENTRE = {(1, 1), (2, 1), (1, 2), (2, 2)}


def test_array_with_complete_dummy_ring_passes(layout, tmp_path, capsys):
    cell = cap_array(layout, 4, 4, live=CENTRE)[0]
    code, out = check([write(layout, cell, tmp_path)], capsys)
    assert code == 0
    assert "array: 0 MOSFET rows, 1 MIM array (4 x 4 grid, 16 units)" in out


@pytest.mark.parametrize("place", [(0, 0), (2, 0), (3, 3), (0, 2)])
def test_array_missing_one_dummy_fails(place, layout, tmp_path, capsys):
    cell = cap_array(layout, 4, 4, live=CENTRE, missing={place})[0]
    code, out = check([write(layout, cell, tmp_path)], capsys)
    assert code == 1
    assert f"misses the dummy unit at column {place[0] + 1}, row {place[1] + 1} of its ring" in out
    assert "4 x 4 grid, 15 units" in out


@pytest.mark.parametrize("place", [(0, 0), (3, 1)])
def test_array_with_a_live_unit_in_its_ring_fails(place, layout, tmp_path, capsys):
    cell = cap_array(layout, 4, 4, live=CENTRE | {place})[0]
    code, out = check([write(layout, cell, tmp_path)], capsys)
    assert code == 1
    assert f"has a live unit at column {place[0] + 1}, row {place[1] + 1} of its dummy ring" in out
    assert out.count("live unit") == 1


@pytest.mark.parametrize("column, shift", [(2, 0.5), (0, -0.5)])
def test_array_off_a_regular_grid_fails(column, shift, layout, tmp_path, capsys):
    cell, pitch, _ = cap_array(layout, 3, 3, missing={(column, 1)})
    unit = layout.cell("array_unit")
    geo.place(cell, unit, column * pitch + shift, pitch)
    code, out = check([write(layout, cell, tmp_path)], capsys)
    assert code == 1
    assert "has units off a regular grid" in out


@pytest.mark.parametrize("closer, found", [
    (tech.GRID, "1 MIM array (2 x 1 grid, 2 units)"),
    (0.0, "0 MIM arrays, 2 single MIM units"),
])
def test_units_join_an_array_below_a_side_plus_the_pitch_allowance(closer, found, layout, tmp_path, capsys):
    cell = layout.create_cell("pair_of_units")
    unit = mim_cap.draw(layout, "unit", UNIT, UNIT)[0]
    geo.place(cell, unit)
    geo.place(cell, unit, 2 * UNIT + tech.CAPM_PITCH_EXTRA - closer, 0)
    code, out = check([write(layout, cell, tmp_path)], capsys)
    assert code == 1
    assert found in out


def test_lone_mim_unit_is_not_an_array(layout, tmp_path, capsys):
    cell = cap_array(layout, 1, 1, live={(0, 0)})[0]
    code, out = check([write(layout, cell, tmp_path)], capsys)
    assert code == 1
    assert "0 MOSFET rows, 0 MIM arrays, 1 single MIM unit" in out
    assert "FAIL array: holds no MOSFET row and no MIM array to check" in out


# files

def test_cell_with_nothing_to_check_fails(layout, tmp_path, capsys):
    cell = resistor.draw(layout, "rz", 2.1)[0]
    code, out = check([write(layout, cell, tmp_path)], capsys)
    assert code == 1
    assert "holds no MOSFET row and no MIM array to check" in out


def test_missing_file_fails(tmp_path, capsys):
    code, out = check([tmp_path / "none.gds"], capsys)
    assert code == 1
    assert "none.gds: no such file" in out


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, out = check([path], capsys)
    assert code == 1
    assert "empty.gds: empty file" in out


def test_text_file_named_gds_fails(tmp_path, capsys):
    path = tmp_path / "text.gds"
    path.write_text("ota guard ring\n")
    code, out = check([path], capsys)
    assert code == 1
    assert "text.gds: not a GDS file" in out


def test_truncated_gds_fails(layout, tmp_path, capsys):
    path = write(layout, row_with_dummies(layout).cell, tmp_path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    code, out = check([path], capsys)
    assert code == 1
    assert "row.gds: unreadable GDS" in out


def test_gds_with_two_top_cells_fails(layout, tmp_path):
    row_with_dummies(layout, "first")
    row_with_dummies(layout, "second")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(layout_check.LayoutError, match="2 top cells, not one"):
        layout_check.load(path)


@pytest.mark.parametrize("order", [0, 1])
def test_one_failing_file_fails_the_run_in_either_order(order, layout, tmp_path, capsys):
    good = write(layout, row_with_dummies(layout).cell, tmp_path)
    paths = [good, tmp_path / "none.gds"]
    code, out = check(paths if order == 0 else paths[::-1], capsys)
    assert code == 1
    assert "layout check: 1 of 2 files pass" in out


# built cells

def test_every_built_cell_passes(tmp_path):
    subprocess.run([sys.executable, "-m", "veelay.build", "--out", str(tmp_path)], check=True, capture_output=True)
    paths = [tmp_path / f"{name}.gds" for name in build.CELLS]
    run = subprocess.run([sys.executable, "-m", "veelay.layout_check", *map(str, paths)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.count("pass ") == len(build.CELLS)
