import math
from pathlib import Path

import numpy as np
import pytest

from veelay import bias_points, spice, vcmi_bench
from veelay.blocks import vcmi

ROOT = Path(__file__).parent.parent
SCHEMATIC = (ROOT / "cells" / "vcmi.spice").read_text()
HEADER = "* tt temp=27\n.include models.spice\n.temp 27\n"

# the rows of the sign-off
ZOUT_LIMIT = 300.0
NOISE_LIMIT = 8e-6
SUPPLY_LIMIT = 40.0


def variables(tmp_path, netlist=SCHEMATIC):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(netlist)
    return {"SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27",
            "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ"}


# output impedance

FREQUENCY = np.logspace(1, 8, 351)


def test_impedance_just_past_the_limit_is_not_lost():
    magnitude = np.full(FREQUENCY.shape, 100.0)
    magnitude[200] = ZOUT_LIMIT + 0.3
    assert vcmi_bench.largest_impedance(FREQUENCY, magnitude) > ZOUT_LIMIT


@pytest.mark.parametrize("rising", [True, False])
def test_largest_impedance_in_either_order(rising):
    magnitude = np.linspace(120.0, 80.0, len(FREQUENCY)) if not rising else np.linspace(80.0, 120.0, len(FREQUENCY))
    inside = magnitude[FREQUENCY <= vcmi_bench.RATE]
    expected = inside.max() if not rising else vcmi_bench.at(FREQUENCY, magnitude, vcmi_bench.RATE)
    assert vcmi_bench.largest_impedance(FREQUENCY, magnitude) == pytest.approx(expected)
    assert expected > inside.min() + 1


def test_impedance_above_the_rate_is_left_out():
    magnitude = np.where(FREQUENCY > 2 * vcmi_bench.RATE, 1e4, 100.0)
    assert vcmi_bench.largest_impedance(FREQUENCY, magnitude) == pytest.approx(100.0)


@pytest.mark.parametrize("damage", ["short sweep", "nan", "negative", "lengths", "falling"])
def test_damaged_impedance_fails(damage):
    frequency, magnitude = FREQUENCY.copy(), np.full(FREQUENCY.shape, 100.0)
    if damage == "short sweep":
        frequency, magnitude = frequency[:200], magnitude[:200]
    elif damage == "nan":
        magnitude[5] = math.nan
    elif damage == "negative":
        magnitude[5] = -1.0
    elif damage == "lengths":
        magnitude = magnitude[:-1]
    else:
        frequency = frequency[::-1]
    with pytest.raises(vcmi_bench.BenchError):
        vcmi_bench.largest_impedance(frequency, magnitude)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ValueError):
        vcmi_bench.table(tmp_path / "zout.txt", 1)


# noise

NOISE_FREQUENCY = np.logspace(1, 10, 2001)
CORNER = 1e7


def noise_density(level):
    """A flat density up to CORNER, falling as 1/f^2 in V/sqrt(Hz) above it, and its figure in closed form."""
    density = level * np.minimum(1.0, (CORNER / NOISE_FREQUENCY) ** 2)
    inside = level ** 2 * (vcmi_bench.BAND - vcmi_bench.BOTTOM)
    above = level ** 2 * ((CORNER - vcmi_bench.BAND) + CORNER / 3 * (1 - (CORNER / NOISE_FREQUENCY[-1]) ** 3))
    return density, math.sqrt(inside + above * vcmi_bench.FOLD)


def test_noise_figure_is_the_band_plus_the_folded_rest():
    density, expected = noise_density(5e-9)
    total, inside, folded = vcmi_bench.noise_figures(NOISE_FREQUENCY, density)
    assert total == pytest.approx(expected, rel=2e-3)
    assert total == pytest.approx(math.hypot(inside, folded))
    assert inside == pytest.approx(5e-9 * math.sqrt(vcmi_bench.BAND - vcmi_bench.BOTTOM), rel=1e-6)


def test_noise_just_past_the_limit_is_not_lost():
    _, unit = noise_density(1.0)
    density, expected = noise_density(NOISE_LIMIT * 1.003 / unit)
    assert expected > NOISE_LIMIT
    assert vcmi_bench.noise_figures(NOISE_FREQUENCY, density)[0] > NOISE_LIMIT


def test_band_edge_is_interpolated():
    density = np.where(NOISE_FREQUENCY < 3e4, 1e-8, 1e-10) * np.minimum(1.0, (CORNER / NOISE_FREQUENCY) ** 2)
    inside = vcmi_bench.noise_figures(NOISE_FREQUENCY, density)[1]
    assert inside == pytest.approx(1e-8 * math.sqrt(vcmi_bench.BAND - vcmi_bench.BOTTOM), rel=1e-6)


