"""The OTA in each of the filter's loops: the decks of its settling, its loop gain and its open loop, and their runs at a point."""

import argparse
import concurrent.futures
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import bias_law, geometry as geo, measurements, resistor_tc, spice
from .blocks import ota
from .filter import plan
from .measurements import EvaluationError, NotSettled

ROOT = Path(__file__).resolve().parent.parent
TGATE = ROOT / "cells" / "tgate.spice"
NSWITCH = ROOT / "cells" / "nswitch.spice"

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
VIN_CHANGE = 8e-9
# the two settle runs of a loop, whose signals step the output up and down
STEPS = ((1, "up"), (-1, "down"))
# the settling time given in the search to a run that has not settled by its end, in ns
UNSETTLED = 1.5 * WINDOW * 1e9

LOOPS = ("oa1", "oa2", "deglitcher")
# the points of the OTA rows, then the crossings of ss and ff with the passives of the other
POINTS = {
    "tt_m40": ("tt", -40, "nom"), "tt_125": ("tt", 125, "nom"),
    "ss_cold": ("ss", -40, "high"), "ss_125_high": ("ss", 125, "high"),
    "ff_m40_low": ("ff", -40, "low"), "ff_hot": ("ff", 125, "low"),
    "ss_m40_low": ("ss", -40, "low"), "ss_125_low": ("ss", 125, "low"),
    "ff_m40_high": ("ff", -40, "high"), "ff_125_high": ("ff", 125, "high"),
}

# the loops that each design of the sizes file serves
# OA2 has a design of its own, since its flicker noise reaches the output with a gain near zero and
# its mirror can be small and fast
DESIGNS = {"ota": ("oa1",), "ota2": ("oa2",), "ota_deglitcher": ("deglitcher",)}



# passives

def resistor_factor(passives, temperature):
    """Body length of res_xhigh_po over the drawn one, which gives the kit's declared coefficient at temperature."""
    sheet, tc1, tc2, tnom = resistor_tc.combined(spice.kit_folder().parent.parent.parent, passives)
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
    lines = [f"xota{x} quiet inn{x} {out} ibias{x} vss vdd vss ota", f"iref{x} ibias{x} vss {{ibias}}"]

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
             TGATE.read_text(), NSWITCH.read_text()]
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
    lines = [f"loop gain of {loop}", model, f".param ibias={ibias:.6g}", netlist, TGATE.read_text(), NSWITCH.read_text()]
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
                      f"xota{x} inp{x} inn{x} out{x} ibias{x} vss vdd{x} vss ota",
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


# one evaluation

def run_settle(folder, loop, netlist, model, caps, ibias):
    """Settling time in ns of the slower of a step up and a step down.

    The switches inject charge of one sign whichever way the signal goes, so it adds to one step's tail
    and takes from the other's. Each step is counted from the output just before the switches close.
    """
    times = []
    for sign, name in STEPS:
        (folder / name).mkdir(parents=True, exist_ok=True)
        spice.run(folder / name, "settle", settle_deck(loop, netlist, model, caps, ibias, sign))
        _, data = measurements.read_table(folder / name / "settle.txt", 2)
        times.append(measurements.settling_time(data[:, 0], data[:, 1], PREVIOUS + GAP) * 1e9)
    return max(times)


