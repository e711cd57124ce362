import math

import numpy as np
import pytest
from scipy.optimize import brentq

from veelay import response, tech
from veelay.filter import figures, model, plan
from veelay.measurements import EvaluationError

DRAWN = plan.capacitances(plan.read())
CIRCUIT = model.Circuit(DRAWN)
ROWS = figures.limits()
VREF = response.VREF
AMPLITUDE = 0.1
STEP_PERIOD = 40
PERIODS = STEP_PERIOD + 1 + 1130


def run(circuit, inputs, state=None):
    """x(n) = A x(n-1) + B0 w(n-1) + B1 w(n) of VIN alone, the outputs at the end of each period."""
    x = np.zeros(3) if state is None else np.asarray(state, dtype=float)
    found, last = [], 0.0
    for now in inputs:
        x = circuit.a @ x + circuit.b0[:, 0] * last + circuit.b1[:, 0] * now
        last = now
        found.append(x)
    return np.array(found)


def stepped(circuit, amplitude=AMPLITUDE, periods=PERIODS):
    return run(circuit, np.where(np.arange(periods) >= STEP_PERIOD, amplitude, 0.0))


def record(outputs, name="synthetic"):
    """The bench's table of outputs counted from VREF: x(p) in phase 2 of period p, a blend in phase 1."""
    grid = np.arange(8 * len(outputs))
    period, eighth = grid // 8, grid % 8
    previous = np.vstack([np.zeros((1, 3)), outputs[:-1]])
    values = np.where((eighth >= 4)[:, None], outputs[period], 0.5 * (previous[period] + outputs[period]) + 0.003)
    columns = {node: VREF + values[:, i] for i, node in enumerate(("v1", "v2", "vout"))}
    return response.Record(name, grid * response.STEP, columns, 0)


def write(path, table, names=("time", "v(vout)", "v(v1)", "v(v2)")):
    columns = [table.times, table.columns["vout"], table.columns["v1"], table.columns["v2"]]
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def measured_outputs(outputs, **options):
    h = response.impulse_response(record(outputs), STEP_PERIOD, AMPLITUDE, **options)
    return response.response_figures(h, CIRCUIT)


def measured(circuit):
    return measured_outputs(stepped(circuit))


def missed_rows(found):
    rows = {row: spec for row, spec in ROWS.items() if row != "notch_mc"}
    return {line.split(":")[0] for line in figures.judge(found, rows)}


# figures read from the samples

def test_figures_of_the_drawn_filter():
    found = measured(CIRCUIT)
    expected = model.response_figures(CIRCUIT)
    for name in ("passband_dev_db", "passband_low_db", "passband_high_db"):
        assert found[name] == pytest.approx(expected[name], abs=1e-6)
    # the record ends after 1130 periods, where the slow mode has fallen to 2e-8
    assert found["atten_224k_db"] == pytest.approx(expected["atten_224k_db"], abs=0.05)
    assert found["notch_khz"] == pytest.approx(expected["notch_khz"], abs=2e-3)
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(8 / 9), abs=1e-6)
    assert found["model_error_db"] < 1e-3
    assert 0.1 <= found["model_error_khz"] <= 200


def test_impulse_response_is_the_model_transfer():
    h = response.impulse_response(record(stepped(CIRCUIT)), STEP_PERIOD, AMPLITUDE)
    freqs = [50.0, 3e3, 28e3, 150e3, 1e6]
    assert response.transfer(h, freqs) == pytest.approx(CIRCUIT.transfer(freqs), abs=1e-7)


def test_figures_survive_the_digits_of_wrdata(tmp_path):
    table = response.read_record(write(tmp_path / "response.txt", record(stepped(CIRCUIT))))
    found = response.response_figures(response.impulse_response(table, STEP_PERIOD, AMPLITUDE), CIRCUIT)
    expected = model.response_figures(CIRCUIT)
    assert found["passband_dev_db"] == pytest.approx(expected["passband_dev_db"], abs=1e-5)
    assert found["notch_khz"] == pytest.approx(expected["notch_khz"], abs=0.05)
    assert found["atten_224k_db"] > 90
    assert found["model_error_db"] < 0.005


