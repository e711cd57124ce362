import os
from pathlib import Path

import pytest

from veelay import resistor_tc, spice

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"))

MODEL = """.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
rbody t1 t2 resbody r = {rbody}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""


def fake_kit(root, model=MODEL, sheet="{2000.0+corner_factor*300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)",
             library=".lib tt\n.param corner_factor=1\n.endl tt\n"):
    folder = Path(root, "sky130A/libs.tech/combined")
    (folder / "continuous").mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(library)
    (folder / "continuous" / "models_resistors.spice").write_text(model)
    for files in resistor_tc.CORNERS.values():
        (folder / "continuous" / files[0]).write_text(f".param sw_sky130_fd_pr__res_xhigh_po_rs = {sheet}\n")
    return root


def test_coefficient_follows_the_sheet_resistance(tmp_path):
    sheet, tc1, tc2, tnom = resistor_tc.combined(fake_kit(tmp_path), "high")
    assert (sheet, tnom) == (2300, 25)
    assert tc1 == pytest.approx(-1.47e-3 - 5e-7 * 2300)
    assert tc2 == pytest.approx(2.7e-6)


def test_factor_is_one_at_the_reference_and_quadratic_away_from_it():
    assert resistor_tc.factor(-2.47e-3, 2.7e-6, 25, 27, 27) == 1
    assert resistor_tc.factor(-2.47e-3, 2.7e-6, 25, 125, 25) == pytest.approx(1 - 0.247 + 0.027)
    assert resistor_tc.factor(-2.47e-3, 2.7e-6, 25, -40, 25) == pytest.approx(1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2)


def test_beta_multiplier_goes_as_the_square():
    applied, restored = resistor_tc.currents(1.2, 0.8, (100e-6, 200e-6))
    assert applied == pytest.approx([100e-6 / 0.64, 200e-6 / 0.64])
    assert restored == pytest.approx([100e-6 / 0.64 * 1.44, 200e-6 / 0.64 * 1.44])


@pytest.mark.parametrize("model", [
    MODEL.replace(" tnom = 25\n.model reshead", "\n.model reshead"),
    MODEL.replace(".model resbody", ".model rbody"),
    MODEL.replace("res_xhigh_po", "res_high_po"),
    MODEL.replace("5e-7*", "5e-7**"),
    MODEL.replace("5e-7*", "max(5e-7,1)*"),
    MODEL.replace("_rs}", "_rsx}"),
])
def test_garbled_model_raises(tmp_path, model):
    with pytest.raises(ValueError):
        resistor_tc.combined(fake_kit(tmp_path, model=model), "nom")


@pytest.mark.parametrize("sheet", ["{2000.0+corner_factor*3OO.0}", "{2000.0+corner_factor*300.0} + 1.1*GAUSS(0,0.04,1)", ""])
def test_garbled_sheet_raises(tmp_path, sheet):
    with pytest.raises(ValueError):
        resistor_tc.combined(fake_kit(tmp_path, sheet=sheet), "nom")


@pytest.mark.parametrize("library", ["", ".param corner_factor=1\n.param corner_factor=0\n"])
def test_unclear_corner_factor_raises(tmp_path, library):
    with pytest.raises(ValueError):
        resistor_tc.combined(fake_kit(tmp_path, library=library), "nom")


def test_missing_kit_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        resistor_tc.combined(tmp_path, "nom")


# the kit on this machine

@pytest.mark.parametrize("corner, tc1", [("low", -2.32e-3), ("nom", -2.47e-3), ("high", -2.62e-3)])
def test_kit_declares_the_coefficient(corner, tc1):
    assert resistor_tc.combined(KIT, corner)[1] == pytest.approx(tc1)


@pytest.mark.parametrize("corner, tc1", [("low", -1.32e-3), ("nom", -1.47e-3), ("high", -1.62e-3)])
def test_older_models_declare_a_smaller_coefficient(corner, tc1):
    assert resistor_tc.older(KIT, corner)[1] == pytest.approx(tc1)


def test_ngspice_leaves_the_body_at_one_value(tmp_path):
    currents = resistor_tc.simulate(tmp_path)
    assert max(currents.values()) / min(currents.values()) < 1.001
    assert currents[27] == pytest.approx(13.60e-6, rel=1e-3)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        resistor_tc.simulate(tmp_path)
