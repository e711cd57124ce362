import cmath
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from veelay import measurements, ota_loops, ota_sizing, spice
from veelay.measurements import EvaluationError

CASES = Path(__file__).parent / "cases"
START = ota_loops.PREVIOUS + ota_loops.GAP + ota_loops.EDGE / 2
LIMIT_NS = ota_sizing.SHORT_PHASE * 1e9


# read_table

def test_table_of_a_run():
    names, data = measurements.read_table(CASES / "wrdata_settle.txt", 2)
    assert names == ["time", "v(out)"]
    assert data.shape == (12, 2)
    assert data[3, 1] == 0.61


def test_table_of_complex_vectors():
    names, data = measurements.read_table(CASES / "wrdata_loop.txt", 9)
    assert names[0] == "frequency" and names[1:3] == ["vv", "vv"]
    assert measurements.complex_columns(data, 7)[0] == complex(-9.99986454e-01, 2.01540342e-06)


def edited(tmp_path, change):
    rows = (CASES / "wrdata_settle.txt").read_text().split("\n")
    path = tmp_path / "settle.txt"
    path.write_text("\n".join(change(rows)))
    return path


@pytest.mark.parametrize("change", [
    lambda rows: rows[:6],
    lambda rows: rows[:5] + [" 4.00000000e-08"] + rows[6:],
    lambda rows: rows[:5] + [" 4.00000000e-08  6.05000000e-01  1.0"] + rows[6:],
    lambda rows: rows[:5] + [" 4.00000000e-08  6.05O00000e-01"] + rows[6:],
    lambda rows: rows[:5] + [" 4.00000000e-08  nan"] + rows[6:],
    lambda rows: rows[:5] + [" 4.00000000e-08  inf"] + rows[6:],
    lambda rows: rows[1:],
    lambda rows: [],
], ids=["short", "ragged", "extra value", "letter", "nan", "inf", "no names", "empty"])
def test_garbled_table_fails(tmp_path, change):
    with pytest.raises(EvaluationError):
        measurements.read_table(edited(tmp_path, change), 2)


