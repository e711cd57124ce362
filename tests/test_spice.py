import pytest

from veelay import spice


# parsing

LOG = """dc_gain_db          =  6.657e+01
ugbw_mhz = 2.130e+01
gm_pair = 6.649e-05
"""


def test_figure_reads_the_printed_value():
    assert spice.figure(LOG, "ugbw_mhz") == pytest.approx(21.30)
    assert spice.figure(LOG, "dc_gain_db") == pytest.approx(66.57)


@pytest.mark.parametrize("text", [
    "ugbw_mhz = 2.130e+0x1\n",
    "ugbw_mhz = nan\n",
    "ugbw_mhz = \n",
    "ugbw_mhz = 2.1,3\n",
])
def test_garbled_value_raises(text):
    with pytest.raises(ValueError):
        spice.figure(text, "ugbw_mhz")


def test_missing_value_raises():
    with pytest.raises(ValueError):
        spice.figure(LOG.replace("ugbw_mhz", "ugbw"), "ugbw_mhz")


def test_failed_measure_raises():
    with pytest.raises(spice.SimulationError):
        spice.check(" meas ac ugbw when gain_db=0 fall=1 failed!\n")


def test_ngspice_error_raises():
    with pytest.raises(spice.SimulationError):
        spice.check("Error: no such vector gain_db\n")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "empty", "empty deck\n.end\n")


def test_missing_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.models("tt")


def test_pdk_root_without_the_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        spice.models("tt")


# model lines

def test_models_of_a_corner_load_its_passives_after_the_section():
    lines = spice.models("ss_cold")
    assert lines[0] == f".lib {spice.kit_folder() / 'sky130.lib.spice'} ss"
    assert [line.rsplit("/", 1)[1] for line in lines[1:3]] == ["parameters_res_high.spice", "parameters_cap_high.spice"]
    assert lines[-1] == ".temp -40"


def test_header_follows_the_point():
    text = spice.header("ff", 125, "low")
    assert "/continuous/parameters_fet_ff.spice\n" in text and "/rescap/res_low__cap_low.spice\n" in text
    assert text.endswith(".temp 125\n")
    assert all(line.startswith((".param", ".include", ".temp")) for line in text.splitlines())


def test_header_with_a_mismatch_seed_turns_mismatch_on():
    text = spice.header("ff", 125, "low", mismatch_seed=1)
    assert text.startswith(".options seed=1\n.param MC_MM_SWITCH=1\n")
    assert ".param MC_MM_SWITCH=0" not in text


@pytest.mark.parametrize("seed", [0, -3, 2.5, "1", True])
def test_header_refuses_a_seed_that_is_not_a_whole_number_from_1(seed):
    with pytest.raises(ValueError, match="seed"):
        spice.header("ff", 125, "low", mismatch_seed=seed)


def test_header_without_the_kit_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        spice.header("tt", 27, "nom")


# runs

DIVIDER = "divider\nv1 top 0 1\nr1 top middle 1k\nr2 middle 0 3k\n.control\nop\nlet half = v(middle)\nprint half\n.endc\n.end\n"


def test_run_returns_the_log_of_the_deck(tmp_path):
    log = spice.run(tmp_path, "divider", DIVIDER)
    assert spice.figure(log, "half") == pytest.approx(0.75)
    assert (tmp_path / "divider.log").read_text() == log
    assert (tmp_path / ".spiceinit").read_text() == spice.SPICEINIT


def test_run_of_a_broken_deck_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "divider", DIVIDER.replace("r2 middle 0 3k", "r2 middle 0 3k 7 9"))


def test_run_with_a_failed_measure_raises(tmp_path):
    deck = DIVIDER.replace("v1 top 0 1", "v1 top 0 pulse(0 1 1n 1n 1n 5n 10n)")
    deck = deck.replace("op\nlet half = v(middle)\nprint half", "tran 0.1n 20n\nmeas tran rise when v(middle)=5 rise=1")
    with pytest.raises(spice.SimulationError, match="failed"):
        spice.run(tmp_path, "divider", deck)


def test_vector_that_was_not_printed_is_missing(tmp_path):
    # ngspice only warns of a missing vector, so the figure fails
    log = spice.run(tmp_path, "divider", DIVIDER.replace("print half", "print missing"))
    with pytest.raises(ValueError):
        spice.figure(log, "missing")
