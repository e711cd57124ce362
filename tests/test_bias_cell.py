import pytest

from veelay.blocks import bias
from veelay import bias_points

ROOT = bias.ROOT


def test_committed_schematic_is_what_the_description_gives():
    assert (ROOT / "cells" / "bias.spice").read_text() == bias.schematic_file(), "make bias-schematic rewrites it"


def test_fingers_in_both_directions_make_one_device():
    row = bias.Row("r", "n", 1.0, 1.0, ("VSS", "G", "G", "VSS"), ("VSS", "VSS", "D", "VSS", "VSS"), "")
    assert bias.devices(row) == {("D", "G", "VSS"): 2}


def test_groups_that_do_not_share_their_end_cannot_be_chained():
    with pytest.raises(ValueError, match="cannot follow"):
        bias.chain((("VSS", "A", "VSS"), ("X", "X")), (("VDD", "B"), ("Y",)))


def devices_of(name):
    return bias.devices(next(row for row in bias.ROWS if row.name == name))


def test_m2_is_ratio_times_m1():
    assert devices_of("m2") == {("D", "G", "S"): 2 * bias.RATIO}
    assert devices_of("m1")[("G", "G", "VSS")] == 2


def test_every_output_has_four_fingers_on_the_diode_gate():
    for design, port in bias.OUTPUTS.items():
        found = [(key, count) for row in bias.ROWS for key, count in bias.devices(row).items() if port in key[::2]]
        assert found == [((port, "Q", "VSS"), 4)], design


def test_start_up_pulls_the_pmos_gate_line():
    assert devices_of("startup_n") == {("D", "K", "VSS"): 1}


def test_every_port_is_a_net_of_the_description():
    nets = {net for row in bias.ROWS for net in (*row.gates, *row.diffusions)}
    nets |= {net for part in bias.CAPACITORS for net in (part.top, part.bottom)}
    assert set(bias.PORTS) <= nets


# the table of points

def test_table_of_points_reads(tmp_path):
    table = {point: {name: 1.0 for name in bias_points.FIGURES} for point in bias_points.POINTS}
    path = tmp_path / "table.toml"
    path.write_text(bias_points.table_text(table, "cells/bias.spice"))
    assert bias_points.read_table(path) == {
        point: {"process": bias_points.POINTS[point][0], "temperature": bias_points.POINTS[point][1],
                "passives": bias_points.POINTS[point][2], **figures} for point, figures in table.items()}


@pytest.mark.parametrize("damage", ["no file", "garbled", "missing point", "missing figure"])
def test_damaged_table_of_points_fails(tmp_path, damage):
    table = {point: {name: 1.0 for name in bias_points.FIGURES} for point in bias_points.POINTS}
    path = tmp_path / "table.toml"
    if damage == "missing point":
        del table["ff_hot"]
    if damage == "missing figure":
        del table["ss_cold"]["ripple_pct"]
    if damage != "no file":
        path.write_text(bias_points.table_text(table, "x") + ("[[[" if damage == "garbled" else ""))
    with pytest.raises(ValueError):
        bias_points.read_table(path)


# the committed table, from the extracted cell

def test_committed_table_holds_the_bias_budgets_at_every_point():
    table = bias_points.read_table()
    for point, figures in table.items():
        assert figures["bias_idd_ua"] < bias_points.BUDGET_UA, point
        assert figures["bias_settle_us"] < 5 and figures["ripple_pct"] < 0.5, point
        assert figures["ready_margin_us"] > 0.2, point


def test_committed_table_gives_the_otas_their_ratios():
    # the 2 um fingers of the diode and the VCMI output fall in another bin of the kit's model than the OTAs'
    # outputs, so only the OTAs' outputs go as their widths
    tt = bias_points.read_table()["tt"]
    widths = bias.OUTPUT_WIDTHS
    for design in ("ota2", "ota_deglitcher"):
        ratio = tt[f"ibias_{design}_ua"] / tt["ibias_ota_ua"]
        assert ratio == pytest.approx(widths[design] / widths["ota"], rel=0.03), design


def test_bus_order_does_not_hang_on_string_hashing():
    import os
    import subprocess
    import sys

    orders = set()
    for seed in ("1", "2", "3"):
        done = subprocess.run([sys.executable, "-c", "from veelay.blocks import bias; print(bias.bused_nets())"],
                              env=dict(os.environ, PYTHONHASHSEED=seed), capture_output=True, text=True, check=True)
        orders.add(done.stdout)
    assert len(orders) == 1
