"""Centroid error and extracted capacitance of each capacitor of a MIM array, against the capacitor plan."""

import argparse
import dataclasses
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from . import layout_check, spice
from . import tech
from .filter import plan as cap_plan
from .primitives import cap_array

# one grid step
CENTROID_LIMIT = 0.005
# A ratio off by 0.5 percent moves the DC gain -C11/C12 by 0.04 dB.
RATIO_TOLERANCE = 0.005
# The MIM devices of the extracted netlist, through the kit's model, against count x unit_nom_ff of the plan.
# One unit more or less of C11 is 12.5 percent, and dW taken off instead of added is 15 percent at 3.71 um.
MIM_TOLERANCE = 0.01
FREQUENCY = 1e6
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


class ReportError(Exception):
    """An input that cannot be read or measured."""


@dataclasses.dataclass
class Centroid:
    units: int
    dx: float
    dy: float

    @property
    def error(self):
        return math.hypot(self.dx, self.dy)


@dataclasses.dataclass
class Capacitance:
    total: float
    mim: float


def centroids(units, counts):
    """({capacitor: Centroid} in um against the centre of all units, number of dummies) from mim_units()."""
    if not units:
        raise ReportError("the layout holds no capm")
    plates = {(cap_array.top_port(name), cap_array.bottom_port(name)): name for name in counts}
    found = {name: [] for name in counts}
    dummies = 0
    for unit in units:
        if unit.shorted:
            dummies += 1
            continue
        name = plates.get((unit.top, unit.bottom))
        if name is None:
            where = unit.box.center()
            raise ReportError(f"the unit at ({where.x:.3f}, {where.y:.3f}) has its plates on {unit.top} and {unit.bottom}, "
                              "which belong to no one capacitor of the group")
        found[name].append(unit.box.center())
    outline = db.DBox()
    for unit in units:
        outline += unit.box
    centre = outline.center()
    result = {}
    for name, points in found.items():
        if not points:
            result[name] = Centroid(0, math.nan, math.nan)
            continue
        dx = sum(point.x for point in points) / len(points) - centre.x
        dy = sum(point.y for point in points) / len(points) - centre.y
        # rounding below the database unit, and + 0.0, keep a centred array from printing -0.0000
        result[name] = Centroid(len(points), round(dx, 6) + 0.0, round(dy, 6) + 0.0)
    return result, dummies


def read_netlist(path, counts):
    """(subcircuit name, ports, text) of an extracted netlist that has both plates of every capacitor as ports."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    match = re.search(r"^\.subckt\s+(\S+)((?:[ \t]+\S+)*)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if match is None or not re.search(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise ReportError(f"{path}: not a SPICE subcircuit")
    name, ports = match.group(1), match.group(2).split()
    missing = [port for capacitor in counts for port in (cap_array.top_port(capacitor), cap_array.bottom_port(capacitor))
               if port not in ports]
    if missing:
        raise ReportError(f"{path}: the subcircuit {name} has no port {', '.join(missing)}")
    if tech.MIM not in text:
        raise ReportError(f"{path}: the subcircuit {name} holds no {tech.MIM}")
    return name, ports, text


def without_wiring(text, name):
    """The netlist text with its capacitors (C lines) left out and the subcircuit renamed."""
    kept = [line for line in text.splitlines() if not re.match(r"^\s*c", line, re.IGNORECASE)]
    renamed = "\n".join(kept)
    renamed = re.sub(rf"^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{name}_mim", renamed, flags=re.MULTILINE | re.IGNORECASE)
    return re.sub(rf"^(\.ends\s+){re.escape(name)}\b", rf"\g<1>{name}_mim", renamed, flags=re.MULTILINE | re.IGNORECASE)


def deck(netlist_text, name, ports, counts, library):
    """An ngspice deck that prints the capacitance between the plates of each capacitor, with and without wiring.

    Every port is held by its own source. The top plate's source alone carries 1 V of AC, so the current into the
    bottom plate's source is j w C of that pair and nothing else.
    """
    lines = [f"{name}: capacitance between the plates of each capacitor", f".lib {library} tt", "",
             netlist_text.strip(), "", without_wiring(netlist_text, name).strip(), ""]
    for variant, cell in (("full", name), ("mim", f"{name}_mim")):
        lines.append(f"X{variant} {' '.join(f'{variant}_{port}' for port in ports)} {cell}")
        lines += [f"V{variant}_{port} {variant}_{port} 0 dc 0 ac 0" for port in ports]
    lines += ["", ".control", "set num_threads=1"]
    for capacitor in counts:
        top, bottom = cap_array.top_port(capacitor), cap_array.bottom_port(capacitor)
        lines += [f"alter v{variant}_{top} acmag=1" for variant in ("full", "mim")]
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for variant in ("full", "mim"):
            lines.append(f"let c_{variant}_{capacitor} = imag(i(v{variant}_{bottom})) / (2 * pi * {FREQUENCY:g})")
            lines.append(f"print c_{variant}_{capacitor}")
        lines += [f"alter v{variant}_{top} acmag=0" for variant in ("full", "mim")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitances(netlist, counts, pdk_root=None):
    """{capacitor: Capacitance in F} of an extracted netlist, simulated by ngspice with the kit's models at tt."""
    name, ports, text = read_netlist(netlist, counts)
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ReportError("PDK_ROOT is not set, so the kit's models cannot be read")
    library = Path(pdk_root) / KIT_LIBRARY
    if not library.is_file():
        raise ReportError(f"{library}: no such file")
    with tempfile.TemporaryDirectory(prefix="cap_report_") as folder:
        try:
            output = spice.run(folder, "capacitance", deck(text, name, ports, counts, library))
        except spice.SimulationError as error:
            raise ReportError(f"ngspice did not measure the capacitors of {netlist}: {error}") from None
    values = {key: float(value) for key, value in re.findall(r"^(c_\w+)\s*=\s*(\S+)", output, re.MULTILINE)}
    result = {}
    for capacitor in counts:
        keys = (f"c_full_{capacitor}".lower(), f"c_mim_{capacitor}".lower())
        if any(k not in values for k in keys):
            raise ReportError(f"ngspice did not measure {capacitor} in {netlist}")
        result[capacitor] = Capacitance(*(values[k] for k in keys))
    return result