@pytest.mark.parametrize("damage, message", [
    ("flat to the end", "has not fallen away"),
    ("ends at 100 MHz", "below"),
    ("nan", "not a number"),
    ("zero", "not positive"),
    ("starts at 100 Hz", "does not cover"),
])
def test_damaged_noise_fails(damage, message):
    frequency = NOISE_FREQUENCY.copy()
    density, _ = noise_density(5e-9)
    if damage == "flat to the end":
        density = np.full(frequency.shape, 5e-9)
    elif damage == "ends at 100 MHz":
        keep = frequency <= 1e8
        frequency, density = frequency[keep], density[keep]
    elif damage == "nan":
        density[100] = math.nan
    elif damage == "zero":
        density[100] = 0.0
    else:
        keep = frequency >= 100
        frequency, density = frequency[keep], density[keep]
    with pytest.raises(vcmi_bench.BenchError, match=message):
        vcmi_bench.noise_figures(frequency, density)


# supply

def test_supply_just_past_the_limit_is_not_lost():
    assert vcmi_bench.supply(40.1e-6) > SUPPLY_LIMIT


@pytest.mark.parametrize("current", [0.0, -1e-6, math.nan, "20u", None])
def test_damaged_supply_fails(current):
    with pytest.raises(vcmi_bench.BenchError):
        vcmi_bench.supply(current)


# kick

def kick_wave(deviations, reference=0.3):
    """VCMI over len(deviations) periods, at reference but for each phase's deviation from KICK_DELAY after
    its start on (the first phase's in the first column, the second's in the second)."""
    period = vcmi_bench.PERIOD
    time = np.arange(0, len(deviations) * period, 0.5e-9)
    voltage = np.full(time.shape, reference)
    for count, pair in enumerate(deviations):
        for start, deviation in zip(vcmi_bench.phases(), pair):
            moment = count * period + start + vcmi_bench.KICK_DELAY
            voltage[np.abs(time - moment) < 2e-9] += deviation
    return time, voltage


@pytest.mark.parametrize("larger_first", [True, False])
def test_kick_error_is_the_largest_in_either_order(larger_first):
    deviations = [(1e-4, -2e-4)] * 25 + [(3e-4, -5e-4) if larger_first else (-5e-4, 3e-4)] + [(1e-4, -2e-4)] * 4
    time, voltage = kick_wave(deviations)
    assert vcmi_bench.kick_error(time, voltage, 0.3, vcmi_bench.phases()) == pytest.approx(5e-4)


def test_kick_error_leaves_out_the_start_of_the_run():
    time, voltage = kick_wave([(5e-3, 5e-3)] * 5 + [(1e-4, 1e-4)] * 25)
    assert vcmi_bench.kick_error(time, voltage, 0.3, vcmi_bench.phases()) == pytest.approx(1e-4)


def test_short_kick_run_fails():
    time, voltage = kick_wave([(1e-4, 1e-4)] * 5)
    with pytest.raises(vcmi_bench.BenchError, match="phases start"):
        vcmi_bench.kick_error(time, voltage, 0.3, vcmi_bench.phases())


# wake

WAKE_TIME = np.linspace(0, 15e-6, 3001)


def wake_wave(settle):
    """VCMI rising from zero at WAKE_START to 0.3 V, with a 5 mV step that ends settle after the start."""
    voltage = np.where(WAKE_TIME < vcmi_bench.WAKE_START, 0.0, 0.3)
    voltage = voltage + np.where((WAKE_TIME >= vcmi_bench.WAKE_START) & (WAKE_TIME < vcmi_bench.WAKE_START + settle), 5e-3, 0)
    return WAKE_TIME, voltage


def test_wake_time_is_the_last_time_outside_the_band():
    time, voltage = wake_wave(2e-6)
    assert vcmi_bench.wake_time(time, voltage, 0.3) == pytest.approx(2e-6, abs=1e-8)


@pytest.mark.parametrize("settle", [1e-6, 3e-6])
def test_wake_time_follows_the_wave(settle):
    assert vcmi_bench.wake_time(*wake_wave(settle), 0.3) == pytest.approx(settle, abs=1e-8)


def test_wake_that_never_reaches_the_operating_point_fails():
    time, voltage = wake_wave(2e-6)
    with pytest.raises(vcmi_bench.BenchError, match="ends"):
        vcmi_bench.wake_time(time, voltage, 0.31)


def test_wake_run_without_its_start_fails():
    with pytest.raises(vcmi_bench.BenchError, match="does not hold"):
        vcmi_bench.wake_time(WAKE_TIME[WAKE_TIME > 1e-6], np.full((WAKE_TIME > 1e-6).sum(), 0.3), 0.3)


def test_wake_deck_steps_the_bias():
    text = vcmi_bench.wake_deck(HEADER, SCHEMATIC, 1.5e-6)
    assert "\nib ib 0 pwl(0 0 1e-07 0 1.1e-07 1.5e-06)\n" in text and "\nib ib 0 1.5e-06\n" not in text


# the bench's inputs

