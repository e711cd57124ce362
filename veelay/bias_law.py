"""Bias current of the OTAs over corner and temperature, and the resistor bias that it is weighed against."""

import argparse
import functools
import math
import re
import sys
import tomllib
from pathlib import Path

from . import resistor_tc, spice

LAW_FILE = Path(__file__).with_name("bias_law.toml")
MISMATCH_FILE = Path(__file__).with_name("bias_mismatch.toml")
MISMATCH_CORNERS = ("ss_cold", "ff_hot")

ROOM = 27.0
KELVIN = 273.15
RANGE = (-40.0, 125.0)
# the points of the OTA rows
ROW_POINTS = ("tt_m40", "tt_125", "ss_cold", "ss_125_high", "ff_m40_low", "ff_hot")
# The margin rows of ota and ota2 hold at the points of the rows, and no sizing found holds them at the
# settling current alone, so current holds them there. Elsewhere the margin is left to the sizing.
MARGIN_BOUGHT = {"ota": ROW_POINTS, "ota2": ROW_POINTS}
# the share of the three OTAs in the supply budget, at every corner and crossing
OTA_BUDGET_UA = 200.0


class LawError(ValueError):
    pass


def mim_density(passives):
    """Area capacitance of cap_mim_m3_1 in F/um2 at a passive corner (low, nom or high)."""
    return kit_density(spice.kit_folder(), passives)


@functools.cache
def kit_density(folder, passives):
    text = (folder / "continuous" / f"parameters_cap_{passives}.spice").read_text()
    expression, _ = resistor_tc.parameter(text, "sw_cap_mim_ca")
    factors = set(re.findall(r"(?im)^\.param\s+corner_factor\s*=\s*(\S+)", (folder / "sky130.lib.spice").read_text()))
    if len(factors) != 1:
        raise ValueError(f"sky130.lib.spice sets corner_factor to {sorted(factors) or 'nothing'}")
    return resistor_tc.evaluate(expression, {"corner_factor": resistor_tc.evaluate(factors.pop(), {})})


def first_current(nominal, passives, temperature):
    """The first law, a switched-capacitor beta multiplier in weak inversion: fc x C times absolute temperature.

    The gm of a device in weak inversion, I / (n UT), then follows fc x C alone. nominal is the
    current at tt, 27 C.
    """
    return nominal * mim_density(passives) / mim_density("nom") * (temperature + KELVIN) / (ROOM + KELVIN)


def resistor_current(nominal, passives, temperature, coefficient=True):
    """The constant-gm bias on res_xhigh_po, n UT ln K / R, with or without the kit's declared coefficient."""
    root = spice.kit_folder().parent.parent.parent
    sheet, tc1, tc2, tnom = resistor_tc.combined(root, passives)
    nominal_sheet, *nominal_tc = resistor_tc.combined(root, "nom")
    resistance = sheet / nominal_sheet
    if coefficient:
        resistance *= resistor_tc.factor(tc1, tc2, tnom, temperature) / resistor_tc.factor(*nominal_tc, ROOM)
    return nominal / resistance * (temperature + KELVIN) / (ROOM + KELVIN)


# the law of the bias cell

def capacitance(passives):
    return mim_density(passives) / mim_density("nom")


def resistance(passives, temperature):
    """res_xhigh_po over its value at tt, 27 C, with the kit's declared coefficient."""
    return resistor_current(1.0, "nom", ROOM) / resistor_current(1.0, passives, temperature) * (temperature + KELVIN) / (ROOM + KELVIN)


def mim_shape(passives, temperature, coefficient):
    """A voltage of coefficient per K about 27 C across a switched MIM capacitor, over its value at tt, 27 C."""
    return capacitance(passives) * (1 + coefficient * (temperature - ROOM))


def resistor_shape(passives, temperature, coefficient):
    """The same voltage across res_xhigh_po with its coefficient."""
    return (1 + coefficient * (temperature - ROOM)) / resistance(passives, temperature)