def test_table_with_other_columns_fails():
    with pytest.raises(EvaluationError):
        measurements.read_table(CASES / "wrdata_settle.txt", 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(EvaluationError):
        measurements.read_table(tmp_path / "settle.txt", 2)


# settling_time

def first_order(tau, step=-0.0117, before=0.62, stop=282e-9, dt=10e-12):
    times = np.arange(0, stop, dt)
    values = before + step * np.where(times > START, -np.expm1(-(times - START) / tau), 0)
    return times, values


def test_first_order_settles_at_tau_ln_one_over_accuracy():
    tau = 10e-9
    assert measurements.settling_time(*first_order(tau), START) == pytest.approx(tau * math.log(1 / measurements.ACCURACY), rel=1e-4)


def test_second_order_settles_at_its_last_exit_from_the_band():
    zeta, natural = 0.5, 2 * math.pi * 20e6
    damped = natural * math.sqrt(1 - zeta * zeta)

    def error(t):
        return -math.exp(-zeta * natural * t) * (math.cos(damped * t) + zeta / math.sqrt(1 - zeta * zeta) * math.sin(damped * t))

    # the last exit from the band, from the closed form
    grid = np.arange(0, 400e-9, 0.05e-9)
    outside = np.nonzero(np.abs([error(t) for t in grid]) > measurements.ACCURACY)[0][-1]
    exact = optimize.brentq(lambda t: abs(error(t)) - measurements.ACCURACY, grid[outside], grid[outside + 1], xtol=1e-16)
    assert 100e-9 < exact < 150e-9

    times = np.arange(0, 400e-9, 10e-12)
    values = 0.6 + 0.01 * np.array([1 + error(t - START) if t > START else 0 for t in times])
    assert measurements.settling_time(times, values, START) == pytest.approx(exact, abs=5e-12)


@pytest.mark.parametrize("settle_ns, inside", [(77.6, True), (77.8, False)])
def test_settling_across_the_short_phase(settle_ns, inside):
    tau = settle_ns * 1e-9 / math.log(1 / measurements.ACCURACY)
    found = measurements.settling_time(*first_order(tau), START) * 1e9
    assert found == pytest.approx(settle_ns, abs=0.01)
    assert bool(found < LIMIT_NS) is inside


def test_band_follows_the_step_from_the_value_at_start():
    # a slower waveform settles later against a wider band if its step is larger
    times, values = first_order(10e-9, step=0.02)
    wide = measurements.settling_time(times, values, START, accuracy=2 * measurements.ACCURACY)
    assert wide == pytest.approx(10e-9 * math.log(1 / (2 * measurements.ACCURACY)), rel=1e-4)


def test_waveform_inside_the_band_from_the_start_settles_at_once():
    times = np.arange(0, 282e-9, 10e-12)
    values = 0.6 + 1e-3 * (times > START)
    assert measurements.settling_time(times, values, START) == pytest.approx(0, abs=1e-11)


def test_unsettled_waveform_fails():
    with pytest.raises(EvaluationError, match="final window"):
        measurements.settling_time(*first_order(60e-9), START)


def test_flat_waveform_fails():
    times = np.arange(0, 282e-9, 10e-12)
    with pytest.raises(EvaluationError, match="step"):
        measurements.settling_time(times, np.full_like(times, 0.6), START)


@pytest.mark.parametrize("start", [-1e-9, 272.5e-9, 300e-9])
def test_run_that_does_not_cover_the_step_fails(start):
    with pytest.raises(EvaluationError, match="cover"):
        measurements.settling_time(*first_order(10e-9), start)


def garbled(kind):
    times, values = first_order(10e-9)
    if kind == "nan":
        values[5000] = math.nan
    elif kind == "lengths":
        values = values[:-3]
    elif kind == "backwards":
        times = times[::-1].copy()
    elif kind == "empty":
        times = values = np.array([])
    elif kind == "table":
        times, values = np.stack([times, times]), np.stack([values, values])
    return times, values


@pytest.mark.parametrize("kind", ["nan", "lengths", "backwards", "empty", "table"])
def test_garbled_waveform_fails(kind):
    with pytest.raises(EvaluationError):
        measurements.settling_time(*garbled(kind), START)


# tian: a loop whose gain is known, read as the probe of loop_gain_deck reads it
#
# The amplifier drives out with -A(s) v(inn) through RO; the feedback branch is CF in parallel
# with RF from out to vg, CS loads vg and CL loads out, CIN with RIN loads inn. The probe
# joins vg to inn.

A0, POLE = 1000.0, 10e3
RO, RF, RIN = 20e3, 1e9, 1e8
CF, CS, CL, CIN = 1e-12, 0.5e-12, 2e-12, 1.1e-12


def loop_parts(f):
    s = 2j * math.pi * f
    return A0 / (1 + s / (2 * math.pi * POLE)), s * CF + 1 / RF, s * CS, s * CL, s * CIN + 1 / RIN


def probe(f, volts, amperes):
    """(v(inn), i(vprobe)) with volts in series at the probe and amperes into inn, by nodal analysis."""
    gain, feedback, shunt, load, inn_load = loop_parts(f)
    # unknowns v(out), v(vg), v(inn), i(vprobe) from vg to inn
    matrix = np.array([
        [1 / RO + load + feedback, -feedback, gain / RO, 0],
        [-feedback, feedback + shunt, 0, 1],
        [0, 0, inn_load, -1],
        [0, 1, -1, 0],
    ], complex)
    _, _, inn, current = np.linalg.solve(matrix, [0, 0, amperes, volts])
    return inn, current


def known_loop_gain(f):
    """The return ratio of the amplifier: A times the passive transfer from its source to inn."""
    gain, feedback, shunt, load, inn_load = loop_parts(f)
    series = feedback * (shunt + inn_load) / (feedback + shunt + inn_load)
    at_out = 1 / (1 + RO * (load + series))
    return gain * at_out * feedback / (feedback + shunt + inn_load)


def runs(f):
    vv, iv = probe(f, 1, 0)
    vi, ii = probe(f, 0, 1)
    return vv, iv, vi, ii


@pytest.mark.parametrize("f", [10, 1e3, 1e5, 3e6, 3e7, 1e9])
def test_tian_gives_the_return_ratio(f):
    assert measurements.tian(*runs(f)) == pytest.approx(known_loop_gain(f), rel=1e-9)


def test_tian_is_positive_at_low_frequency():
    gain = measurements.tian(*runs(10))
    assert gain.real > 50 and abs(cmath.phase(gain)) < math.radians(5)


@pytest.mark.parametrize("f", [1e5, 3e6, 3e7])
@pytest.mark.parametrize("wrong", ["runs swapped", "current of both runs", "current of the second run", "voltage run only"])
def test_tian_of_a_wrong_reading_is_wrong(f, wrong):
    vv, iv, vi, ii = runs(f)
    read = {"runs swapped": (vi, ii, vv, iv), "current of both runs": (vv, -iv, vi, -ii),
            "current of the second run": (vv, iv, vi, -ii), "voltage run only": (vv, iv, vv, iv)}[wrong]
    assert abs(measurements.tian(*read) / known_loop_gain(f) - 1) > 0.1


# margin, sampled as the loop-gain deck samples, 40 points a decade

FREQUENCIES = np.logspace(1, 9, 321)


def poles(*frequencies, gain=A0):
    s = 1j * FREQUENCIES
    return gain / np.prod([1 + s / p for p in frequencies], axis=0)


def test_margin_of_one_pole():
    crossing, phase_margin, gain_margin = measurements.margin(FREQUENCIES, poles(POLE))
    exact = POLE * math.sqrt(A0 ** 2 - 1)
    assert crossing == pytest.approx(exact, rel=1e-4)
    assert phase_margin == pytest.approx(180 - math.degrees(math.atan(exact / POLE)), abs=0.01)
    assert gain_margin == measurements.GAIN_MARGIN_CAP


def test_margin_of_two_poles():
    second = 20e6
    # |T| = 1 is a quadratic in f squared
    a, b, c = 1 / (POLE * second) ** 2, 1 / POLE ** 2 + 1 / second ** 2, 1 - A0 ** 2
    exact = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    crossing, phase_margin, gain_margin = measurements.margin(FREQUENCIES, poles(POLE, second))
    assert crossing == pytest.approx(exact, rel=1e-3)
    assert phase_margin == pytest.approx(180 - math.degrees(math.atan(exact / POLE) + math.atan(exact / second)), abs=0.05)
    assert 60 < phase_margin < 70
    assert gain_margin == measurements.GAIN_MARGIN_CAP


def test_gain_margin_of_three_poles():
    p1, p2, p3 = POLE, 40e6, 100e6
    # the imaginary part of (1 + s/p1)(1 + s/p2)(1 + s/p3) vanishes at f180
    f180 = math.sqrt(p1 * p2 + p1 * p3 + p2 * p3)
    real = 1 - f180 ** 2 * (1 / (p1 * p2) + 1 / (p1 * p3) + 1 / (p2 * p3))
    exact = 20 * math.log10(abs(real) / A0)
    crossing, phase_margin, gain_margin = measurements.margin(FREQUENCIES, poles(p1, p2, p3))
    assert 15 < exact < 30
    assert gain_margin == pytest.approx(exact, abs=0.05)

    def magnitude(f):
        return abs(A0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2) * (1 + 1j * f / p3))) - 1

    at = optimize.brentq(magnitude, 1e6, 1e8)
    assert crossing == pytest.approx(at, rel=1e-3)
    assert phase_margin == pytest.approx(180 - sum(math.degrees(math.atan(at / p)) for p in (p1, p2, p3)), abs=0.05)


