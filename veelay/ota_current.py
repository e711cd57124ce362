"""The least bias current with which each OTA settles in its own loop, found by bisection at each point."""

import argparse
import concurrent.futures
import hashlib
import json
import math
import sys
from pathlib import Path

from . import bias_law, ota_loops, spice
from .blocks import ota
from .measurements import EvaluationError, NotSettled

TABLE_FILE = Path(__file__).with_name("ota_current.toml")

# 10 percent under the short phase of 77.7 ns
TARGET_NS = 69.9
MARGIN_DEG = 70.0
TOLERANCE = 0.01
# halvings of the first current, and climbing steps, before a point is given up
WIDENINGS = 3
STEP = 1.1
CLIMBS = 40
# climbing steps above the least current, three times it, in the search for the most
RISES = 12
# the short phase, 45 percent of the 5.6448 MHz period less 2 ns of non-overlap, which the settle rows hold
ROW_SETTLE_NS = (0.45 / 5.6448e6 - 2e-9) * 1e9

POINTS = ota_loops.POINTS
ROW_POINTS = bias_law.ROW_POINTS


FIGURES = ("ibias_ua", "settle_ns", "below_ua", "below_ns", "idd_ua", "margin_ua", "margin_deg")


class BisectionError(EvaluationError):
    pass


class AlwaysHolds(BisectionError):
    pass


class NeverHolds(BisectionError):
    pass


def narrow(holds, failing, passing, tolerance):
    """(passing, failing) currents within the relative tolerance, bisected on the logarithm from a pair."""
    steps = math.ceil(math.log2(abs(math.log(passing / failing)) / math.log(1 + tolerance)))
    for _ in range(steps):
        middle = math.sqrt(failing * passing)
        if holds(middle):
            passing = middle
        else:
            failing = middle
    return passing, failing


def least_current(settles, start, tolerance=TOLERANCE, widenings=WIDENINGS, step=STEP, climbs=CLIMBS):
    """(least current that settles, the current below it that does not), within a relative tolerance.

    The search starts at start / 2, halves it while it settles (at most widenings times), then
    climbs by the factor step until a current settles (at most climbs steps) and bisects the last
    step on the logarithm of the current. The climb finds the least current even where settling
    is lost again at higher currents, as it is where a zero moves past the output pole.
    """
    if not (math.isfinite(start) and start > 0):
        raise BisectionError(f"the first current {start!r} is not a positive number")
    if not 0 < tolerance < step - 1:
        raise BisectionError(f"the tolerance {tolerance!r} is not between 0 and the climbing step")
    low = start / 2
    for _ in range(widenings):
        if not settles(low):
            break
        low /= 2
    else:
        if settles(low):
            raise AlwaysHolds(f"the loop settles even at {low:.4g}")

    for _ in range(climbs):
        high = low * step
        if settles(high):
            break
        low = high
    else:
        raise NeverHolds(f"the loop does not settle up to {low:.4g}")

    return narrow(settles, low, high, tolerance)


def greatest_current(holds, start, tolerance=TOLERANCE, step=STEP, climbs=RISES):
    """(greatest current that holds, the current above it that does not), climbing from start by the factor step.

    The first is infinite where every current of the climb holds. A start that does not hold fails.
    """
    if not (math.isfinite(start) and start > 0):
        raise BisectionError(f"the first current {start!r} is not a positive number")
    if not holds(start):
        raise NeverHolds(f"the rows do not hold at the start, {start:.4g}")
    low = start
    for _ in range(climbs):
        high = low * step
        if not holds(high):
            break
        low = high
    else:
        return math.inf, math.inf
    return narrow(holds, high, low, tolerance)


def fingerprint(design):
    """A digest of a design's sizes, which tells a table made for other sizes; the current is not a size."""
    sizes = {key: value for key, value in design.items() if key not in ("written_by", "ibias_ua")}
    return hashlib.sha256(json.dumps(sizes, sort_keys=True).encode()).hexdigest()[:16]


# one design at one point

