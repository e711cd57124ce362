import concurrent.futures
import math
import re

import numpy as np
import pytest
from scipy import optimize

from veelay import bias_law, measurements, ota_check, ota_loops
from veelay.blocks import ota
from veelay.measurements import EvaluationError

START = 150.1e-9


def second_order(zeta, natural, times, start=START, before=0.6, step=1e-3):
    t = np.clip(times - start, 0, None)
    damped = natural * math.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * natural * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    return before + step * shape


def expected_overshoot(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


TIMES = np.arange(0, 282e-9, 10e-12)


# overshoot and damping

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7, 0.85])
@pytest.mark.parametrize("step", [1e-3, -1e-3], ids=["rising", "falling"])
def test_overshoot_of_a_second_order_step(zeta, step):
    values = second_order(zeta, 2 * math.pi * 60e6, TIMES, step=step)
    found = ota_check.overshoot(TIMES, values, START)
    assert found == pytest.approx(expected_overshoot(zeta), rel=1e-3)
    assert ota_check.damping(found) == pytest.approx(zeta, rel=1e-3)


@pytest.mark.parametrize("dip", [6, 12])
@pytest.mark.parametrize("step", [1e-3, -1e-3], ids=["rising", "falling"])
def test_overshoot_ignores_an_excursion_the_wrong_way(dip, step):
    # 1 - (1 + dip t / tau) exp(-t / tau) first moves against the step, then rises to 1 from below
    tau = 5e-9
    t = np.clip(TIMES - START, 0, None)
    values = 0.6 + step * (1 - (1 + dip * t / tau) * np.exp(-t / tau))
    _, fraction = ota_check.response(TIMES, values, START)
    assert fraction.min() < -1
    assert ota_check.overshoot(TIMES, values, START) == pytest.approx(0, abs=1e-6)


def test_overshoot_is_the_greatest_excursion():
    values = second_order(0.5, 2 * math.pi * 30e6, TIMES)
    values[(TIMES > 200e-9) & (TIMES < 201e-9)] += 0.5e-3
    assert ota_check.overshoot(TIMES, values, START) == pytest.approx(0.5, abs=2e-3)


def garbled(kind):
    times, values = TIMES.copy(), second_order(0.5, 2 * math.pi * 30e6, TIMES)
    if kind == "nan":
        values[9000] = math.nan
    elif kind == "lengths":
        values = values[:-1]
    elif kind == "backwards":
        times = times[::-1].copy()
    elif kind == "flat":
        values = np.full_like(times, 0.6)
    elif kind == "unsettled":
        values = second_order(0.5, 2 * math.pi * 1e6, times)
    elif kind == "short":
        times, values = times[times < 150e-9], values[times < 150e-9]
    return times, values


@pytest.mark.parametrize("kind", ["nan", "lengths", "backwards", "flat", "unsettled", "short"])
def test_overshoot_of_a_garbled_waveform_fails(kind):
    with pytest.raises(EvaluationError):
        ota_check.overshoot(*garbled(kind), START)


@pytest.mark.parametrize("fraction", [0, 5e-4, 1.0, 1.5, -0.1, math.nan])
def test_damping_outside_the_relation_fails(fraction):
    with pytest.raises(EvaluationError):
        ota_check.damping(fraction)


def test_margin_at_the_overshoot_floor():
    assert 72 < ota_check.phase_margin(ota_check.damping(ota_check.OVERSHOOT_FLOOR)) < 76.3


# the two-pole loop

@pytest.mark.parametrize("margin", [30, 45, 60, 71.7, 80, 89])
def test_two_pole_loop_has_its_crossing_and_margin(margin):
    crossing = 21.5e6
    natural, zeta = ota_check.two_pole(crossing, margin)
    # the closed loop w^2 / (s^2 + 2 zeta w s + w^2) comes from T = w^2 / (s (s + 2 zeta w))
    s = 2j * math.pi * crossing
    loop = natural ** 2 / (s * (s + 2 * zeta * natural))
    assert abs(loop) == pytest.approx(1, rel=1e-12)
    assert 180 + math.degrees(np.angle(loop)) == pytest.approx(margin, abs=1e-9)
    assert ota_check.phase_margin(zeta) == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("crossing, margin", [(0, 60), (-1e6, 60), (20e6, 0), (20e6, 90), (20e6, -10), (20e6, 95)])
