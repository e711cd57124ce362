"""The vcmi bench of signoff: output impedance, noise against VCMQ, levels, supply and the kick of the switched capacitors."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ota_loops, spice, wake
from .ota_bench import BenchError, bias_current, lines, number, point, read, variable
from .blocks import ota

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
RATE = 5.6448e6
PERIOD = 1 / RATE
BAND = 22.05e3
BOTTOM = 10.0
# the sampled noise above the band folds into it by twice the band over the rate
FOLD = 2 * BAND / RATE
NOISE_TOP = 1e10
LEAST_TOP = 1e9
# the power of the last decade of the sweep must be below this part of the power above the band
FALLEN = 0.01

# the pairs of the three OTAs on VCMQ, their source and drain held near the pairs' tail level
PAIRS = ("ota", "ota2", "ota_deglitcher")
PAIR_LEVEL = 0.75

# the switched capacitance of the biquad and deglitcher, kicked from VREF onto VCMI in each phase
KICK_CAPACITANCE = 1.1e-12
KICK_FROM = 0.6
SWITCH_RESISTANCE = 2e3
NON_OVERLAP = 2e-9
KICK_DELAY = 70e-9
KICK_PERIODS = 30
KICK_WINDOW = 10

# IBIAS steps on at WAKE_START, and VCMI must then stay within WAKE_BAND of its operating point
WAKE_START = 100e-9
WAKE_LENGTH = 15e-6
WAKE_BAND = 1e-3

# the devices whose operating point the hand calculation takes, on the schematic
PROBES = {"gm1": ("mn1", "n", "gm"), "gm2": ("mn2", "n", "gm"), "gds1": ("mn1", "n", "gds"),
          "gds_source": ("mpf", "p", "gds"), "cgg2": ("mn2", "n", "cgg"), "cdd1": ("mn1", "n", "cdd"),
          "cdd_source": ("mpf", "p", "cdd")}


def pair_loads():
    """Each OTA's pair device with its gate on VCMQ, from the sizes file."""
    out = []
    for design in PAIRS:
        pair = ota.read_sizes(design=design)["pair"]
        out.append(f"xpair_{design} pair vcmq pair vdd sky130_fd_pr__pfet_01v8_lvt L={pair['length']:g} "
                   f"W={pair['width'] * pair['fingers']:g} nf={pair['fingers']}")
    return out


def circuit(header, netlist, current):
    """The buffer fed from the bias current in A, with VCMQ on the pairs, under its own supply."""
    if not current > 0:
        raise BenchError(f"the bias current must be positive, not {current!r}")
    return [header, netlist, f"vddb vddb 0 {VDD:g}", f"vdd vdd 0 {VDD:g}", f"ib ib 0 {current:.6g}",
            "xv vcmi vcmq ib vddb 0 vcmi", f"vpair pair 0 {PAIR_LEVEL:g}", *pair_loads()]


def small_deck(header, netlist, current, probes=False, lead=None):
    """Operating point and output impedance; probes prints the hand calculation's inputs."""
    body = ["vcmi buffer, small signal", *circuit(header, netlist, current), "iz 0 vcmi dc 0 ac 1"]
    if probes:
        body += [f"xprobe probe 0 0 sky130_fd_pr__res_xhigh_po W={lead.width:g} L={lead.length:g}", "vprobe probe 0 1"]
    body += [".control", "op", "let vcmi_v = v(vcmi)", "let vcmq_v = v(vcmq)", "let idd_a = -i(vddb)",
             "print vcmi_v vcmq_v idd_a"]
    if probes:
        for name, (device, kind, parameter) in PROBES.items():
            body.append(f"let {name} = @m.xv.x{device}.msky130_fd_pr__{kind}fet_01v8_lvt[{parameter}]")
        body += ["let r_lead = -1 / i(vprobe)", f"print {' '.join(PROBES)} r_lead"]
    body += ["set wr_singlescale", "set wr_vecnames", f"ac dec 50 {BOTTOM:g} 1e8", "let zmag = mag(v(vcmi))", "wrdata zout.txt zmag",
             ".endc", ".end", ""]
    return "\n".join(body)


