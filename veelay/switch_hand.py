"""Closed-form figures of the switch bench: the injection step of an NMOS switch, the clock charge of the gate and C12."""

import argparse
import math
import os
import re
import tempfile
from pathlib import Path

from . import tech
from .filter import plan
from .spice import CORNERS, NUMBER, SimulationError, figure, models, run

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "tgate.spice"
BENCH = ROOT / "benches" / "switch.sp"
INSTANCE = "xnswitch"
DEVICE = f"@m.{INSTANCE}.msky130_fd_pr__nfet_01v8_lvt"
QUANTITIES = ("vgs", "vth", "cgdo", "capbd")
# devices of the tgate schematic whose gates each clock line drives
GATES = {"ck": ("xmn1", "xmp2", "xmp3"), "ckb": ("xmp1", "xmn2", "xmn3")}
EPSILON_0 = 8.854e-12
VDD = 1.2

# The hand step sends exactly half the channel charge to the held side and the
# whole clock swing through the overlap. With 0.2 ns edges the source takes back
# part of both while the switch turns off, and the channel charge of the model
# differs from W L Cox (Vgs - Vt) in moderate inversion. Both stay within about
# 10 percent at tt, so 30 percent still fails a factor of 2 or a lost term.
TOLERANCE = 0.3
# The clock charge of the bench is an integral over the opening edge, and the
# operating points before and after it differ from it only by the small move of
# the held node and the time step, so 10 percent fails a missing device.
CLOCK_TOLERANCE = 0.1
# C12 read by .ac is the sum of its units, which the MIM model gives in closed form.
C12_TOLERANCE = 0.01


def oxide(models_file=None):
    """Cox in F/m2 of nfet_01v8_lvt, from epsrox and toxe of the kit's model card."""
    if models_file is None:
        if "PDK_ROOT" not in os.environ:
            raise SimulationError("PDK_ROOT is not set")
        models_file = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/continuous/models_fet.spice")
    models_file = Path(models_file)
    if not models_file.exists():
        raise SimulationError(f"{models_file} does not exist")
    card = re.search(r"(?ims)^\.subckt\s+sky130_fd_pr__nfet_01v8_lvt\s.*?^\.ends", models_file.read_text())
    if not card:
        raise ValueError(f"{models_file} has no subcircuit sky130_fd_pr__nfet_01v8_lvt")
    values = {}
    for name in ("epsrox", "toxe"):
        found = re.search(rf"(?i)\b{name}\s*=\s*({NUMBER})(?=\s|$)", card[0])
        if not found:
            raise ValueError(f"the model card of sky130_fd_pr__nfet_01v8_lvt has no {name}")
        values[name] = float(found[1])
    return values["epsrox"] * EPSILON_0 / values["toxe"]


def setup(bench):
    """W and L in m of the NMOS switch and its held capacitance in F, from the bench."""
    line = re.search(rf"(?im)^{INSTANCE}\s.*$", bench)
    if not line:
        raise ValueError(f"the bench has no {INSTANCE}")
    sides = {key.lower(): float(value) * 1e-6 for key, value in re.findall(rf"\b([WLwl])\s*=\s*({NUMBER})(?=\s|$)", line[0])}
    if set(sides) != {"w", "l"}:
        raise ValueError(f"{INSTANCE} needs W and L in um: {line[0]}")
    held = re.search(rf"(?im)^\.param\s+cheld\s*=\s*({NUMBER})f\s*$", bench)
    if not held:
        raise ValueError("the bench has no .param cheld in fF")
    return sides["w"], sides["l"], float(held[1]) * 1e-15


def gate_probe(name, quantity):
    kind = "nfet" if name.startswith("xmn") else "pfet"
    return f"@m.xdut.{name}.msky130_fd_pr__{kind}_01v8_lvt[{quantity}]"


