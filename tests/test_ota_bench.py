import re
from pathlib import Path

import pytest

from veelay import bias_bench, measurements, ota_bench, ota_hand, ota_loops, spice
from veelay.blocks import ota

CASE = (Path(__file__).parent / "cases" / "ota_hand_tt.txt").read_text()
SCHEMATIC = (Path(__file__).parent.parent / "cells" / "ota.spice").read_text()

# a few lines in the form Magic writes them, with fingers of XM1 and XM5 in both orientations
EXTRACTED = """* ota, extracted by Magic
.subckt ota INP INN OUT IBIAS HOLD VDD VSS
X0 VDD IBIAS tail VDD sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=2
X1 tail INN n1 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.75 pd=12.78 as=1.75 ps=12.78 w=12.5 l=2
X2 n1 INN tail VDD sky130_fd_pr__pfet_01v8_lvt ad=1.75 pd=12.78 as=1.75 ps=12.78 w=12.5 l=2
X3 n2 INP tail VDD sky130_fd_pr__pfet_01v8_lvt ad=1.75 pd=12.78 as=1.75 ps=12.78 w=12.5 l=2
X4 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=2
X5 n1 INN tail VDD sky130_fd_pr__pfet_01v8_lvt ad=1.75 pd=12.78 as=1.75 ps=12.78 w=12.5 l=2
X6 nz OUT sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X7 n2 nz VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.1
.ends ota
"""

HEADER = "* tt temp=27\n.include models.spice\n.temp 27\n.param vdd=1.2\n"


def signoff_variables(tmp_path, corner="tt", temperature="27", netlist=EXTRACTED):
    process, passives = {"tt": ("tt", "typ"), "ss_cold": ("ss", "high"), "ff_hot": ("ff", "low")}[corner]
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(netlist)
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": process, "SIGNOFF_TEMP": temperature, "SIGNOFF_VDD": "1.2",
            "SIGNOFF_RES": passives, "SIGNOFF_CAP": passives, "SIGNOFF_HBT": "typ", "SIGNOFF_SEED": "",
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}


# corner to point

@pytest.mark.parametrize("corner, temperature, expected", [
    ("tt", "-40", ("tt", -40.0, "nom")),
    ("tt", "125", ("tt", 125.0, "nom")),
    ("ss_cold", "-40", ("ss", -40.0, "high")),
    ("ff_hot", "125", ("ff", 125.0, "low")),
])
def test_point_of_each_corner(tmp_path, corner, temperature, expected):
    assert ota_bench.point(signoff_variables(tmp_path, corner, temperature)) == expected


@pytest.mark.parametrize("name", ["SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_RES", "SIGNOFF_CAP"])
@pytest.mark.parametrize("missing", ["absent", "empty"])
def test_missing_variable_fails(tmp_path, name, missing):
    variables = signoff_variables(tmp_path)
    if missing == "absent":
        del variables[name]
    else:
        variables[name] = ""
    with pytest.raises(ota_bench.BenchError, match=name):
        ota_bench.point(variables)


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_TEMP", "-4O"), ("SIGNOFF_TEMP", "nan"), ("SIGNOFF_VDD", "1,2"),
    ("SIGNOFF_PROCESS", "nokit"), ("SIGNOFF_RES", "nom"), ("SIGNOFF_CAP", "medium"),
])
def test_garbled_variable_fails(tmp_path, name, value):
    variables = signoff_variables(tmp_path)
    variables[name] = value
    with pytest.raises(ota_bench.BenchError):
        ota_bench.point(variables)


@pytest.mark.parametrize("resistors, capacitors", [("low", "high"), ("high", "low"), ("typ", "high")])
def test_passives_that_differ_fail(tmp_path, resistors, capacitors):
    variables = dict(signoff_variables(tmp_path), SIGNOFF_RES=resistors, SIGNOFF_CAP=capacitors)
    with pytest.raises(ota_bench.BenchError, match="one corner"):
        ota_bench.point(variables)


