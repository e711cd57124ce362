import re

import numpy as np
import pytest

from veelay import filter_bench as bench
from veelay import response
from veelay.measurements import EvaluationError

T = bench.PERIOD


def source(lines, name):
    return next(line for line in lines if line.split()[0] == name)


def level(line, t):
    """The value of a pulse or pwl source of the deck at time t."""
    found = re.search(r"pulse\(([^)]*)\)", line)
    if found:
        first, other, delay, rise, fall, width, period = (float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1)
                                                          for word in found[1].split())
        if t < delay:
            return first
        phase = (t - delay) % period
        if phase < rise:
            return first + (other - first) * phase / rise
        if phase < rise + width:
            return other
        if phase < rise + width + fall:
            return other + (first - other) * (phase - rise - width) / fall
        return first
    values = [float(word) for word in re.search(r"pwl\(([^)]*)\)", line)[1].split()]
    return float(np.interp(t, values[0::2], values[1::2]))


def crossing(line, start, stop, rising):
    """First time in (start, stop) where the source crosses half the supply."""
    times = np.arange(start, stop, 1e-12)
    values = np.array([level(line, t) for t in times]) > bench.VDD / 2
    edges = np.flatnonzero(values[1:] & ~values[:-1] if rising else ~values[1:] & values[:-1])
    return times[edges[0] + 1] if len(edges) else None


PHASES = bench.phases()
RUNNING = (bench.RELEASE_PERIOD + bench.START_DELAY + 3) * T


def test_phase_2_early_switch_opens_within_5_ns_of_the_rising_edge():
    fall = crossing(source(PHASES, "vp2e"), RUNNING, RUNNING + 20e-9, rising=False)
    assert 0 < fall - RUNNING <= 5e-9


def test_phases_do_not_overlap_by_less_than_2_ns_at_either_edge():
    for opens, closes, edge in (("vp2", "vp1", RUNNING), ("vp1", "vp2", RUNNING + T / 2)):
        fall = crossing(source(PHASES, opens), edge, edge + 20e-9, rising=False)
        rise = crossing(source(PHASES, closes), edge, edge + 20e-9, rising=True)
        assert rise - fall >= 2e-9


def test_each_early_phase_opens_before_its_main_phase():
    for edge, name in ((RUNNING, "p2"), (RUNNING + T / 2, "p1")):
        early = crossing(source(PHASES, f"v{name}e"), edge, edge + 20e-9, rising=False)
        main = crossing(source(PHASES, f"v{name}"), edge, edge + 20e-9, rising=False)
        assert early < main


def test_complements_are_the_other_level():
    for name in ("p1", "p1e", "p2", "p2e", "hold"):
        for t in np.linspace(0, RUNNING + T, 97):
            assert level(source(PHASES, f"v{name}"), t) + level(source(PHASES, f"v{name}b"), t) == pytest.approx(bench.VDD)


def test_phase_1_is_held_through_the_hold_and_a_period_after_it():
    release = bench.RELEASE_PERIOD * T
    for t in np.linspace(0, release + T + T / 2, 200):
        assert level(source(PHASES, "vp1"), t) == bench.VDD and level(source(PHASES, "vp2"), t) == 0
    assert level(source(PHASES, "vhold"), release - 1e-9) == bench.VDD
    assert level(source(PHASES, "vhold"), release + 5e-9) == 0


def test_vin_changes_at_its_time_after_the_rising_edge():
    line = bench.held([0.6, 0.6, 0.7, 0.7, 0.5], 30e-9)
    assert level(line, 2 * T + 29e-9) == pytest.approx(0.6)
    assert level(line, 2 * T + 31e-9) == pytest.approx(0.7)
    assert level(line, 4 * T + 29e-9) == pytest.approx(0.7)
    assert level(line, 4 * T + 31e-9) == pytest.approx(0.5)


def test_the_step_run_and_the_still_run_differ_only_in_vin():
    runs = bench.response_runs("* header", "* cells", bench.Bias(5e-6, 5e-6, 5e-6, 2e-6), late=True)
    assert set(runs) == {"still", "early", "late"}
    def body(text):
        return [line for line in text.splitlines()[1:] if not line.startswith("vvin")]
    assert body(runs["still"]) == body(runs["early"]) == body(runs["late"])


def test_notch_tone_starts_at_the_release_on_its_dc_level():
    levels = bench.notch_levels()
    assert len(levels) == bench.NOTCH_LENGTH
    assert set(levels[:bench.RELEASE_PERIOD]) == {bench.VREF + response.NOTCH_LEVEL}
    assert max(levels) == pytest.approx(bench.VREF + response.NOTCH_LEVEL + response.NOTCH_AMPLITUDE, abs=2e-3)


