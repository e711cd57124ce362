import tomllib

import pytest

from veelay import bias_law, bias_mismatch, spice
from veelay.blocks import ota

DESIGN = ota.read_sizes(design="ota")
REFERENCE = bias_law.first_current(DESIGN["ibias_ua"] * 1e-6, "low", 125)


def figures(ss_cold, ff_hot):
    return {"ss_cold": {"tail_three_sigma_percent": ss_cold}, "ff_hot": {"tail_three_sigma_percent": ff_hot}}


# the chain

def test_chain_takes_the_devices_of_the_schematic():
    chain = bias_mismatch.devices(DESIGN)
    lines = {line.split()[0]: line.split(maxsplit=5)[5] for line in ota.schematic(DESIGN).splitlines() if line.startswith("XM")}
    assert [chain[name] for name in ("XM8", "XM5", "XM7")] == [lines[name] for name in ("XM8", "XM5", "XM7")]
    assert chain["XMN1"].startswith("sky130_fd_pr__nfet_01v8_lvt L=8 W=8 nf=4 ")
    assert chain["XMN1"] == chain["XMN2"]


def test_output_device_takes_the_ratio_in_fingers():
    chain = bias_mismatch.devices(DESIGN, ratio=5)
    assert "W=8 nf=4 " in chain["XMN1"] and "W=40 nf=20 " in chain["XMN2"]


def test_schematic_without_the_mirror_fails(monkeypatch):
    monkeypatch.setattr(ota, "schematic", lambda design: "XM5 tail IBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=10\n")
    with pytest.raises(ValueError, match="XM3"):
        bias_mismatch.devices(DESIGN)


def test_mismatch_deck_seeds_its_draws():
    text = bias_mismatch.deck(bias_mismatch.devices(DESIGN), "ff_hot", REFERENCE, 3, 7)
    assert ".options seed=7\n" in text and ".param MC_MM_SWITCH=1\n" in text
    assert text.count("XM8_") == 3 and "XM8_2 ibias_2 ibias_2 vdd vdd " in text
    assert "gm_xm5" not in text


def test_nominal_deck_prints_the_operating_point():
    text = bias_mismatch.deck(bias_mismatch.devices(DESIGN), "ss_cold", REFERENCE)
    assert ".param MC_MM_SWITCH=0\n" in text and "seed" not in text
    assert "let gm_xmn2 = @m.xmn2_0.msky130_fd_pr__nfet_01v8_lvt[gm]" in text


def test_unknown_point_fails():
    with pytest.raises(ValueError, match="tt_m40"):
        bias_mismatch.deck(bias_mismatch.devices(DESIGN), "tt_m40", REFERENCE)


# the log

LOG = "i(vtail_0) = 2.2e-05\ni(vout_0) = 8.9e-05\ni(vtail_1) = 2.1e-05\ni(vout_1) = 9.1e-05\n"


def test_currents_of_every_copy():
    assert bias_mismatch.currents(LOG, 2) == [(2.2e-05, 8.9e-05), (2.1e-05, 9.1e-05)]


@pytest.mark.parametrize("log", [
    "Note: Simulation executed from .control section\n",
    LOG.replace("i(vout_1) = 9.1e-05", "i(vout_1) = 9.1e-0x5"),
    LOG.replace("i(vtail_1) = 2.1e-05\n", ""),
], ids=["no figures", "not a number", "copy missing"])
def test_garbled_log_fails(log):
    with pytest.raises(ValueError):
        bias_mismatch.currents(log, 2)


def test_copy_without_current_fails():
    assert bias_mismatch.currents(LOG.replace("2.1e-05", "1e-15"), 2)[1][0] == 1e-15
    with pytest.raises(ValueError, match="copy 1"):
        bias_mismatch.currents(LOG.replace("2.1e-05", "0"), 2)


# limits

@pytest.mark.parametrize("order", [(4.0, 6.0), (6.0, 4.0)])
def test_worst_point_is_the_larger_sigma(order):
    results = figures(*order)
    assert bias_mismatch.worst_tail(results) == (6.0, "ff_hot" if order[1] > order[0] else "ss_cold")