def deck(corner="tt"):
    body = BENCH.read_text().split("\n")[1:]
    probes = [f"let {quantity} = {DEVICE}[{quantity}]" for quantity in QUANTITIES]
    devices = [name for names in GATES.values() for name in names]

    def charges(state):
        names = [f"{state}_{name}" for name in devices]
        return [f"let {label} = {gate_probe(name, 'qg')}" for label, name in zip(names, devices)] + [f"print {' '.join(names)}"]

    overlaps = [f"let {side}_{name} = {gate_probe(name, side)}" for name in devices for side in ("cgdo", "cgso")]
    return "\n".join([
        f"switch bench at {corner}, with the operating point of the NMOS switch",
        *models(corner),
        f".param vdd={VDD}",
        f".include {SCHEMATIC}",
        *body,
        "",
        "* Holds the open gate's B node at 0.6 V in the second operating point. With",
        "* 25 fF it has a time constant of 25 us, so it moves the step by under 1 uV.",
        "rkeep held hold 1g",
        "",
        "* operating points with the switches closed and open",
        ".control",
        "op",
        *probes,
        f"print {' '.join(QUANTITIES)}",
        *charges("closed"),
        *overlaps,
        f"print {' '.join(f'{side}_{name}' for name in devices for side in ('cgdo', 'cgso'))}",
        "alter vck dc=0",
        f"alter vckb dc={VDD}",
        "op",
        *charges("open"),
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, corner="tt"):
    """Runs the bench with the probes in folder; returns its log."""
    return run(folder, "switch_hand", deck(corner))


def hand(text, bench=None, cox=None):
    """The parts of the step and the step in V, from the operating point in a log of simulate."""
    width, length, held = setup(BENCH.read_text() if bench is None else bench)
    cox = oxide() if cox is None else cox
    point = {quantity: figure(text, quantity) for quantity in QUANTITIES}
    overdrive = point["vgs"] - point["vth"]
    if overdrive <= 0:
        raise ValueError(f"the switch is not in inversion: Vgs = {point['vgs']:.3f} V, Vt = {point['vth']:.3f} V")
    channel = width * length * cox * overdrive
    total = held + point["cgdo"] + point["capbd"]
    found = {
        "cox": cox,
        "overdrive": overdrive,
        "channel": channel,
        "overlap": point["cgdo"] * VDD,
        "held": total,
    }
    found["step"] = -(channel / 2 + found["overlap"]) / total
    return found


def clock_load(text, line):
    """Charge that the gates on a clock line take from it as the gate opens, over VDD, in F.

    ngspice reports the gate charge without the overlap charge, and that of a PMOS
    with its sign reversed, so the overlap charge is added from cgdo and cgso.
    """
    charge = 0.0
    for name in GATES[line]:
        change = figure(text, f"open_{name}") - figure(text, f"closed_{name}")
        if name.startswith("xmp"):
            change = -change
        # CK falls and CKB rises as the gate opens
        if line == "ck":
            change = -change
        charge += change + (figure(text, f"cgdo_{name}") + figure(text, f"cgso_{name}")) * VDD
    return charge / VDD


def c12(corner="tt", capacitor_plan=None):
    """C12 in F at the corner's capacitor values, from its units in the capacitor plan."""
    group = plan.read() if capacitor_plan is None else capacitor_plan
    side, count = group["oa1"]["side_um"], group["oa1"]["counts"]["C12"]
    return count * tech.mim_capacitance(side, side, CORNERS[corner][2] or "nom")


def agrees(estimate, simulated, tolerance=TOLERANCE):
    """Whether the simulated figure has the sign of the estimate and lies within the tolerance of it."""
    if not (math.isfinite(estimate) and math.isfinite(simulated)) or estimate == 0:
        raise ValueError(f"cannot compare {simulated} with an estimate of {estimate}")
    return simulated / estimate > 0 and abs(simulated / estimate - 1) <= tolerance


def compare(text, bench=None, cox=None):
    """(estimate, simulated) step of the NMOS switch in mV."""
    return hand(text, bench, cox)["step"] * 1e3, figure(text, "qinj_nswitch_mv")


def main():
    parser = argparse.ArgumentParser(description="injection step, clock load and C12 in closed form, against the switch bench")
    parser.add_argument("corner", nargs="?", default="tt", choices=list(CORNERS))
    corner = parser.parse_args().corner
    with tempfile.TemporaryDirectory() as folder:
        text = simulate(folder, corner)
    found = hand(text)
    estimate, simulated = found["step"] * 1e3, figure(text, "qinj_nswitch_mv")
    print(f"Cox = {found['cox'] * 1e3:.2f} fF/um2, Vgs - Vt = {found['overdrive']:.3f} V")
    print(f"channel charge = {found['channel'] * 1e15:.2f} fC, overlap charge = {found['overlap'] * 1e15:.2f} fC")
    print(f"held capacitance = {found['held'] * 1e15:.2f} fF")
    print(f"hand_mv = {estimate:.1f}")
    print(f"bench: qinj_nswitch_mv = {simulated:.1f}")
    print(f"simulated / hand = {simulated / estimate:.3f}, {'within' if agrees(estimate, simulated) else 'outside'} {TOLERANCE:.0%}")
    for line in GATES:
        estimate, simulated = clock_load(text, line) * 1e15, figure(text, f"{line}_ff")
        within = "within" if agrees(estimate, simulated, CLOCK_TOLERANCE) else "outside"
        print(f"{line}: gate charge over VDD = {estimate:.1f} fF, bench {line}_ff = {simulated:.1f}, {within} {CLOCK_TOLERANCE:.0%}")
    estimate, simulated = c12(corner) * 1e15, figure(text, "c12_ff")
    within = "within" if agrees(estimate, simulated, C12_TOLERANCE) else "outside"
    print(f"C12 from the plan = {estimate:.1f} fF, bench c12_ff = {simulated:.1f}, {within} {C12_TOLERANCE:.0%}")


if __name__ == "__main__":
    main()
