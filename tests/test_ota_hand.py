import pytest

from veelay import ota_hand


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    return ota_hand.simulate(tmp_path_factory.mktemp("ota_hand"))


def test_ugbw_follows_gm_over_cc(log):
    estimate, simulated = ota_hand.compare(log)
    assert abs(simulated / estimate - 1) < ota_hand.TOLERANCE, f"estimate {estimate / 1e6:.2f} MHz, simulated {simulated / 1e6:.2f} MHz"


@pytest.mark.parametrize("side", [10.6, 21.2])
def test_cc_off_by_two_fails(log, side):
    netlist = f"XC1 nz OUT sky130_fd_pr__cap_mim_m3_1 W={side} L={side}\n"
    estimate, simulated = ota_hand.compare(log, netlist)
    assert abs(simulated / estimate - 1) > ota_hand.TOLERANCE


# parsing

LOG = """dc_gain_db          =  6.657e+01
ugbw_mhz = 2.130e+01
gm_pair = 6.649e-05
"""


def test_figure_reads_the_printed_value():
    assert ota_hand.figure(LOG, "ugbw_mhz") == pytest.approx(21.30)
    assert ota_hand.figure(LOG, "dc_gain_db") == pytest.approx(66.57)


@pytest.mark.parametrize("text", [
    "ugbw_mhz = 2.130e+0x1\n",
    "ugbw_mhz = nan\n",
    "ugbw_mhz = \n",
    "ugbw_mhz = 2.1,3\n",
])
def test_garbled_value_raises(text):
    with pytest.raises(ValueError):
        ota_hand.figure(text, "ugbw_mhz")


def test_missing_value_raises():
    with pytest.raises(ValueError):
        ota_hand.figure(LOG.replace("ugbw_mhz", "ugbw"), "ugbw_mhz")


def test_failed_measure_raises():
    with pytest.raises(ota_hand.SimulationError):
        ota_hand.check(" meas ac ugbw when gain_db=0 fall=1 failed!\n")


def test_ngspice_error_raises():
    with pytest.raises(ota_hand.SimulationError):
        ota_hand.check("Error: no such vector gain_db\n")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ota_hand.SimulationError):
        ota_hand.simulate(tmp_path)


def test_miller_cap_needs_both_sides():
    assert ota_hand.drawn_miller_cap("XC1 nz OUT sky130_fd_pr__cap_mim_m3_1 W=15 L=15\n") == pytest.approx(459.0e-15, rel=1e-3)
    with pytest.raises(ValueError):
        ota_hand.drawn_miller_cap("XC1 nz OUT sky130_fd_pr__cap_mim_m3_1 W=15\n")
    with pytest.raises(ValueError):
        ota_hand.drawn_miller_cap("XR1 n2 nz VSS sky130_fd_pr__res_xhigh_po W=0.35 L=1.85\n")
