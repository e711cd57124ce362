import math
from pathlib import Path

import pytest

from veelay import ota_hand, spice

CASE = (Path(__file__).parent / "cases" / "ota_hand_tt.txt").read_text()


def replaced(text, **values):
    # figure() reads the last value printed under a name
    return text + "".join(f"{name} = {value:e}\n" for name, value in values.items())


# the bench against the closed form, at each corner

@pytest.fixture(scope="module", params=list(spice.CORNERS))
def log(request, tmp_path_factory):
    return ota_hand.simulate(tmp_path_factory.mktemp(request.param), request.param)


def test_bench_crossing_follows_the_loop(log):
    estimate, simulated = ota_hand.compare(log)
    assert ota_hand.agrees(estimate, simulated), f"estimate {estimate / 1e6:.2f} MHz, simulated {simulated / 1e6:.2f} MHz"


@pytest.mark.parametrize("scale", [0.5, 2])
def test_cc_off_by_two_fails(log, scale):
    estimate, simulated = ota_hand.compare(log, scale)
    assert not ota_hand.agrees(estimate, simulated), f"estimate {estimate / 1e6:.2f} MHz, simulated {simulated / 1e6:.2f} MHz"


# tolerance

@pytest.mark.parametrize("ratio, agreed", [(1.13, False), (1.11, True), (0.87, False), (0.89, True)])
def test_tolerance_edges(ratio, agreed):
    assert ota_hand.agrees(20e6, ratio * 20e6) is agreed


# closed form from a stored log

def test_case_gives_the_crossing_of_its_run():
    device, found = ota_hand.hand(CASE)
    assert found["crossing"] == pytest.approx(23.17e6, rel=1e-3)
    assert found["gbw"] == pytest.approx(6.753604e-05 / (2 * math.pi * 4.590450e-13))
    assert device[7]["id"] == pytest.approx(2.003261e-05)


def test_slew_of_the_second_stage_when_it_is_less():
    found = ota_hand.hand(CASE)[1]
    assert found["slew"] == pytest.approx((2.003261e-05 - 7.780807e-06) / ota_hand.LOAD)
    assert found["slew"] < 7.780807e-06 / 4.590450e-13


def test_slew_of_the_first_stage_when_it_is_less():
    found = ota_hand.hand(replaced(CASE, id5=1e-6))[1]
    assert found["slew"] == pytest.approx(1e-6 / 4.590450e-13)
    assert found["slew"] < (2.003261e-05 - 1e-6) / ota_hand.LOAD


@pytest.mark.parametrize("name", ["cc_farad", "rz_ohm", "gm_pair", "cgg4", "id7", "gds6"])
def test_missing_quantity_raises(name):
    text = "\n".join(line for line in CASE.splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(ValueError):
        ota_hand.hand(text)


@pytest.mark.parametrize("line", ["cc_farad = 4.59e-1x3", "gm6 = nan", "vdsat3 = ", "id5 = 7,78e-06"])
def test_garbled_quantity_raises(line):
    with pytest.raises(ValueError):
        ota_hand.hand(CASE + line + "\n")


def test_no_crossing_near_the_gain_bandwidth_raises():
    with pytest.raises(ValueError):
        ota_hand.hand(replaced(CASE, cgg6=1e-6))


def test_instance_needs_both_sides():
    assert ota_hand.instance_sizes("XC1 nz OUT sky130_fd_pr__cap_mim_m3_1 W=15 L=14.5\n", "xc1") == (15, 14.5)
    with pytest.raises(ValueError):
        ota_hand.instance_sizes("XC1 nz OUT sky130_fd_pr__cap_mim_m3_1 W=15\n", "xc1")
    with pytest.raises(ValueError):
        ota_hand.instance_sizes("XR1 n2 nz VSS sky130_fd_pr__res_xhigh_po W=0.35 L=1.85\n", "xc1")
