import cmath
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from veelay import ota_sizing
from veelay.blocks import ota
from veelay.ota_sizing import EvaluationError

CASES = Path(__file__).parent / "cases"
START = ota_sizing.PREVIOUS + ota_sizing.GAP + ota_sizing.EDGE / 2
LIMIT_NS = ota_sizing.SHORT_PHASE * 1e9


# read_table

def test_table_of_a_run():
    names, data = ota_sizing.read_table(CASES / "wrdata_settle.txt", 2)
    assert names == ["time", "v(out)"]
    assert data.shape == (12, 2)
    assert data[3, 1] == 0.61


def test_table_of_complex_vectors():
    names, data = ota_sizing.read_table(CASES / "wrdata_loop.txt", 9)
    assert names[0] == "frequency" and names[1:3] == ["vv", "vv"]
    assert ota_sizing.complex_columns(data, 7)[0] == complex(-9.99986454e-01, 2.01540342e-06)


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
        ota_sizing.read_table(edited(tmp_path, change), 2)


def test_table_with_other_columns_fails():
    with pytest.raises(EvaluationError):
        ota_sizing.read_table(CASES / "wrdata_settle.txt", 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(EvaluationError):
        ota_sizing.read_table(tmp_path / "settle.txt", 2)


# settling_time

def first_order(tau, step=-0.0117, before=0.62, stop=282e-9, dt=10e-12):
    times = np.arange(0, stop, dt)
    values = before + step * np.where(times > START, -np.expm1(-(times - START) / tau), 0)
    return times, values


def test_first_order_settles_at_tau_ln_one_over_accuracy():
    tau = 10e-9
    assert ota_sizing.settling_time(*first_order(tau), START) == pytest.approx(tau * math.log(1 / ota_sizing.ACCURACY), rel=1e-4)


def test_second_order_settles_at_its_last_exit_from_the_band():
    zeta, natural = 0.5, 2 * math.pi * 20e6
    damped = natural * math.sqrt(1 - zeta * zeta)

    def error(t):
        return -math.exp(-zeta * natural * t) * (math.cos(damped * t) + zeta / math.sqrt(1 - zeta * zeta) * math.sin(damped * t))

    # the last exit from the band, from the closed form
    grid = np.arange(0, 400e-9, 0.05e-9)
    outside = np.nonzero(np.abs([error(t) for t in grid]) > ota_sizing.ACCURACY)[0][-1]
    exact = optimize.brentq(lambda t: abs(error(t)) - ota_sizing.ACCURACY, grid[outside], grid[outside + 1], xtol=1e-16)
    assert 100e-9 < exact < 150e-9

    times = np.arange(0, 400e-9, 10e-12)
    values = 0.6 + 0.01 * np.array([1 + error(t - START) if t > START else 0 for t in times])
    assert ota_sizing.settling_time(times, values, START) == pytest.approx(exact, abs=5e-12)


@pytest.mark.parametrize("settle_ns, inside", [(77.6, True), (77.8, False)])
def test_settling_across_the_short_phase(settle_ns, inside):
    tau = settle_ns * 1e-9 / math.log(1 / ota_sizing.ACCURACY)
    found = ota_sizing.settling_time(*first_order(tau), START) * 1e9
    assert found == pytest.approx(settle_ns, abs=0.01)
    assert bool(found < LIMIT_NS) is inside


def test_band_follows_the_step_from_the_value_at_start():
    # a slower waveform settles later against a wider band if its step is larger
    times, values = first_order(10e-9, step=0.02)
    wide = ota_sizing.settling_time(times, values, START, accuracy=2 * ota_sizing.ACCURACY)
    assert wide == pytest.approx(10e-9 * math.log(1 / (2 * ota_sizing.ACCURACY)), rel=1e-4)


def test_waveform_inside_the_band_from_the_start_settles_at_once():
    times = np.arange(0, 282e-9, 10e-12)
    values = 0.6 + 1e-3 * (times > START)
    assert ota_sizing.settling_time(times, values, START) == pytest.approx(0, abs=1e-11)


def test_unsettled_waveform_fails():
    with pytest.raises(EvaluationError, match="final window"):
        ota_sizing.settling_time(*first_order(60e-9), START)


def test_flat_waveform_fails():
    times = np.arange(0, 282e-9, 10e-12)
    with pytest.raises(EvaluationError, match="step"):
        ota_sizing.settling_time(times, np.full_like(times, 0.6), START)


@pytest.mark.parametrize("start", [-1e-9, 272.5e-9, 300e-9])
def test_run_that_does_not_cover_the_step_fails(start):
    with pytest.raises(EvaluationError, match="cover"):
        ota_sizing.settling_time(*first_order(10e-9), start)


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
        ota_sizing.settling_time(*garbled(kind), START)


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
    assert ota_sizing.tian(*runs(f)) == pytest.approx(known_loop_gain(f), rel=1e-9)


def test_tian_is_positive_at_low_frequency():
    gain = ota_sizing.tian(*runs(10))
    assert gain.real > 50 and abs(cmath.phase(gain)) < math.radians(5)


@pytest.mark.parametrize("f", [1e5, 3e6, 3e7])
@pytest.mark.parametrize("wrong", ["runs swapped", "current of both runs", "current of the second run", "voltage run only"])
def test_tian_of_a_wrong_reading_is_wrong(f, wrong):
    vv, iv, vi, ii = runs(f)
    read = {"runs swapped": (vi, ii, vv, iv), "current of both runs": (vv, -iv, vi, -ii),
            "current of the second run": (vv, iv, vi, -ii), "voltage run only": (vv, iv, vv, iv)}[wrong]
    assert abs(ota_sizing.tian(*read) / known_loop_gain(f) - 1) > 0.1


# margin, sampled as the loop-gain deck samples, 40 points a decade

FREQUENCIES = np.logspace(1, 9, 321)


def poles(*frequencies, gain=A0):
    s = 1j * FREQUENCIES
    return gain / np.prod([1 + s / p for p in frequencies], axis=0)


def test_margin_of_one_pole():
    crossing, phase_margin, gain_margin = ota_sizing.margin(FREQUENCIES, poles(POLE))
    exact = POLE * math.sqrt(A0 ** 2 - 1)
    assert crossing == pytest.approx(exact, rel=1e-4)
    assert phase_margin == pytest.approx(180 - math.degrees(math.atan(exact / POLE)), abs=0.01)
    assert gain_margin == ota_sizing.GAIN_MARGIN_CAP


def test_margin_of_two_poles():
    second = 20e6
    # |T| = 1 is a quadratic in f squared
    a, b, c = 1 / (POLE * second) ** 2, 1 / POLE ** 2 + 1 / second ** 2, 1 - A0 ** 2
    exact = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    crossing, phase_margin, gain_margin = ota_sizing.margin(FREQUENCIES, poles(POLE, second))
    assert crossing == pytest.approx(exact, rel=1e-3)
    assert phase_margin == pytest.approx(180 - math.degrees(math.atan(exact / POLE) + math.atan(exact / second)), abs=0.05)
    assert 60 < phase_margin < 70
    assert gain_margin == ota_sizing.GAIN_MARGIN_CAP


def test_gain_margin_of_three_poles():
    p1, p2, p3 = POLE, 40e6, 100e6
    # the imaginary part of (1 + s/p1)(1 + s/p2)(1 + s/p3) vanishes at f180
    f180 = math.sqrt(p1 * p2 + p1 * p3 + p2 * p3)
    real = 1 - f180 ** 2 * (1 / (p1 * p2) + 1 / (p1 * p3) + 1 / (p2 * p3))
    exact = 20 * math.log10(abs(real) / A0)
    crossing, phase_margin, gain_margin = ota_sizing.margin(FREQUENCIES, poles(p1, p2, p3))
    assert 15 < exact < 30
    assert gain_margin == pytest.approx(exact, abs=0.05)

    def magnitude(f):
        return abs(A0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2) * (1 + 1j * f / p3))) - 1

    at = optimize.brentq(magnitude, 1e6, 1e8)
    assert crossing == pytest.approx(at, rel=1e-3)
    assert phase_margin == pytest.approx(180 - sum(math.degrees(math.atan(at / p)) for p in (p1, p2, p3)), abs=0.05)