@pytest.mark.parametrize("damage, message", [
    ("no netlist variable", "SIGNOFF_NETLIST is not set"),
    ("no netlist file", "does not exist"),
    ("no vcmi", "no subcircuit vcmi"),
    ("garbled supply", "SIGNOFF_VDD"),
    ("other supply", "built for 1.2 V"),
    ("garbled temperature", "SIGNOFF_TEMP"),
    ("no bias file", "does not exist"),
])
def test_damaged_inputs_fail(tmp_path, damage, message, capsys):
    found = variables(tmp_path, SCHEMATIC if damage != "no vcmi" else SCHEMATIC.replace("subckt vcmi", "subckt other"))
    if damage == "no netlist variable":
        del found["SIGNOFF_NETLIST"]
    elif damage == "no netlist file":
        found["SIGNOFF_NETLIST"] = str(tmp_path / "none.spice")
    elif damage == "garbled supply":
        found["SIGNOFF_VDD"] = "one point two"
    elif damage == "other supply":
        found["SIGNOFF_VDD"] = "1.8"
    elif damage == "garbled temperature":
        found["SIGNOFF_TEMP"] = "hot"
    assert vcmi_bench.main(found, ["--bias", str(tmp_path / "bias.spice")]) == 1
    assert message in capsys.readouterr().err


def test_decks_feed_the_buffer_from_the_bias_current():
    small = vcmi_bench.small_deck(HEADER, SCHEMATIC, 1.5e-6)
    kick = vcmi_bench.kick_deck(HEADER, SCHEMATIC, 1.5e-6)
    for text in (small, kick):
        assert "\nib ib 0 1.5e-06\n" in text and "\nxv vcmi vcmq ib vddb 0 vcmi\n" in text
        assert text.count("\nxpair_") == 3
    assert "xpair_ota pair vcmq pair vdd sky130_fd_pr__pfet_01v8_lvt L=0.95 W=124 nf=8" in small
    with pytest.raises(vcmi_bench.BenchError):
        vcmi_bench.small_deck(HEADER, SCHEMATIC, 0.0)


# the resistors of the noise runs

def test_each_resistor_becomes_a_linear_resistor_of_its_value():
    kinds = vcmi_bench.resistor_kinds(SCHEMATIC)
    assert ("sky130_fd_pr__res_xhigh_po", "W=0.35 L=10") in kinds and len(kinds) == 3
    values = {kind: 1000.0 * index for index, kind in enumerate(kinds, start=1)}
    text = vcmi_bench.linear_resistors(SCHEMATIC, values)
    assert "res_xhigh_po" not in text
    lead = kinds.index(("sky130_fd_pr__res_xhigh_po", "W=0.35 L=8")) + 1
    assert f"\nrRL drive lead {1000 * lead}\n" in text
    assert text.count("\nrRD") == 5


def test_resistor_deck_prints_each_value():
    text = vcmi_bench.resistor_deck(HEADER, vcmi_bench.resistor_kinds(SCHEMATIC))
    assert "xr1 r1 0 0 sky130_fd_pr__res_xhigh_po " in text and "let r3 = -0.1 / i(vr3)" in text


@pytest.mark.parametrize("damage", ["missing value", "zero value"])
def test_resistor_without_a_value_fails(damage):
    kinds = vcmi_bench.resistor_kinds(SCHEMATIC)
    values = {kind: 1e3 for kind in kinds}
    if damage == "missing value":
        del values[kinds[0]]
    else:
        values[kinds[0]] = 0.0
    with pytest.raises(vcmi_bench.BenchError, match="no value"):
        vcmi_bench.linear_resistors(SCHEMATIC, values)


def test_resistor_without_a_length_fails():
    with pytest.raises(vcmi_bench.BenchError, match="no width or length"):
        vcmi_bench.resistor_kinds("XR1 a b VSS sky130_fd_pr__res_xhigh_po W=0.35\n")


def test_netlist_without_a_resistor_fails(tmp_path):
    netlist = "\n".join(line for line in SCHEMATIC.splitlines() if "res_xhigh_po" not in line)
    with pytest.raises(vcmi_bench.BenchError, match="no res_xhigh_po"):
        vcmi_bench.run(HEADER, netlist, 1.5e-6, tmp_path, 1.0)


# a second method: the hand calculation of the follower's impedance at tt

def test_hand_impedance_matches_the_simulation_at_tt(tmp_path):
    point = bias_points.read_table()["tt"]
    header = spice.header("tt", 27, "nom")
    log = spice.run(tmp_path, "small", vcmi_bench.small_deck(header, SCHEMATIC, point["ibias_vcmi_ua"] * 1e-6,
                                                             probes=True, lead=vcmi.device("RL")))
    found = {name: spice.figure(log, name) for name in [*vcmi_bench.PROBES, "r_lead"]}
    output = sum(vcmi.capacitance(device) for device in vcmi.DEVICES if device.nets == ("VCMI", "VSS"))
    hand = vcmi_bench.hand_impedance(
        vcmi_bench.RATE, found["gm1"], found["gm2"], found["gds1"] + found["gds_source"],
        found["cgg2"] + found["cdd1"] + found["cdd_source"], output, found["r_lead"],
        vcmi.capacitance(vcmi.device("CL")))
    simulated = vcmi_bench.largest_impedance(*vcmi_bench.table(tmp_path / "zout.txt", 1))
    assert 0.5 < hand / simulated < 2, (hand, simulated)
