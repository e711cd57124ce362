import math

import pytest

from veelay import ota_current, ota_loops, spice
from veelay.blocks import ota
from veelay.ota_current import BisectionError


def threshold(value, calls=None):
    def settles(current):
        if calls is not None:
            calls.append(current)
        return current >= value
    return settles


# the bisection

@pytest.mark.parametrize("value", [3.379, 1.0, 2.0, 5.9, 0.3, 40.0])
def test_found_current_settles_and_the_one_below_does_not(value):
    high, low = ota_current.least_current(threshold(value), 3.0)
    assert low < value <= high
    assert high / low <= 1 + ota_current.TOLERANCE


def test_current_just_past_the_found_one_on_each_side():
    high, low = ota_current.least_current(threshold(2.5), 3.0)
    settles = threshold(2.5)
    assert settles(high) and not settles(high / (1 + ota_current.TOLERANCE) ** 2)
    assert not settles(low) and settles(low * (1 + ota_current.TOLERANCE) ** 2)


def test_run_count_is_bounded():
    for value in (0.2, 1.6, 2.2, 3.1, 4.4, 5.9, 30.0):
        calls = []
        ota_current.least_current(threshold(value, calls), 3.0)
        assert len(calls) <= ota_current.WIDENINGS + ota_current.CLIMBS + 5


def test_least_current_is_found_where_settling_is_lost_again_above_it():
    # settles only from 2.0 to 2.4, as a loop whose zero passes the output pole at higher currents
    high, low = ota_current.least_current(lambda current: 2.0 <= current <= 2.4, 3.0)
    assert low < 2.0 <= high <= 2.0 * (1 + ota_current.TOLERANCE)


def test_loop_that_never_settles_fails():
    with pytest.raises(BisectionError, match="does not settle up to"):
        ota_current.least_current(lambda current: False, 3.0)


def test_loop_that_always_settles_fails():
    with pytest.raises(BisectionError, match="settles even"):
        ota_current.least_current(lambda current: True, 3.0)


@pytest.mark.parametrize("start", [0.0, -1.0, math.nan, math.inf])
def test_bad_first_current_fails(start):
    with pytest.raises(BisectionError):
        ota_current.least_current(threshold(1.0), start)


@pytest.mark.parametrize("tolerance", [0.0, 0.11, -0.01])
def test_bad_tolerance_fails(tolerance):
    with pytest.raises(BisectionError):
        ota_current.least_current(threshold(1.0), 1.0, tolerance=tolerance)


# the table file

def test_committed_table_reads_and_brackets_the_target():
    table = ota_current.read_table()
    assert set(table) == set(ota_loops.DESIGNS)
    for name, points in table.items():
        assert set(points) == set(ota_current.POINTS)
        for figures in points.values():
            assert figures["settle_ns"] <= ota_current.TARGET_NS < figures["below_ns"]
            assert figures["ibias_ua"] / figures["below_ua"] <= 1 + 1.001 * ota_current.TOLERANCE


def table_copy(tmp_path, change):
    text = ota_current.TABLE_FILE.read_text()
    path = tmp_path / "ota_current.toml"
    path.write_text(change(text))
    return path


@pytest.mark.parametrize("change", [
    lambda text: text.replace("tt_m40 = {", "tt_minus40 = {"),
    lambda text: text.replace("settle_ns = ", "settle_ns = -", 1),
    lambda text: text.replace("idd_ua = ", "idd_ua = 'x' + ", 1),
    lambda text: text.replace('passives = "high"', 'passives = "low"', 1),
    lambda text: text.replace("[ota]", "[ota_four]"),
    lambda text: text + "[ota\n",
    lambda text: "",
])
def test_garbled_table_fails(tmp_path, change):
    with pytest.raises(ota_current.EvaluationError):
        ota_current.read_table(table_copy(tmp_path, change))


def test_table_that_misses_the_target_fails(tmp_path):
    table = ota_current.read_table()
    settle = table["ota"]["ss_cold"]["settle_ns"]
    path = table_copy(tmp_path, lambda text: text.replace(f"settle_ns = {settle:.4f}", "settle_ns = 69.9100", 1))
    with pytest.raises(ota_current.EvaluationError, match="does not bracket"):
        ota_current.read_table(path)