# the worse of the two VIN timings

EARLY = {"passband_dev_db": 0.2, "passband_low_db": -0.1, "passband_high_db": 0.2, "atten_224k_db": 80.0,
         "notch_khz": 223.0, "model_error_db": 0.1, "model_error_khz": 150.0, "dc_gain_db": -1.0}
LATE = {"passband_dev_db": 0.3, "passband_low_db": -0.05, "passband_high_db": 0.3, "atten_224k_db": 70.0,
        "notch_khz": 226.0, "model_error_db": 0.15, "model_error_khz": 190.0, "dc_gain_db": -1.01}


@pytest.mark.parametrize("order", ["early first", "late first"])
def test_worse_takes_each_figure_in_its_own_sense_in_either_order(order):
    first, second = (EARLY, LATE) if order == "early first" else (LATE, EARLY)
    found = bench.worse(first, second)
    assert found == {"passband_dev_db": 0.3, "passband_low_db": -0.1, "passband_high_db": 0.3, "atten_224k_db": 70.0,
                     "notch_khz": 226.0, "model_error_db": 0.15}


def test_worse_notch_is_the_one_further_from_224_khz_on_either_side():
    assert bench.worse(dict(EARLY, notch_khz=221.0), dict(LATE, notch_khz=226.0))["notch_khz"] == 221.0
    assert bench.worse(dict(EARLY, notch_khz=226.0), dict(LATE, notch_khz=221.0))["notch_khz"] == 221.0


# the distance from VREF after the release

def table(tmp_path, offset_of):
    """A wrdata table on the grid of T/8 whose V1, V2 and VOUT sit at VREF plus offset_of(column, k)."""
    steps = 8 * (bench.RELEASE_PERIOD + bench.START_DELAY + 4)
    rows = ["time v(vout) v(v1) v(v2)"]
    for i in range(steps):
        t = i * T / 8
        k = (i + 1) // 8
        rows.append(f"{t:.12e} " + " ".join(f"{bench.VREF + offset_of(column, k):.9f}" for column in ("vout", "v1", "v2")))
    path = tmp_path / "response.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("column", ["vout", "v1", "v2"])
def test_release_error_finds_any_output_just_past_the_hold_row(tmp_path, column):
    sample = bench.RELEASE_SAMPLES[0]
    path = table(tmp_path, lambda name, k: 5.1e-3 if (name, k) == (column, sample) else 1e-3)
    assert bench.release_error(path) == pytest.approx(5.1, abs=1e-5)


def test_release_error_reads_the_held_sample_apart(tmp_path):
    path = table(tmp_path, lambda name, k: 0.066 if (name, k) == ("v2", bench.HELD_SAMPLES[0]) else 1e-3)
    assert bench.release_error(path) == pytest.approx(1.0, abs=1e-5)
    assert bench.release_error(path, bench.HELD_SAMPLES) == pytest.approx(66.0, abs=1e-5)


def test_release_error_just_inside_the_hold_row(tmp_path):
    path = table(tmp_path, lambda name, k: -4.9e-3 if (name, k) == ("v2", bench.RELEASE_SAMPLES[0]) else 0.0)
    assert bench.release_error(path) == pytest.approx(4.9, abs=1e-5)


def test_release_error_ignores_samples_outside_its_periods(tmp_path):
    path = table(tmp_path, lambda name, k: 0.1 if k == bench.RELEASE_SAMPLES[-1] + 1 else 0.0)
    assert bench.release_error(path) == pytest.approx(0.0, abs=1e-6)


def test_release_error_fails_on_a_short_or_missing_table(tmp_path):
    path = table(tmp_path, lambda name, k: 0.0)
    path.write_text("\n".join(path.read_text().splitlines()[:8 * bench.RELEASE_PERIOD]) + "\n")
    with pytest.raises(EvaluationError, match="no sample"):
        bench.release_error(path)
    with pytest.raises((EvaluationError, OSError, ValueError)):
        bench.release_error(tmp_path / "none.txt")


# the command

def test_the_bench_fails_without_signoffs_variables(capsys, tmp_path):
    assert bench.main({}, ["response", "--bias", str(tmp_path / "bias.spice")]) == 1
    assert "is not set" in capsys.readouterr().err


def test_the_bench_fails_without_the_extracted_bias_cell(capsys, tmp_path):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("* text\n")
    variables = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                 "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
                 "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}
    assert bench.main(variables, ["notch", "--bias", str(tmp_path / "bias.spice")]) == 1
    assert "does not exist" in capsys.readouterr().err