def test_unstable_loop_has_no_margin():
    crossing, phase_margin, gain_margin = ota_sizing.margin(FREQUENCIES, poles(POLE, 40e6, 100e6, gain=1e5))
    assert phase_margin < 0
    assert gain_margin < ota_sizing.GAIN_MARGIN


@pytest.mark.parametrize("gain", [poles(POLE, gain=0.5), np.full(len(FREQUENCIES), 1e3 + 0j), poles(1e12)],
                         ids=["below 1", "flat above 1", "pole above the sweep"])
def test_loop_gain_that_does_not_fall_through_1_fails(gain):
    with pytest.raises(EvaluationError):
        ota_sizing.margin(FREQUENCIES, gain)


@pytest.mark.parametrize("gain", [-poles(POLE), -poles(POLE, 20e6)], ids=["one pole", "two poles"])
def test_loop_gain_negative_at_low_frequency_fails(gain):
    with pytest.raises(EvaluationError):
        ota_sizing.margin(FREQUENCIES, gain)


# scale_resistors

def test_every_resistor_body_is_scaled():
    text = ota_sizing.scale_resistors((CASES / "resistors.spice").read_text(), 1.1)
    assert "XR1 top middle VSS sky130_fd_pr__res_xhigh_po W=0.35 L=2.31\n" in text
    assert "xr2 middle bottom VSS sky130_fd_pr__res_xhigh_po_0p35 l = 4.4 mult=1\n" in text
    # a comment and a transistor keep their lengths
    assert "* XR3 top bottom VSS sky130_fd_pr__res_xhigh_po W=0.35 L=9\n" in text
    assert "sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1\n" in text


