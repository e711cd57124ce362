import pytest

from veelay import bias_law, resistor_tc, spice


def test_reference_gives_its_nominal_current_at_tt():
    assert bias_law.current(2e-6, "nom", 27) == pytest.approx(2e-6)


def test_reference_follows_absolute_temperature():
    assert bias_law.current(1e-6, "nom", 125) / bias_law.current(1e-6, "nom", -40) == pytest.approx(398.15 / 233.15)


def test_reference_follows_the_mim_capacitance():
    # sw_cap_mim_ca of the kit: 2.23 fF/um2 high, 1.78 low, 2.00 nominal
    assert bias_law.current(1e-6, "high", 27) == pytest.approx(1e-6 * 2.23 / 2.0, rel=1e-3)
    assert bias_law.current(1e-6, "low", 27) == pytest.approx(1e-6 * 1.78 / 2.0, rel=1e-3)


def test_resistor_bias_follows_one_over_r_and_absolute_temperature():
    assert bias_law.resistor_current(1e-6, "nom", 27) == pytest.approx(1e-6)
    # the low corner's sheet is 1700 against 2000 Ohm
    assert bias_law.resistor_current(1e-6, "low", 27, coefficient=False) == pytest.approx(1e-6 * 2000 / 1700, rel=1e-3)
    hot = bias_law.resistor_current(1e-6, "nom", 125, coefficient=False)
    assert bias_law.resistor_current(1e-6, "nom", 125) == pytest.approx(
        hot / resistor_tc.factor(*resistor_tc.combined(spice.kit_folder().parent.parent.parent, "nom")[1:], 125, 27))


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        bias_law.current(1e-6, "nom", 27)


def test_kit_that_is_not_there_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="does not exist"):
        bias_law.mim_density("nom")


def test_unknown_passive_corner_fails():
    with pytest.raises(OSError):
        bias_law.mim_density("typical")
