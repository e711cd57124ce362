"""Bias current of the OTAs over corner and temperature, and the resistor bias that it is weighed against."""

import argparse
import re

from . import resistor_tc, spice

ROOM = 27.0
KELVIN = 273.15

# the points of the ota bench and the sizing, with their transistor and passive corners
POINTS = {
    "tt_m40": ("tt", -40, "nom"), "tt_125": ("tt", 125, "nom"),
    "ss_m40": ("ss", -40, "nom"), "ss_125": ("ss", 125, "nom"),
    "ff_m40": ("ff", -40, "nom"), "ff_125": ("ff", 125, "nom"),
    "ss_cold": ("ss", -40, "high"), "ff_hot": ("ff", 125, "low"),
}


def mim_density(passives):
    """Area capacitance of cap_mim_m3_1 in F/um2 at a passive corner (low, nom or high)."""
    text = (spice.kit_folder() / "continuous" / f"parameters_cap_{passives}.spice").read_text()
    expression, _ = resistor_tc.parameter(text, "sw_cap_mim_ca")
    factors = set(re.findall(r"(?im)^\.param\s+corner_factor\s*=\s*(\S+)", (spice.kit_folder() / "sky130.lib.spice").read_text()))
    if len(factors) != 1:
        raise ValueError(f"sky130.lib.spice sets corner_factor to {sorted(factors) or 'nothing'}")
    return resistor_tc.evaluate(expression, {"corner_factor": resistor_tc.evaluate(factors.pop(), {})})


def current(nominal, passives, temperature):
    """The switched-capacitor reference: the bias follows fc x C and absolute temperature.

    A beta multiplier whose resistor is a capacitor switched at fc gives a current of n UT ln K fc C,
    so the gm of a device in weak inversion, I / (n UT), follows fc x C alone. nominal is the current
    at tt, 27 C.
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


def main():
    parser = argparse.ArgumentParser(description="bias current of each OTA at the sizing points")
    parser.add_argument("--nominal-ua", type=float, default=None, help="current at tt, 27 C; the sizes file's by default")
    args = parser.parse_args()
    if args.nominal_ua is None:
        from .blocks import ota
        args.nominal_ua = ota.read_sizes()["ibias_ua"]
    print(f"{'point':9}{'C/C_nom':>9}{'sc uA':>8}{'res uA':>8}{'res+tc uA':>11}")
    for point, (process, temperature, passives) in POINTS.items():
        ratio = mim_density(passives) / mim_density("nom")
        print(f"{point:9}{ratio:9.3f}{current(args.nominal_ua, passives, temperature):8.3f}"
              f"{resistor_current(args.nominal_ua, passives, temperature, False):8.3f}"
              f"{resistor_current(args.nominal_ua, passives, temperature):11.3f}")

    # the resistor bias raised until it gives the reference's gm / C at ss_cold, where the OTAs settle slowest
    cold, hot = (POINTS[point] for point in ("ss_cold", "ff_hot"))
    scale = current(args.nominal_ua, cold[2], cold[1]) / resistor_current(args.nominal_ua, cold[2], cold[1])
    print(f"with equal current at ss_cold, each OTA draws at ff_hot {current(args.nominal_ua, hot[2], hot[1]) / current(args.nominal_ua, cold[2], cold[1]):.2f} "
          f"times its ss_cold current on the reference and {scale * resistor_current(args.nominal_ua, hot[2], hot[1]) / current(args.nominal_ua, cold[2], cold[1]):.2f} "
          f"times on the resistor bias with the coefficient ({scale * resistor_current(args.nominal_ua, hot[2], hot[1], False) / current(args.nominal_ua, cold[2], cold[1]):.2f} without)")


if __name__ == "__main__":
    main()