@pytest.mark.parametrize("vdd, accepted", [("1.2", True), ("1.2000000005", True), ("1.200000002", False), ("1.14", False)])
def test_supply_other_than_the_loops_fails(tmp_path, vdd, accepted):
    variables = dict(signoff_variables(tmp_path), SIGNOFF_VDD=vdd)
    if accepted:
        ota_bench.point(variables)
    else:
        with pytest.raises(ota_bench.BenchError, match="SIGNOFF_VDD"):
            ota_bench.point(variables)


# the ibias line

def test_bias_replaces_the_line_of_the_deck():
    body = ota_bench.BENCH.read_text()
    replaced = ota_bench.with_bias(body, 1.73222e-6)
    changed = [(old, new) for old, new in zip(body.splitlines(), replaced.splitlines()) if old != new]
    assert changed == [(".param ibias=2u", ".param ibias=1.73222e-06")]
    assert len(replaced.splitlines()) == len(body.splitlines())


@pytest.mark.parametrize("body", [
    ".param vcm=0.3\niref ibias vss {ibias}\n",
    ".param ibias=2u\n.param ibias=3u\n",
    ".param vcm=0.3 ibias=2u\n",
    ".param ibias=2u\n.param vcm=0.3 ibias=3u\n",
    ".param ibias=2u vcm=0.3\n",
])
def test_deck_without_one_lone_ibias_line_fails(body):
    with pytest.raises(ota_bench.BenchError, match="ibias"):
        ota_bench.with_bias(body, 2e-6)


def test_deck_is_title_header_netlist_then_body():
    text = ota_bench.deck("title line\n.param ibias=2u\nbody line\n", HEADER, EXTRACTED, 3e-6)
    assert text.split("\n")[0] == "title line"
    assert text.index(".temp 27") < text.index(".subckt ota") < text.index(".param ibias=3e-06") < text.index("body line")
    assert "2u" not in text


# names for the probes of the open-loop run

def test_deglitcher_subcircuit_is_run_as_ota():
    text = SCHEMATIC.replace(".subckt ota ", ".subckt ota_deglitcher ").replace(".ends ota", ".ends ota_deglitcher")
    renamed = ota_bench.as_ota(text, "ota_deglitcher")
    assert re.search(r"(?m)^\.subckt ota INP INN OUT IBIAS HOLD VDD VSS", renamed)
    assert re.search(r"(?m)^\.ends ota$", renamed)


def test_netlist_without_the_design_fails():
    with pytest.raises(ota_bench.BenchError, match="no subcircuit ota_deglitcher"):
        ota_bench.as_ota(SCHEMATIC, "ota_deglitcher")


def test_deglitcher_figures_go_out_under_plain_names():
    found = {f"deglitcher_{name}": 1.0 for name in ota_bench.LOOP_FIGURES}
    assert set(ota_bench.loop_figures(found, ("deglitcher",))) == set(ota_bench.LOOP_FIGURES)


def test_deck_figures_are_read_from_the_log():
    found = ota_bench.deck_figures(CASE)
    assert found["ol_pm_deg"] == pytest.approx(68.57010)
    assert found["slew_v_per_us"] == pytest.approx(7.517285)
    assert set(found) == set(ota_bench.DECK_FIGURES)


@pytest.mark.parametrize("name", ota_bench.DECK_FIGURES)
def test_missing_deck_figure_fails(name):
    text = "\n".join(line for line in CASE.splitlines() if not line.startswith(f"{name} "))
    with pytest.raises(ValueError, match=name):
        ota_bench.deck_figures(text)


def test_garbled_deck_figure_fails():
    with pytest.raises(ValueError):
        ota_bench.deck_figures(CASE + "ugbw_mhz = 2.3e+0x1\n")


def loops_found():
    return {f"{loop}_{name}": float(n) for n, (loop, name) in enumerate(
        (loop, name) for loop in ota_loops.LOOPS for name in ota_bench.LOOP_FIGURES)}