def test_unstable_loop_has_no_margin():
    crossing, phase_margin, gain_margin = measurements.margin(FREQUENCIES, poles(POLE, 40e6, 100e6, gain=1e5))
    assert phase_margin < 0
    assert gain_margin < ota_sizing.GAIN_MARGIN


@pytest.mark.parametrize("gain", [poles(POLE, gain=0.5), np.full(len(FREQUENCIES), 1e3 + 0j), poles(1e12)],
                         ids=["below 1", "flat above 1", "pole above the sweep"])
def test_loop_gain_that_does_not_fall_through_1_fails(gain):
    with pytest.raises(EvaluationError):
        measurements.margin(FREQUENCIES, gain)


@pytest.mark.parametrize("gain", [-poles(POLE), -poles(POLE, 20e6)], ids=["one pole", "two poles"])
def test_loop_gain_negative_at_low_frequency_fails(gain):
    with pytest.raises(EvaluationError):
        measurements.margin(FREQUENCIES, gain)


# the Tian reading of a behavioural loop in ngspice, with the probe and runs of loop_gain_deck
#
# A transconductor into an RC gives A0 with a pole at 10 kHz, inverting from inn; a buffered
# RC adds a pole at 40 MHz, and a second buffer drives out through its own resistance.

BEHAVIOURAL = dict(gain=1000.0, first=10e3, third=40e6, source=10e3, rc=1e3,
                   load=1e-12, feedback=1e-12, shunt=1e-12, inn=0.5e-12, dc=1e9)


