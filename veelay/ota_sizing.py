"""Sizing of the OTA in the filter's own loops: one evaluation at every point, and the optimiser over it."""

import argparse
import concurrent.futures
import copy
import json
import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

import numpy as np

from . import bias_law, geometry as geo, ota_hand, resistor_tc
from .blocks import ota
from .filter import plan

ROOT = Path(__file__).resolve().parent.parent
TGATE = ROOT / "cells" / "tgate.spice"

FC = 5.6448e6
# 45 percent duty less 2 ns of non-overlap
SHORT_PHASE = 0.45 / FC - 2e-9
ACCURACY = 5e-4
PHASE_MARGIN = 70.0
# Finite gain takes (1 + sum of the input capacitors / feedback capacitor) / A off each OTA's charge
# transfer, about 1.2 / A in every loop. A quarter of model_match's 0.2 dB (0.58 percent) then needs
# 46 dB; the search keeps 50 dB over the whole swing in each loop's own load. The thesis's 60 dB
# stays a stretch row, and the notch depth and THD are judged by their own benches.
DC_GAIN = 50.0
FLICKER = 9e-6
COMMON_MODE_MARGIN = 0.05
GAIN_MARGIN = 10.0
GAIN_MARGIN_CAP = 60.0

VDD = 1.2
VREF = 0.6
VCMI = 0.3
SIGNAL = 0.25
SWING = (0.35, 0.85)

# the bench's times: the previous phase, the gap between phases, the settling phase
PREVIOUS = 20e-9
GAP = 2e-9
WINDOW = 260e-9
EDGE = 0.2e-9
FINAL = 10e-9
VIN_CHANGE = 8e-9
# the settling time given in the search to a run that has not settled by its end, in ns
UNSETTLED = 1.5 * WINDOW * 1e9

LOOPS = ("oa1", "oa2", "deglitcher")
# the OTAs whose input flicker is held, since OA2's low-frequency gain to the output is near zero
QUIET = ("oa1", "deglitcher")
POINTS = bias_law.POINTS

NSWITCH = """* NMOS virtual-ground switch, half-size dummies on both terminals
.subckt nswitch A B CK CKB VSS
XMN1 A CK B VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 nf=2
XMN2 A CKB A VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2.5 nf=1
XMN3 B CKB B VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2.5 nf=1
.ends nswitch
"""


class EvaluationError(RuntimeError):
    pass


class NotSettled(EvaluationError):
    """The output still moves at the end of the run, so its settling time is longer than the run."""


# models and passives

def header(process, temperature, passives):
    """The model lines of one point, in the order that signoff writes them."""
    folder = bias_law.kit_folder()
    rescap = {"nom": "res_typical__cap_typical", "low": "res_low__cap_low", "high": "res_high__cap_high"}[passives]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {folder}/continuous/parameters_{part}.spice"
              for part in (f"fet_{process}", f"res_{passives}", f"cap_{passives}")]
    lines += [f".include {folder}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {folder}/corners/{process}.spice", f".include {folder}/corners/{process}/specialized_cells.spice",
              f".include {folder}/rescap/{rescap}.spice", f".include {folder}/rescap/{rescap}__lin.spice",
              f".temp {temperature:g}"]
    return "\n".join(lines) + "\n"


def resistor_factor(passives, temperature):
    """Body length of res_xhigh_po over the drawn one, which gives the kit's declared coefficient at temperature."""
    sheet, tc1, tc2, tnom = resistor_tc.combined(bias_law.kit_folder().parent.parent.parent, passives)
    return resistor_tc.factor(tc1, tc2, tnom, temperature)


RESISTOR = re.compile(r"(?im)^(x\S*\s.*\bsky130_fd_pr__res_xhigh_po\w*\s.*?\b[lL]\s*=\s*)([-+0-9.eE]+)")


def scale_resistors(netlist, factor):
    """Every res_xhigh_po of a netlist with its body length times factor; refuses a netlist without one."""
    count = len(RESISTOR.findall(netlist))
    if not count:
        raise EvaluationError("the netlist has no res_xhigh_po with a length")
    return RESISTOR.sub(lambda found: f"{found[1]}{float(found[2]) * factor:.6g}", netlist)


# extraction of a design's layout

EXTRACTION_CONFIG = """kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[library]
cells = ["ota"]
layout = "build/gds/{cell}.gds"
schematic = "ota.spice"
"""