def find(design, loops, point, folder, extracted, target=TARGET_NS, margin=MARGIN_DEG, most=False):
    """Least IBIAS at a point, with its settling time, the settling just below it and the supply, and the
    least IBIAS above it that holds the phase margin.

    margin_ua is 0 where the margin holds at the settling current, and infinite where no current up to
    the end of the climb holds it; margin_deg is then the best margin seen. With most, most_ua is the
    greatest IBIAS up to which the rows hold (infinite up to three times the least, 0 for none).
    """
    process, temperature, passives = point
    model = spice.header(process, temperature, passives)
    netlist, start, _ = ota_loops.prepare(design, point, extracted)
    caps = ota_loops.plan_capacitors()
    folder = Path(folder)
    settled = {}

    def settle(current):
        if current in settled:
            return settled[current] <= target
        run = folder / f"i{len(settled):02d}"
        try:
            times = [ota_loops.run_settle(run / loop, loop, netlist, model, caps, current) for loop in loops]
        except NotSettled:
            times = [math.inf]
        settled[current] = max(times)
        return settled[current] <= target

    high, low = least_current(settle, start)
    supply = ota_loops.run_open_loop(folder / "open_loop", netlist, model, high, loops, probes=False)
    found = {"ibias_ua": high * 1e6, "settle_ns": settled[high], "below_ua": low * 1e6, "below_ns": settled[low],
             "idd_ua": supply["idd_ua"]}

    # the phase margin where it needs more current than the settling
    margins = {}

    def holds(current):
        if current not in margins:
            margins[current] = min(ota_loops.run_loop_gain(folder / f"m{len(margins):02d}" / loop, loop, netlist, model,
                                                           caps, current)[1] for loop in loops)
        return margins[current] >= margin

    if holds(high):
        found.update(margin_ua=0.0, margin_deg=margins[high])
    else:
        try:
            least, _ = least_current(holds, 2 * high)
            found.update(margin_ua=least * 1e6, margin_deg=margins[least])
        except NeverHolds:
            found.update(margin_ua=math.inf, margin_deg=max(margins.values()))

    # the most current up to which the rows still hold, settling within the short phase and the margin
    # where it holds at the least current
    if most:
        bottom = found["margin_ua"] * 1e-6 if 0 < found["margin_ua"] < math.inf else high
        kept = holds(bottom)

        def rows(current):
            settle(current)
            return settled[current] <= ROW_SETTLE_NS and (not kept or holds(current))

        try:
            found["most_ua"] = greatest_current(rows, bottom)[0] * 1e6
        except NeverHolds:
            found["most_ua"] = 0.0
    found["steps"] = len(settled) + len(margins)
    return found


def tabulate(names, points, folder, workers, sizes=ota.SIZES_FILE, log=print):
    """{design: {point: figures}} for the designs, every design and point a task of one pool."""
    designs = {name: ota.read_sizes(sizes, name) for name in names}
    extracted = {}
    for name, design in designs.items():
        extracted[name] = ota_loops.extract(design, Path(folder) / name / "layout")

    def one(task):
        name, point = task
        found = find(designs[name], ota_loops.DESIGNS[name], POINTS[point], Path(folder) / name / point, extracted[name],
                     most=point in ROW_POINTS)
        log(f"{name} {point}: {found['ibias_ua']:.3f} uA, {found['settle_ns']:.2f} ns, margin {found['margin_ua']:.3f} uA "
            f"{found['margin_deg']:.1f} deg, most {found.get('most_ua', math.nan):.3f} uA, {found['steps']} runs")
        return found

    tasks = [(name, point) for name in names for point in points]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(one, tasks))
    table = {name: {"sizes": fingerprint(design)} for name, design in designs.items()}
    for (name, point), found in zip(tasks, outcomes):
        table[name][point] = found
    return table


# the table file

def table_text(table, command):
    lines = [f"# Written by {command}; do not edit.",
             f"# Least IBIAS (uA) that settles each OTA's loop within {TARGET_NS:g} ns, found by bisection to "
             f"{TOLERANCE * 100:g} percent; below_ua does not settle.",
             "# idd_ua is the OTA's supply current at ibias_ua. margin_ua is the least IBIAS above it that holds",
             f"# {MARGIN_DEG:g} degrees of phase margin (0 where ibias_ua does, inf where none up to the search's end does),",
             "# and margin_deg the margin there (the best seen where none holds). At the points of the rows, most_ua",
             f"# is the greatest IBIAS up to which the loop settles within {ROW_SETTLE_NS:.2f} ns and, where it holds",
             "# at the least current, keeps the margin (inf up to three times the least, 0 for none)."]
    for name, points in table.items():
        lines += ["", f"[{name}]", f'sizes = "{points["sizes"]}"']
        for point, found in points.items():
            if point == "sizes":
                continue
            process, temperature, passives = POINTS[point]
            lines.append(f'{point} = {{ process = "{process}", temperature = {temperature}, passives = "{passives}", '
                         + ", ".join(f"{key} = {found[key]:.4f}" for key in FIGURES + ("most_ua",) if key in found)
                         + " }")
    return "\n".join(lines) + "\n"