SHAPES = {"mim": mim_shape, "resistor": resistor_shape}
# the temperature coefficients tried by the fit, per K
COEFFICIENTS = tuple(round(step * 1e-4, 6) for step in range(-40, 41))


def read_toml(path, error, what):
    """The tables of a TOML file; a missing or garbled file raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"there is no {what} {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path} is not TOML: {problem}") from None


def read_law(path=LAW_FILE):
    """(coefficient per K, {design: IBIAS at tt, 27 C in uA}) of the law file."""
    law = read_toml(path, LawError, "law file")
    coefficient = law.get("coefficient")
    if not is_number(coefficient) or min(1 + coefficient * (temperature - ROOM) for temperature in RANGE) <= 0:
        raise LawError(f"{path}: coefficient = {coefficient!r} is not a number that keeps the current positive from -40 to 125 C")
    nominals = {}
    for name, table in law.items():
        if name == "coefficient":
            continue
        if not isinstance(table, dict) or not is_number(table.get("ibias_ua")) or table["ibias_ua"] <= 0:
            raise LawError(f"{path} [{name}] has no positive ibias_ua")
        nominals[name] = float(table["ibias_ua"])
    if not nominals:
        raise LawError(f"{path} holds no design")
    return float(coefficient), nominals


def current(nominal, passives, temperature, coefficient=None):
    """IBIAS in the unit of nominal, the current at tt, 27 C, under the law of the law file."""
    if coefficient is None:
        coefficient, _ = read_law()
    return nominal * mim_shape(passives, temperature, coefficient)


def nominal(name, path=LAW_FILE):
    """IBIAS of a design at tt, 27 C in uA under the law."""
    _, nominals = read_law(path)
    if name not in nominals:
        raise LawError(f"{path} has no design {name}")
    return nominals[name]


def biased(name, design, path=LAW_FILE):
    """The design with the law's current in place of the one that its search ran with."""
    return dict(design, ibias_ua=nominal(name, path))


# the fit

def is_number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def required(least, three_sigma):
    """The current that still gives least when the OTA's bias current is three sigma low."""
    if not is_number(three_sigma) or not 0 <= three_sigma < 0.5:
        raise LawError(f"three sigma of {three_sigma!r} is not a fraction below one half")
    return least / (1 - three_sigma)


def nominals(need, points, shape, coefficient):
    """{design: (IBIAS at tt, 27 C, the point that sets it)}, the least that meets need at every point."""
    found = {}
    for name, currents in need.items():
        ratios = []
        for point, value in currents.items():
            if point not in points:
                raise LawError(f"{name} needs a current at {point}, which is not a point of the law")
            if not is_number(value) or value <= 0:
                raise LawError(f"{name} at {point}: {value!r} is not a positive current")
            _, temperature, passives = points[point]
            ratios.append((value / shape(passives, temperature, coefficient), point))
        if not ratios:
            raise LawError(f"{name} needs no current at any point")
        found[name] = max(ratios, key=lambda pair: pair[0])
    return found


def supply(settings, ratios, points, shape, coefficient):
    """{point: summed supply current} of the designs under a law, each OTA's supply its ratio times IBIAS."""
    return {point: sum(settings[name][0] * shape(passives, temperature, coefficient) * ratios[name][point]
                       for name in settings)
            for point, (_, temperature, passives) in points.items()}


def capped(settings, need, upper, points, shape, coefficient):
    """(settings, [(design, point, law, need)]): each design's current lowered to the most current that keeps
    its rows where the two conflict, and the points where the law then gives less than the need."""
    settings = dict(settings)
    for name, bounds in upper.items():
        if name not in settings or not bounds:
            continue
        cap = min((most / shape(points[point][2], points[point][1], coefficient), point) for point, most in bounds.items())
        if settings[name][0] > cap[0]:
            settings[name] = cap
    short = []
    for name, currents in need.items():
        for point, value in currents.items():
            _, temperature, passives = points[point]
            law = settings[name][0] * shape(passives, temperature, coefficient)
            if law < value * (1 - 1e-9):
                short.append((name, point, law, value))
    return settings, short


