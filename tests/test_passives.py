import klayout.db as db
import pytest

from veelay import geometry as geo
from veelay import tech
from veelay.primitives import mim_cap, resistor


def region(cell, pair):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*pair)))


def dbu(value):
    return round(value / tech.DBU)


def labels(cell, pair):
    return {shape.text_string for shape in cell.shapes(cell.layout().layer(*pair)).each(db.Shapes.STexts)}


# Each fixture holds its layout until the test ends, because klayout destroys the cells with it.
@pytest.fixture
def cap():
    layout = geo.new_layout()
    yield mim_cap.draw(layout, "cap", 10.0, 7.5)


@pytest.fixture
def res():
    layout = geo.new_layout()
    yield resistor.draw(layout, "res", 2.74)


# mim capacitor

def test_capm_has_the_asked_size(cap):
    box = region(cap[0], tech.CAPM).bbox()
    assert (box.width(), box.height()) == (dbu(10.0), dbu(7.5))


def test_met3_encloses_capm_by_the_rule(cap):
    met3, capm = region(cap[0], tech.MET3), region(cap[0], tech.CAPM)
    assert (capm - met3).is_empty()
    assert met3.enclosing_check(capm, dbu(tech.MET3_AROUND_CAPM)).is_empty()


def test_via3_lies_inside_capm_and_under_met4(cap):
    via3, capm, met4 = (region(cap[0], layer) for layer in (tech.VIA3, tech.CAPM, tech.MET4))
    assert via3.count() > 0
    assert (via3 - capm.sized(-dbu(tech.CAPM_AROUND_VIA3))).is_empty()
    assert (via3 - met4.sized(-dbu(tech.MET4_AROUND_VIA3))).is_empty()


def test_cap_ports_are_labelled_on_their_metal(cap):
    cell, ports = cap
    assert labels(cell, tech.MET4_LABEL) == {"TOP"}
    assert labels(cell, tech.MET3_LABEL) == {"BOT"}
    bottom = db.Region(ports["BOT"].to_itype(tech.DBU))
    assert (bottom & region(cell, tech.CAPM)).is_empty()
    assert (bottom - region(cell, tech.MET3)).is_empty()


@pytest.mark.parametrize("width, length", [(0.9, 5.0), (5.0, 0.5), (5.0, 5.001)])
def test_cap_sizes_off_the_rules_raise(width, length):
    with pytest.raises(ValueError):
        mim_cap.draw(geo.new_layout(), "cap", width, length)


# poly resistor

def test_body_length_equals_the_asked_length(res):
    body = region(res[0], tech.POLY_RES).bbox()
    assert (body.width(), body.height()) == (dbu(2.74), dbu(0.35))


def test_contacts_fill_each_head(res):
    cell, ports = res
    body = region(cell, tech.POLY_RES)
    contacts = region(cell, tech.LICON)
    assert contacts.count() == 2
    for contact in contacts.each():
        box = contact.bbox()
        assert (box.width(), box.height()) == (dbu(tech.PRES_CONTACT_LENGTH), dbu(tech.PRES_CONTACT_WIDTH))
    assert (contacts & body).is_empty()
    assert (contacts - region(cell, tech.POLY)).is_empty()


def test_implants_cover_the_poly(res):
    poly = region(res[0], tech.POLY)
    for layer in (tech.NPC, tech.PSDM, tech.URPM):
        assert (poly - region(res[0], layer)).is_empty()
    assert region(res[0], tech.URPM).bbox().height() >= dbu(tech.URPM_WIDTH)


def test_res_ports_are_labelled_on_met1(res):
    cell, ports = res
    assert labels(cell, tech.MET1_LABEL) == {"PLUS", "MINUS"}
    assert ports["PLUS"].right < ports["MINUS"].left


@pytest.mark.parametrize("length, width", [(0.0, 0.35), (-3.0, 0.35), (0.5, 0.35), (2.0, 0.3), (2.0, 0.5)])
def test_res_sizes_off_the_rules_raise(length, width):
    with pytest.raises(ValueError):
        resistor.draw(geo.new_layout(), "res", length, width)