# a case just past each limit

def scaled(**factors):
    return dict(DRAWN, **{name: DRAWN[name] * factor for name, factor in factors.items()})


FAMILIES = {
    "passband_high": (lambda x: model.Circuit(scaled(C21=x)), (1.2, 1.3), "passband_dev_db", "passband"),
    "passband_low": (lambda x: model.Circuit(scaled(C21=x)), (0.8, 0.9), "passband_dev_db", "passband"),
    "atten_60": (lambda x: model.Circuit(scaled(C1pp=x)), (1.1, 1.5), "atten_224k_db", "notch_depth"),
    "atten_30": (lambda x: model.Circuit(DRAWN, {("vin", "vg3"): x * 1e-15}), (100, 200), "atten_224k_db", "atten_224k"),
    "notch_low": (lambda x: model.Circuit(scaled(C1pp=x)), (1.05, 1.1), "notch_khz", "notch_freq"),
    "notch_high": (lambda x: model.Circuit(scaled(C1pp=x)), (0.9, 0.99), "notch_khz", "notch_freq"),
}


def circuit_at(family, target):
    make, bounds, name, _ = FAMILIES[family]
    x = brentq(lambda x: model.response_figures(make(x))[name] - target, *bounds, xtol=1e-9)
    return make(x)


@pytest.mark.parametrize("family, target, misses", [
    ("passband_high", 0.49, False), ("passband_high", 0.51, True),
    ("passband_low", 0.49, False), ("passband_low", 0.51, True),
    ("atten_60", 60.05, False), ("atten_60", 59.95, True),
    ("atten_30", 30.05, False), ("atten_30", 29.95, True),
    ("notch_low", 217.35, False), ("notch_low", 217.25, True),
    ("notch_high", 230.65, False), ("notch_high", 230.75, True),
])
def test_figure_just_inside_and_just_past_each_limit(family, target, misses):
    _, _, name, row = FAMILIES[family]
    found = measured(circuit_at(family, target))
    assert found[name] == pytest.approx(target, abs=0.005 if name == "notch_khz" else 0.002)
    assert (row in missed_rows(found)) == misses


@pytest.mark.parametrize("family, side", [("passband_high", "passband_high_db"), ("passband_low", "passband_low_db")])
def test_passband_takes_the_larger_side(family, side):
    found = measured(circuit_at(family, 0.45))
    other = ({"passband_high_db", "passband_low_db"} - {side}).pop()
    assert abs(found[side]) == pytest.approx(0.45, abs=1e-6)
    assert abs(found[other]) < 0.1
    assert found["passband_dev_db"] == pytest.approx(0.45, abs=1e-6)


@pytest.mark.parametrize("target, misses", [(0.195, False), (0.205, True)])
def test_model_error_just_inside_and_just_past_its_limit(target, misses):
    def error(coupling):
        sim = model.Circuit(DRAWN, {("vin", "vg2"): coupling * 1e-18})
        return response.model_error(sim.transfer, CIRCUIT)[0] - target

    coupling = brentq(error, 1.0, 2000.0, xtol=1e-6)
    found = measured(model.Circuit(DRAWN, {("vin", "vg2"): coupling * 1e-18}))
    assert found["model_error_db"] == pytest.approx(target, abs=1e-4)
    assert ("model_match" in missed_rows(found)) == misses


def bumped(low_db, high_db):
    """The model's transfer with a bump of low_db at 300 Hz and one of high_db at 150 kHz."""
    def measured(freqs):
        octaves = np.log2(np.asarray(freqs, dtype=float))
        bump = low_db * np.exp(-((octaves - math.log2(300)) / 0.3) ** 2)
        bump += high_db * np.exp(-((octaves - math.log2(150e3)) / 0.3) ** 2)
        return CIRCUIT.transfer(freqs) * 10 ** (bump / 20)
    return measured


