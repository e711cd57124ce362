"""The ota benches of signoff: the open-loop deck and the OTA in its own loops of the filter, both at the bias cell's current."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import ota_loops, spice
from .blocks import ota

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ota.sp"

# figures of the open-loop deck, printed as the deck gives them
DECK_FIGURES = ("idd_ua", "dc_gain_db", "ugbw_mhz", "ol_pm_deg", "noise_uvrms", "flicker_uvrms",
                "slew_rise", "slew_fall", "slew_v_per_us")

# the figures of the design's first loop go out without the prefix of the loop
LOOP_FIGURES = ("settle_ns", "crossing_mhz", "pm_deg", "gm_db")

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"typ": "nom", "low": "low", "high": "high"}

IBIAS_LINE = re.compile(r"(?im)^\.param\s+ibias\s*=\s*\S+[ \t]*$")


class BenchError(RuntimeError):
    pass


def variable(variables, name):
    value = variables.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def number(variables, name):
    text = variable(variables, name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{name} = {text!r} is not a number")
    return value


def point(variables):
    """(process, temperature, passives) of signoff's run, as evaluate_point takes it."""
    process = variable(variables, "SIGNOFF_PROCESS")
    if process not in PROCESSES:
        raise BenchError(f"SIGNOFF_PROCESS = {process!r} is not one of {', '.join(PROCESSES)}")
    temperature = number(variables, "SIGNOFF_TEMP")

    # the loops are drawn for one supply
    vdd = number(variables, "SIGNOFF_VDD")
    if abs(vdd - ota_loops.VDD) > 1e-9:
        raise BenchError(f"SIGNOFF_VDD = {vdd:g} V, but the loops are built for {ota_loops.VDD:g} V")

    # The bias law follows the capacitors and the resistor factor the resistors, and
    # evaluate_point takes one corner for both.
    resistors, capacitors = (variable(variables, f"SIGNOFF_{part}") for part in ("RES", "CAP"))
    for name, corner in (("SIGNOFF_RES", resistors), ("SIGNOFF_CAP", capacitors)):
        if corner not in PASSIVES:
            raise BenchError(f"{name} = {corner!r} is not one of {', '.join(PASSIVES)}")
    if resistors != capacitors:
        raise BenchError(f"the resistors are at {resistors} and the capacitors at {capacitors}; the bench needs one corner for both")
    return process, temperature, PASSIVES[resistors]


def read(variables, name):
    path = Path(variable(variables, name))
    if not path.is_file():
        raise BenchError(f"{name} names {path}, which does not exist")
    text = path.read_text()
    if not text.strip():
        raise BenchError(f"{name} names {path}, which is empty")
    return text


def with_bias(body, current):
    """The deck text with its lone '.param ibias=' line set to current in A."""
    lines = [line for line in body.splitlines() if re.match(r"(?i)\s*\.param\b.*\bibias\s*=", line)]
    if len(lines) != 1 or len(IBIAS_LINE.findall(body)) != 1:
        raise BenchError(f"the deck must set ibias once, on a .param line of its own; {len(lines)} .param lines set it")
    return IBIAS_LINE.sub(f".param ibias={current:.6g}", body)


def deck(bench, header, netlist, current):
    """The open-loop deck: its title, signoff's models, the OTA, then its body with IBIAS set."""
    title, _, body = bench.partition("\n")
    return "\n".join([title, header, netlist, with_bias(body, current)])


def as_ota(netlist, name):
    """The extracted subcircuit of the design name, renamed ota, which the decks instantiate."""
    if not re.search(rf"(?im)^\.subckt\s+{name}\s", netlist):
        raise BenchError(f"SIGNOFF_NETLIST holds no subcircuit {name}")
    if name == "ota":
        return netlist
    netlist = re.sub(rf"(?im)^(\.subckt\s+){name}(\s)", r"\1ota\2", netlist)
    return re.sub(rf"(?im)^(\.ends\s+){name}\b", r"\1ota", netlist)


