"""The OTA in closed form from its operating point: gm1 / (2 pi Cc), the poles and zero, and the slew rate."""

import argparse
import cmath
import math
import re
import tempfile
from pathlib import Path

from . import spice

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "ota.spice"
BENCH = ROOT / "benches" / "ota.sp"

LOAD = 1.5e-12

# The closed-form crossing lands within 6 percent of the bench at the three corners,
# but half the Cc moves it by only 17 percent at ss_cold, where the Rz zero below
# gm1 / (2 pi Cc) makes it follow gm1 Rz. The tolerance stays below that to fail a
# Cc off by a factor of 2.
TOLERANCE = 0.12

DEVICES = {1: "pfet", 2: "pfet", 3: "nfet", 4: "nfet", 5: "pfet", 6: "nfet", 7: "pfet", 8: "pfet"}
QUANTITIES = ("id", "gm", "gds", "vds", "vdsat", "cgg")


def instance_sizes(netlist, name):
    """W and L in um of one instance of the schematic."""
    line = re.search(rf"(?im)^{name}\s.*$", netlist)
    if not line:
        raise ValueError(f"the schematic has no {name}")
    sides = {key.lower(): float(value) for key, value in re.findall(rf"\b([WLwl])\s*=\s*({spice.NUMBER})(?!\S)", line[0])}
    if set(sides) != {"w", "l"}:
        raise ValueError(f"{name} needs W and L in um: {line[0]}")
    return sides["w"], sides["l"]


