import math

import pytest

from veelay import ota_loops, ota_sizing
from veelay.measurements import EvaluationError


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
    for loop in ota_loops.LOOPS:
        # 10 percent under the short phase of 77.72 ns
        assert rows[f"{loop}_settle_ns"] == ("max", 69.9, None)
        assert ota_sizing.SETTLE_NS <= 0.9 * ota_sizing.SHORT_PHASE * 1e9
        assert rows[f"{loop}_pm_deg"] == ("min", 70.0, None)
        assert rows[f"{loop}_gm_db"] == ("min", 10.0, None)
    assert rows["dc_gain_db"] == ("min", 50.0, None)
    assert rows["flicker_uvrms"] == ("max", pytest.approx(9.0), ("ff_hot",))
    assert rows["headroom_v"] == ("min", 0.05, None)
    assert len(rows) == 3 * len(ota_loops.LOOPS) + 3


def test_flicker_is_held_for_oa1_and_the_deglitcher_alone():
    for name, loops in ota_loops.DESIGNS.items():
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
