import pytest

from veelay import bias_law, ota_loops, resistor_tc, spice


def test_first_law_gives_its_nominal_current_at_tt():
    assert bias_law.first_current(2e-6, "nom", 27) == pytest.approx(2e-6)


def test_first_law_follows_absolute_temperature():
    assert bias_law.first_current(1e-6, "nom", 125) / bias_law.first_current(1e-6, "nom", -40) == pytest.approx(398.15 / 233.15)


def test_first_law_follows_the_mim_capacitance():
    # sw_cap_mim_ca of the kit: 2.23 fF/um2 high, 1.78 low, 2.00 nominal
    assert bias_law.first_current(1e-6, "high", 27) == pytest.approx(1e-6 * 2.23 / 2.0, rel=1e-3)
    assert bias_law.first_current(1e-6, "low", 27) == pytest.approx(1e-6 * 1.78 / 2.0, rel=1e-3)


def test_resistor_bias_follows_one_over_r_and_absolute_temperature():
    assert bias_law.resistor_current(1e-6, "nom", 27) == pytest.approx(1e-6)
    # the low corner's sheet is 1700 against 2000 Ohm
    assert bias_law.resistor_current(1e-6, "low", 27, coefficient=False) == pytest.approx(1e-6 * 2000 / 1700, rel=1e-3)
    hot = bias_law.resistor_current(1e-6, "nom", 125, coefficient=False)
    assert bias_law.resistor_current(1e-6, "nom", 125) == pytest.approx(
        hot / resistor_tc.factor(*resistor_tc.combined(spice.kit_folder().parent.parent.parent, "nom")[1:], 125, 27))


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        bias_law.first_current(1e-6, "nom", 27)


def test_kit_that_is_not_there_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="does not exist"):
        bias_law.mim_density("nom")


def test_unknown_passive_corner_fails():
    with pytest.raises(OSError):
        bias_law.mim_density("typical")


# the law

POINTS = {"cold": ("ss", -40, "high"), "hot": ("ff", 125, "low")}


def flat(passives, temperature, coefficient):
    return 1 + coefficient * (temperature - 27)


def test_law_at_tt_is_its_nominal_current():
    assert bias_law.current(3e-6, "nom", 27, coefficient=2e-3) == pytest.approx(3e-6)


def test_law_follows_the_mim_capacitance_and_its_coefficient():
    ratio = bias_law.capacitance("high") * (1 + 2e-3 * (125 - 27))
    assert bias_law.current(1.0, "high", 125, coefficient=2e-3) == pytest.approx(ratio)
    assert bias_law.capacitance("high") == pytest.approx(2.23 / 2.0, rel=1e-3)


def test_resistor_shape_follows_one_over_r():
    assert bias_law.resistor_shape("nom", 27, 0.0) == pytest.approx(1.0)
    # with passives low the body is 0.85 of nominal at 27 C, and shorter still at 125 C
    assert bias_law.resistor_shape("low", 27, 0.0) == pytest.approx(2000 / 1700, rel=1e-3)
    assert bias_law.resistor_shape("low", 125, 0.0) > bias_law.resistor_shape("low", 27, 0.0)


def test_nominal_is_set_by_the_point_of_greatest_need_in_either_order():
    for order in (("cold", "hot"), ("hot", "cold")):
        need = {"ota": {point: {"cold": 4.0, "hot": 3.0}[point] for point in order}}
        assert bias_law.nominals(need, POINTS, flat, 0.0) == {"ota": (4.0, "cold")}
    # a coefficient that raises the current at hot moves the setting point to cold's share
    need = {"ota": {"cold": 4.0, "hot": 3.0}}
    value, point = bias_law.nominals(need, POINTS, flat, 4e-3)["ota"]
    assert point == "cold" and value == pytest.approx(4.0 / (1 - 4e-3 * 67))


def test_law_just_meets_the_need_where_it_is_set():
    need = {"ota": {"cold": 4.0, "hot": 3.0}, "ota2": {"cold": 2.0, "hot": 2.5}}
    ratios = {"ota": {"cold": 25.0, "hot": 25.0}, "ota2": {"cold": 23.0, "hot": 23.0}}
    coefficient, settings, currents, short = bias_law.fit(need, ratios, POINTS, flat)
    assert short == []
    for name, currents_needed in need.items():
        for point, value in currents_needed.items():
            _, temperature, passives = POINTS[point]
            assert settings[name][0] * flat(passives, temperature, coefficient) >= value * (1 - 1e-9)
    # a current 1 percent lower misses at the setting point
    for name, (value, point) in settings.items():
        _, temperature, passives = POINTS[point]
        assert 0.99 * value * flat(passives, temperature, coefficient) < need[name][point]
    assert max(currents.values()) <= 4.0 * 25 + 2.5 * 23