def deck(corner="tt"):
    netlist = SCHEMATIC.read_text()
    rz_width, rz_length = instance_sizes(netlist, "xr1")
    cc_width, cc_length = instance_sizes(netlist, "xc1")
    body = BENCH.read_text().split("\n")[1:]
    probes = [f"let {quantity}{n} = @m.xdut.xm{n}.msky130_fd_pr__{kind}_01v8_lvt[{quantity}]"
              for n, kind in DEVICES.items() for quantity in QUANTITIES]
    names = " ".join(f"{quantity}{n}" for n in DEVICES for quantity in QUANTITIES)
    return "\n".join([
        f"ota bench at {corner}, with the operating point of every device",
        *spice.models(corner),
        ".param vdd=1.2",
        f".include {SCHEMATIC}",
        *body,
        "",
        "* copies of the compensation parts, to read their values at the corner",
        "vrz rz_top 0 0.1",
        f"xrz rz_top rz_bottom 0 sky130_fd_pr__res_xhigh_po W={rz_width} L={rz_length}",
        "vrz_sense rz_bottom 0 0",
        "vcc cc_top 0 dc 0 ac 1",
        f"xcc cc_top 0 sky130_fd_pr__cap_mim_m3_1 W={cc_width} L={cc_length}",
        "",
        "* operating point",
        ".control",
        "op",
        *probes,
        "let gm_pair = (gm1 + gm2)/2",
        "let rz_ohm = 0.1/i(vrz_sense)",
        f"print gm_pair rz_ohm {names}",
        "ac lin 1 1meg 1meg",
        "let cc_farad = abs(i(vcc))/(2*pi*1e6)",
        "print cc_farad",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, corner="tt"):
    """Runs the bench with the probes in folder; returns its log."""
    return spice.run(folder, "ota_hand", deck(corner))


def compare(text, cc_scale=1):
    """(estimate, simulated) unity-gain bandwidth in Hz, the estimate the closed-form crossing of hand()."""
    return hand(text, cc_scale)[1]["crossing"], spice.figure(text, "ugbw_mhz") * 1e6


def agrees(estimate, simulated):
    return abs(simulated / estimate - 1) < TOLERANCE


def hand(text, cc_scale=1):
    """Poles, zero, crossing and slew from the operating point in a log of simulate; frequencies in Hz.

    cc_scale multiplies the Cc of the log, to show how far an error in Cc moves the figures.
    """
    device = {n: {quantity: abs(spice.figure(text, f"{quantity}{n}")) for quantity in QUANTITIES} for n in DEVICES}
    cc, rz = spice.figure(text, "cc_farad") * cc_scale, spice.figure(text, "rz_ohm")
    gm1, gm3, gm6 = spice.figure(text, "gm_pair"), device[3]["gm"], device[6]["gm"]
    c1 = device[6]["cgg"]
    found = {
        "gbw": gm1 / (2 * math.pi * cc),
        "output_pole": gm6 * cc / (2 * math.pi * (c1 * LOAD + cc * (c1 + LOAD))),
        "zero": 1 / (2 * math.pi * cc * (rz - 1 / gm6)),
        "rz_pole": 1 / (2 * math.pi * rz * c1),
        "mirror_pole": gm3 / (2 * math.pi * (device[3]["cgg"] + device[4]["cgg"])),
        "dc_gain_db": 20 * math.log10(gm1 / (device[2]["gds"] + device[4]["gds"]) * gm6 / (device[6]["gds"] + device[7]["gds"])),
        "slew": min(device[5]["id"] / cc, (device[7]["id"] - device[5]["id"]) / LOAD),
        "cc": cc,
        "rz": rz,
    }

    def loop(f):
        s = 1j * f
        return (found["gbw"] / s * (1 + s / found["zero"]) / ((1 + s / found["output_pole"]) * (1 + s / found["rz_pole"]))
                * (1 + s / (2 * found["mirror_pole"])) / (1 + s / found["mirror_pole"]))

    low, high = found["gbw"] / 100, found["gbw"] * 100
    if not abs(loop(low)) > 1 > abs(loop(high)):
        raise ValueError("the loop gain does not fall through 1 within two decades of gm1 / (2 pi Cc)")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    found["crossing"] = low
    found["phase_margin"] = 180 + math.degrees(cmath.phase(loop(low)))
    return device, found


def main():
    parser = argparse.ArgumentParser(description="closed-form figures of the OTA from the bench's operating point")
    parser.add_argument("corner", nargs="?", default="tt", choices=list(spice.CORNERS))
    corner = parser.parse_args().corner
    with tempfile.TemporaryDirectory() as folder:
        text = simulate(folder, corner)
    device, found = hand(text)

    print(f"{'device':8}{'id uA':>8}{'gm uS':>9}{'gm/id':>7}{'vds V':>8}{'vdsat V':>9}{'cgg fF':>9}")
    for n, values in device.items():
        print(f"XM{n:<6}{values['id'] * 1e6:8.2f}{values['gm'] * 1e6:9.1f}{values['gm'] / values['id']:7.1f}"
              f"{values['vds']:8.3f}{values['vdsat']:9.3f}{values['cgg'] * 1e15:9.1f}")
    print(f"Cc = {found['cc'] * 1e15:.1f} fF, Rz = {found['rz'] / 1e3:.2f} kOhm")
    for name in ("gbw", "zero", "output_pole", "mirror_pole", "rz_pole", "crossing"):
        print(f"{name} = {found[name] / 1e6:.2f} MHz")
    print(f"phase_margin = {found['phase_margin']:.1f} deg")
    print(f"dc_gain_db = {found['dc_gain_db']:.1f}")
    print(f"slew = {found['slew'] / 1e6:.2f} V/us")
    simulated = spice.figure(text, "ugbw_mhz") * 1e6
    print(f"bench: ugbw_mhz = {simulated / 1e6:.2f}, ol_pm_deg = {spice.figure(text, 'ol_pm_deg'):.1f}, dc_gain_db = {spice.figure(text, 'dc_gain_db'):.1f}, "
          f"slew_v_per_us = {spice.figure(text, 'slew_v_per_us'):.2f}")
    print(f"bench ugbw / crossing = {simulated / found['crossing']:.3f}, bench ugbw / gbw = {simulated / found['gbw']:.3f}")
    for scale in (0.5, 2):
        crossing = hand(text, scale)[1]["crossing"]
        print(f"with Cc x {scale}: crossing = {crossing / 1e6:.2f} MHz, bench ugbw / crossing = {simulated / crossing:.3f}")


if __name__ == "__main__":
    main()