@pytest.mark.parametrize("low, high, level, where", [(0.25, -0.15, 0.25, 300.0), (-0.15, 0.25, 0.25, 150e3),
                                                      (-0.25, 0.15, 0.25, 300.0), (0.15, -0.25, 0.25, 150e3)])
def test_model_error_takes_the_worst_in_either_order(low, high, level, where):
    error, frequency = response.model_error(bumped(low, high), CIRCUIT)
    assert error == pytest.approx(level, abs=1e-6)
    assert frequency == pytest.approx(where, rel=0.001)


# the start and the end of the record

def test_railed_start_fails():
    table = record(stepped(CIRCUIT))
    table.columns["v1"][8 * (STEP_PERIOD - 3) + 1] = 0.349
    with pytest.raises(EvaluationError, match=r"v\(v1\) of synthetic reaches 0.349 V"):
        response.impulse_response(table, STEP_PERIOD, AMPLITUDE)
    table.columns["v1"][8 * (STEP_PERIOD - 3) + 1] = 0.351
    response.impulse_response(table, STEP_PERIOD, AMPLITUDE)


def test_railed_vout_fails():
    table = record(stepped(CIRCUIT))
    table.columns["vout"][8 * (STEP_PERIOD - 19) + 2] = 0.851
    with pytest.raises(EvaluationError, match=r"v\(vout\) of synthetic reaches 0.851 V"):
        response.impulse_response(table, STEP_PERIOD, AMPLITUDE)


SLOW = int(np.argmax(np.abs(np.linalg.eigvals(CIRCUIT.a).imag)))


def residue(phase, periods=PERIODS):
    """The free response of the slow mode at one phase, scaled to drift by 1 V over the check's periods."""
    vector = np.linalg.eig(CIRCUIT.a)[1][:, SLOW]
    free = run(CIRCUIT, np.zeros(periods), (vector * np.exp(1j * phase)).real)
    return free / np.ptp(free[STEP_PERIOD - 21:STEP_PERIOD, 2])


@pytest.mark.parametrize("drift, fails", [(0.9e-6, False), (1.1e-6, True)])
def test_unsettled_start_fails(drift, fails):
    outputs = stepped(CIRCUIT) + drift * AMPLITUDE * residue(1.0)
    if fails:
        with pytest.raises(EvaluationError, match="VOUT moves by"):
            response.impulse_response(record(outputs), STEP_PERIOD, AMPLITUDE)
    else:
        response.impulse_response(record(outputs), STEP_PERIOD, AMPLITUDE)


def test_a_residue_at_the_drift_bound_moves_the_figures_as_stated():
    base = model.response_figures(CIRCUIT)
    worst_error, worst_notch = 0.0, 0.0
    for phase in np.linspace(0, np.pi, 12, endpoint=False):
        outputs = stepped(CIRCUIT) + 0.999 * response.DRIFT * AMPLITUDE * residue(phase)
        found = measured_outputs(outputs)
        worst_error = max(worst_error, found["model_error_db"])
        worst_notch = max(worst_notch, abs(found["notch_khz"] - base["notch_khz"]))
    assert 0.005 < worst_error < 0.012
    assert worst_notch < 0.040


def test_reference_run_takes_out_an_unsettled_start():
    left = 1e-3 * AMPLITUDE * residue(0.5)
    outputs = stepped(CIRCUIT) + left
    with pytest.raises(EvaluationError, match="VOUT moves by"):
        measured_outputs(outputs)
    found = measured_outputs(outputs, reference=record(left, "reference"))
    assert found["model_error_db"] < 1e-3


def test_reference_run_must_cover_the_record():
    with pytest.raises(EvaluationError, match="does not cover"):
        measured_outputs(stepped(CIRCUIT), reference=record(np.zeros((PERIODS - 1, 3)), "reference"))


