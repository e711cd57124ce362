"""The wake bench of signoff: the bias cell with its OTA loads, from the running state, from EN, with CLK stopped and with EN low."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import spice, wake
from .ota_bench import BenchError, lines, read, variable
from .blocks import bias

ROOT = Path(__file__).resolve().parent.parent
LOADS = {name: ROOT / "cells" / f"{name}.spice" for name in ("ota", "ota2", "ota_deglitcher")}

VDD = 1.2
PERIOD = 1 / 5.6448e6
VCMI_INPUT = 0.3
VREF = 0.6

# the output of each design, in the order of the cell's ports
DESIGNS = ("ota", "ota2", "ota_deglitcher", "vcmi")
OTAS = DESIGNS[:3]

# EN rises here, CLK having run from t = 0
EN_RISE = 1.0e-6
WAKE_LENGTH = 8.0e-6
RUNNING_LENGTH = 8.0e-6
RUNNING_PERIODS = 16
STOPPED_LENGTH = 6.0e-6
OFF_LENGTH = 2.0e-6
RIPPLE_PERIODS = 10

# the running run starts near the running bias, away from the zero-current state, so that it needs
# no start-up; the loop itself then finds its own point
RUNNING_GUESS = {"D": 0.55, "G": 0.44, "S": 0.09, "Q": 0.45, "T": VDD}

# wrdata columns after time: the current into each output, READY, the bias cell's supply and each OTA's tail
COLUMNS = ["i(vm_ota)", "i(vm_ota2)", "i(vm_ota_deglitcher)", "i(vm_vcmi)", "v(ready)", "i(vddb)",
           *(f"v.x{name}.vtail#branch" for name in OTAS)]
TAIL = re.compile(r"(?m)^(XM5 )tail( IBIAS VDD VDD .*)$")


def deck(header, netlist, run, title):
    """One run of the bias cell in the netlist with its loads: running, wake, stopped or off."""
    if run not in ("running", "wake", "stopped", "off"):
        raise BenchError(f"there is no run {run!r}")
    length = {"running": RUNNING_LENGTH, "wake": EN_RISE + WAKE_LENGTH, "stopped": EN_RISE + STOPPED_LENGTH,
              "off": OFF_LENGTH}[run]
    clock = (f"vclk clk 0 pulse(0 {VDD:g} 0 0.5n 0.5n {PERIOD / 2 * 1e9 - 0.5:.4f}n {PERIOD * 1e9:.4f}n)"
             if run != "stopped" else "vclk clk 0 0")
    enable = {"running": f"ven en 0 {VDD:g}", "off": "ven en 0 0"}.get(
        run, f"ven en 0 pwl(0 0 {EN_RISE:.4g} 0 {EN_RISE + 1e-9:.4g} {VDD:g})")
    ports = {"VDD": "vddb", "VSS": "0", "EN": "en", "CLK": "clk", "READY": "ready"}
    ports.update({bias.OUTPUTS[name]: f"b_{name}" for name in DESIGNS})
    lines = [title, header, netlist, *(load(name) for name in OTAS),
             f"vdd vdd 0 {VDD:g}", f"vddb vddb 0 {VDD:g}", clock, enable,
             f"xb {' '.join(ports[port] for port in bias.PORTS)} bias",
             f"vcmi cmi 0 {VCMI_INPUT:g}", f"vref ref 0 {VREF:g}"]

    # the loads: each OTA's bias diode and mirrors, and a diode like theirs for the VCMI buffer's input
    for name in DESIGNS:
        lines.append(f"vm_{name} i_{name} b_{name} 0")
    for name in OTAS:
        lines.append(f"x{name} cmi cmi ref i_{name} 0 vdd 0 {name}")
    lines.append("xvcmi i_vcmi i_vcmi vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=2")

    if run == "running":
        lines.append(".ic " + " ".join(f"v(xb.{node})={value:g}" for node, value in RUNNING_GUESS.items()))
    lines += [".control", f"tran 0.5n {length:.4g}", "set wr_singlescale", f"wrdata {run}.txt {' '.join(COLUMNS)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def load(name):
    """The schematic of an OTA with a meter in its tail, whose current is the OTA bias current that ripples."""
    text, count = TAIL.subn(r"\1tail_meter\2\nvtail tail_meter tail 0", LOADS[name].read_text())
    if count != 1:
        raise BenchError(f"{LOADS[name]} has {count} tail devices XM5 from tail to VDD on IBIAS, not one")
    return text


def tail(values, name):
    """The tail current of the OTA of a design, in A."""
    return values[f"v.x{name}.vtail#branch"]


def simulate(header, netlist, folder, run):
    """(time, {column: values}) of one run, in its own folder."""
    folder = Path(folder) / run
    try:
        spice.run(folder, run, deck(header, netlist, run, f"bias cell, {run}"))
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"the {run} run in {folder}: {error}") from error
    time, values = wake.read_table(folder / f"{run}.txt", len(COLUMNS))
    return time, dict(zip(COLUMNS, values))


def sink(values, name):
    """The current that the output of a design sinks, in A, from the wrdata column of its meter."""
    return values[f"i(vm_{name})"]


def running_currents(header, netlist, folder):
    """{design: running current in A} and the run, from the transient started at the running state."""
    time, values = simulate(header, netlist, folder, "running")
    currents = {name: wake.running_value(time, sink(values, name), PERIOD, RUNNING_PERIODS) for name in DESIGNS}
    return currents, (time, values)


def measure(header, netlist, folder):
    """Every figure of the bench."""
    figures = {}
    currents, (time, values) = running_currents(header, netlist, folder)
    for name in DESIGNS:
        figures[f"ibias_{name}_ua"] = currents[name] * 1e6
    # the tail of each OTA, behind its own bias diode, and the current into the cell's pin, whose edges carry the
    # charge that the switching nets couple onto the output wires
    figures["ripple_pct"] = 100 * max(wake.ripple(time, tail(values, name), PERIOD, RIPPLE_PERIODS) for name in OTAS)
    figures["pin_ripple_pct"] = 100 * max(wake.ripple(time, sink(values, name), PERIOD, RIPPLE_PERIODS) for name in OTAS)
    figures["bias_idd_ua"] = -wake.running_value(time, values["i(vddb)"], PERIOD, RUNNING_PERIODS) * 1e6

    # from the rising edge of EN
    time, values = simulate(header, netlist, folder, "wake")
    settles = {}
    for name in DESIGNS:
        try:
            settles[name] = wake.settle_time(time, sink(values, name), EN_RISE, PERIOD, currents[name])
        except wake.WakeError:
            # never settled in the run: the run's length stands, which no row accepts
            settles[name] = WAKE_LENGTH
            print(f"note: the {name} current did not settle within {WAKE_LENGTH * 1e6:g} us of EN", file=sys.stderr)
    _, worst = wake.worst_settle({name: settles[name] for name in OTAS})
    figures["bias_settle_us"] = worst * 1e6
    figures["vcmi_settle_us"] = settles["vcmi"] * 1e6
    ready = wake.crossing(time, values["v(ready)"], EN_RISE, VDD / 2)
    if ready is None:
        raise BenchError("READY did not rise after EN")
    figures["ready_us"] = (ready - EN_RISE) * 1e6
    figures["ready_margin_us"] = figures["ready_us"] - figures["bias_settle_us"]

    # CLK stopped, then EN low with CLK running
    time, values = simulate(header, netlist, folder, "stopped")
    figures["ready_stopped_v"] = float(values["v(ready)"][time >= EN_RISE].max())
    figures["stopped_ibias_ua"] = float(sink(values, "ota")[time >= time[-1] - 1e-6].mean()) * 1e6
    time, values = simulate(header, netlist, folder, "off")
    figures["idd_off_ua"] = -wake.average(time, values["i(vddb)"], OFF_LENGTH / 4, PERIOD) * 1e6
    return figures


def main(variables=None):
    argparse.ArgumentParser(prog="python -m veelay.bias_bench",
                            description="the wake bench; signoff sets its variables").parse_args([] if variables is not None else None)
    variables = os.environ if variables is None else variables
    try:
        vdd = float(variable(variables, "SIGNOFF_VDD"))
        if abs(vdd - VDD) > 1e-9:
            raise BenchError(f"SIGNOFF_VDD = {vdd:g} V, but the bench is built for {VDD:g} V")
        folder = Path(variable(variables, "SIGNOFF_DIR"))
        if not folder.is_dir():
            raise BenchError(f"SIGNOFF_DIR names {folder}, which is not a folder")
        netlist = read(variables, "SIGNOFF_NETLIST")
        if "\n.subckt bias " not in "\n" + netlist.lower():
            raise BenchError("SIGNOFF_NETLIST holds no subcircuit bias")
        printed = lines(measure(read(variables, "SIGNOFF_HEADER"), netlist, folder))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"bias_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
