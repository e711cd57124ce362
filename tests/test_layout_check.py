import klayout.db as db
import pytest

from veelay import geometry as geo
from veelay import layout_check
from veelay import tech
from veelay.primitives import mim_cap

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