def deck_figures(log):
    return {name: spice.figure(log, name) for name in DECK_FIGURES}


def loop_figures(found, loops=ota_loops.DESIGNS["ota"]):
    """The figures of evaluate_point that the bench prints, the first loop's under plain names."""
    printed = {}
    for loop in loops:
        for name in LOOP_FIGURES:
            key = f"{loop}_{name}"
            if key not in found:
                raise BenchError(f"evaluate_point gave no {key}")
            printed[name if loop == loops[0] else key] = found[key]
    return printed


def lines(figures):
    """'name = number' lines; a value that is not a finite number fails."""
    out = []
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{name} = {value!r} is not a number")
        out.append(f"{name} = {value:.6g}")
    return out


def bias_currents(header, path, folder):
    """{design: running output current in A} of the extracted bias cell in the file path, at the header's point."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist; make extracts the bias cell there before the sign-off")
    netlist = path.read_text()
    if "\n.subckt bias " not in "\n" + netlist.lower():
        raise BenchError(f"{path} holds no subcircuit bias")
    # imported here, since bias_bench takes its helpers from this module
    from . import bias_bench

    try:
        currents, _ = bias_bench.running_currents(header, netlist, folder)
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"the bias cell in {folder}: {error}") from error
    for name, current in currents.items():
        if not current > 0:
            raise BenchError(f"the bias cell sinks {current:.3g} A for {name}")
    return currents


def bias_current(header, path, folder, name):
    """The running output current in A of the extracted bias cell for the design name, at the header's point."""
    return bias_currents(header, path, folder)[name]


def measure(variables, name="ota", bias=None):
    """Every figure of the bench of the design name at signoff's corner, run in SIGNOFF_DIR.

    IBIAS is the running output of the extracted bias cell in the file bias.
    """
    process, temperature, passives = point(variables)
    folder = Path(variable(variables, "SIGNOFF_DIR"))
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR names {folder}, which is not a folder")
    header = read(variables, "SIGNOFF_HEADER")
    netlist = as_ota(read(variables, "SIGNOFF_NETLIST"), name)
    if name not in ota_loops.DESIGNS:
        raise BenchError(f"there is no design {name}")
    loops = ota_loops.DESIGNS[name]

    # every design's Rz is a res_xhigh_po, so an extraction without one has lost it
    if not ota_loops.RESISTOR.search(netlist):
        raise BenchError("the netlist has no res_xhigh_po with a length")
    if bias is None:
        raise BenchError("no extracted bias cell is named")
    design = ota.read_sizes(design=name)
    current = bias_current(header, bias, folder / "bias", name)
    scaled, current, factor = ota_loops.prepare(design, (process, temperature, passives), netlist, current)

    # open loop, step and noise
    (folder / "deck").mkdir(exist_ok=True)
    try:
        figures = deck_figures(spice.run(folder / "deck", "ota", deck(BENCH.read_text(), header, scaled, current)))
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"the open-loop deck in {folder / 'deck'}: {error}") from error

    # the design's loops, one run at a time
    try:
        found = ota_loops.evaluate_point(design, (process, temperature, passives), folder / "loops", netlist=netlist,
                                         loops=loops, model=header, current=current)
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"the loops in {folder / 'loops'}: {error}") from error
    figures.update(loop_figures(found, loops))
    figures["ibias_ua"] = current * 1e6
    figures["resistor_factor"] = factor
    return figures


def main(variables=None, argv=None):
    parser = argparse.ArgumentParser(prog="python -m veelay.ota_bench")
    parser.add_argument("--design", default="ota", choices=list(ota_loops.DESIGNS), help="the cell under test")
    parser.add_argument("--bias", type=Path, required=True, help="the extracted bias cell, whose output sets IBIAS")
    # a caller that hands in the variables hands in the arguments too
    args = parser.parse_args(argv if argv is not None or variables is None else [])
    variables = os.environ if variables is None else variables
    try:
        printed = lines(measure(variables, args.design, args.bias))
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"ota_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
