import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from veelay import measurements, ota_loops, spice
from veelay.blocks import ota
from veelay.measurements import EvaluationError

CASES = Path(__file__).parent / "cases"


# scale_resistors

def test_every_resistor_body_is_scaled():
    text = ota_loops.scale_resistors((CASES / "resistors.spice").read_text(), 1.1)
    assert "XR1 top middle VSS sky130_fd_pr__res_xhigh_po W=0.35 L=2.31\n" in text
    assert "xr2 middle bottom VSS sky130_fd_pr__res_xhigh_po_0p35 l = 4.4 mult=1\n" in text
    # a comment and a transistor keep their lengths
    assert "* XR3 top bottom VSS sky130_fd_pr__res_xhigh_po W=0.35 L=9\n" in text
    assert "sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1\n" in text


def test_resistor_of_the_ota_is_scaled():
    design = ota.read_sizes()
    text = ota_loops.scale_resistors(ota.schematic(design), 0.88)
    assert f"L={design['rz']['length'] * 0.88:.6g}\n" in text
    assert text.count("res_xhigh_po") == 1


def test_netlist_without_resistor_fails():
    text = "\n".join(line for line in (CASES / "resistors.spice").read_text().split("\n") if "res_xhigh_po" not in line)
    with pytest.raises(EvaluationError):
        ota_loops.scale_resistors(text, 1.1)


# prepare

def triode_ota():
    """The deglitcher's OTA with the triode nulling resistor of the study in place of XR1."""
    lines = [line for line in (CASES / "triode_rz.spice").read_text().splitlines() if line.startswith("X")]
    schematic = ota.schematic(ota.read_sizes(design="ota_deglitcher"))
    text, count = re.subn(r"(?m)^XR1 .*$", "\n".join(lines), schematic)
    assert count == 1
    return text


def test_prepare_scales_the_resistor_of_the_schematic():
    design = ota.read_sizes(design="ota_deglitcher")
    netlist, ibias, factor = ota_loops.prepare(design, ota_loops.POINTS["ss_cold"])
    assert netlist == ota_loops.scale_resistors(ota.schematic(design), factor)
    assert factor == pytest.approx(ota_loops.resistor_factor("high", -40))
    assert ibias > 0


def test_prepare_keeps_an_ota_without_resistor_as_it_is():
    design = ota.read_sizes(design="ota_deglitcher")
    text = triode_ota()
    assert "res_xhigh_po" not in text and "XM12 n2 nb nz VSS" in text
    netlist, ibias, factor = ota_loops.prepare(design, ota_loops.POINTS["ff_hot"], text)
    assert netlist == text
    assert (ibias, factor) == ota_loops.prepare(design, ota_loops.POINTS["ff_hot"])[1:]


def test_decks_of_an_ota_without_resistor(tmp_path):
    design = ota.read_sizes(design="ota_deglitcher")
    written = ota_loops.write_decks(design, "ss_cold", tmp_path, ("deglitcher",), extracted=triode_ota())
    loop = next(path for path in written if path.name == "loop.sp").read_text()
    assert "XM12 n2 nb nz VSS" in loop and "res_xhigh_po" not in loop
    # the open loop still runs on the design's own schematic, for its headroom probes
    assert "res_xhigh_po" in next(path for path in written if path.name == "open_loop.sp").read_text()


# decks written to run by hand

def recorded_runs(monkeypatch, design, point, loops):
    """{(folder relative to the point, name): text} of every run that evaluate makes, without ngspice."""
    runs = {}

    def run(folder, name, text):
        runs[(str(Path(folder).relative_to(root / point)), name)] = text
        return ""

    root = Path("/nonexistent/evaluation")
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "figure", lambda log, name: 1.0)
    monkeypatch.setattr(measurements, "read_table", lambda path, columns: ([], np.ones((20, columns))))
    monkeypatch.setattr(measurements, "settling_time", lambda times, values, start: 1e-9)
    monkeypatch.setattr(measurements, "margin", lambda frequencies, gain: (1e6, 80.0, 20.0))
    monkeypatch.setattr(Path, "mkdir", lambda self, parents=False, exist_ok=False: None)
    results = ota_loops.evaluate(design, root, (point,), loops)
    assert isinstance(results[point], dict), results[point]
    monkeypatch.undo()
    return runs