def fit(need, ratios, points, shape=mim_shape, coefficients=COEFFICIENTS, upper=None):
    """(coefficient, {design: (nominal, point)}, {point: supply}, [short]) of least peak supply over the points.

    upper gives the most current of a design at a point, which keeps its rows. The rows come first: where
    the need of a design lies above its most current, the law gives the most current and lists the points
    that it leaves short. A coefficient that leaves fewer points short wins, then the least peak, the least
    summed supply and the first.
    """
    best = None
    for coefficient in coefficients:
        settings, short = capped(nominals(need, points, shape, coefficient), need, upper or {}, points, shape, coefficient)
        currents = supply(settings, ratios, points, shape, coefficient)
        key = (len(short), round(max(currents.values()), 6), round(sum(currents.values()), 6))
        if best is None or key < best[0]:
            best = (key, coefficient, settings, currents, short)
    if best is None:
        raise LawError("no coefficient to try")
    return best[1:]


def law_text(coefficient, settings, three_sigma, command):
    lines = [f"# Written by {command}; do not edit.",
             "# IBIAS = ibias_ua x C_mim / C_mim(nom) x (1 + coefficient x (T - 27 C)), the current of a",
             "# switched-capacitor reference driven by a voltage with that temperature coefficient. set_by is the",
             "# point whose need sets ibias_ua, or whose most current where need and most current conflict.",
             f"coefficient = {coefficient:.6g}"]
    for name, (value, point) in settings.items():
        lines += ["", f"[{name}]", f"ibias_ua = {math.ceil(value * 1000) / 1000:.3f}",
                  f'set_by = "{point}"', f"three_sigma = {three_sigma[name]:.4f}"]
    return "\n".join(lines) + "\n"


def least(figures, bought=False):
    """The least IBIAS of a point of the least-current table: the settling current, or the current that holds
    the phase margin where it is larger and the margin is bought with current there."""
    margin = figures["margin_ua"]
    return max(figures["ibias_ua"], margin) if bought and math.isfinite(margin) else figures["ibias_ua"]


def first_shape(passives, temperature, coefficient=None):
    return capacitance(passives) * (temperature + KELVIN) / (ROOM + KELVIN)


def read_mismatch(path=MISMATCH_FILE):
    """{design: three sigma of its bias current as a fraction}, the largest of its tail and second-stage
    currents at its corners, from the mismatch file."""
    tables = read_toml(path, LawError, "mismatch file")
    found = {}
    for name, corners in tables.items():
        values = []
        for corner in MISMATCH_CORNERS:
            table = corners.get(corner) if isinstance(corners, dict) else None
            if not isinstance(table, dict):
                raise LawError(f"{path} [{name}] has no {corner}")
            for branch in ("tail", "out"):
                value = table.get(f"{branch}_three_sigma_percent")
                if not is_number(value) or not 0 <= value < 50:
                    raise LawError(f"{path} [{name}.{corner}] {branch}_three_sigma_percent = {value!r} is not a percentage below 50")
                values.append(value / 100)
        found[name] = max(values)
    if not found:
        raise LawError(f"{path} holds no design")
    return found


def law_supply(path=LAW_FILE):
    """{point: supply of the three OTAs in uA} under the committed law, each OTA's supply over IBIAS from the
    least-current table."""
    from . import ota_current

    coefficient, currents = read_law(path)
    table = ota_current.read_table()
    if set(currents) != set(table):
        raise LawError(f"the law holds {', '.join(sorted(currents))} and the table {', '.join(sorted(table))}")
    settings = {name: (value, None) for name, value in currents.items()}
    ratios = {name: {point: figures["idd_ua"] / figures["ibias_ua"] for point, figures in table[name].items()}
              for name in table}
    return supply(settings, ratios, ota_current.POINTS, mim_shape, coefficient)


