import numpy as np
import pytest

from veelay import ota_hold, wake
from veelay.blocks import ota

RELEASE = ota_hold.HOLD_RISE + ota_hold.HOLD_LENGTH
RUNNING = {"XM6": 80e-6, "XM7": 80e-6, "XM5": 20e-6}


def waveforms(xm6_back=None, xm7_back=None, held=(1e-9, 2e-9, 20e-6), source=0.0, end=None):
    """Columns of a run: running currents, held values between the edges of HOLD, then a return at the given times."""
    time = np.linspace(0, end or RELEASE + ota_hold.AFTER, 40001)
    columns = {}
    for name, device, back, low in (("v.xdut.vm6#branch", "XM6", xm6_back, held[0]),
                                    ("v.xdut.vm7#branch", "XM7", xm7_back, held[1]),
                                    ("v.xdut.vm5#branch", "XM5", RELEASE, held[2])):
        values = np.full(time.shape, RUNNING[device])
        values[(time > ota_hold.HOLD_RISE) & (time <= RELEASE)] = low
        # a return that ends 2 percent short of the running value, then steps onto it at back
        values[(time > RELEASE) & (time <= (back or np.inf))] = 0.98 * RUNNING[device]
        columns[name] = values
    columns["i(vout)"] = np.full(time.shape, source)
    return time, columns


def test_figures_read_the_held_currents_and_the_return():
    time, columns = waveforms(RELEASE + 1.2e-6, RELEASE + 0.5e-6)
    found = ota_hold.figures(time, columns)
    assert found["held_xm6_na"] == pytest.approx(1.0) and found["held_xm7_na"] == pytest.approx(2.0)
    assert found["held_tail_pct"] == pytest.approx(100.0)
    # read on windows of 10 ns
    assert found["settle_xm6_us"] == pytest.approx(1.2, abs=0.011)
    assert found["settle_xm7_us"] == pytest.approx(0.5, abs=0.011)
    assert found["settle_us"] == found["settle_xm6_us"]


def test_settle_takes_the_later_device_in_both_orders():
    first = ota_hold.figures(*waveforms(RELEASE + 0.3e-6, RELEASE + 0.9e-6))
    second = ota_hold.figures(*waveforms(RELEASE + 0.9e-6, RELEASE + 0.3e-6))
    assert first["settle_us"] == pytest.approx(0.9, abs=0.011) == second["settle_us"]


def test_a_return_just_inside_and_just_outside_the_band():
    time, columns = waveforms(RELEASE + 1e-6, RELEASE + 1e-6)
    columns["v.xdut.vm6#branch"][time > RELEASE] = 0.9905 * RUNNING["XM6"]
    # the first window still holds the edge
    assert ota_hold.figures(time, columns)["settle_xm6_us"] == pytest.approx(0.01)
    columns["v.xdut.vm6#branch"][time > RELEASE] = 0.9895 * RUNNING["XM6"]
    with pytest.raises(ota_hold.HoldError, match="after HOLD falls"):
        ota_hold.figures(time, columns)


def test_a_device_that_never_returns_fails():
    time, columns = waveforms(RELEASE + 1e-6, None)
    with pytest.raises(ota_hold.HoldError, match="last period"):
        ota_hold.figures(time, columns)


@pytest.mark.parametrize("change, says", [
    (dict(source=1e-6), "did not balance"),
    (dict(end=RELEASE + 1e-6), "the run spans"),
])
def test_an_unbalanced_or_short_run_fails(change, says):
    with pytest.raises(ota_hold.HoldError, match=says):
        ota_hold.figures(*waveforms(RELEASE + 1e-6, RELEASE + 1e-6, **change))


def test_a_device_without_running_current_fails():
    time, columns = waveforms(RELEASE + 1e-6, RELEASE + 1e-6)
    columns["v.xdut.vm7#branch"][:] = 0.0
    with pytest.raises(ota_hold.HoldError, match="XM7 carries"):
        ota_hold.figures(time, columns)


def test_meters_go_in_the_drains_of_the_output_stage_and_the_tail():
    text = ota_hold.metered(ota.schematic(ota.read_sizes()))
    assert "\nXM6 xm6_drain n2 VSS VSS " in text and "\nvm6 OUT xm6_drain 0\n" in text
    assert "\nXM7 xm7_drain nb VDD VDD " in text and "\nvm7 xm7_drain OUT 0\n" in text
    assert "\nXM5 xm5_drain IBIAS VDD VDD " in text and "\nvm5 xm5_drain tail 0\n" in text


def test_meters_refuse_a_schematic_without_the_device():
    text = ota.schematic(ota.read_sizes()).replace("\nXM7 OUT", "\nXM7 out2")
    with pytest.raises(ota_hold.HoldError, match="XM7"):
        ota_hold.metered(text)


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(wake.WakeError):
        wake.read_table(tmp_path / "hold.txt", len(ota_hold.COLUMNS))
    (tmp_path / "hold.txt").write_text("time a b c d\n0 1 2 3 x\n1 1 2 3 4\n")
    with pytest.raises(wake.WakeError):
        wake.read_table(tmp_path / "hold.txt", len(ota_hold.COLUMNS))


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(ota_hold.HoldError, match="no corner"):
        ota_hold.run(ota.read_sizes(), "nocorner", tmp_path)


# the runner at one point

def test_oa1_at_tt_holds_its_output_stage_off_and_its_tail_on(tmp_path):
    found = ota_hold.run(ota.read_sizes(), "tt", tmp_path)
    assert abs(found["held_xm6_na"]) < 10 and abs(found["held_xm7_na"]) < 10
    assert abs(found["held_tail_pct"] - 100) < 2
    assert 0 < found["settle_us"] < 5
    assert found["running_ua"] > 10 * found["ibias_ua"]
