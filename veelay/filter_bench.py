"""The response and notch benches of signoff: the biquad, the deglitcher and the VCMI buffer at transistor level,
driven by the phases, the hold and the bias currents that the clock generator and the bias cell will give them."""

import argparse
import concurrent.futures
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ota_bench, ota_loops, response, spice
from .filter.equations import FC
from .measurements import EvaluationError
from .ota_bench import BenchError, lines, point, read, variable

VDD = 1.2
VREF = 0.6
PERIOD = 1 / FC
EDGE = 0.5e-9

# phase edges after the rising (phase 2 to 1) or falling (1 to 2) edge of CLK: the early phase opens
# first, the main phase next, and the other phase closes after the non-overlap
EARLY_OPENS = 1e-9
MAIN_OPENS = 2e-9
NEXT_CLOSES = 4e-9

# the hold is released at this rising edge of CLK, about when the bias cell raises READY, and the phases
# start a whole period later, so that the OTAs' second stages have come back before a switch opens
RELEASE_PERIOD = 23
START_DELAY = 1

# wrdata columns after time
COLUMNS = ("v(vout)", "v(v1)", "v(v2)")

OPTIONS = ".options reltol=2e-3 abstol=1e-12 vntol=1e-7 chgtol=1e-16 method=gear interp"


@dataclass(frozen=True)
class Bias:
    """Running output currents of the bias cell in A."""
    ota: float
    ota2: float
    ota_deglitcher: float
    vcmi: float


def pulse(name, node, first, edge, width):
    """A source at level first until edge, then at the other level for width, once a period."""
    other = 0 if first else VDD
    flat = width - EDGE
    return (f"{name} {node} 0 pulse({first:g} {other:g} {edge * 1e9:.4f}n {EDGE * 1e9:g}n {EDGE * 1e9:g}n "
            f"{flat * 1e9:.4f}n {PERIOD * 1e9:.4f}n)")


def phases(release=RELEASE_PERIOD):
    """Phase 1 and its early phase held on until the falling edge a period after the release, phase 2 held off."""
    fall = (release + START_DELAY) * PERIOD + PERIOD / 2
    lines = []
    for name, opens in (("p1", MAIN_OPENS), ("p1e", EARLY_OPENS)):
        low = PERIOD / 2 + NEXT_CLOSES - opens
        lines += [pulse(f"v{name}", name, VDD, fall + opens, low), pulse(f"v{name}b", f"{name}b", 0, fall + opens, low)]
    for name, opens in (("p2", MAIN_OPENS), ("p2e", EARLY_OPENS)):
        high = PERIOD / 2 - NEXT_CLOSES + opens
        lines += [pulse(f"v{name}", name, 0, fall + NEXT_CLOSES, high), pulse(f"v{name}b", f"{name}b", VDD, fall + NEXT_CLOSES, high)]
    release_at = release * PERIOD + EARLY_OPENS
    lines += [f"vhold hold 0 pwl(0 {VDD:g} {release_at:.6g} {VDD:g} {release_at + EDGE:.6g} 0)",
              f"vholdb holdb 0 pwl(0 0 {release_at:.6g} 0 {release_at + EDGE:.6g} {VDD:g})"]
    return lines