def test_railed_reference_fails():
    reference = record(np.zeros((PERIODS, 3)), "reference")
    reference.columns["v2"][8 * (STEP_PERIOD - 5)] = 0.2
    with pytest.raises(EvaluationError, match="v2.*reference"):
        measured_outputs(stepped(CIRCUIT), reference=reference)


@pytest.mark.parametrize("level, fails", [(0.5e-5, False), (2e-5, True)])
def test_undecayed_record_fails(level, fails):
    outputs = stepped(CIRCUIT)
    h = np.diff(outputs[STEP_PERIOD - 1:, 2]) / AMPLITUDE
    # a lasting ripple of level times the peak of h in every difference
    ripple = np.zeros(PERIODS)
    ripple[STEP_PERIOD:] = 0.5 * level * np.max(np.abs(h)) * AMPLITUDE * (-1.0) ** np.arange(PERIODS - STEP_PERIOD)
    outputs[:, 2] += ripple
    if fails:
        with pytest.raises(EvaluationError, match="has not decayed"):
            response.impulse_response(record(outputs), STEP_PERIOD, AMPLITUDE)
    else:
        response.impulse_response(record(outputs), STEP_PERIOD, AMPLITUDE)


@pytest.mark.parametrize("step_period, periods, message", [
    (STEP_PERIOD, STEP_PERIOD + response.RESPONSE_PERIODS - 1, "fewer than 1000"),
    (20, PERIODS, "too few samples before the step"),
])
def test_too_few_samples_fail(step_period, periods, message):
    outputs = run(CIRCUIT, np.where(np.arange(periods) >= step_period, AMPLITUDE, 0.0))
    with pytest.raises(EvaluationError, match=message):
        response.impulse_response(record(outputs), step_period, AMPLITUDE)


def test_just_enough_samples_pass():
    outputs = stepped(CIRCUIT, periods=STEP_PERIOD + response.RESPONSE_PERIODS)
    assert len(response.impulse_response(record(outputs), STEP_PERIOD, AMPLITUDE)) == response.RESPONSE_PERIODS


@pytest.mark.parametrize("amplitude", [0.0, float("nan"), "0.1"])
def test_step_without_an_amplitude_fails(amplitude):
    with pytest.raises(EvaluationError, match="nonzero amplitude"):
        response.impulse_response(record(stepped(CIRCUIT)), STEP_PERIOD, amplitude)


def test_flat_output_fails():
    with pytest.raises(EvaluationError, match="does not respond"):
        response.impulse_response(record(np.zeros((PERIODS, 3))), STEP_PERIOD, AMPLITUDE)


# the table

SMALL = record(stepped(CIRCUIT, periods=60))


def test_table_is_read_and_sampled(tmp_path):
    table = response.read_record(write(tmp_path / "table.txt", SMALL))
    first, samples = table.samples("vout")
    assert first == 1 and len(samples) == 60
    assert samples == pytest.approx(VREF + stepped(CIRCUIT, periods=60)[:, 2], abs=1e-9)