# The kit's res_xhigh_po body is a resistor whose value depends on its own voltage, which ngspice turns into a
# noiseless source, so the noise runs take each one as a linear resistor of its value at the point.
XHIGH_PO = re.compile(r"(?im)^(x\S*)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__res_xhigh_po\w*)\s+(.*?)\s*$")
PROBE_VOLTAGE = 0.1


def resistor_kinds(netlist):
    """The distinct (model, parameters) of the res_xhigh_po instances of a netlist, which must hold one."""
    kinds = list(dict.fromkeys((found[4], found[5]) for found in XHIGH_PO.finditer(netlist)))
    if not kinds:
        raise BenchError("the netlist has no res_xhigh_po")
    for model, parameters in kinds:
        if not re.search(r"(?i)\bl\s*=", parameters) or not re.search(r"(?i)\bw\s*=", parameters):
            raise BenchError(f"a {model} has no width or length: {parameters!r}")
    return kinds


def resistor_deck(header, kinds):
    """Each kind of resistor alone with PROBE_VOLTAGE across it, printing its value as r1, r2 and so on."""
    body = ["vcmi buffer, resistor values", header]
    for index, (model, parameters) in enumerate(kinds, start=1):
        body += [f"xr{index} r{index} 0 0 {model} {parameters}", f"vr{index} r{index} 0 {PROBE_VOLTAGE:g}"]
    body += [".control", "op", *(f"let r{index} = -{PROBE_VOLTAGE:g} / i(vr{index})" for index in range(1, len(kinds) + 1)),
             f"print {' '.join(f'r{index}' for index in range(1, len(kinds) + 1))}", ".endc", ".end", ""]
    return "\n".join(body)


def linear_resistors(netlist, values):
    """The netlist with every res_xhigh_po as a linear resistor of its value in values, keyed by (model, parameters)."""
    def replace(found):
        key = (found[4], found[5])
        if key not in values or not values[key] > 0:
            raise BenchError(f"no value for a {found[4]} with {found[5]!r}")
        return f"r{found[1][1:]} {found[2]} {found[3]} {values[key]:.6g}"
    return XHIGH_PO.sub(replace, netlist)


def noise_deck(header, netlist, current):
    """The two noise runs: VCMI against VCMQ up to NOISE_TOP, and VCMQ alone over the band."""
    body = ["vcmi buffer, noise", *circuit(header, netlist, current), "iz 0 vcmi dc 0 ac 1",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"noise v(vcmi,vcmq) iz dec 50 {BOTTOM:g} {NOISE_TOP:g}", "setplot noise1", "wrdata noise.txt onoise_spectrum",
            f"noise v(vcmq) iz dec 50 {BOTTOM:g} 1e5", "setplot noise3", "wrdata quiet.txt onoise_spectrum",
            ".endc", ".end", ""]
    return "\n".join(body)


def phases():
    """Start times of the two phases in one period; each lasts a half period less twice the non-overlap."""
    return NON_OVERLAP, PERIOD / 2 + NON_OVERLAP


def kick_deck(header, netlist, current):
    """Two capacitors of the switched capacitance, each charged at VREF in one phase and put onto VCMI in the other."""
    width = PERIOD / 2 - 2 * NON_OVERLAP
    first, second = phases()
    body = ["vcmi buffer, kick of the switched capacitors", *circuit(header, netlist, current),
            f"vref ref 0 {KICK_FROM:g}",
            f"vp1 p1 0 pulse(0 {VDD:g} {first:.6g} 0.1n 0.1n {width - 0.1e-9:.6g} {PERIOD:.6g})",
            f"vp2 p2 0 pulse(0 {VDD:g} {second:.6g} 0.1n 0.1n {width - 0.1e-9:.6g} {PERIOD:.6g})",
            f".model kickswitch sw vt={VDD / 2:g} vh=0.1 ron={SWITCH_RESISTANCE:g} roff=1e12",
            "sa_out vcmi ka p1 0 kickswitch", "sa_in ka ref p2 0 kickswitch", f"ca ka 0 {KICK_CAPACITANCE:g}",
            "sb_out vcmi kb p2 0 kickswitch", "sb_in kb ref p1 0 kickswitch", f"cb kb 0 {KICK_CAPACITANCE:g}",
            ".control", f"tran 0.1n {KICK_PERIODS * PERIOD:.6g}", "set wr_singlescale", "set wr_vecnames", "wrdata kick.txt v(vcmi)",
            ".endc", ".end", ""]
    return "\n".join(body)