def held(levels, change):
    """A PWL source text for VIN: one level a period from the rising edge k, changing change after it."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = k * PERIOD + change
            points += [(at, levels[k - 1]), (at + EDGE, levels[k])]
    return "vvin vin 0 pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def circuit(bias):
    """The biquad, the deglitcher and the VCMI buffer with their supplies, references and loads."""
    phase_nets = "p1 p1b p1e p1eb p2 p2b p2e p2eb hold holdb"
    return [
        f"vdd vdd 0 {VDD:g}", "vss vss 0 0",
        f"vrefsrc vrefsrc 0 {VREF:g}", "rref vrefsrc vref 100",
        f"xbq vin v1 v2 vref vcmi vcmq {phase_nets} ib1 ib2 vdd vss biquad",
        f"xdg v2 vout vref vcmi vcmq {phase_nets} ib3 vdd vss deglitcher",
        "xcm vcmi vcmq ib4 vdd vss vcmi",
        f"iota ib1 vss {bias.ota:.6g}", f"iota2 ib2 vss {bias.ota2:.6g}",
        f"iotad ib3 vss {bias.ota_deglitcher:.6g}", f"ivcmi ib4 vss {bias.vcmi:.6g}",
        "cload vout vss 2p", "rload vout vref 100k",
    ]


def deck(title, header, netlist, bias, vin, periods, release=RELEASE_PERIOD, output="response.txt"):
    """One transient of the filter over a whole number of periods, the outputs written on a grid of T/8."""
    text = [title, header, netlist, *circuit(bias), *phases(release), vin, OPTIONS,
            ".control", "set num_threads=1", f"tran {PERIOD / 8:.10g} {periods * PERIOD:.10g}",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {output} {' '.join(COLUMNS)}", ".endc", ".end", ""]
    return "\n".join(text)


# the bias cell's running currents at the point

def bias_currents(header, path, folder):
    """Bias of the running outputs of the extracted bias cell in the file path, at the header's point."""
    return Bias(**ota_bench.bias_currents(header, path, folder))


def at_temperature(variables, netlist):
    """The netlist with every res_xhigh_po body scaled by the kit's coefficient at the corner, as the ota benches run it."""
    _, temperature, passives = point(variables)
    return ota_loops.scale_resistors(netlist, ota_loops.resistor_factor(passives, temperature))


# runs

COST = "Total analysis time (seconds)"
POINTS = "Accepted timepoints"


def simulate(folder, name, text):
    """(table path, CPU seconds of the analysis) of one run in a folder of its own."""
    folder = Path(folder) / name
    text = text.replace(".endc", "rusage all\n.endc", 1)
    try:
        log = spice.run(folder, name, text)
        seconds = spice.figure(log, COST)
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"the {name} run in {folder}: {error}") from error
    return folder / "response.txt", seconds


