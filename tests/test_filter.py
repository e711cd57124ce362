import math
import os
from pathlib import Path

import numpy as np
import pytest

from veelay import tech
from veelay.filter import equations, figures, model, plan

FC = equations.FC
IDEAL = equations.biquad().caps


@pytest.fixture(scope="module")
def built():
    return plan.make(IDEAL)


@pytest.fixture(scope="module")
def drawn():
    return plan.capacitances(plan.read())


def z_of(freqs):
    return np.exp(2j * np.pi * np.asarray(freqs) / FC)


# equations against the thesis

def test_q_and_peak_match_the_thesis():
    design = equations.biquad()
    assert f"{design.q:.5g}" == "1.0121"
    assert f"{design.mp_db:.4g}" == "1.249"


@pytest.mark.parametrize("name, printed", [("C1pp", "0.016277"), ("C11", "0.031728"), ("C12", "0.031728"),
                                           ("C13", "0.031728"), ("C14", "0.031596"), ("C21", "0.039313")])
def test_capacitors_match_the_thesis_to_five_digits(name, printed):
    assert f"{IDEAL[name]:.5g}" == printed


def test_scaled_ratios_match_the_thesis_except_ca(built):
    ratios = built["ratios"]
    assert f"{ratios['oa1']['C12']:.4g}" == "1.124"
    assert f"{ratios['oa2']['C13']:.4g}" == "2.8"
    assert f"{ratios['oa2']['CB']:.4g}" == "69.07"
    assert f"{ratios['deglitcher']['C22']:.6g}" == "25.4366"
    # the thesis prints 40.2713, against 1.4364 / 0.031728 from its own first step
    assert ratios["oa1"]["CA"] == pytest.approx(1.4364 / 0.031728, rel=1e-4)


def test_pole_q_refuses_a_zero_frequency():
    with pytest.raises(ValueError, match="positive"):
        equations.pole_q(f_peak=0.0)
    with pytest.raises(ValueError, match="f_peak < f_pole < f_zero"):
        equations.pole_q(f_peak=30e3)


def test_biquad_refuses_a_zero_above_half_the_clock():
    with pytest.raises(ValueError, match="fc/2"):
        equations.biquad(f_zero=3e6)


# charge model against Eqs. 2.14 and 2.17

FREQS = np.array([10.0, 1e3, 20e3, 100e3, 200e3, 1e6])


@pytest.mark.parametrize("caps", [IDEAL, dict(IDEAL, CA=1.43, CB=1.12, C12=0.0357, C22=25.4, C21=1.0)])
def test_model_follows_eq_2_14(caps):
    assert model.Circuit(caps).transfer(FREQS, "v2") == pytest.approx(equations.eq_2_14(z_of(FREQS), caps), abs=1e-12)


def test_model_follows_eq_2_17_one_period_after_v2():
    circuit = model.Circuit(IDEAL)
    z = z_of(FREQS)
    expected = equations.eq_2_14(z, IDEAL) * equations.eq_2_17(z, IDEAL) / z
    assert circuit.transfer(FREQS) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("c11, c12", [(8.0, 9.0), (9.0, 8.0)])
def test_dc_gain_is_minus_c11_over_c12(drawn, c11, c12):
    caps = dict(drawn, C11=c11 * 1e-14, C12=c12 * 1e-14)
    gain = model.Circuit(caps).transfer([0.01])[0]
    assert gain.real == pytest.approx(-c11 / c12, rel=1e-6)


@pytest.mark.parametrize("scale", [1.0, 1.1, 0.8])
def test_zero_follows_its_closed_form(drawn, scale):
    caps = dict(drawn, C13=drawn["C13"] * scale)
    found = model.response_figures(model.Circuit(caps))["notch_khz"] * 1e3
    assert found == pytest.approx(equations.zero_frequency(caps), abs=2.0)


def test_c1pp_doubled_moves_the_zero_as_the_review_found():
    found = model.response_figures(model.Circuit(dict(IDEAL, C1pp=2 * IDEAL["C1pp"])))
    assert found["notch_khz"] == pytest.approx(158.2, abs=0.05)
    assert found["atten_224k_db"] == pytest.approx(52.1, abs=0.05)


def test_ideal_cascade_matches_the_architecture():
    found = model.response_figures(model.Circuit(IDEAL))
    assert 0.225 < found["passband_dev_db"] < 0.235
    assert found["notch_khz"] == pytest.approx(224.0, abs=0.01)


def test_coupling_from_vin_into_vg2_adds_to_c1pp(drawn):
    extra = 2e-15
    coupled = model.Circuit(drawn, {("vin", "vg2"): extra}).transfer(FREQS)
    added = model.Circuit(dict(drawn, C1pp=drawn["C1pp"] + extra)).transfer(FREQS)
    assert coupled == pytest.approx(added, abs=1e-12)