def wake_deck(header, netlist, current):
    """The buffer with IBIAS stepping from zero to current in A at WAKE_START."""
    body = ["vcmi buffer, wake from IBIAS", *circuit(header, netlist, current)]
    step = f"ib ib 0 {current:.6g}"
    if body.count(step) != 1:
        raise BenchError("the circuit has no single bias source to step")
    body[body.index(step)] = f"ib ib 0 pwl(0 0 {WAKE_START:.6g} 0 {WAKE_START + 10e-9:.6g} {current:.6g})"
    body += [".control", f"tran 5n {WAKE_LENGTH:.6g}", "set wr_singlescale", "set wr_vecnames", "wrdata wake.txt v(vcmi)",
             ".endc", ".end", ""]
    return "\n".join(body)


# measurements

def series(frequency, values, name, positive=True):
    """The two columns as arrays, checked: same length, finite, at least two points, the scale rising
    (from above zero where positive)."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    if frequency.ndim != 1 or frequency.shape != values.shape or len(frequency) < 2:
        raise BenchError(f"{name}: the columns are not two series of one length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise BenchError(f"{name}: a value is not a number")
    if np.any(np.diff(frequency) <= 0) or (positive and frequency[0] <= 0):
        raise BenchError(f"{name}: the scale does not rise" + (" from above zero" if positive else ""))
    return frequency, values


def at(frequency, values, point):
    """The value at point by log-log interpolation between the nearest two (values must be positive)."""
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(values))))


def largest_impedance(frequency, magnitude, low=BOTTOM, high=RATE):
    """The largest |Z| in Ohm from low to high, the ends interpolated."""
    frequency, magnitude = series(frequency, magnitude, "output impedance")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high:
        raise BenchError(f"output impedance: the sweep does not cover {low:g} to {high:g} Hz")
    if np.any(magnitude <= 0):
        raise BenchError("output impedance: a magnitude is not positive")
    inside = magnitude[(frequency >= low) & (frequency <= high)]
    return float(max(inside.max(initial=0.0), at(frequency, magnitude, low), at(frequency, magnitude, high)))


def power(frequency, density, low, high):
    """The integral of density squared (V^2/Hz) from low to high, by the trapezoid rule on the sweep's points."""
    if not low < high:
        raise BenchError(f"noise: no band from {low:g} to {high:g} Hz")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise BenchError(f"noise: the sweep does not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    squares = np.concatenate([[at(frequency, density, low) ** 2], density[inside] ** 2, [at(frequency, density, high) ** 2]])
    return float(np.trapezoid(squares, points))


def noise_figures(frequency, density, band=BAND, fold=FOLD, low=BOTTOM, least_top=LEAST_TOP):
    """(figure, in band, folded) in Vrms of a noise density in V/sqrt(Hz): the band, plus what lies above it
    up to the end of the sweep times the folding factor, the sweep having fallen away by its end."""
    frequency, density = series(frequency, density, "noise")
    if np.any(density <= 0):
        raise BenchError("noise: a density is not positive")
    top = frequency[-1]
    if top < least_top * (1 - 1e-9):
        raise BenchError(f"noise: the sweep ends at {top:g} Hz, below {least_top:g} Hz")
    inside = power(frequency, density, low, band)
    above = power(frequency, density, band, top)
    if power(frequency, density, top / 10, top) > FALLEN * above:
        raise BenchError(f"noise: the density has not fallen away by {top:g} Hz")
    return math.sqrt(inside + above * fold), math.sqrt(inside), math.sqrt(above * fold)


def kick_error(time, voltage, reference, starts, period=PERIOD, delay=KICK_DELAY, window=KICK_WINDOW):
    """The largest |VCMI - reference| in V at delay after the start of each phase in the last window periods."""
    time, voltage = series(time, voltage, "kick", positive=False)
    last = time[-1] - delay
    first = last - window * period
    moments = [start + period * count for start in starts for count in range(int(last / period) + 1)
               if first <= start + period * count <= last]
    if len(moments) < len(starts) * window - 1:
        raise BenchError(f"kick: only {len(moments)} phases start in the last {window} periods of the run")
    return max(abs(float(np.interp(moment + delay, time, voltage)) - reference) for moment in moments)


def wake_time(time, voltage, reference, start=WAKE_START, band=WAKE_BAND):
    """The time in s from start until voltage stays within band of reference, which the run must reach."""
    time, voltage = series(time, voltage, "wake", positive=False)
    if not (time[0] <= start < time[-1]):
        raise BenchError(f"wake: the run from {time[0]:g} to {time[-1]:g} s does not hold the start at {start:g} s")
    outside = np.abs(voltage - reference) > band
    if outside[-1]:
        raise BenchError(f"wake: VCMI ends {voltage[-1] - reference:+.3g} V from its operating point at {time[-1]:g} s")
    late = time[outside & (time >= start)]
    return float(late[-1] - start) if len(late) else 0.0


def supply(current):
    """The supply current in uA from the current in A that the buffer draws, which must be positive."""
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current) or current <= 0:
        raise BenchError(f"the buffer draws {current!r} A from its supply")
    return current * 1e6


