import math
from pathlib import Path

import numpy as np
import pytest

from veelay import bias_bench, spice, tech, wake
from veelay.blocks import bias

ROOT = Path(__file__).parent.parent
SCHEMATIC = (ROOT / "cells" / "bias.spice").read_text()
HEADER = "* tt temp=27\n.include models.spice\n.temp 27\n"
BOLTZMANN_OVER_CHARGE = 8.617333e-5


def variables(tmp_path, netlist=SCHEMATIC):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(netlist)
    return {"SIGNOFF_VDD": "1.2", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}


# decks

@pytest.mark.parametrize("run, enable, clock", [
    ("running", "ven en 0 1.2", "pulse("),
    ("wake", "ven en 0 pwl(0 0 1e-06 0", "pulse("),
    ("stopped", "ven en 0 pwl(0 0 1e-06 0", "vclk clk 0 0"),
    ("off", "ven en 0 0", "pulse("),
])
def test_each_run_sets_en_and_clk(run, enable, clock):
    text = bias_bench.deck(HEADER, SCHEMATIC, run, "title")
    assert text.startswith("title\n" + HEADER)
    assert enable in text and clock in text
    assert ("\n.ic v(xb.D)=" in text) == (run == "running")
    assert "xb vddb 0 en clk b_ota b_ota2 b_ota_deglitcher b_vcmi ready bias" in text
    for name in ("ota", "ota2", "ota_deglitcher"):
        assert f"x{name} cmi cmi ref i_{name} 0 vdd 0 {name}\n" in text


def test_unknown_run_fails():
    with pytest.raises(bias_bench.BenchError):
        bias_bench.deck(HEADER, SCHEMATIC, "warm", "title")


@pytest.mark.parametrize("damage, message", [
    ("no netlist variable", "SIGNOFF_NETLIST is not set"),
    ("no netlist file", "does not exist"),
    ("empty netlist", "empty"),
    ("no bias", "no subcircuit bias"),
    ("other supply", "built for 1.2 V"),
    ("no folder", "SIGNOFF_DIR"),
])
def test_damaged_input_fails_before_any_run(tmp_path, monkeypatch, capsys, damage, message):
    given = variables(tmp_path)
    if damage == "no netlist variable":
        del given["SIGNOFF_NETLIST"]
    elif damage == "no netlist file":
        Path(given["SIGNOFF_NETLIST"]).unlink()
    elif damage == "empty netlist":
        Path(given["SIGNOFF_NETLIST"]).write_text("\n")
    elif damage == "no bias":
        Path(given["SIGNOFF_NETLIST"]).write_text(SCHEMATIC.replace(".subckt bias ", ".subckt reference "))
    elif damage == "other supply":
        given["SIGNOFF_VDD"] = "1.8"
    else:
        given["SIGNOFF_DIR"] = str(tmp_path / "absent")
    monkeypatch.setattr(spice, "run", lambda *arguments: pytest.fail("a simulation was started"))
    assert bias_bench.main(given) == 1
    out, err = capsys.readouterr()
    assert out == "" and message in err


# the figures from made-up runs

def made_up(run, stuck=False, ready_rises=True):
    period = bias_bench.PERIOD
    length = {"running": bias_bench.RUNNING_LENGTH, "wake": bias_bench.EN_RISE + bias_bench.WAKE_LENGTH,
              "stopped": bias_bench.EN_RISE + bias_bench.STOPPED_LENGTH, "off": bias_bench.OFF_LENGTH}[run]
    time = np.arange(0, length + 1e-12, period / 40)
    edge = 0.0 if run in ("running", "off") else bias_bench.EN_RISE
    values = {}
    for k, name in enumerate(bias_bench.DESIGNS):
        final = -(4.0 + k) * 1e-6
        ramp = np.clip((time - edge) / (1.0e-6 + 0.5e-6 * k), 0, 1)
        current = final * (ramp if run == "wake" else 1.0) * (0 if stuck or run in ("stopped", "off") else 1)
        values[f"i(vm_{name})"] = -current * (1 + 0.001 * np.sin(4 * math.pi * time / period))
        if name in bias_bench.OTAS:
            values[f"v.x{name}.vtail#branch"] = -4 * current * (1 + 0.0005 * np.sin(4 * math.pi * time / period))
    values["v(ready)"] = np.where((run == "wake") & ready_rises & (time > edge + 3e-6), 1.2, 0.0)
    values["i(vddb)"] = np.full_like(time, -5e-6 if run != "off" else -0.2e-6)
    return time, values


def test_figures_of_made_up_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(bias_bench, "simulate", lambda header, netlist, folder, run: made_up(run))
    figures = bias_bench.measure(HEADER, SCHEMATIC, tmp_path)
    assert figures["ibias_ota_ua"] == pytest.approx(4.0, rel=1e-4)
    assert figures["ibias_vcmi_ua"] == pytest.approx(7.0, rel=1e-4)
    # the deglitcher's output ramps over 2.0 us, the latest of the OTAs'
    assert figures["bias_settle_us"] == pytest.approx(2.0, abs=bias_bench.PERIOD * 1e6 + 1e-9)
    assert figures["vcmi_settle_us"] > figures["bias_settle_us"]
    assert figures["ready_us"] == pytest.approx(3.0, abs=0.01)
    assert figures["ready_margin_us"] == pytest.approx(figures["ready_us"] - figures["bias_settle_us"])
    assert figures["ripple_pct"] == pytest.approx(0.1, rel=0.02)
    assert figures["pin_ripple_pct"] == pytest.approx(0.2, rel=0.02)
    assert figures["bias_idd_ua"] == pytest.approx(5.0) and figures["idd_off_ua"] == pytest.approx(0.2)
    assert figures["ready_stopped_v"] == 0.0