def test_coupling_into_vg3_reaches_vout_directly(drawn):
    extra = 1e-15
    change = model.Circuit(drawn, {("vin", "vg3"): extra}).transfer([1e6]) - model.Circuit(drawn).transfer([1e6])
    # each step of VIN puts -C/(C21 + C22) of itself on VOUT, which then decays with the deglitcher's pole
    inverse_z = 1 / z_of(1e6)
    total = drawn["C21"] + drawn["C22"]
    expected = extra / total * abs(1 - inverse_z) / abs(1 - drawn["C22"] / total * inverse_z)
    assert abs(change[0]) == pytest.approx(expected, rel=0.01)


# refused inputs

@pytest.mark.parametrize("caps, message", [
    (dict(IDEAL, C13=-1e-15), "C13 = -1e-15 is not a positive capacitance"),
    (dict(IDEAL, CA=float("nan")), "CA = nan"),
    ({name: value for name, value in IDEAL.items() if name not in ("C21", "C22")}, "no C21, C22"),
    (dict(IDEAL, C15=1.0), "unknown entries C15"),
    (dict(IDEAL, C11="1p"), "C11 = '1p'"),
])
def test_circuit_refuses_a_bad_table(caps, message):
    with pytest.raises(ValueError, match=message):
        model.Circuit(caps)


@pytest.mark.parametrize("coupling", [{("clk", "vg2"): 1e-15}, {("vin", "v2"): 1e-15}, {("vin", "vg2"): -1e-15}])
def test_circuit_refuses_a_bad_coupling(coupling):
    with pytest.raises(ValueError, match="coupling"):
        model.Circuit(IDEAL, coupling)


@pytest.mark.parametrize("freqs", [[0.0], [1e3, -5.0], [FC / 2], [float("nan")]])
def test_transfer_refuses_frequencies_outside_the_baseband(freqs):
    with pytest.raises(ValueError, match="above 0 and below fc/2"):
        model.Circuit(IDEAL).transfer(freqs)


def test_transfer_refuses_an_unknown_node_or_source():
    circuit = model.Circuit(IDEAL)
    with pytest.raises(ValueError, match="no output"):
        circuit.transfer([1e3], "vcmi")
    with pytest.raises(ValueError, match="no input"):
        circuit.transfer([1e3], "vout", ("CA", 1))


def test_circuit_refuses_a_zero_clock():
    with pytest.raises(ValueError, match="positive frequency"):
        model.Circuit(IDEAL, fc=0.0)


# figures of a response

PASS_FREQS = np.geomspace(10, 20e3, 201)


def bumpy(first, second):
    """A flat response with a departure of first dB at 2 kHz and second dB at 15 kHz."""
    level = np.zeros_like(PASS_FREQS)
    level[np.argmin(abs(PASS_FREQS - 2e3))] = first
    level[np.argmin(abs(PASS_FREQS - 15e3))] = second
    return 10 ** (level / 20)


@pytest.mark.parametrize("first, second", [(0.3, -0.4), (-0.4, 0.3), (0.4, -0.3), (-0.3, 0.4)])
def test_passband_deviation_takes_the_larger_departure_either_way(first, second):
    assert figures.passband_deviation(PASS_FREQS, bumpy(first, second), 1.0) == pytest.approx(0.4)


def test_passband_refuses_a_response_short_of_the_band():
    with pytest.raises(ValueError, match="does not span"):
        figures.passband_deviation(PASS_FREQS[:-20], bumpy(0, 0)[:-20], 1.0)
    with pytest.raises(ValueError, match="no point in the passband"):
        figures.passband_deviation([50e3, 60e3], [1.0, 1.0], 1.0)


def test_passband_refuses_a_garbled_gain():
    gains = bumpy(0, 0)
    gains[5] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        figures.passband_deviation(PASS_FREQS, gains, 1.0)


NOTCH_FREQS = np.linspace(100e3, 400e3, 301)


def two_dips(first, second):
    """Gain of -20 dB with dips to first dB at 150 kHz and to second dB at 300 kHz."""
    level = np.full(NOTCH_FREQS.shape, -20.0)
    level[np.argmin(abs(NOTCH_FREQS - 150e3))] = first
    level[np.argmin(abs(NOTCH_FREQS - 300e3))] = second
    return 10 ** (level / 20)


@pytest.mark.parametrize("first, second, expected", [(-70, -60, 150e3), (-60, -70, 300e3)])
def test_notch_takes_the_deeper_dip_in_either_order(first, second, expected):
    assert figures.notch_frequency(NOTCH_FREQS, two_dips(first, second)) == pytest.approx(expected)


def test_notch_refuses_a_response_without_a_zero():
    falling = 10 ** (-np.linspace(20, 80, NOTCH_FREQS.size) / 20)
    with pytest.raises(ValueError, match="no transmission zero"):
        figures.notch_frequency(NOTCH_FREQS, falling)