def test_resistor_of_the_ota_is_scaled():
    design = ota.read_sizes()
    text = ota_sizing.scale_resistors(ota.schematic(design), 0.88)
    assert f"L={design['rz']['length'] * 0.88:.6g}\n" in text
    assert text.count("res_xhigh_po") == 1


def test_netlist_without_resistor_fails():
    text = "\n".join(line for line in (CASES / "resistors.spice").read_text().split("\n") if "res_xhigh_po" not in line)
    with pytest.raises(EvaluationError):
        ota_sizing.scale_resistors(text, 1.1)


# worst

@pytest.mark.parametrize("sense, expected", [("max", (2.0, "b")), ("min", (1.0, "a"))])
def test_worst_of_unequal_values(sense, expected):
    assert ota_sizing.worst({"a": {"x": 1.0}, "b": {"x": 2.0}}, "x", sense) == expected
    assert ota_sizing.worst({"b": {"x": 2.0}, "a": {"x": 1.0}}, "x", sense) == expected


@pytest.mark.parametrize("results", [
    {},
    {"a": {"x": 1.0}, "b": {"y": 2.0}},
    {"a": {"x": 1.0}, "b": "ngspice ended with code 1"},
    {"a": {"x": 1.0}, "b": {"x": math.nan}},
    {"a": {"x": 1.0}, "b": {"x": math.inf}},
    {"a": {"x": 1.0}, "b": {"x": "1.0"}},
], ids=["empty", "missing figure", "error", "nan", "inf", "text"])
@pytest.mark.parametrize("sense", ["max", "min"])
def test_worst_of_bad_results_fails(results, sense):
    with pytest.raises(EvaluationError):
        ota_sizing.worst(results, "x", sense)


def test_worst_needs_a_sense():
    with pytest.raises(ValueError):
        ota_sizing.worst({"a": {"x": 1.0}}, "x", "largest")


# judge and limits

def test_limits_of_the_sizing():
    rows = {figure: (sense, limit, points) for figure, sense, limit, points in ota_sizing.limits()}
    for loop in ota_sizing.LOOPS:
        assert rows[f"{loop}_settle_ns"] == ("max", pytest.approx(77.72, abs=0.005), None)
        assert rows[f"{loop}_pm_deg"] == ("min", 70.0, None)
        assert rows[f"{loop}_gm_db"] == ("min", 10.0, None)
    assert rows["dc_gain_db"] == ("min", 50.0, None)
    assert rows["flicker_uvrms"] == ("max", pytest.approx(9.0), ("ff_hot",))
    assert rows["headroom_v"] == ("min", 0.05, None)
    assert len(rows) == 3 * len(ota_sizing.LOOPS) + 3


def test_flicker_is_held_for_oa1_and_the_deglitcher_alone():
    for name, loops in ota_sizing.DESIGNS.items():
        figures = [row[0] for row in ota_sizing.limits(loops)]
        assert ("flicker_uvrms" in figures) == (name != "ota2"), name


def passing():
    """Figures of one point that meet every limit by 10 percent."""
    return {figure: limit * (0.9 if sense == "max" else 1.1) for figure, sense, limit, _ in ota_sizing.limits()}


def test_judge_of_a_passing_sizing():
    results = {"ss_cold": passing(), "ff_hot": passing()}
    rows = ota_sizing.judge(results)
    assert len(rows) == len(ota_sizing.limits())
    assert all(slack == pytest.approx(0.1) for *_, slack in rows)