@pytest.mark.parametrize("name", list(ota_loops.DESIGNS))
def test_written_decks_are_the_runs_of_evaluate(tmp_path, monkeypatch, name):
    design = ota.read_sizes(design=name)
    runs = recorded_runs(monkeypatch, design, "ff_hot", ota_loops.DESIGNS[name])
    written = ota_loops.write_decks(design, "ff_hot", tmp_path, ota_loops.DESIGNS[name])
    assert len(runs) == len(written) == 4
    assert {(str(path.parent.relative_to(tmp_path)), path.stem): path.read_text() for path in written} == runs
    assert all((path.parent / ".spiceinit").read_text() == spice.SPICEINIT for path in written)


def test_written_loop_deck_runs_in_plain_ngspice(tmp_path):
    design = ota.read_sizes(design="ota2")
    written = ota_loops.write_decks(design, "tt_m40", tmp_path / "written", ("oa2",))
    deck = next(path for path in written if path.name == "loop.sp")
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    _, data = measurements.read_table(deck.parent / "loop.txt", 9)
    gain = measurements.tian(*(measurements.complex_columns(data, 1 + 2 * k) for k in range(4)))
    plain = measurements.margin(data[:, 0], gain)

    netlist, ibias, _ = ota_loops.prepare(design, ota_loops.POINTS["tt_m40"])
    found = ota_loops.run_loop_gain(tmp_path / "run", "oa2", netlist, spice.header("tt", -40, "nom"),
                                    ota_loops.plan_capacitors(), ibias)
    assert (plain[0] / 1e6, plain[1], plain[2]) == found


def test_deck_command_on_the_schematic(tmp_path, capsys):
    assert ota_loops.main(["--design", "ota_deglitcher", "--point", "ss_cold", "--schematic", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == [f"cd {tmp_path / folder} && ngspice -b {name}" for folder, name in
                   (("deglitcher/up", "settle.sp"), ("deglitcher/down", "settle.sp"), ("deglitcher_loop", "loop.sp"),
                    ("open_loop", "open_loop.sp"))]
    text = (tmp_path / "deglitcher" / "up" / "settle.sp").read_text()
    assert text.startswith("deglitcher loop, step in the settling phase\n")
    assert "parameters_res_high.spice" in text and ".temp -40" in text


@pytest.mark.parametrize("damage, message", [
    ("no file", "there is no sizes file"),
    ("not toml", "is not TOML"),
    ("no design", "has no design ota2"),
])
def test_deck_command_with_a_bad_sizes_file_fails(tmp_path, capsys, damage, message):
    sizes = tmp_path / "sizes.toml"
    if damage == "not toml":
        sizes.write_text("[ota2\n")
    elif damage == "no design":
        sizes.write_text(ota.SIZES_FILE.read_text().replace("[ota2]", "[other]"))
    assert ota_loops.main(["--design", "ota2", "--sizes", str(sizes), "--schematic", "--folder", str(tmp_path / "decks")]) == 1
    out, err = capsys.readouterr()
    assert out == "" and message in err
    assert not (tmp_path / "decks").exists()


def test_deck_command_without_the_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert ota_loops.main(["--schematic", "--folder", str(tmp_path / "decks")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_deck_command_at_a_crossing(tmp_path, capsys):
    assert ota_loops.main(["--design", "ota", "--point", "ss,125,low", "--schematic", "--folder", str(tmp_path)]) == 0
    text = (tmp_path / "oa1_loop" / "loop.sp").read_text()
    assert "parameters_fet_ss.spice" in text and "parameters_res_low.spice" in text and ".temp 125\n" in text


@pytest.mark.parametrize("point", ["ss_hot", "ss,125", "ss,hot,low", "xx,125,low", "ss,125,typical", ""])
def test_deck_command_at_a_garbled_point_fails(tmp_path, capsys, point):
    with pytest.raises(SystemExit) as stopped:
        ota_loops.main(["--point", point, "--schematic", "--folder", str(tmp_path / "decks")])
    assert stopped.value.code == 2
    assert "--point" in capsys.readouterr().err
    assert not (tmp_path / "decks").exists()
