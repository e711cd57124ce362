"""ngspice in batch mode, the figures it prints and the kit's model lines of a corner."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

# process, temperature and passives of each corner
CORNERS = {"tt": ("tt", 27, None), "ss_cold": ("ss", -40, "high"), "ff_hot": ("ff", 125, "low")}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|^.*\bfailed!\s*$")

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class SimulationError(RuntimeError):
    pass


# the kit's models

def kit_folder():
    """The combined model folder of sky130A under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(root, "sky130A/libs.tech/combined")
    if not folder.is_dir():
        raise SimulationError(f"{folder} does not exist")
    return folder


def models(corner):
    """The model lines of a corner of CORNERS, through the kit's library file."""
    folder = kit_folder()
    library = folder / "sky130.lib.spice"
    if not library.exists():
        raise SimulationError(f"{library} does not exist")
    process, temperature, passives = CORNERS[corner]
    lines = [f".lib {library} {process}"]
    # The kit pairs its passive corners with typical transistors only, so the
    # passive parameters are loaded again after the section, and the last wins.
    if passives:
        lines += [f".include {folder / 'continuous' / f'parameters_{part}_{passives}.spice'}" for part in ("res", "cap")]
    return lines + [f".temp {temperature}"]


def header(process, temperature, passives, mismatch_seed=None):
    """The model lines of one point, in the order that signoff writes them.

    A mismatch_seed turns on the kit's device mismatch, which each instance draws for itself.
    The seed is written as an .options line of the deck, because ngspice 45 leaves the draws of
    a netlist's parameters unseeded by a rndseed set in .spiceinit.
    """
    folder = kit_folder()
    rescap = {"nom": "res_typical__cap_typical", "low": "res_low__cap_low", "high": "res_high__cap_high"}[passives]
    if mismatch_seed is not None and (not isinstance(mismatch_seed, int) or isinstance(mismatch_seed, bool) or mismatch_seed < 1):
        raise ValueError(f"the mismatch seed must be a whole number of at least 1, not {mismatch_seed!r}")
    lines = [f".options seed={mismatch_seed}"] if mismatch_seed else []
    lines += [f".param MC_MM_SWITCH={int(bool(mismatch_seed))}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {folder}/continuous/parameters_{part}.spice"
              for part in (f"fet_{process}", f"res_{passives}", f"cap_{passives}")]
    lines += [f".include {folder}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {folder}/corners/{process}.spice", f".include {folder}/corners/{process}/specialized_cells.spice",
              f".include {folder}/rescap/{rescap}.spice", f".include {folder}/rescap/{rescap}__lin.spice",
              f".temp {temperature:g}"]
    return "\n".join(lines) + "\n"


# running a deck

def write(folder, name, text):
    """Writes the deck text as name.sp in folder, beside the .spiceinit that a run there reads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    return folder / f"{name}.sp"


def check(text):
    """Raises on the lines of an ngspice log that make its figures worthless."""
    if bad := ERROR.search(text):
        raise SimulationError(f"ngspice: {bad[0].strip()}")


def run(folder, name, text):
    """Runs the deck text as name.sp in folder, ngspice in batch mode on one thread; returns its checked log."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimulationError("ngspice is not on the PATH")
    folder = Path(folder)
    write(folder, name, text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice ended with code {done.returncode}")
    check(log)
    return log


def figure(text, name):
    """The last value printed as 'name = number'."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S*)", text)
    if not found:
        raise ValueError(f"{name} is not in the output")
    if not re.fullmatch(NUMBER, found[-1]) or not math.isfinite(value := float(found[-1])):
        raise ValueError(f"{name} = {found[-1]!r} is not a number")
    return value