def reference_of(group, counts):
    return cap_plan.SMALLEST.get(group) if cap_plan.SMALLEST.get(group) in counts else min(counts, key=counts.get)


def judge(entry, reference, found, caps):
    """(lines of the report, problems) for {capacitor: Centroid} and {capacitor: Capacitance}."""
    counts, unit = entry["counts"], entry["unit_nom_ff"] * 1e-15
    lines, problems = [], []

    # centroids
    lines.append(f"{'capacitor':<10}{'units':>6}{'plan':>6}{'dx um':>9}{'dy um':>9}{'error um':>10}")
    for name, count in counts.items():
        centroid = found[name]
        lines.append(f"{name:<10}{centroid.units:>6}{count:>6}{centroid.dx:>9.4f}{centroid.dy:>9.4f}{centroid.error:>10.4f}")
        if centroid.units != count:
            problems.append(f"{name} has {centroid.units} units in the layout against {count} in the plan")
        elif not centroid.error <= CENTROID_LIMIT:
            problems.append(f"the centroid of {name} is {centroid.error:.4f} um from the array centre, over {CENTROID_LIMIT} um")
    worst = max(counts, key=lambda name: (found[name].error if found[name].units else math.inf))
    lines.append(f"worst centroid error: {worst}, {found[worst].error:.4f} um (limit {CENTROID_LIMIT} um)")
    lines.append("")

    # capacitance
    lines.append(f"{'capacitor':<10}{'extracted fF':>14}{'MIM fF':>10}{'plan fF':>10}{'MIM/plan':>10}{'extracted/plan':>16}")
    for name, count in counts.items():
        planned = count * unit
        value = caps[name]
        lines.append(f"{name:<10}{value.total * 1e15:>14.2f}{value.mim * 1e15:>10.2f}{planned * 1e15:>10.2f}"
                     f"{100 * (value.mim / planned - 1):>+9.3f}%{100 * (value.total / planned - 1):>+15.3f}%")
        if not abs(value.mim / planned - 1) <= MIM_TOLERANCE:
            problems.append(f"the MIM devices of {name} give {value.mim * 1e15:.2f} fF against {planned * 1e15:.2f} fF "
                            f"of the plan, over {100 * MIM_TOLERANCE:g} percent apart")
    lines.append("")

    # ratios
    lines.append(f"{'ratio':<12}{'extracted':>11}{'plan':>11}{'error':>10}")
    errors = {}
    for name, count in counts.items():
        if name == reference:
            continue
        ratio = caps[name].total / caps[reference].total
        planned = count / counts[reference]
        errors[name] = ratio / planned - 1
        lines.append(f"{name + '/' + reference:<12}{ratio:>11.4f}{planned:>11.4f}{100 * errors[name]:>+9.3f}%")
        if not abs(errors[name]) <= RATIO_TOLERANCE:
            problems.append(f"{name}/{reference} is {ratio:.4f} against {planned:.4f} of the plan, "
                            f"{100 * errors[name]:+.3f} percent, over {100 * RATIO_TOLERANCE:g} percent")
    if errors:
        worst = max(errors, key=lambda name: abs(errors[name]))
        lines.append(f"worst ratio error: {worst}/{reference}, {100 * errors[worst]:+.3f}% (limit {100 * RATIO_TOLERANCE:g}%)")
    return lines, problems


def report(gds, netlist, group, plan_path=cap_plan.PLAN):
    """(lines, problems) of the array in gds and its extracted netlist for one group of the plan."""
    groups = cap_plan.read(plan_path)
    if group not in groups:
        raise ReportError(f"the plan has no group {group}; it has {', '.join(groups)}")
    entry = groups[group]
    counts = entry["counts"]
    try:
        units = layout_check.mim_units(gds)
    except layout_check.LayoutError as error:
        raise ReportError(str(error)) from None
    found, dummies = centroids(units, counts)
    caps = capacitances(netlist, counts)
    head = [f"{Path(gds).name}: group {group} of the plan, units of {entry['side_um']:.2f} um "
            f"({entry['unit_nom_ff']:.3f} fF at nom), {len(units)} units of which {dummies} are dummies",
            f"capacitance at tt and {FREQUENCY / 1e6:g} MHz from {netlist}", ""]
    lines, problems = judge(entry, reference_of(group, counts), found, caps)
    return head + lines, problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m veelay.cap_report", description=(
        "Prints the centroid error of each capacitor of a MIM array from its GDS, and its capacitance from the "
        "extracted netlist, against the capacitor plan."))
    parser.add_argument("gds", type=Path)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--group", default="oa1")
    parser.add_argument("--plan", type=Path, default=cap_plan.PLAN)
    args = parser.parse_args(argv)
    try:
        lines, problems = report(args.gds, args.netlist, args.group, args.plan)
    except (ReportError, FileNotFoundError, ValueError) as error:
        print(f"FAIL {error}")
        return 1
    print("\n".join(lines))
    print()
    for problem in problems:
        print(f"FAIL {problem}")
    print(f"cap report: {'FAIL' if problems else 'pass'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
