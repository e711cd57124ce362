"""The OTA's hold input on its schematic: the output stage's current while HOLD is high, and its return after HOLD falls."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import bias_law, ota_loops, spice, wake
from .blocks import ota

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "python -m veelay.ota_hold"

# process, temperature and passives of the corners that the hold is measured at
CORNERS = {"tt": ("tt", 27, "nom"), "ss_cold": ("ss", -40, "high"), "ff_hot": ("ff", 125, "low")}

VDD = ota_loops.VDD
OUT = ota_loops.VREF
INPUT = ota_loops.VCMI
HOLD_RISE = 0.5e-6
HOLD_LENGTH = 3e-6
AFTER = 30e-6
EDGE = 1e-9
# the held currents are averaged over the end of the hold, the settling read on windows of this length
HELD_WINDOW = 0.5e-6
WINDOW = 10e-9

# a meter in the drain of each device, as (device, drain net, meter line)
METERS = {
    "XM6": ("OUT", "vm6 OUT xm6_drain 0"),
    "XM7": ("OUT", "vm7 xm7_drain OUT 0"),
    "XM5": ("tail", "vm5 xm5_drain tail 0"),
}
COLUMNS = ["v.xdut.vm6#branch", "v.xdut.vm7#branch", "v.xdut.vm5#branch", "i(vout)"]
PROBES = {"gds11": ("xm11", "nfet", "gds"), "gds12": ("xm12", "pfet", "gds"), "gm8": ("xm8", "pfet", "gm")}


class HoldError(RuntimeError):
    pass


def metered(schematic):
    """The subcircuit with a zero-volt meter in the drain of XM6, XM7 and XM5."""
    for device, (drain, meter) in METERS.items():
        pattern = re.compile(rf"(?m)^({device} ){drain}( .*)$")
        schematic, count = pattern.subn(rf"\g<1>{device.lower()}_drain\2\n{meter}", schematic)
        if count != 1:
            raise HoldError(f"the schematic has {count} lines of {device} with its drain on {drain}, not one")
    return schematic


def deck(netlist, header, ibias):
    """The OTA with OUT held by a source, HOLD raised for HOLD_LENGTH and then let go.

    A servo sets INN at the operating point so that the source at OUT carries no current, which gives
    XM6 and XM7 the same running current, and its 1 F capacitor holds INN through the transient.
    """
    release = HOLD_RISE + HOLD_LENGTH
    hold = (f"vhold hold 0 pwl(0 0 {HOLD_RISE:.6g} 0 {HOLD_RISE + EDGE:.6g} {VDD:g} "
            f"{release:.6g} {VDD:g} {release + EDGE:.6g} 0)")
    probes = [f"let {name} = @m.xdut.{device}.msky130_fd_pr__{kind}_01v8_lvt[{quantity}]"
              for name, (device, kind, quantity) in PROBES.items()]
    lines = ["OTA hold input, OUT held by a source", header, f".param ibias={ibias:.6g}", netlist,
             f"vdd vdd 0 {VDD:g}", "iref ibias 0 {ibias}", f"vout out 0 {OUT:g}", f"vinp inp 0 {INPUT:g}",
             f"vservo servo 0 {INPUT:g}", "fservo 0 inn vout 1", "rservo inn servo 1e6", "cservo inn 0 1", f".nodeset v(inn)={INPUT:g}",
             hold, "xdut inp inn out ibias hold vdd 0 ota",
             ".options reltol=1e-5 abstol=1e-14", ".control", "set num_threads=1", "op", *probes,
             "let pass_kohm = 1e-3/(gds11 + gds12)", "let diode_kohm = 1e-3/gm8",
             "let nb_offset_uv = (v(xdut.nb) - v(ibias))*1e6", "print pass_kohm diode_kohm nb_offset_uv",
             f"tran 2n {release + AFTER:.6g} 0 5n", "set wr_singlescale", "set wr_vecnames",
             f"wrdata hold.txt {' '.join(COLUMNS)}", ".endc", ".end", ""]
    return "\n".join(lines)


def held(time, values, release):
    """The average over HELD_WINDOW that ends one window before release."""
    end = release - WINDOW
    before = time < end
    time, values = np.append(time[before], end), np.append(values[before], np.interp(end, time, values))
    return wake.average(time, values, end - HELD_WINDOW, HELD_WINDOW)


def figures(time, columns):
    """The figures of one run from its columns of COLUMNS, currents in A and times in s."""
    i6, i7, tail, source = (columns[name] for name in COLUMNS)
    release = HOLD_RISE + HOLD_LENGTH
    if time[0] != 0 or time[-1] < release + AFTER * (1 - 1e-9):
        raise HoldError(f"the run spans {time[0]:g} to {time[-1]:g} s, not 0 to {release + AFTER:g} s")
    # the transient starts at the operating point with HOLD low, which is the running state
    running = {"XM6": i6[0], "XM7": i7[0], "XM5": tail[0]}
    for device, value in running.items():
        if not value > 0:
            raise HoldError(f"{device} carries {value:.4g} A running")
    if abs(source[0]) > 1e-3 * running["XM7"]:
        raise HoldError(f"the source at OUT carries {source[0]:.4g} A running, so the servo did not balance XM6 and XM7")
    found = {
        "running_ua": running["XM7"] * 1e6,
        "tail_ua": running["XM5"] * 1e6,
        "held_xm6_na": held(time, i6, release) * 1e9,
        "held_xm7_na": held(time, i7, release) * 1e9,
        "held_tail_pct": 100 * held(time, tail, release) / running["XM5"],
    }
    try:
        found["settle_xm6_us"] = wake.settle_time(time, i6, release, WINDOW, running["XM6"]) * 1e6
        found["settle_xm7_us"] = wake.settle_time(time, i7, release, WINDOW, running["XM7"]) * 1e6
    except wake.WakeError as error:
        raise HoldError(f"after HOLD falls: {error}") from error
    found["settle_us"] = max(found["settle_xm6_us"], found["settle_xm7_us"])
    return found


def run(design, corner, folder):
    """The figures of a design of the sizes file at a corner of CORNERS, at the bias law's current."""
    if corner not in CORNERS:
        raise HoldError(f"there is no corner {corner}; there are {', '.join(CORNERS)}")
    process, temperature, passives = CORNERS[corner]
    netlist, ibias, _ = ota_loops.prepare(design, (process, temperature, passives), metered(ota.schematic(design)))
    folder = Path(folder)
    log = spice.run(folder, "hold", deck(netlist, spice.header(process, temperature, passives), ibias))
    time, values = wake.read_table(folder / "hold.txt", len(COLUMNS))
    found = {"ibias_ua": ibias * 1e6}
    found.update(figures(time, dict(zip(COLUMNS, values))))
    for quantity in ("pass_kohm", "diode_kohm", "nb_offset_uv"):
        found[quantity] = spice.figure(log, quantity)
    return found


NAMES = ("ibias_ua", "running_ua", "tail_ua", "held_xm6_na", "held_xm7_na", "held_tail_pct", "nb_offset_uv",
         "settle_xm6_us", "settle_xm7_us", "settle_us", "pass_kohm", "diode_kohm")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Runs the OTA's hold input on its schematic.")
    parser.add_argument("--design", action="append", choices=list(ota_loops.DESIGNS), help="all three when none is given")
    parser.add_argument("--corner", action="append", choices=list(CORNERS), help="all three when none is given")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "hold")
    args = parser.parse_args(argv)
    print(" ".join(["design", "corner", *NAMES]))
    for name in args.design or ota_loops.DESIGNS:
        design = bias_law.biased(name, ota.read_sizes(design=name))
        for corner in args.corner or CORNERS:
            try:
                found = run(design, corner, args.folder / f"{name}_{corner}")
            except (RuntimeError, ValueError) as error:
                parser.exit(1, f"{COMMAND}: {name} at {corner}: {error}\n")
            print(" ".join([name, corner, *(f"{found[key]:.4g}" for key in NAMES)]))
            sys.stdout.flush()


if __name__ == "__main__":
    main()
