"""Mismatch of each OTA's tail and second-stage currents, from the bias cell's NMOS mirror through the OTA's PMOS mirror."""

import argparse
import concurrent.futures
import copy
import math
import re
import statistics
import sys
import tempfile
from pathlib import Path

from . import bias_law, ota_loops, resistor_tc, spice
from .blocks import ota

ROOT = Path(__file__).resolve().parent.parent
FIGURES_FILE = ROOT / "veelay" / "bias_mismatch.toml"
COMMAND = "python -m veelay.bias_mismatch"

DESIGNS = tuple(ota_loops.DESIGNS)
POINTS = ("ss_cold", "ff_hot")
SAMPLES = 200
SEED = 1

# the bias cell's reference diode and each OTA's output device, alike, sizes per finger in um
BIAS_PAIR = {"width": 2.0, "length": 8.0, "fingers": 4}
# the enlarged pair keeps W/L, so its inversion level, and has four times the area
LARGE_PAIR = {"width": 4.0, "length": 16.0, "fingers": 4}

# drains of the tail (VCMI and the pair's |VGS|) and of the second-stage load (VREF)
TAIL = 0.9
OUT = ota_loops.VREF
BRANCHES = ("tail", "out")

# each copy of the chain: the bias cell's diode XMN1 and output device XMN2, then the OTA's mirror
CHAIN = {
    "XMN1": ("nref", "nref", "vss", "vss"),
    "XMN2": ("ibias", "nref", "vss", "vss"),
    "XM8": ("ibias", "ibias", "vdd", "vdd"),
    "XM5": ("tail", "ibias", "vdd", "vdd"),
    "XM7": ("out", "ibias", "vdd", "vdd"),
}
OUTPUTS = {"tail": "XM5", "out": "XM7"}

# 3 sigma of the tail current in percent above which the enlarged diode and pair are run
LIMIT = 5.0
# the Pelgrom estimate and the Monte Carlo sigma may differ by this factor at most
AGREEMENT = 2.0


# the chain

def devices(design, pair=BIAS_PAIR, ratio=1):
    """{instance of CHAIN: model and sizes} as ota.schematic writes them.

    The bias cell's pair is an NMOS mirror like the OTA's load, so its diode and its output device
    are the schematic's XM3 and XM4 with the pair's sizes, the output device at ratio times the
    diode's fingers.
    """
    def line(instance, **parts):
        found = re.search(rf"(?m)^{instance}(?: \S+){{4}} (sky130_fd_pr__\S+ .*)$", ota.schematic({**design, **parts}))
        if not found:
            raise ValueError(f"the schematic of the design has no {instance}")
        return found[1]

    return {"XMN1": line("XM3", load=pair), "XMN2": line("XM4", load={**pair, "fingers": pair["fingers"] * ratio}),
            "XM8": line("XM8"), "XM5": line("XM5"), "XM7": line("XM7")}


def deck(chain, point, reference, samples=1, seed=None):
    """The operating point of samples copies of the chain, reference in A into each bias cell's diode.

    With a seed every device draws its own mismatch. Without one, gm and the drain current of
    each device of the first copy are printed too.
    """
    if point not in POINTS:
        raise ValueError(f"there is no point {point!r} of {', '.join(POINTS)}")
    process, temperature, passives = ota_loops.POINTS[point]
    lines = [f"bias current mismatch, {samples} copies of the chain at {point}",
             spice.header(process, temperature, passives, seed), f"vdd vdd 0 {ota_loops.VDD:g}", "vss vss 0 0"]
    for k in range(samples):
        lines.append(f"iref_{k} vdd nref_{k} {reference:.6g}")
        for instance, nodes in CHAIN.items():
            named = " ".join(node if node in ("vdd", "vss") else f"{node}_{k}" for node in nodes)
            lines.append(f"{instance}_{k} {named} {chain[instance]}")
        lines += [f"vtail_{k} tail_{k} vss {TAIL:g}", f"vout_{k} out_{k} vss {OUT:g}"]

    lines += [".control", "op"]
    lines += [f"print i(vtail_{k}) i(vout_{k})" for k in range(samples)]
    if seed is None:
        for instance, line in chain.items():
            device = f"@m.{instance.lower()}_0.m{line.split()[0]}"
            lines += [f"let gm_{instance.lower()} = {device}[gm]", f"let id_{instance.lower()} = abs({device}[id])",
                      f"print gm_{instance.lower()} id_{instance.lower()}"]
    return "\n".join(lines + [".endc", ".end", ""])


def currents(log, samples):
    """[(tail, OUT current)] of every copy in a log; a copy that is missing, garbled or off fails."""
    found = []
    for k in range(samples):
        both = tuple(spice.figure(log, f"i(v{branch}_{k})") for branch in BRANCHES)
        if min(both) <= 0:
            raise ValueError(f"copy {k} carries no current in its tail or its second stage")
        found.append(both)
    return found