def run_loop_gain(folder, loop, netlist, model, caps, ibias):
    """(crossover in MHz, phase margin in degrees, gain margin in dB) of one loop."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(folder, "loop", loop_gain_deck(loop, netlist, model, caps, ibias))
    # frequency, then the real and imaginary parts of each vector
    _, data = measurements.read_table(folder / "loop.txt", 9)
    crossing, phase_margin, gain_margin = measurements.margin(data[:, 0], measurements.tian(*(measurements.complex_columns(data, 1 + 2 * k) for k in range(4))))
    return crossing / 1e6, phase_margin, gain_margin


def run_open_loop(folder, netlist, model, ibias, loops=LOOPS, probes=True):
    """Open-loop figures; the DC gain is the least over the swing with the loads of the loops given."""
    folder.mkdir(parents=True, exist_ok=True)
    text, levels = open_loop_deck(netlist, model, ibias, probes)
    log = spice.run(folder, "open_loop", text)
    found = {name: spice.figure(log, name) for name in ("idd_ua", "flicker_uvrms", "noise_uvrms")}

    # the tail and the pair in saturation at VCMI, with margin
    if probes:
        for device in ("xm1", "xm2", "xm5"):
            vds, vdsat = (abs(spice.figure(log, f"{device}_{quantity}")) for quantity in ("vds", "vdsat"))
            found[f"{device}_headroom_v"] = vds - vdsat
        found["headroom_v"] = min(found[f"{device}_headroom_v"] for device in ("xm1", "xm2", "xm5"))
    loads = {"r"} if "deglitcher" in loops else set()
    if set(loops) - {"deglitcher"}:
        loads.add("")
    used = []
    for x in levels:
        found[f"gain{x}_db"] = spice.figure(log, f"gain{x}_db")
        if x[3:-1] in loads:
            used.append(found[f"gain{x}_db"])
    found["dc_gain_db"] = min(used)
    return found


def prepare(design, point, netlist=None, current=None):
    """(OTA netlist with Rz at its coefficient, IBIAS in A, resistor factor) of a design at a point.

    point is (process, temperature, passives), and netlist replaces the design's schematic. current, in A,
    replaces the bias law's, as the bias cell's running output does.
    """
    _, temperature, passives = point
    factor = resistor_factor(passives, temperature)
    subcircuit = netlist or ota.schematic(design)
    # an OTA whose Rz is a MOSFET in triode may hold no res_xhigh_po at all
    if RESISTOR.search(subcircuit):
        subcircuit = scale_resistors(subcircuit, factor)
    if current is None:
        current = bias_law.current(design["ibias_ua"] * 1e-6, passives, temperature)
    return subcircuit, current, factor


def evaluate_point(design, point, folder, netlist=None, loops=LOOPS, model=None, current=None):
    """Figures of one design at one point, a name of POINTS or (process, temperature, passives).

    netlist replaces the schematic of the design, as an extracted OTA does, model replaces the
    model lines of the point, as signoff's header does, and current the law's IBIAS.
    """
    process, temperature, passives = POINTS[point] if isinstance(point, str) else point
    model = model or spice.header(process, temperature, passives)
    subcircuit, ibias, _ = prepare(design, (process, temperature, passives), netlist, current)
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

def runs(design, point, loops=LOOPS, extracted=None):
    """[(folder under the point's, name of its figures, run function, arguments after the folder)] of one point.

    point is a name of POINTS or (process, temperature, passives). The loops run on extracted where
    it is given and on the schematic otherwise; the open loop runs on the schematic, whose devices
    keep the names that the headroom probes read.
    """
    point = POINTS[point] if isinstance(point, str) else point
    schematic = ota.schematic(design)
    model = spice.header(*point)
    netlist, ibias, _ = prepare(design, point, extracted or schematic)
    caps = plan_capacitors()
    found = []
    for loop in loops:
        found.append((loop, f"{loop}_settle_ns", run_settle, (loop, netlist, model, caps, ibias)))
        found.append((f"{loop}_loop", loop, run_loop_gain, (loop, netlist, model, caps, ibias)))
    found.append(("open_loop", None, run_open_loop, (prepare(design, point, schematic)[0], model, ibias, loops)))
    return found


def evaluate(design, folder, points=tuple(POINTS), loops=LOOPS, workers=1, extracted=None):
    """{point: figures} of one design, the runs of every point in one pool of workers.

    extracted is the OTA extracted from the design's layout, which the loops run on where it is
    given (runs). A point whose runs fail has its first error as text in place of figures.
    """
    folder = Path(folder)
    tasks = [(point, name, function, (folder / point / part, *arguments))
             for point in points for part, name, function, arguments in runs(design, point, loops, extracted)]

    def one(task):
        point, name, function, arguments = task
        try:
            return function(*arguments)
        except NotSettled:
            # longer than the run, which is enough to rank the sizing as too slow
            return UNSETTLED
        except (EvaluationError, spice.SimulationError, ValueError) as error:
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


# decks to run by hand

def write_decks(design, point, folder, loops=LOOPS, extracted=None):
    """Writes the decks that evaluate runs for one design at one point, each in its own folder.

    point is a name of POINTS or (process, temperature, passives). The folders are those of
    evaluate under the point's folder, and each holds the .spiceinit of its run, so that
    `ngspice -b NAME.sp` there repeats the run. Returns the decks' paths.
    """
    folder = Path(folder)
    written = []
    for part, _, function, arguments in runs(design, point, loops, extracted):
        if function is run_settle:
            written += [spice.write(folder / part / name, "settle", settle_deck(*arguments, sign)) for sign, name in STEPS]
        elif function is run_loop_gain:
            written.append(spice.write(folder / part, "loop", loop_gain_deck(*arguments)))
        else:
            netlist, model, ibias, _ = arguments
            written.append(spice.write(folder / part, "open_loop", open_loop_deck(netlist, model, ibias)[0]))
    return written


def point_of(text):
    """A point given as a name of POINTS or as process,temperature,passives (ss,125,low)."""
    if text in POINTS:
        return text
    parts = text.split(",")
    if len(parts) != 3 or parts[0] not in ("tt", "ss", "ff", "sf", "fs") or parts[2] not in ("nom", "low", "high"):
        raise argparse.ArgumentTypeError(f"{text!r} is neither a point of {', '.join(POINTS)} nor process,temperature,passives")
    try:
        temperature = float(parts[1])
    except ValueError:
        raise argparse.ArgumentTypeError(f"the temperature of {text!r} is not a number") from None
    return parts[0], temperature, parts[2]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m veelay.ota_loops",
                                     description="writes the decks of a design's loops at one point, to run by hand with ngspice -b")
    parser.add_argument("--design", default="ota", choices=list(DESIGNS))
    parser.add_argument("--point", default="ss_cold", type=point_of,
                        help="a point of the sizing (ss_cold), or process,temperature,passives (ss,125,low)")
    parser.add_argument("--sizes", type=Path, default=ota.SIZES_FILE, help="the sizes file that holds the design")
    parser.add_argument("--schematic", action="store_true", help="run the loops on the schematic, not on the extracted layout")
    parser.add_argument("--folder", type=Path, help="where the decks go; build/decks/DESIGN_POINT by default")
    args = parser.parse_args(argv)
    name = args.point if isinstance(args.point, str) else "_".join(f"{part:g}" if isinstance(part, float) else part
                                                                   for part in args.point)
    folder = args.folder or Path("build/decks") / f"{args.design}_{name}"
    try:
        design = bias_law.biased(args.design, ota.read_sizes(args.sizes, args.design))
        extracted = None if args.schematic else extract(design, folder / "layout")
        written = write_decks(design, args.point, folder, DESIGNS[args.design], extracted)
    except (EvaluationError, spice.SimulationError, ValueError, OSError) as error:
        print(f"ota_loops: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"cd {path.parent} && ngspice -b {path.name}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