def read_table(path=TABLE_FILE, sizes=ota.SIZES_FILE):
    """{design: {point: figures}} of the table file, checked against the points and the sizes file."""
    tables = bias_law.read_toml(path, EvaluationError, "least-current table")
    if not tables:
        raise EvaluationError(f"{path} holds no design")
    found = {}
    for name, points in tables.items():
        if name not in ota_loops.DESIGNS:
            raise EvaluationError(f"{path} holds an unknown design {name}")
        if points.get("sizes") != fingerprint(ota.read_sizes(sizes, name)):
            raise EvaluationError(f"{path} [{name}] was made for other sizes; run python -m veelay.ota_current --write again")
        missing = [point for point in POINTS if point not in points]
        if missing:
            raise EvaluationError(f"{path} [{name}] has no {', '.join(missing)}")
        found[name] = {}
        for point in POINTS:
            figures = points[point]
            if (figures.get("process"), figures.get("temperature"), figures.get("passives")) != POINTS[point]:
                raise EvaluationError(f"{path} [{name}] {point} is not at {POINTS[point]}")
            for key in FIGURES:
                value = figures.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                    raise EvaluationError(f"{path} [{name}] {point}: {key} = {value!r} is not a number")
                if key != "margin_ua" and (not math.isfinite(value) or value <= 0):
                    raise EvaluationError(f"{path} [{name}] {point}: {key} = {value!r} is not a positive number")
            margin_ua, margin_deg = figures["margin_ua"], figures["margin_deg"]
            if margin_ua == 0:
                consistent = margin_deg >= MARGIN_DEG
            elif math.isinf(margin_ua):
                consistent = margin_ua > 0 and margin_deg < MARGIN_DEG
            else:
                consistent = margin_ua > figures["ibias_ua"] and margin_deg >= MARGIN_DEG
            if not consistent:
                raise EvaluationError(f"{path} [{name}] {point}: a margin of {margin_deg!r} degrees does not go with "
                                      f"margin_ua = {margin_ua!r}")
            if point in ROW_POINTS:
                value = figures.get("most_ua")
                if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value) or value < 0 \
                        or 0 < value < figures["ibias_ua"]:
                    raise EvaluationError(f"{path} [{name}] {point}: most_ua = {value!r} is not a current above the least")
                found_most = float(value)
            if figures["settle_ns"] > TARGET_NS or figures["below_ns"] <= TARGET_NS or figures["below_ua"] >= figures["ibias_ua"]:
                raise EvaluationError(f"{path} [{name}] {point} does not bracket {TARGET_NS:g} ns")
            found[name][point] = {key: float(figures[key]) for key in FIGURES}
            if point in ROW_POINTS:
                found[name][point]["most_ua"] = found_most
    return found


def report(table, log=print):
    names = list(table)
    log("point        " + "".join(f"{name + ' uA':>18}{'ns':>7}{'idd uA':>8}{'pm uA':>8}{'deg':>6}{'most':>8}" for name in names)
        + f"{'idd sum':>9}")
    for point in table[names[0]]:
        row = "".join(f"{table[name][point]['ibias_ua']:18.3f}{table[name][point]['settle_ns']:7.2f}"
                      f"{table[name][point]['idd_ua']:8.1f}{table[name][point]['margin_ua']:8.3f}"
                      f"{table[name][point]['margin_deg']:6.1f}{table[name][point].get('most_ua', math.nan):8.3f}"
                      for name in names)
        log(f"{point:13}{row}{sum(table[name][point]['idd_ua'] for name in names):9.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m veelay.ota_current",
                                     description="least IBIAS of each OTA that settles its loop at every point")
    parser.add_argument("--design", choices=list(ota_loops.DESIGNS), action="append", help="all designs by default")
    parser.add_argument("--point", choices=list(POINTS), action="append", help="all points by default")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=Path("build/ota_current"))
    parser.add_argument("--write", action="store_true", help=f"write the table to {TABLE_FILE.name}")
    args = parser.parse_args(argv)
    names, points = args.design or list(ota_loops.DESIGNS), args.point or list(POINTS)
    if args.write and (args.design or args.point):
        parser.error("--write needs every design and point")
    try:
        table = tabulate(names, points, args.folder, args.workers, log=lambda text: print(text, flush=True))
    except (EvaluationError, spice.SimulationError, ValueError, OSError) as error:
        print(f"ota_current: {error}", file=sys.stderr)
        return 1
    report({name: {point: table[name][point] for point in points} for name in names})
    if args.write:
        TABLE_FILE.write_text(table_text(table, "python -m veelay.ota_current --write"))
        print(f"wrote {TABLE_FILE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
