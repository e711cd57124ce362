"""Sizing of the OTAs in the filter's own loops: the conditions, their judgement over the points, and the optimiser."""

import argparse
import concurrent.futures
import copy
import json
import math
import os
import shutil
import time
import tomllib
from pathlib import Path

from . import bias_law, ota_loops
from .blocks import ota
from .ota_current import TARGET_NS
from .measurements import EvaluationError
from .ota_loops import DESIGNS, LOOPS, POINTS

FC = 5.6448e6
# 45 percent duty less 2 ns of non-overlap
SHORT_PHASE = 0.45 / FC - 2e-9
# the search holds the loops to 10 percent under the short phase, the margin of the least-current table
SETTLE_NS = TARGET_NS
PHASE_MARGIN = 70.0
# Finite gain takes (1 + sum of the input capacitors / feedback capacitor) / A off each OTA's charge
# transfer, about 1.2 / A in every loop. A quarter of model_match's 0.2 dB (0.58 percent) then needs
# 46 dB; the search keeps 50 dB over the whole swing in each loop's own load. The thesis's 60 dB
# stays a stretch row, and the notch depth and THD are judged by their own benches.
DC_GAIN = 50.0
FLICKER = 9e-6
COMMON_MODE_MARGIN = 0.05
GAIN_MARGIN = 10.0
# the OTAs whose input flicker is held, since OA2's low-frequency gain to the output is near zero
QUIET = ("oa1", "deglitcher")

# judgement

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
        rows += [(f"{loop}_settle_ns", "max", SETTLE_NS, None),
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

# the points run first; the rest are run only for a sizing that holds every condition there
FIRST = ("ss_cold", "ff_hot")


def peak(points=POINTS):
    """The point where the law gives its most current, at which a sizing's supply is judged."""
    coefficient, _ = bias_law.read_law()
    return max(points, key=lambda point: bias_law.mim_shape(points[point][2], points[point][1], coefficient))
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
    """(results, judged rows, supply current in uA at the law's peak), the remaining points run only after FIRST holds.

    The loops run on the OTA extracted from the design's layout.
    """
    try:
        extracted = ota_loops.extract(design, Path(folder) / "layout")
    except (EvaluationError, ValueError) as error:
        return {point: str(error) for point in FIRST}, None, None
    first = FIRST + tuple(point for point in (peak(),) if point not in FIRST)
    results = ota_loops.evaluate(design, folder, first, loops, workers, extracted)
    try:
        rows = judge(results, loops)
    except EvaluationError:
        return results, None, None
    if all(row[4] >= 0 for row in rows):
        rest = tuple(point for point in POINTS if point not in first)
        results.update(ota_loops.evaluate(design, folder, rest, loops, workers, extracted))
        try:
            rows = judge(results, loops)
        except EvaluationError:
            return results, None, None
    return results, rows, results[peak()]["idd_ua"]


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
        log(f"{name} trial {trial.number}: {state}, {current if current is None else round(current, 2)} uA at {peak()}, "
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
    point = peak()
    log(f"  supply current at {point} {results[point]['idd_ua']:.2f} uA per OTA, IBIAS included")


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
            # the committed sizes run at the law's current, another file at its own
            if args.sizes == ota.SIZES_FILE:
                design = bias_law.biased(name, design)
            folder = args.folder / f"{name}_check"
            extracted = ota_loops.extract(design, folder / "layout")
            results = ota_loops.evaluate(design, folder, tuple(POINTS), DESIGNS[name], args.workers, extracted)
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
        results = ota_loops.evaluate(best["design"], folder, tuple(POINTS), DESIGNS[name], args.workers,
                                     ota_loops.extract(best["design"], folder / "layout"))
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