def run_all(folder, runs, workers=1):
    """{name: (table, seconds)} of several runs, one at a time unless workers says otherwise."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(simulate, folder, name, text) for name, text in runs.items()}
        return {name: future.result() for name, future in futures.items()}


# the response bench

# The step comes a whole period after the phases start, and a run without it is subtracted, so that
# what the release leaves of the filter's slow mode does not reach H(z).
STEP_PERIOD = RELEASE_PERIOD + START_DELAY + response.SETTLE_PERIODS + 4
STEP = 0.2
RESPONSE_LENGTH = STEP_PERIOD + response.RESPONSE_PERIODS + 4
CHANGES = {"early": 8e-9, "late": 30e-9}
# the sample a period after the phases start, which the hold row reads, and the one a period after the release,
# while phase 1 is still held and the OTAs' second stages come back
RELEASE_SAMPLES = (RELEASE_PERIOD + START_DELAY + 1,)
HELD_SAMPLES = (RELEASE_PERIOD + 1,)


def response_runs(header, netlist, bias, late):
    """The decks of the run without a step, the step at 8 ns and, where late, the step at 30 ns."""
    still = [VREF] * RESPONSE_LENGTH
    stepped = [VREF if k < STEP_PERIOD else VREF + STEP for k in range(RESPONSE_LENGTH)]
    runs = {"still": deck("filter response, no step", header, netlist, bias, held(still, CHANGES["early"]), RESPONSE_LENGTH)}
    for name in ("early", "late") if late else ("early",):
        runs[name] = deck(f"filter response, step {CHANGES[name] * 1e9:g} ns after CLK rises", header, netlist, bias,
                          held(stepped, CHANGES[name]), RESPONSE_LENGTH)
    return runs


def release_error(table, samples=RELEASE_SAMPLES):
    """Largest distance in mV of V1, V2 and VOUT from VREF at the given samples after the release."""
    record = response.read_record(table)
    worst = 0.0
    for column in ("v1", "v2", "vout"):
        first, values = record.samples(column)
        for k in samples:
            if not first <= k < first + len(values):
                raise EvaluationError(f"{record.name} has no sample at period {k}")
            worst = max(worst, abs(values[k - first] - VREF))
    return worst * 1e3


def worse(early, late):
    """The row figures of the response bench: the worse of the two VIN timings, each figure in its own sense."""
    found = {}
    for name, value in early.items():
        other = late[name]
        if name in ("atten_224k_db",):
            found[name] = min(value, other)
        elif name == "notch_khz":
            found[name] = max(value, other, key=lambda f: abs(f - response.NOTCH_FREQUENCY / 1e3))
        elif name in ("passband_dev_db", "model_error_db", "passband_high_db"):
            found[name] = max(value, other)
        elif name == "passband_low_db":
            found[name] = min(value, other)
    return found


def measure_response(variables, bias_path, late_corners):
    """The figures of the response bench. The release and the cost are printed even where the impulse
    response is refused, whose figures are then left out, so that their rows fail as unmeasured."""
    corner = variable(variables, "SIGNOFF_CORNER")
    folder = Path(variable(variables, "SIGNOFF_DIR"))
    header, netlist = read(variables, "SIGNOFF_HEADER"), read(variables, "SIGNOFF_NETLIST")
    cap = variable(variables, "SIGNOFF_CAP")
    bias = bias_currents(header, bias_path, folder / "bias")
    late = corner in late_corners
    done = run_all(folder, response_runs(header, at_temperature(variables, netlist), bias, late))
    figures = {"release_error_mv": release_error(done["still"][0]),
               "release_held_mv": release_error(done["still"][0], HELD_SAMPLES),
               "ibias_ota_ua": bias.ota * 1e6, "ibias_vcmi_ua": bias.vcmi * 1e6,
               "cpu_s_per_us": done["early"][1] / (RESPONSE_LENGTH * PERIOD * 1e6)}
    models = response.netlist_model(netlist, cap)
    print("\n".join(models.lines()), file=sys.stderr)

    found = {}
    for name in ("early", "late") if late else ("early",):
        try:
            found[name], _ = response.response_bench(done[name][0], netlist, cap, STEP_PERIOD, STEP, done["still"][0])
        except EvaluationError as error:
            print(f"filter_bench: the {name} step at {corner}: {error}", file=sys.stderr)
            continue
        figures.update({f"{name}_{key}": value for key, value in found[name].items()})
    if len(found) == 2:
        figures.update(worse(found["early"], found["late"]))
    elif "early" in found and not late:
        figures.update({name: value for name, value in found["early"].items() if name in WORSE})

    # the model of the drawn unit counts beside the one of the netlist, and the impulse response's gain where
    # the sine bench measures
    if "early" in found:
        early = response.impulse_response(response.read_record(done["early"][0]), STEP_PERIOD, STEP,
                                          response.read_record(done["still"][0]))
        figures["drawn_model_error_db"], _ = response.model_error(lambda f: response.transfer(early, f),
                                                                  models.drawn_circuit())
        figures["sine_point_gain_db"] = 20 * math.log10(abs(response.transfer(early, [SINE_FREQUENCY])[0]))
    return figures


WORSE = ("passband_dev_db", "passband_low_db", "passband_high_db", "atten_224k_db", "notch_khz", "model_error_db")


# the notch bench

# the tone and the DC level from the release on, the window after the pole transient at the end
NOTCH_SETTLE = 20
NOTCH_LENGTH = RELEASE_PERIOD + START_DELAY + NOTCH_SETTLE + response.NOTCH_PERIODS


def notch_levels():
    """VIN of each period: VREF plus the DC level while held, and the held tone from the release on."""
    levels = []
    for k in range(NOTCH_LENGTH):
        tone = response.NOTCH_AMPLITUDE * math.sin(2 * math.pi * response.NOTCH_FREQUENCY * k * PERIOD)
        levels.append(VREF + response.NOTCH_LEVEL + (tone if k >= RELEASE_PERIOD else 0.0))
    return levels


def measure_notch(variables, bias_path):
    folder = Path(variable(variables, "SIGNOFF_DIR"))
    header, netlist = read(variables, "SIGNOFF_HEADER"), read(variables, "SIGNOFF_NETLIST")
    bias = bias_currents(header, bias_path, folder / "bias")
    text = deck("filter notch, 224 kHz held tone on a DC level", header, at_temperature(variables, netlist), bias,
                held(notch_levels(), CHANGES["early"]), NOTCH_LENGTH)
    table, seconds = simulate(folder, "notch", text)
    figures, _ = response.notch_bench(table, netlist, variable(variables, "SIGNOFF_CAP"))
    figures["cpu_s_per_us"] = seconds / (NOTCH_LENGTH * PERIOD * 1e6)
    return figures


# the second method of model_error_db: a held sine at one frequency, fitted with the filter's natural modes

# 4 cycles in the notch bench's window
SINE_FREQUENCY = 4 * FC / response.NOTCH_PERIODS
SINE_AMPLITUDE = 0.2


def sine_levels():
    return [VREF + (SINE_AMPLITUDE * math.sin(2 * math.pi * SINE_FREQUENCY * k * PERIOD) if k >= RELEASE_PERIOD else 0.0)
            for k in range(NOTCH_LENGTH)]


def measure_sine(variables, bias_path):
    folder = Path(variable(variables, "SIGNOFF_DIR"))
    header, netlist = read(variables, "SIGNOFF_HEADER"), read(variables, "SIGNOFF_NETLIST")
    bias = bias_currents(header, bias_path, folder / "bias")
    text = deck(f"filter, held sine of {SINE_FREQUENCY / 1e3:g} kHz", header, at_temperature(variables, netlist), bias,
                held(sine_levels(), CHANGES["early"]), NOTCH_LENGTH)
    table, seconds = simulate(folder, "sine", text)
    models = response.netlist_model(netlist, variable(variables, "SIGNOFF_CAP"))
    circuit = models.circuit()
    tone = response.record_tone(response.read_record(table), SINE_FREQUENCY, circuit, response.NOTCH_PERIODS)
    sine = 20 * math.log10(tone.amplitude / SINE_AMPLITUDE)
    model = 20 * math.log10(abs(circuit.transfer([SINE_FREQUENCY])[0]))
    return {"sine_khz": SINE_FREQUENCY / 1e3, "sine_gain_db": sine, "model_gain_db": model, "sine_error_db": sine - model,
            "residual_uv": tone.residual * 1e6, "cpu_s_per_us": seconds / (NOTCH_LENGTH * PERIOD * 1e6)}


def main(variables=None, argv=None):
    parser = argparse.ArgumentParser(prog="python -m veelay.filter_bench", description="the response and notch benches")
    parser.add_argument("bench", choices=("response", "notch", "sine"))
    parser.add_argument("--bias", type=Path, required=True, help="the extracted bias cell, whose outputs set the bias currents")
    parser.add_argument("--late", default="tt", help="corners, comma-separated, that also run VIN changing 30 ns after CLK rises")
    args = parser.parse_args(argv if argv is not None or variables is None else [])
    variables = os.environ if variables is None else variables
    try:
        if args.bench == "response":
            figures = measure_response(variables, args.bias, args.late.split(","))
        elif args.bench == "notch":
            figures = measure_notch(variables, args.bias)
        else:
            figures = measure_sine(variables, args.bias)
        printed = lines(figures)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"filter_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