def test_two_pole_loop_without_a_margin_fails(crossing, margin):
    with pytest.raises(EvaluationError):
        ota_check.two_pole(crossing, margin)


def last_exit(error, end):
    grid = np.linspace(0, end, 400001)
    values = np.abs([error(t) for t in grid]) - measurements.ACCURACY
    last = np.nonzero(values > 0)[0][-1]
    return optimize.brentq(lambda t: abs(error(t)) - measurements.ACCURACY, grid[last], grid[last + 1], xtol=1e-16)


def test_two_pole_settling_of_a_ringing_loop():
    crossing, margin = 18e6, 50.0
    natural, zeta = ota_check.two_pole(crossing, margin)
    damped = natural * math.sqrt(1 - zeta ** 2)

    def error(t):
        return math.exp(-zeta * natural * t) * (math.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(damped * t))

    exact = last_exit(error, 40 / (zeta * natural))
    assert ota_check.two_pole_settling(crossing, margin) == pytest.approx(exact, rel=1e-9)


def test_two_pole_settling_of_an_overdamped_loop():
    crossing, margin = 18e6, 85.0
    natural, zeta = ota_check.two_pole(crossing, margin)
    assert zeta > 1
    fast, slow = (-zeta * natural - sign * natural * math.sqrt(zeta ** 2 - 1) for sign in (1, -1))

    def error(t):
        return (fast * math.exp(slow * t) - slow * math.exp(fast * t)) / (fast - slow)

    exact = last_exit(error, 40 / -slow)
    assert ota_check.two_pole_settling(crossing, margin) == pytest.approx(exact, rel=1e-9)


def test_two_pole_settling_follows_the_crossing():
    assert ota_check.two_pole_settling(43e6, 71.7) == pytest.approx(ota_check.two_pole_settling(21.5e6, 71.7) / 2, rel=1e-9)


# the step from the loop gain, sampled as the loop-gain deck samples it

FREQUENCIES = np.logspace(1, 9, 321)


def two_pole_loop(crossing, margin):
    natural, zeta = ota_check.two_pole(crossing, margin)
    s = 2j * math.pi * FREQUENCIES
    return natural ** 2 / (s * (s + 2 * zeta * natural))


@pytest.mark.parametrize("margin", [50, 71.7, 85])
def test_loop_step_of_a_two_pole_loop(margin):
    computed = ota_check.loop_step(FREQUENCIES, two_pole_loop(20e6, margin), ota_check.COMPARED)
    assert np.max(np.abs(computed - ota_check.two_pole_step(20e6, margin, ota_check.COMPARED))) < 2e-3


def test_loop_step_of_one_pole():
    unity = 2 * math.pi * 10e6
    computed = ota_check.loop_step(FREQUENCIES, unity / (2j * math.pi * FREQUENCIES), ota_check.COMPARED)
    assert np.max(np.abs(computed - (1 - np.exp(-unity * ota_check.COMPARED)))) < 2e-3


@pytest.mark.parametrize("kind", ["nan", "lengths", "backwards"])
def test_loop_step_of_a_garbled_sweep_fails(kind):
    frequencies, gain = FREQUENCIES.copy(), two_pole_loop(20e6, 60)
    if kind == "nan":
        gain[100] = complex(math.nan, 0)
    elif kind == "lengths":
        gain = gain[:-1]
    else:
        frequencies = frequencies[::-1].copy()
    with pytest.raises(EvaluationError):
        ota_check.loop_step(frequencies, gain, ota_check.COMPARED)


# tolerances, in both orders

