import math

import numpy as np
import pytest

from veelay import wake

PERIOD = 1e-7


def waveform(settled_at, final=5e-6, start=0.0, length=3e-6, step=1e-9, ripple=0.0):
    """A current that ramps from zero to final by settled_at, with a ripple at twice the period."""
    time = np.arange(start, start + length + step / 2, step)
    values = np.where(time < settled_at, final * (time - start) / (settled_at - start), final)
    return time, values * (1 + ripple * np.sin(4 * math.pi * time / PERIOD))


def written(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


# reading

def test_table_is_read(tmp_path):
    path = written(tmp_path, " time i(vm)\n 0 1e-6\n 1e-9 2e-6\n 2e-9 3e-6\n")
    time, (values,) = wake.read_table(path, 1)
    assert time.tolist() == [0, 1e-9, 2e-9] and values.tolist() == [1e-6, 2e-6, 3e-6]


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ("", "no waveform"),
    (" time i(vm)\n 0 1e-6\n 1e-9 garbled\n 2e-9 3e-6\n", "not a number"),
    (" time i(vm)\n 0 1e-6\n 1e-9\n 2e-9 3e-6\n", "fields"),
    (" time i(vm)\n 0 1e-6\n 1e-9 nan\n 2e-9 3e-6\n", "not finite"),
    (" time i(vm)\n 0 1e-6\n 2e-9 2e-6\n 1e-9 3e-6\n", "does not rise"),
])
def test_missing_or_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "run.txt" if text is None else written(tmp_path, text)
    with pytest.raises(wake.WakeError, match=message):
        wake.read_table(path, 1)


# period averages and the running value

def test_period_average_of_a_sine_is_its_offset():
    time = np.arange(0, 1e-6 + 1e-10, 1e-10)
    averages = wake.period_averages(time, 2.0 + np.sin(2 * math.pi * time / PERIOD), 0.0, PERIOD)
    assert len(averages) == 10
    assert all(value == pytest.approx(2.0, abs=1e-6) for _, value in averages)


def test_running_value_of_a_steady_current():
    time, values = waveform(0.5e-6, ripple=0.01)
    assert wake.running_value(time, values, PERIOD, 16) == pytest.approx(5e-6, rel=1e-6)


def test_drifting_run_has_no_running_value():
    time = np.arange(0, 3e-6 + 1e-10, 1e-9)
    with pytest.raises(wake.WakeError, match="not steady"):
        wake.running_value(time, 5e-6 * (1 + 0.01 * time / 3e-6), PERIOD, 16)


def test_run_shorter_than_the_window_fails():
    time, values = waveform(0.2e-6, length=1e-6)
    with pytest.raises(wake.WakeError):
        wake.running_value(time, values, PERIOD, 16)


# settling

def test_settling_ends_with_the_last_period_outside_the_band():
    # ramp to 5 uA by 1.0 us: the period of 0.9 to 1.0 us averages 97.5 percent, the next is exact
    time, values = waveform(1.0e-6)
    assert wake.settle_time(time, values, 0.0, PERIOD, 5e-6) == pytest.approx(1.0e-6)


def test_current_just_inside_the_band_is_settled():
    time, values = waveform(0.5e-6)
    values = np.where(time >= 1.0e-6, 5e-6 * 1.0099, values)
    assert wake.settle_time(time, values, 0.0, PERIOD, 5e-6) == pytest.approx(0.5e-6)


def test_current_just_outside_the_band_is_not_settled():
    time, values = waveform(0.5e-6)
    values = np.where((time >= 1.0e-6) & (time < 1.5e-6), 5e-6 * 1.0101, values)
    assert wake.settle_time(time, values, 0.0, PERIOD, 5e-6) == pytest.approx(1.5e-6)


def test_current_that_never_settles_fails():
    time, values = waveform(0.5e-6)
    with pytest.raises(wake.WakeError, match="last period"):
        wake.settle_time(time, values, 0.0, PERIOD, 5.2e-6)


def test_stuck_current_fails_against_its_running_value():
    time = np.arange(0, 3e-6 + 1e-10, 1e-9)
    with pytest.raises(wake.WakeError):
        wake.settle_time(time, np.full_like(time, 3e-11), 0.0, PERIOD, 5e-6)


def test_zero_running_value_gives_no_band():
    time, values = waveform(0.5e-6)
    with pytest.raises(wake.WakeError, match="no band"):
        wake.settle_time(time, values, 0.0, PERIOD, 0.0)


def test_settling_counts_from_the_edge():
    time, values = waveform(1.5e-6, start=0.5e-6, length=3e-6)
    assert wake.settle_time(time, values, 0.5e-6, PERIOD, 5e-6) == pytest.approx(1.0e-6)


@pytest.mark.parametrize("times", [{"ota": 2.1e-6, "ota2": 2.4e-6}, {"ota": 2.4e-6, "ota2": 2.1e-6}])
def test_latest_settling_wins_in_either_order(times):
    name, value = wake.worst_settle(times)
    assert value == 2.4e-6 and times[name] == 2.4e-6


def test_no_current_to_settle_fails():
    with pytest.raises(wake.WakeError):
        wake.worst_settle({})


# ripple and READY

def test_ripple_is_peak_to_peak_over_the_average():
    time, values = waveform(0.2e-6, ripple=0.002)
    assert wake.ripple(time, values, PERIOD, 10) == pytest.approx(0.004, rel=5e-3)


def test_ripple_of_zero_current_fails():
    time = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(wake.WakeError):
        wake.ripple(time, np.zeros_like(time), PERIOD, 10)


def test_ready_crossing_after_the_edge():
    time = np.arange(0, 4e-6, 1e-9)
    ready = np.where(time > 3e-6, 1.2, 0.0)
    assert wake.crossing(time, ready, 1e-6, 0.6) == pytest.approx(3e-6, abs=2e-9)


def test_ready_that_never_rises_has_no_crossing():
    time = np.arange(0, 4e-6, 1e-9)
    assert wake.crossing(time, np.full_like(time, 0.1), 1e-6, 0.6) is None