def test_oa1_figures_go_out_under_plain_names():
    printed = ota_bench.loop_figures(loops_found(), ("oa1", "oa2"))
    assert printed["settle_ns"] == 0 and printed["pm_deg"] == 2
    assert printed["oa2_settle_ns"] == 4 and printed["oa2_pm_deg"] == 6
    assert not any(name.startswith(("oa1_", "deglitcher_")) for name in printed)


def test_missing_loop_figure_fails():
    found = loops_found()
    del found["oa2_pm_deg"]
    with pytest.raises(ota_bench.BenchError, match="oa2_pm_deg"):
        ota_bench.loop_figures(found, ("oa1", "oa2"))


def test_lines_print_name_equals_number():
    assert ota_bench.lines({"settle_ns": 117.52289, "resistor_factor": 1.18}) == ["settle_ns = 117.523", "resistor_factor = 1.18"]


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "12", None, True])
def test_value_that_is_not_a_number_fails(value):
    with pytest.raises(ota_bench.BenchError):
        ota_bench.lines({"settle_ns": value})


# the whole bench without ngspice

def test_deck_takes_the_scaled_resistor_and_the_loops_the_drawn_one(tmp_path, monkeypatch):
    decks, calls = [], []

    def run(folder, name, text):
        decks.append(text)
        return CASE

    def evaluate_point(design, point, folder, netlist=None, loops=ota_loops.LOOPS, model=None, current=None):
        calls.append((point, netlist, model, current))
        return dict(loops_found(), ibias_ua=0.0)

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(ota_loops, "evaluate_point", evaluate_point)
    current = 4.5e-6
    monkeypatch.setattr(ota_bench, "bias_current", lambda header, path, folder, name: current)
    figures = ota_bench.measure(signoff_variables(tmp_path, "ss_cold", "-40"), bias=tmp_path / "bias.spice")

    factor = ota_loops.resistor_factor("high", -40)
    assert figures["resistor_factor"] == factor and figures["ibias_ua"] == pytest.approx(current * 1e6)
    assert f"sky130_fd_pr__res_xhigh_po_0p35 l={2.1 * factor:.6g}\n" in decks[0]
    assert f".param ibias={current:.6g}\n" in decks[0]
    point, netlist, model, loop_current = calls[0]
    assert point == ("ss", -40.0, "high") and model == HEADER and loop_current == current
    assert "sky130_fd_pr__res_xhigh_po_0p35 l=2.1\n" in netlist
    assert figures["slew_v_per_us"] == pytest.approx(7.517285) and figures["pm_deg"] == 2
    assert not any(name.startswith(("oa2_", "deglitcher_")) for name in figures)