@pytest.mark.parametrize("difference, agreed", [(5.9, True), (6.1, False)])
def test_phase_tolerance(difference, agreed):
    assert ota_check.phase_agrees(70 + difference, 70) is agreed
    assert ota_check.phase_agrees(70, 70 + difference) is agreed


@pytest.mark.parametrize("difference, agreed", [(0.09, True), (0.11, False)])
def test_step_tolerance(difference, agreed):
    first, second = np.linspace(0, 1, 50), np.linspace(0, 1, 50)
    second[20] += difference
    assert ota_check.step_agrees(first, second) is agreed
    assert ota_check.step_agrees(second, first) is agreed


@pytest.mark.parametrize("ratio, agreed", [(1.49, True), (1.51, False), (2, False)])
def test_settling_tolerance(ratio, agreed):
    assert ota_check.settling_agrees(40.0, 40.0 * ratio) is agreed
    assert ota_check.settling_agrees(40.0 * ratio, 40.0) is agreed


# the step deck

@pytest.mark.parametrize("loop", ota_loops.LOOPS)
def test_step_deck_holds_the_signals_and_steps_the_quiet_input(loop):
    netlist, model, caps = "* no OTA", "* no models", ota_loops.plan_capacitors()
    text = ota_check.step_deck(loop, netlist, model, caps, 2e-6, -1)
    signals = [line for line in text.split("\n") if line.split()[:1] in (["vvin"], ["vv1"], ["vv2"])]
    assert signals and all(line.split()[3:] == [f"{ota_loops.VREF:g}"] for line in signals)
    assert "vquiet quiet 0 pwl(0 0.3 1.5e-07 0.3 1.502e-07 0.299)" in text
    assert ota_check.step_deck(loop, netlist, model, caps, 2e-6, 1).count("0.301)") == 1


def test_design_of_a_loop(tmp_path):
    text = ota.SIZES_FILE.read_text()
    table = re.search(r"(?ms)^\[ota\]\n.*?(?=^\[|\Z)", text)[0]
    own = table.replace("[ota]", "[ota_deglitcher]")
    own = re.sub(r"(?m)^ibias_ua = .*$", "ibias_ua = 7.5", own)
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(table + "\n" + own)
    found = [ota_check.design_of(loop, sizes)["ibias_ua"] for loop in ota_loops.LOOPS]
    assert found[0] == found[1] != 7.5 and found[2] == 7.5
    sizes.write_text(table)
    assert ota_check.design_of("deglitcher", sizes)["ibias_ua"] == found[0]


def test_committed_design_of_a_loop_runs_at_the_law_current():
    for loop, name in (("oa1", "ota"), ("oa2", "ota2"), ("deglitcher", "ota_deglitcher")):
        assert ota_check.design_of(loop)["ibias_ua"] == bias_law.nominal(name)


def test_step_deck_of_a_bench_without_the_quiet_input_fails(monkeypatch):
    bench = ota_loops.settle_deck
    monkeypatch.setattr(ota_loops, "settle_deck", lambda *args: bench(*args).replace("vquiet quiet", "vother other"))
    with pytest.raises(EvaluationError):
        ota_check.step_deck("oa1", "", "", ota_loops.plan_capacitors(), 2e-6, 1)


# the real OTA at ff_hot with the sizes file, through the sizing's own runs
#
# OA2's loop overshoots by 5.3e-4 of the step, below the floor at which the second-order relation
# can be read, where Tian's margin is 73.1 degrees. In OA1's loop the margin moves so little with
# the loop gain that twice T lands within the tolerance of the overshoot's margin. The step from
# the whole loop gain is the comparison that tells a factor of 2 in every loop. OA1's loop settles in 38.5 ns against 18.0 ns
# for the two-pole loop of its 33.6 MHz and 74.6 degrees, because its zero and mirror pole leave
# a tail that two poles do not have; the step computed from Tian's whole T follows the transient
# within 0.018 there, so T is right and the two-pole form is what misses.