# the second method

def sigma_vt(line):
    """Threshold sigma in V of a device line, the kit's sw_mm_vth0 over sqrt(W L)."""
    model = line.split()[0]
    sizes = {key.lower(): float(value) for key, value in re.findall(r"\b(\w+)=(\S+)", line)}
    text = (spice.kit_folder() / "continuous" / "models_global.spice").read_text()
    expression, _ = resistor_tc.parameter(text, f"sw_mm_vth0_{model}")
    return resistor_tc.evaluate(expression, {}) / math.sqrt(sizes["w"] * sizes["l"])


def pelgrom(chain, ratios, branch):
    """Sigma of a branch current in percent: its device's gm/I times the root sum of the
    threshold sigmas of the path, the NMOS pair's referred to the PMOS mirror's gate."""
    output = OUTPUTS[branch]
    referred = ratios["XMN2"] / ratios["XM8"]
    variance = sigma_vt(chain["XM8"]) ** 2 + sigma_vt(chain[output]) ** 2
    variance += referred ** 2 * (sigma_vt(chain["XMN1"]) ** 2 + sigma_vt(chain["XMN2"]) ** 2)
    return 100 * ratios[output] * math.sqrt(variance)


def agrees(monte_carlo, estimate):
    """Raises when the two sigmas differ by more than AGREEMENT; returns their ratio."""
    ratio = monte_carlo / estimate
    if not 1 / AGREEMENT <= ratio <= AGREEMENT:
        raise ValueError(f"the Monte Carlo sigma of {monte_carlo:.3g} percent is {ratio:.3g} times the Pelgrom estimate of {estimate:.3g}")
    return ratio


# one design at one point

def evaluate(design, point, reference, folder, samples=SAMPLES, seed=SEED, pair=BIAS_PAIR, diode_fingers=None):
    """Figures of one design at a point of POINTS with reference in A into the bias cell's diode.

    diode_fingers replaces the fingers of XM8, and the bias cell's output device takes the same
    ratio in fingers, so that every current of the OTA stays.
    """
    if not isinstance(samples, int) or isinstance(samples, bool) or samples < 2:
        raise ValueError(f"the sample count must be a whole number of at least 2, not {samples!r}")
    ratio = 1
    if diode_fingers is not None:
        ratio, left = divmod(diode_fingers, design["bias"]["fingers"]["IBIAS"])
        if left or ratio < 1:
            raise ValueError(f"XM8 of {diode_fingers} fingers is no multiple of the design's {design['bias']['fingers']['IBIAS']}")
        design = copy.deepcopy(design)
        design["bias"]["fingers"]["IBIAS"] = diode_fingers
    chain = devices(design, pair, ratio)
    folder = Path(folder)

    # nominal copy
    log = spice.run(folder, "nominal", deck(chain, point, reference))
    nominal = dict(zip(BRANCHES, currents(log, 1)[0]))
    ratios = {instance: spice.figure(log, f"gm_{instance.lower()}") / spice.figure(log, f"id_{instance.lower()}")
              for instance in chain}

    # copies with mismatch
    drawn = currents(spice.run(folder, "mismatch", deck(chain, point, reference, samples, seed)), samples)
    found = {"ibias_ua": reference * ratio * 1e6, "tail_ua": nominal["tail"] * 1e6, "out_ua": nominal["out"] * 1e6,
             "samples": samples, "seed": seed}
    for n, branch in enumerate(BRANCHES):
        values = [sample[n] for sample in drawn]
        found[f"{branch}_mean_percent"] = 100 * (statistics.fmean(values) / nominal[branch] - 1)
        found[f"{branch}_sigma_percent"] = 100 * statistics.stdev(values) / nominal[branch]
        found[f"{branch}_three_sigma_percent"] = 3 * found[f"{branch}_sigma_percent"]
        found[f"{branch}_pelgrom_percent"] = pelgrom(chain, ratios, branch)
    return found


def worst_tail(results):
    """(3 sigma of the tail current in percent, point) at the worse point of {point: figures}."""
    point = max(results, key=lambda name: results[name]["tail_three_sigma_percent"])
    return results[point]["tail_three_sigma_percent"], point


def over_limit(results):
    return worst_tail(results)[0] > LIMIT


def alternatives(design):
    """{name: arguments of evaluate} of the enlarged diode and the enlarged pair."""
    return {"diode": {"diode_fingers": design["bias"]["fingers"]["tail"]}, "pair": {"pair": LARGE_PAIR}}


# report

def pair_text(pair=BIAS_PAIR):
    return f"nfet_01v8_lvt W={pair['width'] * pair['fingers']:g} L={pair['length']:g} nf={pair['fingers']}"