def test_notch_refuses_garbled_frequencies():
    with pytest.raises(ValueError, match="rising frequencies"):
        figures.notch_frequency(NOTCH_FREQS[::-1], two_dips(-70, -60))


def test_model_without_c1pp_has_no_zero_and_still_passes_30_db():
    circuit = model.Circuit(dict(IDEAL, C1pp=1e-12 * IDEAL["C1pp"]))
    with pytest.raises(ValueError, match="no transmission zero"):
        model.response_figures(circuit)
    gains = circuit.transfer([1e3, 224e3])
    assert figures.attenuation(gains[1], gains[0]) == pytest.approx(52.1, abs=0.05)


@pytest.mark.parametrize("first, second, expected", [(1.3, 1.1, (1.3, 2e3)), (1.1, 1.3, (1.3, 15e3))])
def test_largest_takes_the_greater_of_two_peaks_in_either_order(first, second, expected):
    gains = np.ones_like(PASS_FREQS)
    gains[np.argmin(abs(PASS_FREQS - 2e3))] = first
    gains[np.argmin(abs(PASS_FREQS - 15e3))] = second
    level, frequency = figures.largest(PASS_FREQS, gains)
    assert level == expected[0]
    assert frequency == pytest.approx(expected[1], rel=0.03)


def test_largest_refuses_a_garbled_response():
    with pytest.raises(ValueError, match="finite gain"):
        figures.largest(PASS_FREQS, np.full(PASS_FREQS.shape, np.inf))
    with pytest.raises(ValueError, match="rising frequencies"):
        figures.largest(PASS_FREQS[::-1], np.ones_like(PASS_FREQS))


def test_model_peaks_match_the_thesis():
    circuit = model.Circuit(IDEAL)
    assert model.peak(circuit, "v1")[0] == pytest.approx(1.4753, abs=1e-4)
    assert model.peak(circuit, "v1")[1] == pytest.approx(24.3e3, abs=50)
    assert model.peak(circuit, "v2")[0] == pytest.approx(1.1546, abs=1e-4)


# judging against the rows of the specification

ROWS = figures.limits()
GOOD = {"passband_dev_db": 0.2, "atten_224k_db": 100.0, "notch_khz": 224.0}


def test_limits_are_the_specification_s():
    assert ROWS["passband"] == ("passband_dev_db", None, 0.5)
    assert ROWS["notch_freq"] == ("notch_khz", 217.3, 230.7)
    assert ROWS["notch_depth"] == ("atten_224k_db", 60, None)
    assert ROWS["atten_224k"] == ("atten_224k_db", 30, None)


@pytest.mark.parametrize("name, value, row", [
    ("passband_dev_db", 0.5001, "passband"),
    ("atten_224k_db", 59.999, "notch_depth"),
    ("notch_khz", 217.299, "notch_freq"),
    ("notch_khz", 230.701, "notch_freq"),
])
def test_a_figure_just_past_its_limit_fails_its_row(name, value, row):
    rows = {key: ROWS[key] for key in ("passband", "atten_224k", "notch_depth", "notch_freq")}
    missed = figures.judge(dict(GOOD, **{name: value}), rows)
    assert [line.split(":")[0] for line in missed] == [row]


@pytest.mark.parametrize("name, value", [("passband_dev_db", 0.4999), ("atten_224k_db", 60.001),
                                         ("notch_khz", 217.301), ("notch_khz", 230.699)])
def test_a_figure_just_inside_its_limit_passes(name, value):
    rows = {key: ROWS[key] for key in ("passband", "atten_224k", "notch_depth", "notch_freq")}
    assert figures.judge(dict(GOOD, **{name: value}), rows) == []


def test_atten_just_below_30_fails_both_rows():
    missed = figures.judge(dict(GOOD, atten_224k_db=29.99), {key: ROWS[key] for key in ("atten_224k", "notch_depth")})
    assert [line.split(":")[0] for line in missed] == ["atten_224k", "notch_depth"]


def test_judge_refuses_a_missing_or_garbled_figure():
    with pytest.raises(ValueError, match="lack notch_khz"):
        figures.judge({"passband_dev_db": 0.1}, {"notch_freq": ROWS["notch_freq"]})
    with pytest.raises(ValueError, match="not a number"):
        figures.judge({"notch_khz": float("nan")}, {"notch_freq": ROWS["notch_freq"]})


def test_limits_refuse_a_missing_or_short_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures.limits(tmp_path / "none.toml")
    short = tmp_path / "short.toml"
    short.write_text('[[spec]]\nname = "passband"\nfigure = "response.passband_dev_db"\nmax = 0.5\n')
    with pytest.raises(ValueError, match="lacks the rows"):
        figures.limits(short)


