"""Scaling of section 2.5 of the thesis, and the capacitor plan: whole unit counts and one unit size per group."""

import itertools
import math
import tomllib
from pathlib import Path

from scipy.optimize import brentq, minimize_scalar

from .. import tech
from . import figures
from .model import GROUPS, Circuit, kt_c_noise, peak, response_figures

PLAN = Path(__file__).with_name("cap_plan.toml")

# Each group is divided by its smallest member, which becomes one unit times the group's factor.
SMALLEST = {"oa1": "C11", "oa2": "C1pp", "deglitcher": "C21"}

# The rounded ratios must meet the response rows with these margins, which leave the rest of each
# limit to the circuit: half the passband, the zero within 0.7 kHz of 224 kHz, and 20 dB of depth.
MARGINS = {"passband": 0.25, "atten_224k": 0.0, "notch_depth": 20.0, "notch_freq": 6.0}
# Rounding may move an OTA's output peak by 1 percent of the scaled design, since the outputs
# already use the whole swing of 0.35 to 0.85 V at 0.25 V peak in.
PEAK_TOLERANCE = 0.01
LARGEST_FACTOR = 12

# kT/C share of the noise budget, judged at 125 C with the capacitors low
NOISE_TARGET = 38e-6
NOISE_TEMPERATURE = 125.0
NOISE_CORNER = "low"
SIDE_STEP = 0.01


def dynamic_range(caps):
    """Section 2.5.1: every OTA output peaks where the filter output does. Returns (caps, peaks)."""
    circuit = Circuit(caps)
    peaks = {node: peak(circuit, node) for node in ("v1", "v2", "vout")}
    level = peaks["vout"][0]
    scaled = dict(caps)
    for name in ("CA", "C13"):
        scaled[name] *= peaks["v1"][0] / level
    for name in ("CB", "C12", "C14"):
        scaled[name] *= peaks["v2"][0] / level
    return scaled, peaks


def minimum_capacitance(caps):
    """Section 2.5.2: each group divided by its smallest member."""
    ratios = {}
    for group, members in GROUPS.items():
        smallest = caps[SMALLEST[group]]
        if min(caps[name] for name in members) < smallest:
            raise ValueError(f"{SMALLEST[group]} is not the smallest capacitor of {group}")
        ratios[group] = {name: caps[name] / smallest for name in members}
    return ratios


def counts_for(ratios, factors):
    return {name: max(1, round(ratio * factors[group])) for group in GROUPS for name, ratio in ratios[group].items()}


def assess(counts, rows, reference_peaks):
    """(figures, reasons why the counts fail the plan's margins)."""
    circuit = Circuit({name: float(value) for name, value in counts.items()})
    found = response_figures(circuit)
    missed = figures.judge(found, rows, MARGINS)
    for node in ("v1", "v2"):
        level = peak(circuit, node)[0]
        found[f"peak_{node}"] = level
        if abs(level / reference_peaks[node] - 1) > PEAK_TOLERANCE:
            missed.append(f"peak of {node} {100 * (level / reference_peaks[node] - 1):+.2f} percent")
    return found, missed


def choose_factors(ratios, rows=None, largest=LARGEST_FACTOR):
    """The factors of least total units whose counts meet the plan's margins, with the sets refused on the way."""
    rows = rows if rows is not None else {row: spec for row, spec in figures.limits().items() if row in MARGINS}
    scaled = {name: value for group in ratios.values() for name, value in group.items()}
    circuit = Circuit(scaled)
    reference_peaks = {node: peak(circuit, node)[0] for node in ("v1", "v2")}
    candidates = []
    for factors in itertools.product(range(1, largest + 1), repeat=len(GROUPS)):
        factors = dict(zip(GROUPS, factors))
        counts = counts_for(ratios, factors)
        candidates.append((sum(counts.values()), tuple(factors.values()), factors, counts))
    candidates.sort(key=lambda item: item[:2])
    refused = []
    for total, _, factors, counts in candidates:
        found, missed = assess(counts, rows, reference_peaks)
        if not missed:
            return factors, counts, found, refused
        refused.append((factors, total, missed))
    raise ValueError(f"no factors up to {largest} meet the margins of the plan")


