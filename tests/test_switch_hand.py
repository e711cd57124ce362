from pathlib import Path

import pytest

from veelay import switch_hand

CASES = Path(__file__).resolve().parent / "cases"
LOG = (CASES / "switch_hand_tt.txt").read_text()
BENCH = switch_hand.BENCH.read_text()
COX = 8.32e-3


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    return switch_hand.simulate(tmp_path_factory.mktemp("switch_hand"))


def test_hand_step_agrees_with_the_bench(log):
    estimate, simulated = switch_hand.compare(log)
    assert switch_hand.agrees(estimate, simulated), f"hand {estimate:.1f} mV, bench {simulated:.1f} mV"


def test_stored_log_gives_the_same_step():
    estimate, simulated = switch_hand.compare(LOG, cox=COX)
    assert simulated == pytest.approx(-130.525)
    assert estimate == pytest.approx(-140.3, abs=0.2)


def test_cox_is_read_from_the_kit():
    assert switch_hand.oxide() == pytest.approx(3.9 * 8.854e-12 / 4.148e-9, rel=1e-6)


# tolerance

@pytest.mark.parametrize("estimate", [-140.0, 140.0])
def test_just_past_the_tolerance_fails_on_each_side(estimate):
    high, low = 1 + switch_hand.TOLERANCE, 1 - switch_hand.TOLERANCE
    assert switch_hand.agrees(estimate, estimate * high * 0.999)
    assert switch_hand.agrees(estimate, estimate * low * 1.001)
    assert not switch_hand.agrees(estimate, estimate * high * 1.001)
    assert not switch_hand.agrees(estimate, estimate * low * 0.999)


def test_wrong_sign_fails():
    assert not switch_hand.agrees(-140.0, 130.0)
    assert not switch_hand.agrees(140.0, -130.0)


@pytest.mark.parametrize("change", [(".param cheld=25f", ".param cheld=12.5f"), ("W=5 nf=2", "W=10 nf=2")])
def test_step_off_by_two_fails(change):
    estimate, simulated = switch_hand.compare(LOG, BENCH.replace(*change), cox=COX)
    assert not switch_hand.agrees(estimate, simulated)


def test_undecided_comparison_raises():
    for estimate, simulated in ((0.0, -130.0), (float("nan"), -130.0), (-140.0, float("inf"))):
        with pytest.raises(ValueError):
            switch_hand.agrees(estimate, simulated)


# garbled and missing input

@pytest.mark.parametrize("old, new", [
    ("vth = 5.921977e-01", "vth = 5.92x977e-01"),
    ("vth = 5.921977e-01", "vth = nan"),
    ("vth = 5.921977e-01", "vth ="),
    ("vth = 5.921977e-01", "threshold = 5.921977e-01"),
    ("capbd = 6.806297e-16", ""),
    ("qinj_nswitch_mv = -1.30525e+02", "qinj_nswitch_mv = -1.3,525e+02"),
])
def test_garbled_or_missing_figure_raises(old, new):
    assert old in LOG
    with pytest.raises(ValueError):
        switch_hand.compare(LOG.replace(old, new), cox=COX)


def test_switch_that_is_off_raises():
    with pytest.raises(ValueError):
        switch_hand.hand(LOG.replace("vgs = 9.000000e-01", "vgs = 5.000000e-01"), cox=COX)


@pytest.mark.parametrize("old, new", [
    ("xnswitch ", "xother "),
    ("W=5 nf=2", "nf=2"),
    (".param cheld=25f", ".param cheld=25"),
    (".param cheld=25f", ""),
])
def test_bench_without_the_switch_or_its_load_raises(old, new):
    assert old in BENCH
    with pytest.raises(ValueError):
        switch_hand.setup(BENCH.replace(old, new))


def test_model_card_without_toxe_raises(tmp_path):
    card = tmp_path / "models_fet.spice"
    card.write_text(".subckt sky130_fd_pr__nfet_01v8_lvt d g s b\n+ epsrox = 3.9 toxm = 4.148E-9\n.ends\n")
    with pytest.raises(ValueError):
        switch_hand.oxide(card)
    card.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\n+ epsrox = 3.9 toxe = 4.148E-9\n.ends\n")
    with pytest.raises(ValueError):
        switch_hand.oxide(card)
    with pytest.raises(switch_hand.SimulationError):
        switch_hand.oxide(tmp_path / "nofile.spice")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(switch_hand.SimulationError):
        switch_hand.simulate(tmp_path)


def test_missing_pdk_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(switch_hand.SimulationError):
        switch_hand.simulate(tmp_path)
    with pytest.raises(switch_hand.SimulationError):
        switch_hand.oxide()


def test_pdk_root_without_the_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(switch_hand.SimulationError):
        switch_hand.simulate(tmp_path)


# clock load and C12

@pytest.mark.parametrize("line", ["ck", "ckb"])
def test_clock_load_agrees_with_the_bench(log, line):
    estimate = switch_hand.clock_load(log, line) * 1e15
    assert switch_hand.agrees(estimate, switch_hand.figure(log, f"{line}_ff"), switch_hand.CLOCK_TOLERANCE)


@pytest.mark.parametrize("line", ["ck", "ckb"])
def test_clock_load_without_a_dummy_fails(line, monkeypatch):
    simulated = switch_hand.figure(LOG, f"{line}_ff")
    assert switch_hand.agrees(switch_hand.clock_load(LOG, line) * 1e15, simulated, switch_hand.CLOCK_TOLERANCE)
    monkeypatch.setitem(switch_hand.GATES, line, switch_hand.GATES[line][:2])
    assert not switch_hand.agrees(switch_hand.clock_load(LOG, line) * 1e15, simulated, switch_hand.CLOCK_TOLERANCE)


@pytest.mark.parametrize("line", ["ck", "ckb"])
def test_clock_load_of_the_wrong_edge_fails(line):
    swapped = LOG.replace("closed_", "was_closed_").replace("open_", "closed_").replace("was_closed_", "open_")
    simulated = switch_hand.figure(LOG, f"{line}_ff")
    assert not switch_hand.agrees(switch_hand.clock_load(swapped, line) * 1e15, simulated, switch_hand.CLOCK_TOLERANCE)


def test_clock_load_needs_every_charge():
    with pytest.raises(ValueError):
        switch_hand.clock_load(LOG.replace("open_xmp3", "open_xmp4"), "ck")
    with pytest.raises(ValueError):
        switch_hand.clock_load(LOG.replace("cgso_xmn2 = 4.477541e-15", "cgso_xmn2 = 4.47x7541e-15"), "ckb")


def test_c12_agrees_with_the_bench():
    assert switch_hand.agrees(switch_hand.c12("tt") * 1e15, switch_hand.figure(LOG, "c12_ff"), switch_hand.C12_TOLERANCE)
    assert switch_hand.c12("ss_cold") == pytest.approx(313.9e-15, abs=0.1e-15)


def test_c12_of_a_unit_less_fails():
    group = switch_hand.plan.read()
    group["oa1"]["counts"]["C12"] -= 1
    assert not switch_hand.agrees(switch_hand.c12("tt", group) * 1e15, switch_hand.figure(LOG, "c12_ff"), switch_hand.C12_TOLERANCE)


def test_bench_c12_is_the_planned_capacitor():
    group = switch_hand.plan.read()["oa1"]
    lines = [line for line in BENCH.splitlines() if line.lower().startswith("xc12")]
    assert len(lines) == group["counts"]["C12"]
    side = group["side_um"]
    assert all(f"W={side} L={side}" in line for line in lines)