def figures_text(results, command):
    """The figures file for {design: {point: figures}}, each figures table holding its alternatives."""
    lines = [f"# Written by {command}; do not edit.",
             f"# Bias cell pair {pair_text()}, enlarged pair {pair_text(LARGE_PAIR)}.",
             "# Currents in uA; mean offset, sigma and 3 sigma in percent of the nominal current of the branch."]

    def table(name, figures):
        lines.extend(["", f"[{name}]"])
        for key, value in figures.items():
            if not isinstance(value, dict):
                lines.append(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4g}")
        for key, value in figures.items():
            if isinstance(value, dict):
                table(f"{name}.{key}", value)

    for design, points in results.items():
        for point, figures in points.items():
            table(f"{design}.{point}", figures)
    return "\n".join(lines) + "\n"


def rows(results):
    yield f"{'design':15}{'point':9}{'variant':9}{'IBIAS uA':>9}{'tail uA':>9}{'OUT uA':>9}" \
          f"{'tail mean%':>11}{'sigma%':>8}{'3sigma%':>8}{'Pelgrom%':>9}{'OUT mean%':>10}{'sigma%':>8}{'3sigma%':>8}{'Pelgrom%':>9}"
    for design, points in results.items():
        for point, figures in points.items():
            variants = {"": figures, **{key: value for key, value in figures.items() if isinstance(value, dict)}}
            for variant, found in variants.items():
                line = f"{design:15}{point:9}{variant:9}{found['ibias_ua']:9.3f}{found['tail_ua']:9.3f}{found['out_ua']:9.3f}"
                for branch in BRANCHES:
                    line += f"{found[f'{branch}_mean_percent']:{11 if branch == 'tail' else 10}.2f}"
                    line += "".join(f"{found[f'{branch}_{name}_percent']:{width}.2f}"
                                    for name, width in (("sigma", 8), ("three_sigma", 8), ("pelgrom", 9)))
                yield line


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="mismatch of each OTA's tail and second-stage currents")
    parser.add_argument("designs", nargs="*", help=f"of {', '.join(DESIGNS)}; all by default")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="copies of the chain in each deck (default: %(default)s)")
    parser.add_argument("--seed", type=int, default=SEED, help="seed of the mismatch draws (default: %(default)s)")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs side by side (default: %(default)s)")
    parser.add_argument("--write", action="store_true", help=f"writes the figures to {ota.shown(FIGURES_FILE)}")
    args = parser.parse_args(argv)
    if set(args.designs) - set(DESIGNS):
        parser.error(f"there is no design {', '.join(sorted(set(args.designs) - set(DESIGNS)))}")
    if args.write and args.designs and set(args.designs) != set(DESIGNS):
        parser.error("--write needs every design")
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])

    try:
        designs = {name: ota.read_sizes(design=name) for name in DESIGNS if name in (args.designs or DESIGNS)}
    except ValueError as error:
        print(f"bias_mismatch: {error}", file=sys.stderr)
        return 1
    try:
        references = {(name, point): bias_law.current(bias_law.nominal(name) * 1e-6, ota_loops.POINTS[point][2],
                                                      ota_loops.POINTS[point][1])
                      for name in designs for point in POINTS}
    except ValueError as error:
        print(f"bias_mismatch: {error}", file=sys.stderr)
        return 1

    def one(task, folder):
        name, point, variant = task
        return evaluate(designs[name], point, references[name, point], Path(folder, *task), args.samples, args.seed,
                        **alternatives(designs[name]).get(variant, {}))

    try:
        with tempfile.TemporaryDirectory() as folder, concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
            tasks = [(name, point, "base") for name in designs for point in POINTS]
            results = {name: {} for name in designs}
            for (name, point, _), found in zip(tasks, pool.map(lambda task: one(task, folder), tasks)):
                results[name][point] = found

            # the alternatives of the designs over the limit
            tasks = [(name, point, variant) for name in designs if over_limit(results[name])
                     for point in POINTS for variant in alternatives(designs[name])]
            for (name, point, variant), found in zip(tasks, pool.map(lambda task: one(task, folder), tasks)):
                results[name][point][variant] = found
    except (spice.SimulationError, ValueError) as error:
        print(f"bias_mismatch: {error}", file=sys.stderr)
        return 1

    print(f"bias cell pair {pair_text()}, enlarged pair {pair_text(LARGE_PAIR)}; {args.samples} copies a deck, seed {args.seed}")
    print("diode: XM8 at the tail's fingers, IBIAS and the bias cell's output device in proportion; pair: the enlarged pair")
    for line in rows(results):
        print(line)
    try:
        for name in designs:
            for point in POINTS:
                for branch in BRANCHES:
                    agrees(results[name][point][f"{branch}_sigma_percent"], results[name][point][f"{branch}_pelgrom_percent"])
    except ValueError as error:
        print(f"bias_mismatch: {name} at {point}, {branch} current: {error}", file=sys.stderr)
        return 1
    if args.write:
        FIGURES_FILE.write_text(figures_text(results, command))
        print(ota.shown(FIGURES_FILE))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