@pytest.mark.parametrize("damage, message", [
    ("no netlist variable", "SIGNOFF_NETLIST is not set"),
    ("no netlist file", "does not exist"),
    ("no header file", "does not exist"),
    ("empty netlist", "empty"),
    ("no folder", "SIGNOFF_DIR"),
    ("no ota", "no subcircuit ota"),
    ("no res_xhigh_po", "res_xhigh_po"),
])
def test_damaged_input_fails_before_any_run(tmp_path, monkeypatch, capsys, damage, message):
    variables = signoff_variables(tmp_path)
    if damage == "no netlist variable":
        del variables["SIGNOFF_NETLIST"]
    elif damage == "no netlist file":
        Path(variables["SIGNOFF_NETLIST"]).unlink()
    elif damage == "no header file":
        Path(variables["SIGNOFF_HEADER"]).unlink()
    elif damage == "empty netlist":
        Path(variables["SIGNOFF_NETLIST"]).write_text("\n")
    elif damage == "no folder":
        variables["SIGNOFF_DIR"] = str(tmp_path / "absent")
    elif damage == "no ota":
        Path(variables["SIGNOFF_NETLIST"]).write_text(EXTRACTED.replace(".subckt ota ", ".subckt amp "))
    else:
        Path(variables["SIGNOFF_NETLIST"]).write_text(re.sub(r"(?m)^X7 .*\n", "", EXTRACTED))

    def refuse(*arguments, **keywords):
        raise AssertionError("a simulation was started")

    monkeypatch.setattr(spice, "run", refuse)
    monkeypatch.setattr(ota_loops, "evaluate_point", refuse)
    assert ota_bench.main(variables, ["--bias", str(tmp_path / "bias.spice")]) == 1
    out, err = capsys.readouterr()
    assert out == "" and message in err


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    def fail(folder, name, text):
        raise spice.SimulationError("ngspice ended with code 1")

    monkeypatch.setattr(spice, "run", fail)
    monkeypatch.setattr(ota_bench, "bias_current", lambda header, path, folder, name: 4.5e-6)
    assert ota_bench.main(signoff_variables(tmp_path), ["--bias", str(tmp_path / "bias.spice")]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "the open-loop deck" in err and "ngspice ended with code 1" in err


def test_failed_loop_exits_non_zero(tmp_path, monkeypatch, capsys):
    def fail(*arguments, **keywords):
        raise measurements.EvaluationError("settle.txt was not written")

    monkeypatch.setattr(spice, "run", lambda folder, name, text: CASE)
    monkeypatch.setattr(ota_loops, "evaluate_point", fail)
    monkeypatch.setattr(ota_bench, "bias_current", lambda header, path, folder, name: 4.5e-6)
    assert ota_bench.main(signoff_variables(tmp_path), ["--bias", str(tmp_path / "bias.spice")]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "the loops in" in err and "settle.txt was not written" in err


# the deck with ngspice, against the run of the hand bench

def test_deck_gives_the_figures_of_the_hand_bench(tmp_path):
    header = spice.header("tt", 27, "nom") + ".param vdd=1.2\n"
    (tmp_path / "bench").mkdir()
    log = spice.run(tmp_path / "bench", "ota", ota_bench.deck(ota_bench.BENCH.read_text(), header, SCHEMATIC, 2e-6))
    reference = ota_hand.simulate(tmp_path, "tt")
    for name in ota_bench.DECK_FIGURES:
        assert spice.figure(log, name) == pytest.approx(spice.figure(reference, name), rel=1e-5), name


def test_half_the_bias_halves_the_supply_current(tmp_path):
    header = spice.header("tt", 27, "nom") + ".param vdd=1.2\n"
    current = {}
    for bias in (1e-6, 2e-6):
        folder = tmp_path / f"bias_{bias:g}"
        folder.mkdir()
        log = spice.run(folder, "ota", ota_bench.deck(ota_bench.BENCH.read_text(), header, SCHEMATIC, bias))
        current[bias] = spice.figure(log, "idd_ua")
    assert current[1e-6] / current[2e-6] == pytest.approx(0.5, rel=0.05)


# the bias cell's current

@pytest.mark.parametrize("damage, message", [
    ("no file", "make extracts the bias cell"),
    ("no bias", "no subcircuit bias"),
    ("no current", "sinks"),
])
def test_bias_cell_that_gives_no_current_fails(tmp_path, monkeypatch, damage, message):
    path = tmp_path / "bias.spice"
    if damage != "no file":
        path.write_text(".subckt bias VDD VSS\n.ends bias\n" if damage == "no current" else ".subckt other A\n.ends\n")
    currents = {name: 0.0 for name in bias_bench.DESIGNS}
    monkeypatch.setattr(bias_bench, "running_currents", lambda header, netlist, folder: (currents, None))
    with pytest.raises(ota_bench.BenchError, match=message):
        ota_bench.bias_current(HEADER, path, tmp_path / "bias", "ota")


def test_bench_without_a_bias_cell_fails_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", lambda *arguments: pytest.fail("a simulation was started"))
    assert ota_bench.main(signoff_variables(tmp_path), ["--bias", str(tmp_path / "absent.spice")]) == 1
    assert "absent.spice does not exist" in capsys.readouterr().err