def test_table_starting_later_is_sampled_in_phase_2(tmp_path):
    late = response.Record("late", SMALL.times[13:], {name: values[13:] for name, values in SMALL.columns.items()}, 0)
    table = response.read_record(write(tmp_path / "table.txt", late))
    first, samples = table.samples("vout")
    assert table.first == 13 and first == 2
    assert samples == pytest.approx(VREF + stepped(CIRCUIT, periods=60)[1:, 2], abs=1e-9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(EvaluationError, match="was not written"):
        response.read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize("names, message", [
    (("time", "v(vout)", "v(v1)", "v(v3)"), "no columns named v\\(v2\\)"),
    (("time", "v(vout)", "v(v1)", "v(v1)"), "2 columns named v\\(v1\\)"),
])
def test_table_without_its_columns_fails(tmp_path, names, message):
    with pytest.raises(EvaluationError, match=message):
        response.read_record(write(tmp_path / "table.txt", SMALL, names))


def test_table_with_upper_case_names_is_read(tmp_path):
    table = response.read_record(write(tmp_path / "table.txt", SMALL, ("TIME", "V(VOUT)", "V(V1)", "V(V2)")))
    assert table.samples("vout")[1] == pytest.approx(SMALL.samples("vout")[1], abs=1e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("6.00000000e-01", "6.0O000000e-01", 1), "not a number"),
    (lambda text: text.replace("6.00000000e-01", "nan", 1), "not finite"),
    (lambda text: text.replace("6.00000000e-01", "-inf", 1), "not finite"),
    (lambda text: "\n".join(text.split("\n")[:8]), "short"),
    (lambda text: "\n".join(text.split("\n")[1:]), "no vector names"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    path = write(tmp_path / "table.txt", SMALL)
    path.write_text(edit(path.read_text()))
    with pytest.raises(EvaluationError, match=message):
        response.read_record(path)


@pytest.mark.parametrize("shift, fails", [(0.9e-12, False), (1.1e-12, True)])
def test_grid_off_by_more_than_1_ps_fails(tmp_path, shift, fails):
    times = SMALL.times.copy()
    times[100] += shift
    path = write(tmp_path / "table.txt", response.Record("shifted", times, SMALL.columns, 0))
    if fails:
        with pytest.raises(EvaluationError, match="uniform grid"):
            response.read_record(path)
    else:
        response.read_record(path)


def test_grid_of_a_rounded_step_fails(tmp_path):
    times = np.arange(len(SMALL.times)) * 22.144e-9
    with pytest.raises(EvaluationError, match="uniform grid"):
        response.read_record(write(tmp_path / "table.txt", response.Record("rounded", times, SMALL.columns, 0)))


def test_short_record_fails_from_its_file(tmp_path):
    table = response.read_record(write(tmp_path / "table.txt", SMALL))
    with pytest.raises(EvaluationError, match="samples after the step"):
        response.impulse_response(table, STEP_PERIOD, AMPLITUDE)


# the model of a netlist

def units(name, top, bottom, count, side=3.71, style="W={side} L={side}"):
    return [f"X{name}_{k} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 " + style.format(side=side) for k in range(count)]


COUNTS = {"CA": 12, "C11": 2, "C12": 3, "CB": 9, "C1pp": 1, "C13": 4, "C14": 3, "C21": 1, "C22": 5}


def netlist(skip=(), extra=()):
    lines = ["* hand-written biquad and deglitcher", ".subckt biquad VIN V1 V2 VREF VCMI VDD VSS"]
    lines += units("CA", "vg1", "V1", COUNTS["CA"])
    lines += units("C11", "C11R", "c11l", COUNTS["C11"], style="w={side}\n+ l={side}")
    lines += units("C12", "c12r", "c12l", COUNTS["C12"], style="w = {side} l = {side} $ upper plate first")
    lines += units("CB", "vg2", "V2", COUNTS["CB"], side=2.38)
    lines += units("C1pp", "vg2", "VIN", COUNTS["C1pp"], side=2.38)
    lines += units("C13", "c13r", "c13l", COUNTS["C13"], side=2.38)
    lines += units("C14", "c14r", "c14l", COUNTS["C14"], side=2.38)
    lines += ["xoa1 vg1 VCMI V1 VDD VSS ota", "Ccouple VIN vg2 0.25f", "C9 vg2 v1 1e-16", "Cload V1 VSS 2f"]
    lines += list(extra) + [".ends biquad", "", ".subckt deglitcher V2 VOUT VCMI VDD VSS"]
    lines += units("C21", "c21r", "c21l", COUNTS["C21"], side=10.96)
    lines += units("C22", "vg3", "VOUT", COUNTS["C22"], side=10.96)
    lines += ["Xdummy VSS VSS sky130_fd_pr__cap_mim_m3_1 W=10.96 L=10.96", ".ends deglitcher", "",
              ".subckt ota INN INP OUT VDD VSS", "XCC nz OUT sky130_fd_pr__cap_mim_m3_1 W=20 L=20", ".ends ota"]
    return "\n".join(line for line in lines if not any(line.upper().startswith(f"X{name.upper()}_") for name in skip))


SIDES = {"CA": 3.71, "C11": 3.71, "C12": 3.71, "CB": 2.38, "C1pp": 2.38, "C13": 2.38, "C14": 2.38, "C21": 10.96, "C22": 10.96}


@pytest.mark.parametrize("cap, corner", [("typ", "nom"), ("low", "low"), ("high", "high")])
def test_netlist_units_are_counted(cap, corner):
    found = response.netlist_model(netlist(), cap)
    assert found.units == {name: COUNTS[name] for name in found.units}
    for name, count in COUNTS.items():
        assert found.caps[name] == pytest.approx(count * tech.mim_capacitance(SIDES[name], SIDES[name], corner), rel=1e-12)
    assert found.drawn == pytest.approx(plan.capacitances(plan.read(), corner), rel=1e-12)
    assert found.drawn_units["CA"] == 362


def test_netlist_coupling_is_found_and_others_are_noted():
    found = response.netlist_model(netlist())
    assert found.coupling == pytest.approx({("vin", "vg2"): 0.25e-15, ("v1", "vg2"): 1e-16})
    assert found.note == "left out of the model: 1 other capacitor element (2.000 fF in all) and 1 shorted MIM unit"
    circuit = found.circuit()
    assert circuit.coupling == found.coupling
    assert found.drawn_circuit().caps == found.drawn
    assert any(line.startswith("C1pp") for line in found.lines())


@pytest.mark.parametrize("extra, message", [
    (["XCbad vg1 VIN sky130_fd_pr__cap_mim_m3_1 W=3.71 L=3.71"], r"xcbad \(vg1, vin\)"),
    (["Xflip V1 vg1 sky130_fd_pr__cap_mim_m3_1 W=3.71 L=3.71"], r"xflip \(v1, vg1\)"),
    (["Xmicro vg1 V1 sky130_fd_pr__cap_mim_m3_1 W=3.71u L=3.71u"], "not a plain width"),
    (["Xmany vg1 V1 sky130_fd_pr__cap_mim_m3_1 W=3.71 L=3.71 m=1.5"], "not a whole number"),
    (["Cvague VIN vg1 {cc}"], "no value that can be read"),
])
def test_netlist_refuses_an_unknown_mim_or_value(extra, message):
    with pytest.raises(ValueError, match=message):
        response.netlist_model(netlist(extra=extra))


def test_netlist_names_the_first_five_unknown_units():
    with pytest.raises(ValueError, match=r"xflip_4 \(v1, vg1\) and 2 more$"):
        response.netlist_model(netlist(extra=units("flip", "V1", "vg1", 7)))


def test_netlist_refuses_a_missing_capacitor():
    with pytest.raises(ValueError, match="no MIM units of C14"):
        response.netlist_model(netlist(skip=("C14",)))


def test_netlist_counts_m_as_units():
    found = response.netlist_model(netlist(extra=["XCA_m vg1 V1 sky130_fd_pr__cap_mim_m3_1 W=3.71 L=3.71 m=2"]))
    assert found.units["CA"] == COUNTS["CA"] + 2


@pytest.mark.parametrize("text, message", [
    (netlist().replace(".subckt deglitcher", ".subckt degl"), "no subcircuit deglitcher"),
    (netlist().replace(".ends ota", ""), "has no .ends"),
    ("+ w=1\n" + netlist(), "continues nothing"),
])
def test_netlist_refuses_a_garbled_file(text, message):
    with pytest.raises(ValueError, match=message):
        response.netlist_model(text)


def test_netlist_refuses_an_unknown_cap_corner():
    with pytest.raises(ValueError, match="SIGNOFF_CAP = 'nokit'"):
        response.netlist_model(netlist(), "nokit")


# the tone fit and the notch bench

RELEASE_PERIODS = 338


def held(circuit, level, amplitude, frequency, periods=RELEASE_PERIODS):
    n = np.arange(periods)
    return record(run(circuit, level + amplitude * np.sin(2 * np.pi * frequency / circuit.fc * n)))


def notch_expected(circuit):
    gains = np.abs(circuit.transfer([1e-3, response.NOTCH_FREQUENCY]))
    return 20 * math.log10(gains[0] / gains[1])


def test_notch_bench_recovers_the_depth_past_a_decaying_mode():
    circuit = circuit_at("atten_60", 64.0)
    table = held(circuit, 0.1, 0.1, response.NOTCH_FREQUENCY)
    found = response.notch_attenuation(table, circuit)
    assert found["atten_224k_db"] == pytest.approx(notch_expected(circuit), abs=0.1)
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(8 / 9), abs=1e-6)

    # the same window without the modes takes the pole transient for part of the tone
    first, vout = table.samples("vout")
    plain = response.fit_tone(vout[-126:], response.NOTCH_FREQUENCY, (), first + len(vout) - 126)
    depth = 20 * math.log10(abs(plain.offset - VREF) / 0.1 / (plain.amplitude / 0.1))
    assert abs(depth - notch_expected(circuit)) > 0.1


def test_notch_bench_takes_a_model_whose_poles_are_off():
    real = model.Circuit(scaled(CA=1.02, CB=0.98, C14=1.02))
    found = response.notch_attenuation(held(real, 0.1, 0.1, response.NOTCH_FREQUENCY), CIRCUIT)
    assert found["atten_224k_db"] == pytest.approx(notch_expected(real), abs=0.3)


@pytest.mark.parametrize("target, misses", [(60.05, False), (59.95, True)])
def test_notch_bench_just_inside_and_just_past_60_db(target, misses):
    make = FAMILIES["atten_60"][0]
    circuit = make(brentq(lambda x: notch_expected(make(x)) - target, 1.1, 1.5, xtol=1e-10))
    found = response.notch_attenuation(held(circuit, 0.1, 0.1, response.NOTCH_FREQUENCY), circuit)
    assert found["atten_224k_db"] == pytest.approx(target, abs=0.01)
    assert bool(figures.judge(found, {"notch_mc": ROWS["notch_mc"]})) == misses


def test_notch_bench_of_the_drawn_filter_from_its_file(tmp_path):
    path = write(tmp_path / "notch.txt", held(CIRCUIT, 0.1, 0.1, response.NOTCH_FREQUENCY))
    found = response.notch_attenuation(response.read_record(path), CIRCUIT)
    assert found["atten_224k_db"] > 80


def test_held_sine_matches_the_impulse_response():
    h = response.impulse_response(record(stepped(CIRCUIT)), STEP_PERIOD, AMPLITUDE)
    found = response.held_sine(held(CIRCUIT, 0.0, 0.2, 20e3, 600), h, CIRCUIT, 20e3, 0.2, 282)
    assert found["difference_db"] == pytest.approx(0.0, abs=1e-6)
    assert found["sine_gain_db"] == pytest.approx(20 * math.log10(abs(CIRCUIT.transfer([20e3])[0])), abs=1e-6)


@pytest.mark.parametrize("options, message", [
    ({"periods": 125}, "not a whole number"),
    ({"periods": 378}, "fewer than the window"),
    ({"level": 0.0}, "level of VIN"),
    ({"amplitude": float("nan")}, "amplitude of VIN"),
])
def test_notch_bench_refuses_a_bad_window_or_input(options, message):
    with pytest.raises(EvaluationError, match=message):
        response.notch_attenuation(held(CIRCUIT, 0.1, 0.1, response.NOTCH_FREQUENCY), CIRCUIT, **options)


def test_notch_bench_refuses_a_missing_tone():
    with pytest.raises(EvaluationError, match="no DC level or no tone"):
        response.notch_attenuation(record(np.zeros((RELEASE_PERIODS, 3))), CIRCUIT)


@pytest.mark.parametrize("values, frequency, natural, message", [
    (np.ones(50), 224e3, (1.0,), "does not decay"),
    (np.ones(50), 224e3, (0.5 + 0.9j,), "does not decay"),
    (np.ones(5), 224e3, (0.9,), "too few"),
    (np.ones(50), 3e6, (), "below fc/2"),
    (np.full(50, np.nan), 224e3, (), "finite samples"),
])
def test_fit_refuses_bad_input(values, frequency, natural, message):
    with pytest.raises(EvaluationError, match=message):
        response.fit_tone(values, frequency, natural)


def test_fit_takes_either_member_of_a_pair():
    k = np.arange(80)
    mode = 0.95 * np.exp(0.2j)
    values = 0.6 + 0.01 * np.cos(0.7 * k) + 0.3 * (mode ** k).real
    for natural in ((mode,), (mode.conjugate(),), (mode, mode.conjugate())):
        fitted = response.fit_tone(values, 0.7 * response.FC / (2 * np.pi), natural)
        assert fitted.offset == pytest.approx(0.6, abs=1e-12)
        assert fitted.amplitude == pytest.approx(0.01, abs=1e-12)


def drawn_netlist():
    """The biquad and deglitcher with the plan's units, and no coupling."""
    sides = {name: entry["side_um"] for entry in plan.read().values() for name in entry["counts"]}
    counts = {name: count for entry in plan.read().values() for name, count in entry["counts"].items()}
    plates = {name: pair for cell in response.MIM_PLATES.values() for pair, name in cell.items()}
    lines = []
    for cell, names in (("biquad", ("CA", "C11", "C12", "CB", "C1pp", "C13", "C14")), ("deglitcher", ("C21", "C22"))):
        lines.append(f".subckt {cell} VIN V1 V2 VOUT")
        for name in names:
            lines += units(name, *plates[name], counts[name], sides[name])
        lines.append(f".ends {cell}")
    return "\n".join(lines)


def test_benches_read_their_files(tmp_path):
    text = drawn_netlist()
    found, models = response.response_bench(write(tmp_path / "response.txt", record(stepped(CIRCUIT))), text, "typ",
                                            STEP_PERIOD, AMPLITUDE)
    assert found["model_error_db"] < 0.005
    assert models.units == models.drawn_units
    found, _ = response.notch_bench(write(tmp_path / "notch.txt", held(CIRCUIT, 0.1, 0.1, response.NOTCH_FREQUENCY)),
                                    text, "typ")
    assert found["atten_224k_db"] > 80

    # a model of another filter fails the record of this one
    found, _ = response.response_bench(tmp_path / "response.txt", netlist(), "typ", STEP_PERIOD, AMPLITUDE)
    assert found["model_error_db"] > 20 * math.log10(8 / 9 * 3 / 2) - 0.01


def test_response_bench_subtracts_its_reference_file(tmp_path):
    left = 1e-3 * AMPLITUDE * residue(0.5)
    table = write(tmp_path / "response.txt", record(stepped(CIRCUIT) + left))
    reference = write(tmp_path / "reference.txt", record(left))
    with pytest.raises(EvaluationError, match="VOUT moves by"):
        response.response_bench(table, drawn_netlist(), "typ", STEP_PERIOD, AMPLITUDE)
    found, _ = response.response_bench(table, drawn_netlist(), "typ", STEP_PERIOD, AMPLITUDE, reference)
    assert found["passband_dev_db"] == pytest.approx(model.response_figures(CIRCUIT)["passband_dev_db"], abs=1e-4)


def test_netlist_takes_a_subcell_written_twice_alike_and_refuses_two_unlike():
    cell = ".subckt tgate a b ck ckb vdd vss\nxm1 a ck b vss sky130_fd_pr__nfet_01v8_lvt l=0.35 w=36\n.ends tgate\n"
    assert response.netlist_model(cell + netlist() + "\n" + cell, "typ").units["C11"] == COUNTS["C11"]
    other = cell.replace("w=36", "w=18")
    with pytest.raises(ValueError, match="tgate twice"):
        response.netlist_model(cell + netlist() + "\n" + other, "typ")