def extract(design, folder):
    """The OTA subcircuit that Magic extracts, through signoff, from the layout of a design.

    The layout is drawn as the cell ota in a project of its own in folder, so that searches and
    benches running side by side never share a build.
    """
    signoff = shutil.which("signoff")
    if not signoff:
        raise EvaluationError("signoff is not on the PATH")
    folder = Path(folder)
    (folder / "signoff").mkdir(parents=True, exist_ok=True)
    (folder / "signoff" / "extract.toml").write_text(EXTRACTION_CONFIG)
    (folder / "ota.spice").write_text(ota.schematic(design))
    layout = geo.new_layout()
    geo.save(layout, ota.draw(layout, "ota", ota.layout_sizes(design)), folder / "build" / "gds" / "ota.gds")
    done = subprocess.run([signoff, "extract", "signoff/extract.toml", "ota"], cwd=folder, capture_output=True, text=True)
    (folder / "extract.txt").write_text(done.stdout + done.stderr)
    extracted = folder / "build" / "extracted" / "ota.spice"
    if done.returncode != 0 or not extracted.exists():
        raise EvaluationError(f"the extraction in {folder} failed with code {done.returncode}")
    text = extracted.read_text()
    found = re.search(r"(?ims)^\.subckt\s+ota\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise EvaluationError(f"{extracted} holds no subcircuit ota")
    return found[0] + "\n"


# the loops

def capacitor(name, a, b, units, side):
    return [f"x{name}_{i} {a} {b} sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g}" for i in range(units)]


def plan_capacitors():
    """{capacitor: (units, side in um)} from the committed capacitor plan."""
    groups = plan.read()
    return {name: (count, group["side_um"]) for group in groups.values() for name, count in group["counts"].items()}


def switched(name, signal, plate_left, ground, plate_right, ck, ckb):
    """A transmission gate from a signal node to the left plate and an NMOS switch from the right plate to ground."""
    return [f"xtg_{name}_{signal} {signal} {plate_left} {ck} {ckb} vdd vss tgate",
            f"xns_{name}_{ground} {plate_right} {ground} {ck} {ckb} vss nswitch"]


def loop_circuit(loop, suffix, caps):
    """The devices around one OTA in its settling phase, its earlier phase on clocks p and q.

    The settling phase closes on clock s. The OTA is xota{suffix} from inp to inn{suffix}, and
    the loop closes at the node vg{suffix}, which the caller joins to inn{suffix}. Nodes that
    carry the suffix belong to this copy.
    """
    x = suffix
    out, vg = f"out{x}", f"vg{x}"
    lines = [f"xota{x} quiet inn{x} {out} ibias{x} vdd vss ota", f"iref{x} ibias{x} vss {{ibias}}"]

    # DC path that sets OUT near VREF while the feedback capacitor holds the loop for the transient
    lines += [f"vshift{x} {out} fb{x} {VREF - VCMI:g}", f"rdc{x} fb{x} {vg} 1e10"]

    def cap(name, a, b):
        units, side = caps[name]
        return capacitor(f"{name}{x}", a, b, units, side)

    def moving(name, before, after, ground_before, ground_after):
        """A switched capacitor whose left plate goes from before to after and right plate likewise."""
        left, right = f"{name.lower()}l{x}", f"{name.lower()}r{x}"
        return (cap(name, left, right)
                + switched(f"{name}p{x}", before, left, ground_before, right, "q", "qb")
                + switched(f"{name}s{x}", after, left, ground_after, right, "s", "sb"))

    if loop == "oa1":
        lines += cap("CA", out, vg)
        lines += moving("C11", "vref", "vin", "vcmi", vg)
        lines += moving("C12", "vref", "v2", "vcmi", vg)
        lines += moving("C13", "vref", out, "vcmi", "vcmi")
    elif loop == "oa2":
        lines += cap("CB", out, vg)
        lines += cap("C1pp", "vin", vg)
        lines += moving("C13", "v1", "vref", "vcmi", vg)
        lines += moving("C14", "vref", out, "vcmi", vg)
        # C12 and C21 as loads of V2, taken in the settling phase, which is harder than the phase after it
        lines += moving("C12", "vref", out, "vcmi", "vcmi")
        lines += moving("C21", "vref", out, "vcmi", "vcmi")
    elif loop == "deglitcher":
        lines += cap("C22", out, vg)
        lines += moving("C21", "v2", out, "vcmi", vg)
        lines += [f"cload{x} {out} vss 2p", f"rload{x} {out} vref 100k"]
    else:
        raise ValueError(f"there is no loop {loop}")
    return lines


def sources(loop, sign=1):
    """Supplies, references and signals of one loop's bench, the signal steps adding in the output.

    sign -1 mirrors every signal about VREF, so that the output steps the other way.
    """
    lines = [f"vdd vdd 0 {VDD}", "vss vss 0 0",
             f"vrefsrc vrefsrc 0 {VREF}", "rref vrefsrc vref 100",
             f"vcmisrc vcmisrc 0 {VCMI}", "rcmi vcmisrc vcmi 300",
             f"vquiet quiet 0 {VCMI}"]
    high, low = VREF + sign * SIGNAL, VREF - sign * SIGNAL
    if loop == "oa1":
        lines += [f"vvin vin 0 {high}", f"vv2 v2 0 {high}"]
    elif loop == "oa2":
        start = PREVIOUS + GAP + VIN_CHANGE
        lines += [f"vvin vin 0 pwl(0 {VREF} {start:.4g} {VREF} {start + 1e-9:.4g} {low})", f"vv1 v1 0 {high}"]
    else:
        lines += [f"vv2 v2 0 {high}"]
    return lines


def clocks(transient):
    """Clock q closes the switches of the earlier phase, s those of the settling phase; b marks the complement."""
    if not transient:
        return ["vq q 0 0", f"vqb qb 0 {VDD}", f"vs s 0 {VDD}", "vsb sb 0 0"]
    close = PREVIOUS + GAP
    return [f"vq q 0 pwl(0 {VDD} {PREVIOUS:.4g} {VDD} {PREVIOUS + EDGE:.4g} 0)",
            f"vqb qb 0 pwl(0 0 {PREVIOUS:.4g} 0 {PREVIOUS + EDGE:.4g} {VDD})",
            f"vs s 0 pwl(0 0 {close:.4g} 0 {close + EDGE:.4g} {VDD})",
            f"vsb sb 0 pwl(0 {VDD} {close:.4g} {VDD} {close + EDGE:.4g} 0)"]


def settle_deck(loop, netlist, model, caps, ibias, sign=1):
    """Transient of one loop: the output waveform is written to settle.txt."""
    lines = [f"{loop} loop, step in the settling phase", model, f".param ibias={ibias:.6g}", netlist,
             TGATE.read_text(), NSWITCH]
    lines += sources(loop, sign) + clocks(True) + loop_circuit(loop, "", caps) + ["vclose inn vg 0"]
    stop = PREVIOUS + GAP + WINDOW
    lines += [".options reltol=1e-5 abstol=1e-12 vntol=1e-8 chgtol=1e-16 method=gear",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {stop:.4g} 0 50p", "wrdata settle.txt v(out)", "print mean(v(out))", ".endc", ".end", ""]
    return "\n".join(lines)


def loop_gain_deck(loop, netlist, model, caps, ibias):
    """Tian's probe at the inverting input of one loop in its settling phase.

    The first run injects 1 V in series at the probe, the second 1 A into the OTA's side of it.
    """
    lines = [f"loop gain of {loop}", model, f".param ibias={ibias:.6g}", netlist, TGATE.read_text(), NSWITCH]
    lines += sources("oa1")[:7] + [f"vvin vin 0 {VREF}", f"vv1 v1 0 {VREF}", f"vv2 v2 0 {VREF}"] + clocks(False)
    lines += loop_circuit(loop, "", caps)
    lines += ["vprobe vg inn dc 0 ac 1", "iprobe 0 inn dc 0 ac 0"]
    lines += [".options reltol=1e-5", ".control", "set num_threads=1",
              "ac dec 40 10 1g", "let vv = v(inn)", "let iv = i(vprobe)",
              "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1",
              "ac dec 40 10 1g", "let vi = v(inn)", "let ii = i(vprobe)",
              "let vv = ac1.vv", "let iv = ac1.iv",
              "set wr_singlescale", "set wr_vecnames", "wrdata loop.txt vv iv vi ii", ".endc", ".end", ""]
    return "\n".join(lines)


def open_loop_deck(netlist, model, ibias, probes=True):
    """The OTA open loop at both ends and the middle of the output swing, with and without the
    deglitcher's 100 kOhm; supply current, headroom and input noise in the middle.

    The headroom reads devices by their schematic names, so an extracted OTA is run without probes.
    """
    lines = ["OTA open loop over the output swing", model, f".param ibias={ibias:.6g}", netlist,
             "vss vss 0 0", f"vrefsrc vref 0 {VREF}"]
    levels = []
    for n, level in enumerate(SWING + (VREF,)):
        for load in ("", "r"):
            x = f"_ol{load}{n}"
            levels.append(x)
            lines += [f"vdd{x} vdd{x} 0 {VDD}", f"iref{x} ibias{x} vss {{ibias}}",
                      f"xota{x} inp{x} inn{x} out{x} ibias{x} vdd{x} vss ota",
                      f"vinp{x} inp{x} 0 dc {VCMI} ac 1",
                      f"vshift{x} out{x} fb{x} {level - VCMI:g}", f"rfb{x} fb{x} inn{x} 1g", f"cfb{x} inn{x} 0 1"]
            if load:
                lines.append(f"rload{x} out{x} vref 100k")
    devices = (("xm1", "pfet"), ("xm2", "pfet"), ("xm5", "pfet")) if probes else ()
    probes = [f"let {device}_{quantity} = @m.xota_ol2.{device}.msky130_fd_pr__{kind}_01v8_lvt[{quantity}]"
              for device, kind in devices for quantity in ("vds", "vdsat")]
    names = " ".join(f"{device}_{quantity}" for device, _ in devices for quantity in ("vds", "vdsat"))
    gains = [f"meas ac gain{x}_db find vdb(out{x}) at=10" for x in levels]
    lines += [".options reltol=1e-5", ".control", "set num_threads=1", "op",
              "let idd_ua = -i(vdd_ol2)*1e6", "print idd_ua", *probes, *([f"print {names}"] if names else []),
              "ac dec 10 10 100", *gains,
              "noise v(out_ol2) vinp_ol2 dec 20 10 22.05k",
              "noise v(out_ol2) vinp_ol2 lin 1 500k 500k",
              "let noise_uvrms = noise2.inoise_total*1e6",
              "let flicker_uvrms = sqrt(noise_uvrms^2 - 1e12*noise3.inoise_spectrum^2*(22.05k - 10))",
              "print noise_uvrms flicker_uvrms", ".endc", ".end", ""]
    return "\n".join(lines), levels


# reading the runs

def read_table(path, columns=None):
    """The columns of a wrdata file with vector names; a missing, short or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise EvaluationError(f"{path.name} was not written")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    if any(re.fullmatch(ota_hand.NUMBER, name) for name in names):
        raise EvaluationError(f"{path.name} has no vector names, so its first row would be lost")
    if columns is not None and len(names) != columns:
        raise EvaluationError(f"{path.name} has {len(names)} columns, not {columns}")
    try:
        data = np.array([[float(value) for value in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise EvaluationError(f"{path.name} holds a value that is not a number") from error
    if data.ndim != 2 or len(data) < 10 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise EvaluationError(f"{path.name} is short, ragged or not finite")
    return names, data


def step_of(times, values, start, accuracy=ACCURACY, final=FINAL):
    """(times, values, value at start, final value) of a waveform with a step at start.

    The final value is the mean of the last `final` seconds, which must itself lie within accuracy of
    the step; otherwise the waveform has not settled in the run and the reading fails.
    """
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise EvaluationError("the times and values are not two columns of the same length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values)) and math.isfinite(start)):
        raise EvaluationError("the waveform holds a value that is not finite")
    # wrdata's nine digits can print two close time points alike, so only a step back fails
    if np.any(np.diff(times) < 0):
        raise EvaluationError("the times go backwards")
    if times[0] > start or times[-1] - final <= start:
        raise EvaluationError("the run does not cover the step and its final window")
    before = np.interp(start, times, values)
    tail = times >= times[-1] - final
    settled = values[tail].mean()
    step = settled - before
    # The mean of a flat window can differ from its samples by a rounding error, which
    # would put every sample outside a band made from it.
    if not abs(step) > 1e-9 * np.max(np.abs(values)):
        raise EvaluationError("the output does not step")
    band = accuracy * abs(step)
    if np.ptp(values[tail]) > band:
        raise NotSettled(f"the output still moves by {np.ptp(values[tail]):.3g} V in its final window, against a band of {band:.3g} V")
    return times, values, before, settled


def settling_time(times, values, start, accuracy=ACCURACY, final=FINAL):
    """Time after start at which the waveform enters and stays within accuracy of the step to its final value."""
    times, values, before, settled = step_of(times, values, start, accuracy, final)
    band = accuracy * abs(settled - before)
    outside = np.nonzero((np.abs(values - settled) > band) & (times >= start))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    # the crossing into the band, between the last sample outside and the next
    t0, t1 = times[last], times[last + 1]
    e0, e1 = abs(values[last] - settled) - band, abs(values[last + 1] - settled) - band
    return t0 + (t1 - t0) * e0 / (e0 - e1) - start


def tian(vv, iv, vi, ii):
    """Loop gain from the two injections of the probe at the OTA's input.

    vv and iv are the voltage of the OTA's side and the current through the series source from the
    loop's side, with 1 V in series; vi and ii the same with 1 A into the OTA's side. T is positive at
    low frequency in a negative-feedback loop.
    """
    voltage = -(vv + 1) / vv
    # ii flows out of the loop's side, and 1 + ii into the OTA's side
    current = -ii / (1 + ii)
    return (voltage * current - 1) / (voltage + current + 2)


def margin(frequencies, gain):
    """(crossover in Hz, phase margin in degrees, gain margin in dB) of a loop gain T.

    The crossover is where |T| falls through 1 for the first time, and the gain margin is read where
    the phase of T first reaches -180 degrees above it. A phase that never gets there gives
    GAIN_MARGIN_CAP. T must be positive at the low end of the sweep.
    """
    frequencies, gain = np.asarray(frequencies, float), np.asarray(gain, complex)
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(below) or magnitude[0] < 1:
        raise EvaluationError("the loop gain does not fall through 1 in the sweep")
    k = below[0]
    # log-linear interpolation of the crossing
    w = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    crossing = math.exp(math.log(frequencies[k]) + w * (math.log(frequencies[k + 1]) - math.log(frequencies[k])))
    phase = np.unwrap(np.angle(gain))
    # the phase of T starts near 0 at low frequency, or a whole turn away
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    # A T that starts near 180 degrees (a sign error, or positive feedback) would
    # otherwise read a margin of about 270 degrees, so it fails here.
    if abs(phase[0]) >= math.pi / 2:
        raise EvaluationError(f"the loop gain starts at {math.degrees(phase[0]):.0f} degrees, not near 0")
    at = phase[k] + w * (phase[k + 1] - phase[k])
    late = np.nonzero(phase[k + 1:] <= -math.pi)[0]
    if not len(late):
        return crossing, 180 + math.degrees(at), GAIN_MARGIN_CAP
    j = k + 1 + late[0]
    u = (phase[j - 1] + math.pi) / (phase[j - 1] - phase[j])
    level = math.exp(math.log(magnitude[j - 1]) + u * (math.log(magnitude[j]) - math.log(magnitude[j - 1])))
    return crossing, 180 + math.degrees(at), min(GAIN_MARGIN_CAP, -20 * math.log10(level))


def complex_columns(data, start):
    """Pairs of real and imaginary columns from start, as complex."""
    return data[:, start] + 1j * data[:, start + 1]


# one evaluation

def run_settle(folder, loop, netlist, model, caps, ibias):
    """Settling time in ns of the slower of a step up and a step down.

    The switches inject charge of one sign whichever way the signal goes, so it adds to one step's tail
    and takes from the other's. Each step is counted from the output just before the switches close.
    """
    times = []
    for sign, name in ((1, "up"), (-1, "down")):
        (folder / name).mkdir(parents=True, exist_ok=True)
        ota_hand.run(folder / name, "settle", settle_deck(loop, netlist, model, caps, ibias, sign))
        _, data = read_table(folder / name / "settle.txt", 2)
        times.append(settling_time(data[:, 0], data[:, 1], PREVIOUS + GAP) * 1e9)
    return max(times)


def run_loop_gain(folder, loop, netlist, model, caps, ibias):
    """(crossover in MHz, phase margin in degrees, gain margin in dB) of one loop."""
    folder.mkdir(parents=True, exist_ok=True)
    ota_hand.run(folder, "loop", loop_gain_deck(loop, netlist, model, caps, ibias))
    # frequency, then the real and imaginary parts of each vector
    _, data = read_table(folder / "loop.txt", 9)
    crossing, phase_margin, gain_margin = margin(data[:, 0], tian(*(complex_columns(data, 1 + 2 * k) for k in range(4))))
    return crossing / 1e6, phase_margin, gain_margin


def run_open_loop(folder, netlist, model, ibias, loops=LOOPS, probes=True):
    """Open-loop figures; the DC gain is the least over the swing with the loads of the loops given."""
    folder.mkdir(parents=True, exist_ok=True)
    text, levels = open_loop_deck(netlist, model, ibias, probes)
    log = ota_hand.run(folder, "open_loop", text)
    found = {name: ota_hand.figure(log, name) for name in ("idd_ua", "flicker_uvrms", "noise_uvrms")}

    # the tail and the pair in saturation at VCMI, with margin
    if probes:
        for device in ("xm1", "xm2", "xm5"):
            vds, vdsat = (abs(ota_hand.figure(log, f"{device}_{quantity}")) for quantity in ("vds", "vdsat"))
            found[f"{device}_headroom_v"] = vds - vdsat
        found["headroom_v"] = min(found[f"{device}_headroom_v"] for device in ("xm1", "xm2", "xm5"))
    loads = {"r"} if "deglitcher" in loops else set()
    if set(loops) - {"deglitcher"}:
        loads.add("")
    used = []
    for x in levels:
        found[f"gain{x}_db"] = ota_hand.figure(log, f"gain{x}_db")
        if x[3:-1] in loads:
            used.append(found[f"gain{x}_db"])
    found["dc_gain_db"] = min(used)
    return found


def prepare(design, point, netlist=None):
    """(OTA netlist with Rz at its coefficient, IBIAS in A, resistor factor) of a design at a point.

    point is (process, temperature, passives), and netlist replaces the design's schematic.
    """
    _, temperature, passives = point
    factor = resistor_factor(passives, temperature)
    subcircuit = scale_resistors(netlist or ota.schematic(design), factor)
    return subcircuit, bias_law.current(design["ibias_ua"] * 1e-6, passives, temperature), factor


def evaluate_point(design, point, folder, netlist=None, loops=LOOPS, model=None):
    """Figures of one design at one point, a name of POINTS or (process, temperature, passives).

    netlist replaces the schematic of the design, as an extracted OTA does, and model replaces the
    model lines of the point, as signoff's header does.
    """
    process, temperature, passives = POINTS[point] if isinstance(point, str) else point
    model = model or header(process, temperature, passives)
    subcircuit, ibias, _ = prepare(design, (process, temperature, passives), netlist)
    caps = plan_capacitors()
    folder = Path(folder)
    found = {"ibias_ua": ibias * 1e6}
    for loop in loops:
        found[f"{loop}_settle_ns"] = float(run_settle(folder / loop, loop, subcircuit, model, caps, ibias))
        found[f"{loop}_crossing_mhz"], found[f"{loop}_pm_deg"], found[f"{loop}_gm_db"] = run_loop_gain(
            folder / f"{loop}_loop", loop, subcircuit, model, caps, ibias)
    found.update(run_open_loop(folder / "open_loop", subcircuit, model, ibias, loops, probes=netlist is None))
    return found


# the whole evaluation

def evaluate(design, folder, points=tuple(POINTS), loops=LOOPS, workers=1, extracted=None):
    """{point: figures} of one design, every run of every point in one pool of workers.

    The loops run on extracted, the OTA extracted from the design's layout, where it is given, and
    on the schematic otherwise. The open loop, whose figures are at DC and in the audio band, runs
    on the schematic, whose devices keep the names that the headroom probes read. A point whose
    runs fail has its first error as text in place of figures.
    """
    folder = Path(folder)
    schematic = ota.schematic(design)
    caps = plan_capacitors()
    tasks = []
    for point in points:
        process, temperature, passives = POINTS[point]
        model = header(process, temperature, passives)
        netlist, ibias, factor = prepare(design, POINTS[point], extracted or schematic)
        for loop in loops:
            tasks.append((point, f"{loop}_settle_ns", run_settle, (folder / point / loop, loop, netlist, model, caps, ibias)))
            tasks.append((point, loop, run_loop_gain, (folder / point / f"{loop}_loop", loop, netlist, model, caps, ibias)))
        tasks.append((point, None, run_open_loop, (folder / point / "open_loop", scale_resistors(schematic, factor),
                                                   model, ibias, loops)))

    def one(task):
        point, name, function, arguments = task
        try:
            return function(*arguments)
        except NotSettled:
            # longer than the run, which is enough to rank the sizing as too slow
            return UNSETTLED
        except (EvaluationError, ota_hand.SimulationError, ValueError) as error:
            return EvaluationError(f"{name or 'open loop'}: {error}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(one, tasks))
    results = {point: {"ibias_ua": bias_law.current(design["ibias_ua"], POINTS[point][2], POINTS[point][1])} for point in points}
    for (point, name, function, _), outcome in zip(tasks, outcomes):
        if isinstance(results[point], str):
            continue
        if isinstance(outcome, EvaluationError):
            results[point] = str(outcome)
        elif function is run_settle:
            results[point][name] = float(outcome)
        elif function is run_loop_gain:
            results[point][f"{name}_crossing_mhz"], results[point][f"{name}_pm_deg"], results[point][f"{name}_gm_db"] = outcome
        else:
            results[point].update(outcome)
    return results


def worst(results, figure, sense):
    """(value, point) of the largest (sense 'max') or least (sense 'min') figure over the points.

    A point without figures, or without this figure, or with a value that is not finite fails.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    if not results:
        raise EvaluationError("there are no points")
    values = []
    for point, found in results.items():
        if not isinstance(found, dict):
            raise EvaluationError(f"{point}: {found}")
        if figure not in found:
            raise EvaluationError(f"{point} has no {figure}")
        value = found[figure]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EvaluationError(f"{point}: {figure} = {value!r} is not a number")
        values.append((value, point))
    return (max if sense == "max" else min)(values, key=lambda pair: pair[0])


def limits(loops=LOOPS):
    """(figure, sense, limit, points) of every condition of the sizing; points None means all."""
    rows = []
    for loop in loops:
        rows += [(f"{loop}_settle_ns", "max", SHORT_PHASE * 1e9, None),
                 (f"{loop}_pm_deg", "min", PHASE_MARGIN, None),
                 (f"{loop}_gm_db", "min", GAIN_MARGIN, None)]
    rows.append(("dc_gain_db", "min", DC_GAIN, None))
    if set(loops) & set(QUIET):
        rows.append(("flicker_uvrms", "max", FLICKER * 1e6, ("ff_hot",)))
    rows.append(("headroom_v", "min", COMMON_MODE_MARGIN, None))
    return rows


def judge(results, loops=LOOPS):
    """[(figure, worst value, its point, limit, slack)], slack >= 0 where the condition holds, scaled by the limit.

    A condition held at some points only fails when one of them was not run.
    """
    rows = []
    for figure, sense, limit, points in limits(loops):
        missing = [point for point in points or () if point not in results]
        if missing:
            raise EvaluationError(f"{figure} is held at {', '.join(missing)}, which was not run")
        chosen = {point: results[point] for point in (points or results)}
        value, point = worst(chosen, figure, sense)
        slack = (limit - value) if sense == "max" else (value - limit)
        rows.append((figure, value, point, limit, slack / abs(limit)))
    return rows


def supply(results, point="ff_hot", otas=3):
    """Supply current of the filter's OTAs in uA at one point, each OTA with its own IBIAS."""
    found = results.get(point)
    if not isinstance(found, dict) or "idd_ua" not in found:
        raise EvaluationError(f"there is no supply current at {point}")
    return otas * found["idd_ua"]


# the optimiser

# the loops that each design of the sizes file serves
# OA2 has a design of its own, since its flicker noise reaches the output with a gain near zero and
# its mirror can be small and fast
DESIGNS = {"ota": ("oa1",), "ota2": ("oa2",), "ota_deglitcher": ("deglitcher",)}
# the points run first; the rest are run only for a sizing that holds every condition there
FIRST = ("ss_cold", "ff_hot")
GRID = 0.05
STARTS = Path(__file__).with_name("ota_starts.toml")


def space(trial, start, near=None):
    """A design drawn by the trial, on the layout grid, with the fixed parts of start.

    near, a fraction, keeps every size within that fraction of start's (and every count within two
    steps of it), inside the whole range, for a search that refines a sizing already found.
    """
    design = copy.deepcopy(start)
    given = parameters(start)

    def bounds(name, low, high, step):
        if near is None:
            return low, high
        centre = given[name]
        spread = max(step, near * centre) if step < 1 else 2 * step
        low_near = max(low, math.ceil((centre - spread - low) / step - 1e-9) * step + low)
        high_near = min(high, math.floor((centre + spread - low) / step + 1e-9) * step + low)
        return round(low_near, 2), round(high_near, 2)

    def length(name, low, high):
        low, high = bounds(name, low, high, GRID)
        return round(trial.suggest_float(name, low, high, step=GRID), 2)

    def even(name, low, high):
        low, high = bounds(name, low, high, 2)
        return trial.suggest_int(name, low, high, step=2)

    design["ibias_ua"] = length("ibias_ua", 1.0, 4.0)
    design["bias"]["fingers"] = {"IBIAS": 2, "tail": even("tail_fingers", 4, 16), "OUT": even("out_fingers", 8, 48)}
    design["pair"].update(width=length("pair_width", 4.0, 20.0), length=length("pair_length", 0.5, 2.0),
                          fingers=trial.suggest_int("pair_fingers", *bounds("pair_fingers", 8, 16, 4), step=4))
    design["load"].update(width=length("load_width", 2.0, 10.0), length=length("load_length", 0.5, 3.0),
                          fingers=even("load_fingers", 2, 8))
    design["second"].update(width=length("second_width", 2.0, 8.0), length=length("second_length", 0.35, 1.0),
                            fingers=even("second_fingers", 8, 32))
    # Rz reaches down to the kit's shortest body, since the zero must stay above the crossing at
    # ss_cold, where the resistor is 1.36 times its nominal value
    design["rz"]["length"] = length("rz_length", 0.55, 6.0)
    design["cc"]["side"] = length("cc_side", 8.0, 24.0)
    return design


def parameters(design):
    """The trial parameters that give a design, for seeding the search with it."""
    return {"ibias_ua": design["ibias_ua"], "tail_fingers": design["bias"]["fingers"]["tail"],
            "out_fingers": design["bias"]["fingers"]["OUT"], "pair_width": design["pair"]["width"],
            "pair_length": design["pair"]["length"], "pair_fingers": design["pair"]["fingers"], "load_width": design["load"]["width"],
            "load_length": design["load"]["length"], "load_fingers": design["load"]["fingers"],
            "second_width": design["second"]["width"], "second_length": design["second"]["length"],
            "second_fingers": design["second"]["fingers"],
            "rz_length": design["rz"]["length"], "cc_side": design["cc"]["side"]}


def assess(design, folder, loops, workers):
    """(results, judged rows, supply current in uA at ff_hot), the remaining points run only after FIRST holds.

    The loops run on the OTA extracted from the design's layout.
    """
    try:
        extracted = extract(design, Path(folder) / "layout")
    except (EvaluationError, ValueError) as error:
        return {point: str(error) for point in FIRST}, None, None
    results = evaluate(design, folder, FIRST, loops, workers, extracted)
    try:
        rows = judge(results, loops)
    except EvaluationError:
        return results, None, None
    if all(row[4] >= 0 for row in rows):
        results.update(evaluate(design, folder, tuple(point for point in POINTS if point not in FIRST), loops, workers,
                                extracted))
        try:
            rows = judge(results, loops)
        except EvaluationError:
            return results, None, None
    return results, rows, results["ff_hot"]["idd_ua"]


def optimise(name, start, trials, seed, workers, folder, log=print, starts=(), near=None):
    """Runs the search for one design from start and then starts; returns (best record, trial records)."""
    import optuna

    loops = DESIGNS[name]
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    records = []

    def objective(trial):
        design = space(trial, start, near)
        before = os.times()
        # a trial's runs are kept only while it is judged
        run_folder = Path(folder) / f"{name}_{trial.number:04d}"
        results, rows, current = assess(design, run_folder, loops, workers)
        shutil.rmtree(run_folder, ignore_errors=True)
        after = os.times()
        cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
        judged = {} if rows is None else {row[0]: max(0.0, -row[4]) for row in rows}
        violations = [judged.get(figure, 1.0 if rows is None else 0.0) for figure, *_ in limits(loops)]
        for (figure, *_), violation in zip(limits(loops), violations):
            trial.set_constraint(figure, violation)
        records.append({"trial": trial.number, "design": design, "results": results, "rows": rows,
                        "current": current, "cpu": cpu})
        missed = [figure for (figure, *_), violation in zip(limits(loops), violations) if violation > 0]
        Path(folder).mkdir(parents=True, exist_ok=True)
        with open(Path(folder) / f"{name}_trials.jsonl", "a") as journal:
            journal.write(json.dumps({"trial": trial.number, "design": design, "current": current, "missed": missed,
                                      "rows": rows}) + "\n")
        state = "failed" if rows is None else ("holds" if not missed else f"misses {len(missed)} ({' '.join(missed)})")
        log(f"{name} trial {trial.number}: {state}, {current if current is None else round(current, 2)} uA at ff_hot, "
            f"{len(results)} points, {cpu:.0f} s of CPU")
        # an infeasible sizing is ranked by its current too, and the constraints steer the sampler away
        return current if current is not None else 1e3

    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True,
                                         n_startup_trials=max(1, min(20, trials // 4)))
    study = optuna.create_study(direction="minimize", sampler=sampler)
    for design in (start, *starts):
        study.enqueue_trial(parameters(dict(start, **design)))
    study.optimize(objective, n_trials=trials)

    feasible = [record for record in records if record["rows"] and all(row[4] >= 0 for row in record["rows"])
                and len(record["results"]) == len(POINTS)]
    if feasible:
        best = min(feasible, key=lambda record: record["current"])
    else:
        # the least summed violation, so that the file still holds the nearest sizing found
        ranked = [record for record in records if record["rows"]]
        if not ranked:
            raise EvaluationError(f"no trial of {name} could be evaluated")
        best = min(ranked, key=lambda record: sum(max(0.0, -row[4]) for row in record["rows"]))
    return best, records


def sizes_text(designs):
    """The sizes file for {name: design}; each design names the command that wrote it."""
    def number(value):
        if isinstance(value, int):
            return str(value)
        text = f"{value:g}"
        return text if "." in text or "e" in text else text + ".0"

    def inline(table):
        return "{ " + ", ".join(f"{key} = {inline(value) if isinstance(value, dict) else number(value)}"
                                for key, value in table.items()) + " }"

    lines = ["# Written by python -m veelay.ota_sizing --write, each design by the command that it names; do not edit.",
             "# Read by veelay.blocks.ota for the layouts and the schematics of the OTAs.",
             "# Widths and lengths are in um and per finger; fingers are counted per device."]
    for name, design in designs.items():
        lines += ["", f"[{name}]", f'written_by = "{design.get("written_by", "")}"', f"ibias_ua = {number(design['ibias_ua'])}"]
        lines += [f"{part} = {inline(design[part])}" for part in ("bias", "pair", "load", "second", "rz", "cc")]
    return "\n".join(lines) + "\n"


def report(name, results, rows, log=print):
    log(f"{name}: worst figure of each condition over {len(results)} points")
    for figure, value, point, limit, slack in rows:
        log(f"  {figure:24} {value:9.2f} at {point:8} limit {limit:7.2f}  {'holds' if slack >= 0 else 'MISSED'}")
    log(f"  supply current at ff_hot {results['ff_hot']['idd_ua']:.2f} uA per OTA, IBIAS included")


def table(results, loops, log=print):
    """The loop figures of every point, one line each."""
    names = [f"{loop}_{figure}" for loop in loops for figure in ("settle_ns", "crossing_mhz", "pm_deg", "gm_db")]
    names += ["dc_gain_db", "flicker_uvrms", "headroom_v", "idd_ua", "ibias_ua"]
    log("point    " + " ".join(f"{name:>22}" for name in names))
    for point, found in results.items():
        if isinstance(found, str):
            log(f"{point:9}{found}")
        else:
            log(f"{point:9}" + " ".join(f"{found.get(name, float('nan')):22.2f}" for name in names))


def main():
    parser = argparse.ArgumentParser(prog="python -m veelay.ota_sizing",
                                     description="sizes the OTAs in the filter's loops at every point")
    parser.add_argument("--design", choices=list(DESIGNS), action="append", help="the designs to size; all by default")
    parser.add_argument("--trials", type=int, default=120)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--folder", type=Path, default=Path("build/ota_sizing"))
    parser.add_argument("--write", action="store_true", help=f"write the best sizes to {ota.SIZES_FILE.name}")
    parser.add_argument("--check", action="store_true", help="run the sizes of the file at every point, without a search")
    parser.add_argument("--near", type=float, help="refine: keep every size within this fraction of the file's")
    parser.add_argument("--sizes", type=Path, default=ota.SIZES_FILE, help="the sizes file that --check runs")
    args = parser.parse_args()
    names = args.design or list(DESIGNS)
    if args.sizes != ota.SIZES_FILE and not args.check:
        parser.error("--sizes goes with --check; the search always starts from and writes the committed sizes file")
    tables = tomllib.loads(args.sizes.read_text())

    chosen = dict(tables)
    if args.check:
        for name in names:
            design = tables.get(name) or tables["ota"]
            folder = args.folder / f"{name}_check"
            results = evaluate(design, folder, tuple(POINTS), DESIGNS[name], args.workers, extract(design, folder / "layout"))
            report(name, results, judge(results, DESIGNS[name]))
            table(results, DESIGNS[name])
        return

    def size(name):
        began = time.time()
        # A search starts from the first sizing of the starts file, so that it repeats from a clean
        # clone, and a refinement from the sizes file as the search left it.
        if args.near:
            start, starts = tables[name], []
        else:
            start, *starts = tomllib.loads(STARTS.read_text())[name]
            start = dict(start, written_by="")
        best, records = optimise(name, start, args.trials, args.seed, args.workers, args.folder, starts=starts,
                                 near=args.near)
        # the chosen sizing is run again at every point, so that its figures are complete
        folder = args.folder / f"{name}_best"
        results = evaluate(best["design"], folder, tuple(POINTS), DESIGNS[name], args.workers,
                           extract(best["design"], folder / "layout"))
        return best, records, results, time.time() - began

    # the designs are searched side by side, each with its own workers
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(names)) as pool:
        outcomes = dict(zip(names, pool.map(size, names)))
    for name, (best, records, results, seconds) in outcomes.items():
        cpu = [record["cpu"] for record in records]
        print(f"{name}: {len(records)} trials in {seconds:.0f} s, {sum(cpu) / len(cpu):.0f} s of ngspice CPU per trial, "
              f"best trial {best['trial']}")
        report(name, results, judge(results, DESIGNS[name]))
        table(results, DESIGNS[name])
        chosen[name] = best["design"]

    if args.write:
        # read again, since another search may have written its design meanwhile
        tables = tomllib.loads(ota.SIZES_FILE.read_text())
        for name in names:
            command = f"python -m veelay.ota_sizing --design {name} --trials {args.trials} --seed {args.seed}"
            if args.near:
                # a refinement starts from the file as the search before it left it
                command = f"{tables[name].get('written_by', '')}, then {command} --near {args.near:g}"
            tables[name] = dict(chosen[name], written_by=command + " --write")
        ota.SIZES_FILE.write_text(sizes_text(tables))
        print(f"wrote {ota.SIZES_FILE}")


if __name__ == "__main__":
    main()