def hand_impedance(frequency, gm1, gm2, g_drive, c_drive, c_out, r_lead, c_lead):
    """|Z| of the flipped voltage follower: Y = gm1 + s CO + gm1 gm2 Zd, with Zd the drive node's
    conductance, capacitance and lead network in parallel."""
    s = 2j * math.pi * frequency
    drive = 1 / (g_drive + s * c_drive + 1 / (r_lead + 1 / (s * c_lead)))
    return float(abs(1 / (gm1 + s * c_out + gm1 * gm2 * drive)))


def table(path, columns):
    """The columns of a wrdata file, after its first (the scale)."""
    time, values = wake.read_table(path, columns)
    return (time, *values)


# the bench

def measure(variables, bias=None):
    """Every figure of the bench at signoff's corner, run in SIGNOFF_DIR."""
    vdd = number(variables, "SIGNOFF_VDD")
    if abs(vdd - VDD) > 1e-9:
        raise BenchError(f"SIGNOFF_VDD = {vdd:g} V, but the bench is built for {VDD:g} V")
    _, temperature, passives = point(variables)
    folder = Path(variable(variables, "SIGNOFF_DIR"))
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR names {folder}, which is not a folder")
    header = read(variables, "SIGNOFF_HEADER")
    netlist = read(variables, "SIGNOFF_NETLIST")
    if "\n.subckt vcmi " not in "\n" + netlist.lower():
        raise BenchError("SIGNOFF_NETLIST holds no subcircuit vcmi")
    if bias is None:
        raise BenchError("no extracted bias cell is named")
    current = bias_current(header, bias, folder / "bias", "vcmi")
    return run(header, netlist, current, folder, ota_loops.resistor_factor(passives, temperature))