def behavioural_deck():
    b = BEHAVIOURAL
    probe = ota_loops.loop_gain_deck("oa1", "", "", ota_loops.plan_capacitors(), 1e-6)
    probe = probe[probe.index("vprobe vg inn"):]
    return "\n".join([
        "behavioural loop for the Tian probe",
        "gamp middle 0 inn 0 1m",
        f"rmiddle middle 0 {b['gain'] / 1e-3:g}",
        f"cmiddle middle 0 {1e-3 / (2 * math.pi * b['gain'] * b['first']):.9g}",
        "ebuffer before 0 middle 0 1",
        f"rthird before after {b['rc']:g}",
        f"cthird after 0 {1 / (2 * math.pi * b['rc'] * b['third']):.9g}",
        "eout source 0 after 0 1",
        f"rsource source out {b['source']:g}",
        f"cload out 0 {b['load']:g}",
        f"cfeedback out vg {b['feedback']:g}",
        f"rfeedback out vg {b['dc']:g}",
        f"cshunt vg 0 {b['shunt']:g}",
        f"cinn inn 0 {b['inn']:g}",
        probe,
    ])


def behavioural_loop_gain(f):
    b = BEHAVIOURAL
    s = 2j * math.pi * np.asarray(f)
    gain = b["gain"] / ((1 + s / (2 * math.pi * b["first"])) * (1 + s / (2 * math.pi * b["third"])))
    feedback, rest = s * b["feedback"] + 1 / b["dc"], s * (b["shunt"] + b["inn"])
    series = feedback * rest / (feedback + rest)
    return gain / (1 + b["source"] * (s * b["load"] + series)) * feedback / (feedback + rest)


@pytest.fixture(scope="module")
def behavioural_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("behavioural")
    spice.run(folder, "loop", behavioural_deck())
    _, data = measurements.read_table(folder / "loop.txt", 9)
    return data[:, 0], [measurements.complex_columns(data, 1 + 2 * k) for k in range(4)]


def test_behavioural_loop_gain_follows_the_closed_form(behavioural_run):
    frequencies, readings = behavioural_run
    assert np.max(np.abs(measurements.tian(*readings) / behavioural_loop_gain(frequencies) - 1)) < 1e-3


def test_behavioural_margins_follow_the_closed_form(behavioural_run):
    frequencies, readings = behavioural_run
    crossing, phase_margin, gain_margin = measurements.margin(frequencies, measurements.tian(*readings))
    fine = np.logspace(1, 9, 80001)
    exact = measurements.margin(fine, behavioural_loop_gain(fine))
    assert 50 < exact[1] < 80 and 10 < exact[2] < 40
    assert crossing == pytest.approx(exact[0], rel=0.01)
    assert phase_margin == pytest.approx(exact[1], abs=1)
    assert gain_margin == pytest.approx(exact[2], abs=0.5)


def test_behavioural_runs_swapped_read_another_loop(behavioural_run):
    frequencies, (vv, iv, vi, ii) = behavioural_run
    exact = measurements.margin(frequencies, behavioural_loop_gain(frequencies))
    for wrong in ((vi, ii, vv, iv), (vv, -iv, vi, -ii)):
        try:
            crossing, phase_margin, _ = measurements.margin(frequencies, measurements.tian(*wrong))
        except EvaluationError:
            continue
        assert abs(crossing / exact[0] - 1) > 0.01 or abs(phase_margin - exact[1]) > 1