def test_alternatives_just_past_the_limit():
    assert bias_mismatch.over_limit(figures(4.9, bias_mismatch.LIMIT + 0.01))
    assert not bias_mismatch.over_limit(figures(4.9, bias_mismatch.LIMIT - 0.01))


@pytest.mark.parametrize("factor", [1.99, 1 / 1.99])
def test_sigmas_within_the_factor_agree(factor):
    assert bias_mismatch.agrees(2.0 * factor, 2.0) == pytest.approx(factor)


@pytest.mark.parametrize("factor", [2.01, 1 / 2.01])
def test_sigmas_past_the_factor_fail(factor):
    with pytest.raises(ValueError):
        bias_mismatch.agrees(2.0 * factor, 2.0)


def test_single_sample_fails(tmp_path):
    with pytest.raises(ValueError, match="at least 2"):
        bias_mismatch.evaluate(DESIGN, "ff_hot", REFERENCE, tmp_path, samples=1)


@pytest.mark.parametrize("fingers", [3, 0])
def test_diode_that_is_no_multiple_fails(tmp_path, fingers):
    with pytest.raises(ValueError, match="multiple"):
        bias_mismatch.evaluate(DESIGN, "ff_hot", REFERENCE, tmp_path, samples=2, diode_fingers=fingers)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SimulationError):
        bias_mismatch.evaluate(DESIGN, "ff_hot", REFERENCE, tmp_path, samples=2)


@pytest.mark.parametrize("argv", [["ota3"], ["ota", "--write"]])
def test_command_refuses_an_unknown_design_or_a_partial_file(argv):
    with pytest.raises(SystemExit) as stop:
        bias_mismatch.main(argv)
    assert stop.value.code == 2


# runs

def test_same_seed_gives_the_same_draws(tmp_path):
    chain = bias_mismatch.devices(DESIGN)
    draws = [bias_mismatch.currents(spice.run(tmp_path / str(n), "mismatch", bias_mismatch.deck(chain, "ff_hot", REFERENCE, 4, seed)), 4)
             for n, seed in enumerate((3, 3, 4))]
    assert draws[0] == draws[1]
    assert all(first != second for first, second in zip(draws[0], draws[2]))
    assert len(set(draws[0])) == 4


def test_monte_carlo_agrees_with_pelgrom(tmp_path):
    found = bias_mismatch.evaluate(DESIGN, "ff_hot", REFERENCE, tmp_path, samples=40)
    assert found["ibias_ua"] == pytest.approx(REFERENCE * 1e6)
    assert 0.5 < found["tail_ua"] / (REFERENCE * 1e6 * DESIGN["bias"]["fingers"]["tail"] / DESIGN["bias"]["fingers"]["IBIAS"]) < 1.5
    for branch in bias_mismatch.BRANCHES:
        assert found[f"{branch}_sigma_percent"] > 0
        assert found[f"{branch}_three_sigma_percent"] == pytest.approx(3 * found[f"{branch}_sigma_percent"])
        bias_mismatch.agrees(found[f"{branch}_sigma_percent"], found[f"{branch}_pelgrom_percent"])


# the figures file

def test_figures_file_names_its_command():
    found = {"ibias_ua": 4.6, "samples": 200, "seed": 1, "tail_sigma_percent": 1.7, "diode": {"ibias_ua": 23.0}}
    text = bias_mismatch.figures_text({"ota": {"ff_hot": found}}, "python -m veelay.bias_mismatch --write")
    assert text.startswith("# Written by python -m veelay.bias_mismatch --write; do not edit.\n")
    assert tomllib.loads(text) == {"ota": {"ff_hot": found}}


def test_committed_figures_cover_every_design():
    text = bias_mismatch.FIGURES_FILE.read_text()
    assert text.startswith(f"# Written by {bias_mismatch.COMMAND}")
    tables = tomllib.loads(text)
    assert set(tables) == set(bias_mismatch.DESIGNS)
    assert all(set(tables[name]) >= set(bias_mismatch.POINTS) for name in tables)