def test_fit_picks_the_coefficient_of_least_supply_in_either_order():
    need = {"ota": {"cold": 4.0, "hot": 2.0}}
    ratios = {"ota": {"cold": 25.0, "hot": 25.0}}
    for coefficients in ((0.0, -3e-3), (-3e-3, 0.0)):
        coefficient, _, currents, _ = bias_law.fit(need, ratios, POINTS, flat, coefficients)
        assert coefficient == -3e-3
        assert max(currents.values()) == pytest.approx(100.0)


def test_mismatch_raises_the_need():
    assert bias_law.required(4.0, 0.1) == pytest.approx(4.0 / 0.9)
    assert bias_law.required(4.0, 0.0) == 4.0
    for bad in (-0.01, 0.5, float("nan"), "0.1", True):
        with pytest.raises(bias_law.LawError):
            bias_law.required(4.0, bad)


def test_need_at_an_unknown_or_garbled_point_fails():
    for need in ({"ota": {"warm": 4.0}}, {"ota": {"cold": float("nan")}}, {"ota": {"cold": -1.0}},
                 {"ota": {"cold": "4"}}, {"ota": {}}):
        with pytest.raises(bias_law.LawError):
            bias_law.nominals(need, POINTS, flat, 0.0)


def test_coefficient_just_inside_the_range_reads(tmp_path):
    path = tmp_path / "law.toml"
    for coefficient in (0.0149, -0.0102):
        path.write_text(f"coefficient = {coefficient}\n[ota]\nibias_ua = 3.2\n")
        assert bias_law.read_law(path)[0] == coefficient


def test_law_file_reads(tmp_path):
    path = tmp_path / "law.toml"
    path.write_text('coefficient = 1.5e-3\n[ota]\nibias_ua = 3.2\nset_by = "ss_cold"\nthree_sigma = 0.08\n')
    assert bias_law.read_law(path) == (1.5e-3, {"ota": 3.2})
    assert bias_law.nominal("ota", path) == 3.2
    assert bias_law.biased("ota", {"ibias_ua": 1.0, "pair": {}}, path) == {"ibias_ua": 3.2, "pair": {}}


@pytest.mark.parametrize("text", ["", "coefficient = \n", "coefficient = 1e-3\n", "coefficient = 'x'\n[ota]\nibias_ua = 3.2\n",
                                  "coefficient = 0.015\n[ota]\nibias_ua = 3.2\n", "coefficient = -0.0103\n[ota]\nibias_ua = 3.2\n", "coefficient = 1e-3\n[ota]\nibias_ua = -3.2\n",
                                  "coefficient = 1e-3\n[ota]\nset_by = 'tt'\n"])
def test_garbled_law_file_fails(tmp_path, text):
    path = tmp_path / "law.toml"
    path.write_text(text)
    with pytest.raises(bias_law.LawError):
        bias_law.read_law(path)


def test_missing_law_file_and_design_fail(tmp_path):
    with pytest.raises(bias_law.LawError):
        bias_law.read_law(tmp_path / "none.toml")
    path = tmp_path / "law.toml"
    path.write_text("coefficient = 1e-3\n[ota]\nibias_ua = 3.2\n")
    with pytest.raises(bias_law.LawError, match="no design ota2"):
        bias_law.nominal("ota2", path)


# the mismatch allowance

MISMATCH = """[ota.ss_cold]
tail_three_sigma_percent = {a}
out_three_sigma_percent = {b}
[ota.ss_cold.diode]
tail_three_sigma_percent = 1.0
out_three_sigma_percent = 1.0
[ota.ff_hot]
tail_three_sigma_percent = {c}
out_three_sigma_percent = {d}
"""


def test_mismatch_allowance_is_the_largest_of_branches_and_corners_in_any_order(tmp_path):
    path = tmp_path / "mismatch.toml"
    for values in ((9.7, 8.7, 5.1, 4.8), (8.7, 9.7, 4.8, 5.1), (5.1, 4.8, 9.7, 8.7), (4.8, 5.1, 8.7, 9.7)):
        path.write_text(MISMATCH.format(a=values[0], b=values[1], c=values[2], d=values[3]))
        assert bias_law.read_mismatch(path) == {"ota": pytest.approx(0.097)}


@pytest.mark.parametrize("change", [lambda text: text.replace("[ota.ff_hot]", "[ota.ff_cold]"),
                                    lambda text: text.replace("out_three_sigma_percent = 4", "out_three_sigma_percent = 'x'"),
                                    lambda text: text.replace("tail_three_sigma_percent = 9", "tail_three_sigma_percent = -9"),
                                    lambda text: text.replace("tail_three_sigma_percent = 9", "tail_three_sigma_percent = 59"),
                                    lambda text: text + "[ota\n", lambda text: ""])
def test_garbled_mismatch_file_fails(tmp_path, change):
    path = tmp_path / "mismatch.toml"
    path.write_text(change(MISMATCH.format(a=9.7, b=8.7, c=5.1, d=4.8)))
    with pytest.raises(bias_law.LawError):
        bias_law.read_mismatch(path)


def test_missing_mismatch_file_fails(tmp_path):
    with pytest.raises(bias_law.LawError):
        bias_law.read_mismatch(tmp_path / "none.toml")