OA1_MISS = pytest.mark.xfail(strict=True, reason="OA1 at ff_hot: the overshoot gives 70.5 degrees against Tian's 74.6, "
                             "but twice the loop gain reads 67.2, only 3.3 degrees away, so the comparison cannot tell a "
                             "factor of 2 there")
OA2_MISS = pytest.mark.xfail(strict=True, reason="OA2 at ff_hot overshoots by 5.3e-4 of the step, too little to read "
                             "a margin from, against 73.1 degrees from Tian's probe")
OA1_SETTLE_MISS = pytest.mark.xfail(strict=True, reason="OA1 at ff_hot: the bench settles in 38.5 ns against 18.0 ns "
                                    "for the two-pole loop of 33.6 MHz and 74.6 degrees, 2.14 times")
LOOPS = [pytest.param("oa1", marks=OA1_MISS), pytest.param("oa2", marks=OA2_MISS), "deglitcher"]
SETTLING_LOOPS = [pytest.param("oa1", marks=OA1_SETTLE_MISS), "oa2", "deglitcher"]


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota_check")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        found = pool.map(lambda loop: ota_check.measure(folder / loop, loop), ota_loops.LOOPS)
        return dict(zip(ota_loops.LOOPS, found))


def wrong_loop_gains(found):
    vv, iv, vi, ii = found["readings"]
    return {"twice": 2 * found["loop_gain"], "half": found["loop_gain"] / 2, "negative": -found["loop_gain"],
            "runs swapped": measurements.tian(vi, ii, vv, iv)}


@pytest.mark.parametrize("loop", LOOPS)
def test_overshoot_margin_agrees_with_tian(measured, loop):
    found = measured[loop]
    from_overshoot = ota_check.phase_margin(ota_check.damping(found["overshoot"]))
    assert ota_check.phase_agrees(from_overshoot, found["pm_deg"]), f"{from_overshoot:.1f} against {found['pm_deg']:.1f} degrees"
    for name, gain in wrong_loop_gains(found).items():
        try:
            wrong = measurements.margin(found["frequencies"], gain)[1]
        except EvaluationError:
            continue
        assert not ota_check.phase_agrees(from_overshoot, wrong), f"{name}: {wrong:.1f} degrees"


@pytest.mark.parametrize("loop", ota_loops.LOOPS)
def test_step_from_the_loop_gain_follows_the_transient(measured, loop):
    found = measured[loop]
    assert ota_check.step_agrees(found["step_computed"], found["step_simulated"])
    for name, gain in wrong_loop_gains(found).items():
        computed = ota_check.loop_step(found["frequencies"], gain, ota_check.COMPARED)
        assert not ota_check.step_agrees(computed, found["step_simulated"]), name


@pytest.mark.parametrize("loop", SETTLING_LOOPS)
def test_two_pole_settling_agrees_with_the_bench(measured, loop):
    found = measured[loop]
    estimate = found["two_pole_settle_ns"]
    assert ota_check.settling_agrees(estimate, found["settle_ns"]), f"{estimate:.1f} against {found['settle_ns']:.1f} ns"
    for scale in (0.5, 2):
        assert not ota_check.settling_agrees(estimate * scale, found["settle_ns"])


def test_settle_band_comes_from_the_signal_step(tmp_path, monkeypatch):
    calls = []
    measurement = measurements.settling_time

    def recorded(times, values, start, *args, **keywords):
        calls.append((times, values, start))
        return measurement(times, values, start, *args, **keywords)

    monkeypatch.setattr(measurements, "settling_time", recorded)
    netlist, model, caps, ibias = ota_check.setup("oa1")
    ota_loops.run_settle(tmp_path, "oa1", netlist, model, caps, ibias)
    designed = -(caps["C11"][0] + caps["C12"][0]) / caps["CA"][0] * ota_loops.SIGNAL
    assert len(calls) == 2
    for (times, values, start), sign in zip(calls, (1, -1)):
        step = values[times >= times[-1] - measurements.FINAL].mean() - np.interp(start, times, values)
        assert step == pytest.approx(sign * designed, rel=0.2)
