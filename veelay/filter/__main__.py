"""python -m veelay.filter: the capacitors from Eqs. 2.5 to 2.20 beside the thesis, the scaling and the plan."""

import argparse
import math
from pathlib import Path

from .. import tech
from . import equations, plan
from .model import Circuit, kt_c_noise, response_figures


def row(name, value, thesis=None, digits=6):
    text = f"{name:<24}{value:>14.{digits}g}"
    if thesis is not None:
        text += f"{thesis:>14.{digits}g}{100 * (value / thesis - 1):>+10.3f} %"
    return text


def gain_db(circuit, f, reference):
    return 20 * math.log10(abs(circuit.transfer([f])[0]) / abs(reference))


def main():
    parser = argparse.ArgumentParser(prog="python -m veelay.filter", description=__doc__)
    parser.add_argument("--plan", type=Path, help="write the capacitor plan to this file")
    args = parser.parse_args()
    thesis = equations.THESIS

    design = equations.biquad()
    print("Eqs. 2.5 to 2.20, CA = CB = C22 = 1")
    print(f"{'':<24}{'computed':>14}{'thesis':>14}{'difference':>12}")
    print(row("Q", design.q, thesis["Q"]))
    print(row("Mp dB", design.mp_db, thesis["Mp_db"]))
    for name in ("C1pp", "C11", "C12", "C13", "C14"):
        print(row(name, design.caps[name], thesis[name]))
    print(row("C21/C22", design.alpha, thesis["alpha"]))
    print(row("zero kHz", equations.zero_frequency(design.caps) / 1e3))
    print(f"Eqs. 2.12 and 2.13: r = {design.r:.6f}, k1 = {design.k1:.6g}, "
          f"a = {', '.join(f'{x:.6g}' for x in design.a)}, b = {', '.join(f'{x:.6g}' for x in design.b)}")

    built = plan.make(design.caps)
    print("\nSection 2.5.1, peak of each output for 1 V in, and the scaled capacitors")
    for node, key in (("v1", "peak_v1"), ("v2", "peak_v2"), ("vout", "peak_out")):
        level, frequency = built["peaks"][node]
        print(row(f"peak {node}", level, thesis[key]) + f"  at {frequency / 1e3:.2f} kHz")
    for name in ("CA", "C13", "CB", "C12", "C14"):
        print(row(name, built["scaled"][name], thesis[f"dr_{name}"]))
    print("\nSection 2.5.2, each group divided by its smallest member")
    for group, ratios in built["ratios"].items():
        for name, value in ratios.items():
            key = "min_C12" if name == "C12" else f"min_{name}"
            print(row(name, value, thesis.get(key)))
    print("The thesis prints CA = 40.2713, but its own CA/C11 = 1.4364/0.031728 = 45.27, which the plan uses.")

    print("\nCapacitor plan: least units whose response meets the rows with the plan's margins")
    print(f"{'group':<12}{'factor':>7}{'side um':>9}{'unit fF':>9}{'low fF':>8}  counts")
    groups = built["groups"]
    for group, entry in groups.items():
        side = entry["side_um"]
        counts = ", ".join(f"{name} {count}" for name, count in entry["counts"].items())
        print(f"{group:<12}{entry['factor']:>7}{side:>9.2f}{tech.mim_capacitance(side, side) * 1e15:>9.2f}"
              f"{tech.mim_capacitance(side, side, 'low') * 1e15:>8.2f}  {counts}")
    caps = plan.capacitances(groups)
    units = sum(count for entry in groups.values() for count in entry["counts"].values())
    print(f"{units} units, {sum(caps.values()) * 1e12:.2f} pF at the typical corner")
    found = built["figures"]
    print(f"passband {found['passband_low_db']:+.3f} to {found['passband_high_db']:+.3f} dB from 1 kHz, "
          f"{found['atten_224k_db']:.1f} dB at 224 kHz, zero at {found['notch_khz']:.3f} kHz")
    print(f"{len(built['refused'])} sets with fewer units were refused; the last five:")
    for factors, total, missed in built["refused"][-5:]:
        print(f"  oa1 {factors['oa1']}, oa2 {factors['oa2']}, deglitcher {factors['deglitcher']}, {total} units: {'; '.join(missed)}")

    print("\nStudies")
    ideal = Circuit(design.caps)
    reference = ideal.transfer([1e3])[0]
    for f in (22.05e3, 100e3, 200e3):
        print(f"ideal cascade at {f / 1e3:g} kHz: {gain_db(ideal, f, reference):+.2f} dB")
    doubled = dict(caps, C1pp=2 * caps["C1pp"])
    figures = response_figures(Circuit(doubled))
    print(f"C1'' doubled: zero at {figures['notch_khz']:.1f} kHz, {figures['atten_224k_db']:.1f} dB at 224 kHz")
    removed = Circuit(dict(design.caps, C1pp=1e-12 * design.caps["C1pp"]))
    try:
        response_figures(removed)
        print("C1'' removed: a zero remains")
    except ValueError as error:
        print(f"C1'' removed: {error}, {-gain_db(removed, 224e3, removed.transfer([1e3])[0]):.1f} dB at 224 kHz")
    for ground in ("vg2", "vg3"):
        print(f"coupling from VIN into {ground} that moves the gain at 200 kHz by 0.2 dB: "
              f"{plan.coupling_budget(caps, ground) * 1e15:.2f} fF")
    noise = kt_c_noise(Circuit(plan.capacitances(groups, plan.NOISE_CORNER)), plan.NOISE_TEMPERATURE)
    print(f"kT/C in band at {plan.NOISE_TEMPERATURE:g} C, capacitors {plan.NOISE_CORNER}: "
          + ", ".join(f"{name} {math.sqrt(value) * 1e6:.1f}" for name, value in noise.items())
          + f"; {math.sqrt(sum(noise.values())) * 1e6:.1f} uVrms in all")

    if args.plan:
        plan.write(groups, args.plan)
        print(f"\nwrote {args.plan}")


if __name__ == "__main__":
    main()