@pytest.mark.parametrize("row", ota_sizing.limits(), ids=lambda row: row[0])
@pytest.mark.parametrize("scale, holds", [(1.001, False), (0.999, True)], ids=["past", "inside"])
def test_judge_at_each_limit(row, scale, holds):
    figure, sense, limit, _ = row
    value = limit * scale if sense == "max" else limit / scale
    results = {"ss_cold": passing(), "ff_hot": passing()}
    results["ff_hot"][figure] = value
    found = {name: (worst, point, slack) for name, worst, point, _, slack in ota_sizing.judge(results)}
    worst, point, slack = found[figure]
    assert (worst, point) == (value, "ff_hot")
    assert (slack > 0) is holds
    assert slack == pytest.approx(1 - scale if sense == "max" else 1 / scale - 1)


def test_judge_reads_the_flicker_at_ff_hot_only():
    results = {"ss_cold": passing(), "ff_hot": passing()}
    results["ss_cold"]["flicker_uvrms"] = 100.0
    found = {name: slack for name, _, _, _, slack in ota_sizing.judge(results)}
    assert found["flicker_uvrms"] > 0


@pytest.mark.parametrize("results", [
    {"ss_cold": passing()},
    {"ss_cold": passing(), "ff_hot": "the loop gain does not fall through 1 in the sweep"},
    {"ss_cold": {name: value for name, value in passing().items() if name != "oa2_gm_db"}, "ff_hot": passing()},
], ids=["no ff_hot", "error", "missing figure"])
def test_judge_of_incomplete_results_fails(results):
    with pytest.raises(EvaluationError):
        ota_sizing.judge(results)


# supply

def test_supply_of_three_otas():
    assert ota_sizing.supply({"tt_m40": {"idd_ua": 10.0}, "ff_hot": {"idd_ua": 40.0}}) == 120.0


@pytest.mark.parametrize("results", [{"tt_m40": {"idd_ua": 10.0}}, {"ff_hot": "ngspice ended with code 1"}, {"ff_hot": {"dc_gain_db": 70.0}}],
                         ids=["no point", "error", "no current"])
def test_supply_without_current_fails(results):
    with pytest.raises(EvaluationError):
        ota_sizing.supply(results)


# the Tian reading of a behavioural loop in ngspice, with the probe and runs of loop_gain_deck
#
# A transconductor into an RC gives A0 with a pole at 10 kHz, inverting from inn; a buffered
# RC adds a pole at 40 MHz, and a second buffer drives out through its own resistance.

BEHAVIOURAL = dict(gain=1000.0, first=10e3, third=40e6, source=10e3, rc=1e3,
                   load=1e-12, feedback=1e-12, shunt=1e-12, inn=0.5e-12, dc=1e9)


def behavioural_deck():
    b = BEHAVIOURAL
    probe = ota_sizing.loop_gain_deck("oa1", "", "", ota_sizing.plan_capacitors(), 1e-6)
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
    ota_sizing.ota_hand.run(folder, "loop", behavioural_deck())
    _, data = ota_sizing.read_table(folder / "loop.txt", 9)
    return data[:, 0], [ota_sizing.complex_columns(data, 1 + 2 * k) for k in range(4)]


def test_behavioural_loop_gain_follows_the_closed_form(behavioural_run):
    frequencies, readings = behavioural_run
    assert np.max(np.abs(ota_sizing.tian(*readings) / behavioural_loop_gain(frequencies) - 1)) < 1e-3


def test_behavioural_margins_follow_the_closed_form(behavioural_run):
    frequencies, readings = behavioural_run
    crossing, phase_margin, gain_margin = ota_sizing.margin(frequencies, ota_sizing.tian(*readings))
    fine = np.logspace(1, 9, 80001)
    exact = ota_sizing.margin(fine, behavioural_loop_gain(fine))
    assert 50 < exact[1] < 80 and 10 < exact[2] < 40
    assert crossing == pytest.approx(exact[0], rel=0.01)
    assert phase_margin == pytest.approx(exact[1], abs=1)
    assert gain_margin == pytest.approx(exact[2], abs=0.5)


def test_behavioural_runs_swapped_read_another_loop(behavioural_run):
    frequencies, (vv, iv, vi, ii) = behavioural_run
    exact = ota_sizing.margin(frequencies, behavioural_loop_gain(frequencies))
    for wrong in ((vi, ii, vv, iv), (vv, -iv, vi, -ii)):
        try:
            crossing, phase_margin, _ = ota_sizing.margin(frequencies, ota_sizing.tian(*wrong))
        except EvaluationError:
            continue
        assert abs(crossing / exact[0] - 1) > 0.01 or abs(phase_margin - exact[1]) > 1