def main(argv=None):
    from . import ota_current

    parser = argparse.ArgumentParser(prog="python -m veelay.bias_law",
                                     description="fits the bias law to the least-current table raised by the mismatch")
    parser.add_argument("--write", action="store_true", help=f"write the law to {LAW_FILE.name}")
    args = parser.parse_args(argv)
    try:
        table = ota_current.read_table()
        three_sigma = read_mismatch()
        missing = [name for name in table if name not in three_sigma]
        if missing:
            raise LawError(f"{MISMATCH_FILE.name} has no {', '.join(missing)}")
        points = ota_current.POINTS
        need = {name: {point: required(least(table[name][point], point in MARGIN_BOUGHT.get(name, ())), three_sigma[name])
                       for point in points}
                for name in table}
        ratios = {name: {point: table[name][point]["idd_ua"] / table[name][point]["ibias_ua"] for point in points}
                  for name in table}
        # the law stays under the most current that keeps the rows, three sigma high
        upper = {name: {point: table[name][point]["most_ua"] / (1 + three_sigma[name]) for point in ROW_POINTS}
                 for name in table}
        laws = {"mim": fit(need, ratios, points, upper=upper),
                "resistor": fit(need, ratios, points, resistor_shape, upper=upper),
                "first": fit(need, ratios, points, first_shape, (0.0,), upper)}
    except (LawError, ValueError, OSError, RuntimeError) as error:
        print(f"bias_law: {error}", file=sys.stderr)
        return 1

    coefficient, settings, currents, short = laws["mim"]
    print(f"law: IBIAS = I(tt, 27 C) x C / C_nom x (1 + {coefficient:.4g} / K x (T - 27 C))")
    for name, (value, point) in settings.items():
        print(f"  {name}: {value:.3f} uA at tt, 27 C, set by {point}; three sigma of its bias current {100 * three_sigma[name]:.1f} percent")
    for name in table:
        for point, figures in table[name].items():
            if figures["margin_ua"] > figures["ibias_ua"] and point not in MARGIN_BOUGHT.get(name, ()):
                held = (f"{figures['margin_ua']:.3f} uA holds it" if math.isfinite(figures["margin_ua"])
                        else f"no current holds it, at best {figures['margin_deg']:.1f} degrees")
                print(f"  {name} at {point}: the margin is left to the sizing ({held})")
    print(f"{'point':13}" + "".join(f"{name + ' least':>20}{'need':>7}{'law':>7}" for name in table)
          + f"{'supply':>8}{'first law':>10}{'resistor':>9}")
    for point, (_, temperature, passives) in points.items():
        row = ""
        for name in table:
            row += (f"{least(table[name][point], point in MARGIN_BOUGHT.get(name, ())):20.3f}{need[name][point]:7.3f}"
                    f"{settings[name][0] * mim_shape(passives, temperature, coefficient):7.3f}")
        print(f"{point:13}{row}{currents[point]:8.1f}{laws['first'][2][point]:10.1f}{laws['resistor'][2][point]:9.1f}")
    for law, (law_coefficient, _, law_currents, law_short) in laws.items():
        peak = max(law_currents, key=law_currents.get)
        print(f"{law:9} law, coefficient {law_coefficient:.4g} / K: the OTAs draw at most {law_currents[peak]:.1f} uA, at {peak}; "
              f"{len(law_short)} points short of their need")
    for name, point, value, wanted in short:
        print(f"  {name} at {point}: the law gives {value:.3f} uA, short of the {wanted:.3f} uA needed, to keep its rows elsewhere")

    if args.write:
        LAW_FILE.write_text(law_text(coefficient, settings, three_sigma, "python -m veelay.bias_law --write"))
        print(f"wrote {LAW_FILE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