def test_stuck_bias_reads_the_length_of_the_run(tmp_path, monkeypatch, capsys):
    def simulate(header, netlist, folder, run):
        return made_up(run, stuck=run == "wake")

    monkeypatch.setattr(bias_bench, "simulate", simulate)
    figures = bias_bench.measure(HEADER, SCHEMATIC, tmp_path)
    assert figures["bias_settle_us"] == pytest.approx(bias_bench.WAKE_LENGTH * 1e6)
    assert "did not settle" in capsys.readouterr().err


def test_ready_that_never_rises_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bias_bench, "simulate", lambda header, netlist, folder, run: made_up(run, ready_rises=False))
    with pytest.raises(bias_bench.BenchError, match="READY"):
        bias_bench.measure(HEADER, SCHEMATIC, tmp_path)


def test_stuck_running_run_gives_no_current(tmp_path, monkeypatch):
    monkeypatch.setattr(bias_bench, "simulate", lambda header, netlist, folder, run: made_up(run, stuck=True))
    with pytest.raises(wake.WakeError):
        bias_bench.running_currents(HEADER, SCHEMATIC, tmp_path)


# the schematic at tt against hand figures

@pytest.fixture(scope="module")
def running_tt(tmp_path_factory):
    """The running run of the schematic at tt, with the source of the reference written out too."""
    folder = tmp_path_factory.mktemp("running")
    text = bias_bench.deck(spice.header("tt", 27, "nom"), SCHEMATIC, "running", "bias cell, running, with S")
    text = text.replace(" ".join(bias_bench.COLUMNS), " ".join(bias_bench.COLUMNS) + " v(xb.S)")
    spice.run(folder, "running", text)
    time, values = wake.read_table(folder / "running.txt", len(bias_bench.COLUMNS) + 1)
    return time, dict(zip(bias_bench.COLUMNS + ["v(xb.S)"], values))


def capacitor(name, corner="nom"):
    found = [part for part in bias.CAPACITORS if part.name == name]
    assert len(found) == 1
    return tech.mim_capacitance(found[0].side, found[0].side, corner)


def test_output_current_follows_the_switched_capacitor(running_tt):
    """The OTA output carries OUTPUT_WIDTHS / 2 x MQ / M3 = 4.935 times the reference, and the reference
    carries the charge of CA and CB once each period, each taken at the source voltage of M2 when it lets
    go, which is the highest of the sawtooth on S. The mirrors' drain voltages differ, which the hand figure
    leaves out."""
    time, values = running_tt
    window = time >= time[-1] - bias_bench.RUNNING_PERIODS * bias_bench.PERIOD
    source = values["v(xb.S)"][window]
    output = wake.running_value(time, bias_bench.sink(values, "ota"), bias_bench.PERIOD, bias_bench.RUNNING_PERIODS)
    ratio = bias.OUTPUT_WIDTHS["ota"] / 2.0 * 2
    hand = ratio * (capacitor("CA") + capacitor("CB")) * source.max() / bias_bench.PERIOD
    assert output / hand == pytest.approx(1.0, abs=0.2)

    # in weak inversion the source of M2 sits at kT/q ln 16; moderate inversion lifts it
    thermal = BOLTZMANN_OVER_CHARGE * (27 + 273.15)
    assert source.mean() / (thermal * math.log(bias.RATIO)) == pytest.approx(1.15, abs=0.3)


def test_settling_against_the_time_constants_of_the_nodes(tmp_path):
    """4.6 times the sum of C / gm of D, G, S and Q, with gm = I / (1.3 kT/q), against bias_settle_us at tt."""
    thermal = 1.3 * BOLTZMANN_OVER_CHARGE * (27 + 273.15)
    oxide = 8.4e-15
    core = 1.0e-6

    def gates(net):
        area = 0.0
        for row in bias.ROWS:
            area += sum(row.width * row.length for gate in row.gates if gate == net)
        return area * oxide

    nodes = {
        "D": (capacitor("CD") + gates("D"), core / thermal),
        "G": (capacitor("CG") + gates("G"), core / thermal),
        "S": (capacitor("CS"), core / thermal + (capacitor("CA") + capacitor("CB")) / bias_bench.PERIOD),
        "Q": (capacitor("CQ") + gates("Q"), 2 * core / thermal),
    }
    hand = math.log(100) * sum(capacitance / conductance for capacitance, conductance in nodes.values())

    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt", 27, "nom"))
    netlist = tmp_path / "bias.spice"
    netlist.write_text(SCHEMATIC)
    figures = bias_bench.measure(header.read_text(), SCHEMATIC, tmp_path)
    assert 0.5 < figures["bias_settle_us"] * 1e-6 / hand < 2.0


def test_each_load_has_a_meter_in_its_tail():
    for name in bias_bench.OTAS:
        text = bias_bench.load(name)
        assert "\nXM5 tail_meter IBIAS VDD VDD " in text and "\nvtail tail_meter tail 0\n" in text


def test_load_without_its_tail_device_fails(monkeypatch, tmp_path):
    path = tmp_path / "ota.spice"
    path.write_text(bias_bench.LOADS["ota"].read_text().replace("XM5 tail IBIAS", "XM5 tail2 IBIAS"))
    monkeypatch.setitem(bias_bench.LOADS, "ota", path)
    with pytest.raises(bias_bench.BenchError, match="tail devices"):
        bias_bench.load("ota")