# the capacitor plan

def test_committed_plan_is_what_the_generator_writes(built, tmp_path):
    plan.write(built["groups"], tmp_path / "cap_plan.toml")
    assert (tmp_path / "cap_plan.toml").read_text() == plan.PLAN.read_text()


def test_plan_meets_the_rows_with_its_margins(drawn):
    found = model.response_figures(model.Circuit(drawn))
    rows = {row: ROWS[row] for row in plan.MARGINS}
    assert figures.judge(found, rows, plan.MARGINS) == []


def test_plan_has_the_least_units_of_the_sets_that_pass(built):
    chosen = sum(count for entry in built["groups"].values() for count in entry["counts"].values())
    assert built["refused"]
    assert all(units <= chosen for _, units, _ in built["refused"])
    assert all(missed for _, _, missed in built["refused"])


@pytest.mark.parametrize("ratio, refused", [(1.0101, True), (1.0099, False), (0.9899, True), (0.9901, False)])
def test_a_peak_just_past_its_tolerance_is_refused(built, ratio, refused):
    counts = {name: count for entry in built["groups"].values() for name, count in entry["counts"].items()}
    circuit = model.Circuit({name: float(count) for name, count in counts.items()})
    reference = {node: model.peak(circuit, node)[0] / ratio for node in ("v1", "v2")}
    rows = {row: ROWS[row] for row in plan.MARGINS}
    _, missed = plan.assess(counts, rows, reference)
    assert bool([line for line in missed if line.startswith("peak")]) == refused


def test_unit_sides_meet_the_noise_target_and_one_step_less_does_not(built):
    def noise(step):
        groups = {group: dict(entry, side_um=entry["side_um"] - step) for group, entry in built["groups"].items()}
        caps = plan.capacitances(groups, "low")
        return math.sqrt(sum(model.kt_c_noise(model.Circuit(caps), 125.0).values()))

    assert noise(0.0) <= plan.NOISE_TARGET
    assert noise(2 * plan.SIDE_STEP) > plan.NOISE_TARGET


def test_kt_c_of_c11_matches_the_hand_figure(drawn):
    # C11 is sampled twice a period with kT/C each time, and reaches VOUT with about C11/C12 in band
    temperature = 125.0
    kt = model.BOLTZMANN * (temperature + 273.15)
    hand = 2 * kt / drawn["C11"] * (drawn["C11"] / drawn["C12"]) ** 2 * 2 * (model.NOISE_BAND[1] - model.NOISE_BAND[0]) / FC
    found = model.kt_c_noise(model.Circuit(drawn), temperature)["C11"]
    assert found == pytest.approx(hand, rel=0.1)


def test_kt_c_refuses_a_bad_temperature_or_band():
    circuit = model.Circuit(IDEAL)
    with pytest.raises(ValueError, match="temperature"):
        model.kt_c_noise(circuit, -300.0)
    with pytest.raises(ValueError, match="band"):
        model.kt_c_noise(circuit, 27.0, band=(0.0, 22e3))


@pytest.mark.parametrize("text, message", [
    ("", "not a capacitor plan"),
    ("[[group]\nname = 'oa1'", "not a capacitor plan"),
    ("[[group]]\nname = \"oa1\"\nside_um = 3.0\ncounts = { C11 = 8, C12 = 9, CA = 362 }\n", "no group oa2"),
])
def test_plan_reader_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "plan.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        plan.read(path)


@pytest.mark.parametrize("old, new, message", [
    ("C11 = 8", "C11 = -8", "not a whole number"),
    ("C11 = 8", "C11 = 8.5", "not a whole number"),
    ("C11 = 8, ", "", "must hold C11"),
    ("side_um = 3.71", "side_um = 0.5", "not a capm side"),
])
def test_plan_reader_refuses_bad_entries(tmp_path, old, new, message):
    path = tmp_path / "plan.toml"
    path.write_text(plan.PLAN.read_text().replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        plan.read(path)


def test_plan_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="make filter"):
        plan.read(tmp_path / "none.toml")


# the kit's MIM values

@pytest.mark.parametrize("corner", ["low", "nom", "high"])
def test_mim_values_are_the_kit_s(corner):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    text = Path(root, "sky130A/libs.tech/combined/continuous", f"parameters_cap_{corner}.spice").read_text()

    def value(name):
        line = next(line for line in text.splitlines() if line.startswith(f".param {name} "))
        base, step = (float(x) for x in line.split("{")[1].split("}")[0].replace("+corner_factor*", " ").split())
        return base + step

    assert tech.MIM_CA[corner] == pytest.approx(value("sw_cap_mim_ca"), rel=1e-3)
    assert tech.MIM_DW[corner] == pytest.approx(value("sw_cap_mim_dw") * 1e6, abs=1e-4)