def run(header, netlist, current, folder, factor):
    """The figures of the buffer in netlist fed from current in A, every res_xhigh_po body scaled by factor,
    which gives the kit's coefficient that ngspice leaves out."""
    try:
        netlist = ota_loops.scale_resistors(netlist, factor)
    except RuntimeError as error:
        raise BenchError(str(error)) from error
    figures = {"resistor_factor": factor}
    small = Path(folder) / "small"
    try:
        log = spice.run(small, "small", small_deck(header, netlist, current))
        for name in ("vcmi_v", "vcmq_v", "idd_a"):
            figures[name] = spice.figure(log, name)
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"the small-signal run in {small}: {error}") from error

    figures["zout_ohm"] = largest_impedance(*table(small / "zout.txt", 1))

    noise = Path(folder) / "noise"
    kinds = resistor_kinds(netlist)
    try:
        log = spice.run(noise / "resistors", "resistors", resistor_deck(header, kinds))
        values = {kind: spice.figure(log, f"r{index}") for index, kind in enumerate(kinds, start=1)}
        spice.run(noise, "noise", noise_deck(header, linear_resistors(netlist, values), current))
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"the noise run in {noise}: {error}") from error
    total, inside, folded = noise_figures(*table(noise / "noise.txt", 1))
    figures["noise_uvrms"] = total * 1e6
    figures["noise_band_uvrms"] = inside * 1e6
    figures["noise_folded_uvrms"] = folded * 1e6
    frequency, density = series(*table(noise / "quiet.txt", 1), "VCMQ noise")
    figures["vcmq_noise_uvrms"] = math.sqrt(power(frequency, density, BOTTOM, BAND)) * 1e6
    figures["offset_mv"] = (figures["vcmi_v"] - figures["vcmq_v"]) * 1e3
    figures["idd_ua"] = supply(figures.pop("idd_a"))
    figures["ibias_ua"] = current * 1e6

    kick = Path(folder) / "kick"
    try:
        spice.run(kick, "kick", kick_deck(header, netlist, current))
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"the kick run in {kick}: {error}") from error
    time, voltage = table(kick / "kick.txt", 1)
    figures["kick_mv"] = kick_error(time, voltage, figures["vcmi_v"], phases()) * 1e3

    wake = Path(folder) / "wake"
    try:
        spice.run(wake, "wake", wake_deck(header, netlist, current))
    except (RuntimeError, ValueError) as error:
        raise BenchError(f"the wake run in {wake}: {error}") from error
    figures["wake_us"] = wake_time(*table(wake / "wake.txt", 1), figures["vcmi_v"]) * 1e6
    return figures


POINT_FIGURES = ("ibias_ua", "resistor_factor", "vcmi_v", "zout_ohm", "noise_uvrms", "vcmq_noise_uvrms", "idd_ua", "kick_mv", "wake_us")


def points(folder, netlist_path=ROOT / "cells" / "vcmi.spice"):
    """Every point of the bias cell's table, at the IBIAS_VCMI current that it records there, as printed lines."""
    from . import bias_points

    netlist = Path(netlist_path).read_text()
    out = ["point " + " ".join(POINT_FIGURES)]
    print(out[0], flush=True)
    for name, values in bias_points.read_table().items():
        header = spice.header(values["process"], values["temperature"], values["passives"])
        factor = ota_loops.resistor_factor(values["passives"], values["temperature"])
        figures = run(header, netlist, values["ibias_vcmi_ua"] * 1e-6, Path(folder) / name, factor)
        out.append(name + " " + " ".join(f"{figures[figure]:.4g}" for figure in POINT_FIGURES))
        print(out[-1], flush=True)
    return out


def main(variables=None, argv=None):
    parser = argparse.ArgumentParser(prog="python -m veelay.vcmi_bench", description="the vcmi bench; signoff sets its variables")
    parser.add_argument("--bias", type=Path, help="the extracted bias cell, whose output sets IBIAS")
    parser.add_argument("--points", type=Path, metavar="FOLDER",
                        help="runs the schematic at every point of veelay/bias_points.toml in FOLDER instead")
    args = parser.parse_args(argv if argv is not None or variables is None else [])
    if args.points:
        args.points.mkdir(parents=True, exist_ok=True)
        try:
            points(args.points)
        except (RuntimeError, ValueError, OSError) as error:
            print(f"vcmi_bench: {error}", file=sys.stderr)
            return 1
        return 0
    if args.bias is None:
        parser.error("--bias is needed")
    variables = os.environ if variables is None else variables
    try:
        printed = lines(measure(variables, args.bias))
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"vcmi_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