def test_committed_mismatch_file_reads():
    found = bias_law.read_mismatch()
    assert set(found) == {"ota", "ota2", "ota_deglitcher"}
    assert all(0.01 < value < 0.2 for value in found.values())


def test_least_current_is_the_larger_of_settling_and_margin_in_either_order():
    assert bias_law.least({"ibias_ua": 3.0, "margin_ua": 0.0}, True) == 3.0
    assert bias_law.least({"ibias_ua": 3.0, "margin_ua": 4.5}, True) == 4.5
    assert bias_law.least({"ibias_ua": 4.5, "margin_ua": 3.0}, True) == 4.5
    # no current holds the margin, or the margin is left to the sizing, so settling sets it
    assert bias_law.least({"ibias_ua": 3.0, "margin_ua": float("inf")}, True) == 3.0
    assert bias_law.least({"ibias_ua": 3.0, "margin_ua": 4.5}) == 3.0


def test_margin_is_bought_at_the_row_points_of_ota_and_ota2_only():
    assert set(bias_law.MARGIN_BOUGHT) == {"ota", "ota2"}
    assert all(set(points) == set(ota_loops.POINTS) - {"ss_m40_low", "ss_125_low", "ff_m40_high", "ff_125_high"}
               for points in bias_law.MARGIN_BOUGHT.values())


def test_fit_keeps_below_the_most_current_in_either_order():
    need = {"ota": {"cold": 4.0, "hot": 3.5}}
    ratios = {"ota": {"cold": 25.0, "hot": 25.0}}
    for coefficients in ((0.0, -3e-3), (-3e-3, 0.0)):
        # the flat law gives 4 uA at both points and the least peak
        assert bias_law.fit(need, ratios, POINTS, flat, coefficients)[0] == 0.0
        # a most current of 3.8 uA at hot leaves the law that falls with temperature, peak or not
        coefficient, settings, currents, short = bias_law.fit(need, ratios, POINTS, flat, coefficients, {"ota": {"hot": 3.8}})
        assert coefficient == -3e-3 and short == []
        assert max(currents.values()) > 100.0
        # one that both laws keep under leaves the least peak
        assert bias_law.fit(need, ratios, POINTS, flat, coefficients, {"ota": {"hot": 4.0}})[0] == 0.0


def test_rows_come_before_the_need():
    need = {"ota": {"cold": 4.0, "hot": 3.5}}
    ratios = {"ota": {"cold": 25.0, "hot": 25.0}}
    # neither law can give 4 uA at cold and stay under 3.0 uA at hot, so the law gives the most and
    # lists cold as short
    coefficient, settings, _, short = bias_law.fit(need, ratios, POINTS, flat, (0.0,), {"ota": {"hot": 3.0}})
    assert settings["ota"] == (3.0, "hot")
    assert short == [("ota", "cold", 3.0, 4.0), ("ota", "hot", 3.0, 3.5)]


def test_law_just_under_the_most_current_is_not_lowered():
    need = {"ota": {"cold": 4.0, "hot": 3.5}}
    settings = bias_law.nominals(need, POINTS, flat, 0.0)
    for most, expected in ((4.0, 4.0), (3.999, 3.999)):
        lowered, _ = bias_law.capped(settings, need, {"ota": {"hot": most}}, POINTS, flat, 0.0)
        assert lowered["ota"][0] == expected


def test_committed_law_is_the_fit_of_the_committed_tables(capsys, tmp_path, monkeypatch):
    written = tmp_path / "law.toml"
    monkeypatch.setattr(bias_law, "LAW_FILE", written)
    assert bias_law.main(["--write"]) == 0
    fitted, committed = bias_law.read_law(written), bias_law.read_law()
    # the mismatch run takes its currents from the law, so the two were repeated until the law moved
    # by less than 0.1 percent
    assert fitted[0] == committed[0] and fitted[1] == pytest.approx(committed[1], rel=1e-3)


def test_law_at_ss_cold_against_a_hand_calculation():
    # 4.886 uA x 2.23 / 2.00 fF/um2 x (1 + 1.0e-3 / K x (-40 - 27) K) = 5.083 uA for ota
    assert bias_law.current(bias_law.nominal("ota"), "high", -40) == pytest.approx(5.083, rel=2e-3)


BUDGET_MISS = pytest.mark.xfail(strict=True, reason="the law gives the three OTAs up to 414.1 uA, at ff, 125 C with passives "
                                                     "high, against their 200 uA share of the supply budget")


@BUDGET_MISS
def test_law_keeps_the_otas_within_their_share_of_the_supply():
    supply = bias_law.law_supply()
    assert max(supply.values()) <= bias_law.OTA_BUDGET_UA


def test_law_supply_is_read_at_every_point():
    supply = bias_law.law_supply()
    assert set(supply) == set(ota_loops.POINTS)
    assert max(supply, key=supply.get) == "ff_125_high"
    assert max(supply.values()) == pytest.approx(414.1, abs=0.1)