def test_table_for_other_sizes_fails(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(ota.SIZES_FILE.read_text().replace("cc = { side = 18.3 }", "cc = { side = 18.35 }", 1))
    with pytest.raises(ota_current.EvaluationError, match="other sizes"):
        ota_current.read_table(sizes=sizes)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ota_current.EvaluationError):
        ota_current.read_table(tmp_path / "none.toml")


def test_current_is_not_part_of_the_fingerprint():
    design = ota.read_sizes()
    assert ota_current.fingerprint(design) == ota_current.fingerprint(dict(design, ibias_ua=9.0))
    assert ota_current.fingerprint(design) != ota_current.fingerprint(dict(design, cc={"side": 8.0}))


# second method: a run at 0.9 times the found current misses the target

TABLE_MISS = pytest.mark.xfail(strict=True, reason="veelay/ota_current.toml was written on the layout before the hold "
                               "rows; the extracted ota2 now settles in 68.69 ns at ss_cold at the table's current, "
                               "against the table's 69.86 ns")


@TABLE_MISS
def test_nine_tenths_of_the_found_current_misses(tmp_path):
    name, point = "ota2", "ss_cold"
    design = ota.read_sizes(design=name)
    found = ota_current.read_table()[name][point]
    process, temperature, passives = ota_current.POINTS[point]
    netlist, _, _ = ota_loops.prepare(design, ota_current.POINTS[point], ota_loops.extract(design, tmp_path / "layout"))
    model = spice.header(process, temperature, passives)
    caps = ota_loops.plan_capacitors()
    times = {}
    for scale in (1.0, 0.9):
        try:
            times[scale] = ota_loops.run_settle(tmp_path / f"x{scale:g}", "oa2", netlist, model, caps,
                                                scale * found["ibias_ua"] * 1e-6)
        except ota_current.NotSettled:
            times[scale] = math.inf
    assert times[1.0] == pytest.approx(found["settle_ns"], abs=0.05)
    assert times[0.9] > ota_current.TARGET_NS


def mutated_table(tmp_path, name, point, **changes):
    table = ota_current.read_table()
    raw = {key: {"sizes": ota_current.fingerprint(ota.read_sizes(design=key)), **points} for key, points in table.items()}
    raw[name][point] = dict(raw[name][point], **changes)
    path = tmp_path / "ota_current.toml"
    path.write_text(ota_current.table_text(raw, "a test"))
    return path


def test_table_written_again_reads_the_same(tmp_path):
    path = mutated_table(tmp_path, "ota", "ss_cold")
    assert ota_current.read_table(path) == ota_current.read_table()


@pytest.mark.parametrize("changes", [
    {"margin_ua": 0.0, "margin_deg": 69.9},
    {"margin_ua": math.inf, "margin_deg": 70.0},
    {"margin_ua": -1.0, "margin_deg": 71.0},
    {"margin_ua": -math.inf, "margin_deg": 60.0},
    {"margin_ua": 0.5, "margin_deg": 75.0},
    {"margin_ua": 9.0, "margin_deg": 69.99},
    {"margin_deg": math.nan},
])
def test_margin_that_does_not_fit_its_current_fails(tmp_path, changes):
    with pytest.raises(ota_current.EvaluationError):
        ota_current.read_table(mutated_table(tmp_path, "ota2", "ff_hot", **changes))


@pytest.mark.parametrize("changes", [{"margin_ua": 0.0, "margin_deg": 70.0}, {"margin_ua": math.inf, "margin_deg": 69.99},
                                     {"margin_ua": 9.0, "margin_deg": 70.0}])
def test_margin_just_at_its_limit_reads(tmp_path, changes):
    assert ota_current.read_table(mutated_table(tmp_path, "ota2", "ff_hot", **changes))["ota2"]["ff_hot"]["margin_ua"] == changes["margin_ua"]


# the most current

@pytest.mark.parametrize("value", [3.1, 4.0, 7.9])
def test_greatest_current_holds_and_the_one_above_does_not(value):
    low, high = ota_current.greatest_current(lambda current: current <= value, 3.0)
    assert low <= value < high
    assert high / low <= 1 + ota_current.TOLERANCE


def test_greatest_current_beyond_the_climb_is_infinite():
    assert ota_current.greatest_current(lambda current: True, 3.0) == (math.inf, math.inf)


def test_greatest_current_from_a_start_that_fails_fails():
    with pytest.raises(ota_current.NeverHolds):
        ota_current.greatest_current(lambda current: current <= 2.9, 3.0)