def unit_sides(counts, temperature=NOISE_TEMPERATURE, corner=NOISE_CORNER, target=NOISE_TARGET):
    """Side in um of each group's square unit for the least drawn area with the kT/C noise at target.

    A group of n units of side w takes n (w + 1.48)^2 um2, since every unit has its own bottom plate,
    and gives a / C(w) of noise power. For one multiplier each group is sized on its own, and the
    multiplier is found by bisection.
    """
    one_farad = Circuit({name: float(value) for name, value in counts.items()})
    noise = kt_c_noise(one_farad, temperature)
    # noise holds kT/C power with a unit of one farad, so a unit of u farad gives noise / u
    weight = {group: sum(noise[name] for name in members if name in noise) for group, members in GROUPS.items()}
    units = {group: sum(counts[name] for name in members) for group, members in GROUPS.items()}

    def sized(multiplier):
        sides = {}
        for group in GROUPS:
            def cost(side):
                area = units[group] * (side + tech.CAPM_PITCH_EXTRA) ** 2
                return area + multiplier * weight[group] / tech.mim_capacitance(side, side, corner)
            sides[group] = minimize_scalar(cost, bounds=(tech.CAPM_WIDTH, 100.0), method="bounded", options={"xatol": 1e-5}).x
        return sides

    def power(sides):
        return sum(weight[group] / tech.mim_capacitance(side, side, corner) for group, side in sides.items())

    low, high = 1e-6, 1e40
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if power(sized(middle)) > target**2 else (low, middle)
    return {group: step_up(side) for group, side in sized(high).items()}


def step_up(side):
    """The next side on the plan's step, so that rounding never adds noise."""
    return round(math.ceil(round(side / SIDE_STEP, 6)) * SIDE_STEP, 2)


def make(design_caps):
    """The whole plan from the ideal capacitors of equations.biquad; its groups are those that read gives."""
    scaled, peaks = dynamic_range(design_caps)
    ratios = minimum_capacitance(scaled)
    factors, counts, found, refused = choose_factors(ratios)
    sides = unit_sides(counts)
    groups = {group: {"name": group, "factor": factors[group], "side_um": sides[group],
                      "counts": {name: counts[name] for name in members}}
              for group, members in GROUPS.items()}
    return {"scaled": scaled, "peaks": peaks, "ratios": ratios, "groups": groups, "figures": found, "refused": refused}


def write(groups, path=PLAN):
    lines = [
        "# Generated by python -m veelay.filter --plan (make filter) from veelay/filter; do not edit.",
        "# One group for each OTA input. Each group has one unit, a square cap_mim_m3_1 of side_um,",
        "# and every capacitor of the group is a whole number of such units.",
        "",
    ]
    for group, entry in groups.items():
        side = entry["side_um"]
        lines += [
            "[[group]]",
            f'name = "{group}"',
            f"factor = {entry['factor']}",
            f"side_um = {side:.2f}",
            f"unit_nom_ff = {tech.mim_capacitance(side, side) * 1e15:.3f}",
            "counts = { " + ", ".join(f"{name} = {count}" for name, count in entry["counts"].items()) + " }",
            "",
        ]
    Path(path).write_text("\n".join(lines))


def read(path=PLAN):
    """{group: {"factor", "side_um", "unit_nom_ff", "counts"}} from a plan file, refusing a garbled one."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} does not exist; make filter writes it")
    try:
        groups = tomllib.loads(path.read_text())["group"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise ValueError(f"{path} is not a capacitor plan: {error}") from None
    plan = {entry.get("name"): entry for entry in groups}
    for group, members in GROUPS.items():
        if group not in plan:
            raise ValueError(f"{path} has no group {group}")
        entry = plan[group]
        counts = entry.get("counts", {})
        if set(counts) != set(members):
            raise ValueError(f"the group {group} of {path} must hold {', '.join(members)}")
        for name, count in counts.items():
            if not isinstance(count, int) or count < 1:
                raise ValueError(f"{name} = {count!r} in {path} is not a whole number of units")
        side = entry.get("side_um")
        if not isinstance(side, float) or side < tech.CAPM_WIDTH:
            raise ValueError(f"side_um = {side!r} of {group} in {path} is not a capm side")
    unknown = set(plan) - set(GROUPS)
    if unknown:
        raise ValueError(f"{path} has unknown groups {', '.join(sorted(map(str, unknown)))}")
    return plan


def capacitances(plan, corner="nom"):
    """{capacitor: F} of the groups of a plan, at one cap corner."""
    caps = {}
    for group, entry in plan.items():
        unit = tech.mim_capacitance(entry["side_um"], entry["side_um"], corner)
        caps.update({name: count * unit for name, count in entry["counts"].items()})
    return caps


def coupling_budget(caps, ground, node="vin", frequency=200e3, change_db=0.2):
    """Coupling from node into a virtual ground that moves the gain at frequency by change_db."""
    def change(coupling):
        shifted = Circuit(caps, {(node, ground): coupling}).transfer([frequency])[0]
        return abs(20 * math.log10(abs(shifted) / abs(base))) - change_db

    base = Circuit(caps).transfer([frequency])[0]
    high = 1e-15
    while change(high) < 0:
        high *= 2
        if high > 1e-9:
            raise ValueError(f"no coupling from {node} into {ground} moves the gain by {change_db} dB")
    return brentq(change, 0.0, high, xtol=1e-19)
