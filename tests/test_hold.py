import pytest

from veelay import bias_points, filter_bench, ota_loops, spice

ROOT = filter_bench.Path(__file__).resolve().parent.parent
CELLS = ("ota", "ota2", "ota_deglitcher", "tgate", "nswitch", "biquad", "deglitcher", "vcmi")
LIMIT_MV = 5.0


def netlist(point):
    """The schematics of the filter's benches, with every res_xhigh_po at the kit's coefficient."""
    _, temperature, passives = point
    text = "\n".join((ROOT / "cells" / f"{name}.spice").read_text() for name in CELLS)
    return ota_loops.scale_resistors(text, ota_loops.resistor_factor(passives, temperature))


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_outputs_stand_at_vref_a_period_after_the_phases_start(tmp_path, corner):
    point = bias_points.POINTS[corner]
    table = bias_points.read_table()[corner]
    bias = filter_bench.Bias(*(table[f"ibias_{name}_ua"] * 1e-6 for name in ("ota", "ota2", "ota_deglitcher", "vcmi")))
    periods = filter_bench.RELEASE_SAMPLES[-1] + 2
    text = filter_bench.deck(f"hold release at {corner}", spice.header(*point), netlist(point), bias,
                             filter_bench.held([filter_bench.VREF] * periods, filter_bench.CHANGES["early"]), periods)
    found, _ = filter_bench.simulate(tmp_path, "still", text)
    error = filter_bench.release_error(found)
    assert error <= LIMIT_MV, f"V1, V2 or VOUT stands {error:.2f} mV from VREF at {corner}"
