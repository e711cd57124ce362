"""Second methods for the sizing's loop figures: the phase margin from a step's overshoot, the
step response from the loop gain, and the settling time of a two-pole loop."""

import argparse
import concurrent.futures
import math
import re
import tempfile
import tomllib
from pathlib import Path

import numpy as np
from scipy import optimize, special

from . import bias_law, measurements, ota_loops, spice
from .blocks import ota
from .measurements import EvaluationError

POINT = ("ff", 125, "low")

# A step on the OTA's non-inverting input reaches the output through T / (1 + T) alone. The
# signal step of the settle bench arrives as charge at the virtual ground and is carried to
# the output through the feedback capacitor first, which moves OUT the wrong way by about six
# times the step and hides the overshoot. The step comes late in the settling phase, after
# the clock edge has settled, and each run is taken at +STEP and -STEP so that the difference
# holds the linear response alone.
STEP = 1e-3
STEP_AT = 150e-9

# The second-order relation is read only above this overshoot. Below it the relation is flat
# (an overshoot of 1e-4 gives 75.0 degrees, none at all 76.3), and the figure is the noise
# of the transient.
OVERSHOOT_FLOOR = 1e-3

# The point is ff_hot, where the margins are least and the loops overshoot enough to read; at
# tt, 27 C every loop of the sizing is overdamped. There the overshoot margins of OA1 and the
# deglitcher read 3.8 degrees below and 1.9 above Tian's. Twice or half the loop gain puts
# Tian's margin 8.8 degrees or more from the overshoot's on the first sizing, so 6 degrees
# fails them; -T and the runs swapped have no margin at all.
PHASE_TOLERANCE = 6.0

# The step response computed from Tian's T lies within 0.03 of the transient in every loop,
# and twice or half T, -T or the runs swapped put it 0.32 or more away.
STEP_TOLERANCE = 0.1

# A settling time off by a factor of 2 or more fails.
SETTLE_RATIO = 1.5

# times after the step at which the responses are compared, from 1 ns since the sweep ends at 1 GHz
COMPARED = np.arange(1e-9, 120e-9, 0.5e-9)


# the step of a transient

def response(times, values, start, final=measurements.FINAL):
    """(times after start, values as a fraction of the step) of a waveform with a step at start.

    The step runs from the value at start to the mean of the last `final` seconds, which must be
    settled to ACCURACY of the step.
    """
    times, values, before, settled = measurements.step_of(times, values, start, final=final)
    after = times >= start
    return times[after] - start, (values[after] - before) / (settled - before)


def overshoot(times, values, start, final=measurements.FINAL):
    """Greatest excursion past the final value in the direction of the step, as a fraction of the step.

    An excursion the other way, as the feedthrough of a feedback capacitor gives, does not count.
    """
    _, fraction = response(times, values, start, final)
    return max(0.0, float(fraction.max()) - 1)


def damping(fraction):
    """Damping factor of the second-order step with this overshoot."""
    if not OVERSHOOT_FLOOR <= fraction < 1:
        raise EvaluationError(f"an overshoot of {fraction:.3g} gives no damping factor; "
                              f"the relation holds from {OVERSHOOT_FLOOR:g} to 1")
    logarithm = math.log(fraction)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def phase_margin(zeta):
    """Phase margin in degrees of the two-pole loop whose closed loop has damping factor zeta."""
    if not zeta > 0:
        raise EvaluationError(f"a damping factor of {zeta:g} has no phase margin")
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


# the two-pole loop

def two_pole(crossing, margin):
    """(natural frequency in rad/s, damping factor) of the closed loop of T = k / (s (1 + s / p2)),
    which crosses 1 at `crossing` Hz with `margin` degrees of phase margin."""
    if not (0 < margin < 90 and crossing > 0):
        raise EvaluationError(f"a two-pole loop has no crossing at {crossing:g} Hz with {margin:g} degrees")
    unity = 2 * math.pi * crossing
    pole = unity / math.tan(math.radians(90 - margin))
    gain = unity * math.sqrt(1 + (unity / pole) ** 2)
    natural = math.sqrt(gain * pole)
    return natural, pole / (2 * natural)


def two_pole_step(crossing, margin, times):
    """Closed-loop step response of the two-pole loop, final value 1."""
    natural, zeta = two_pole(crossing, margin)
    t = np.asarray(times, float)
    if zeta < 1:
        damped = natural * math.sqrt(1 - zeta ** 2)
        return 1 - np.exp(-zeta * natural * t) * (np.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * t))
    if zeta == 1:
        return 1 - (1 + natural * t) * np.exp(-natural * t)
    root = natural * math.sqrt(zeta ** 2 - 1)
    fast, slow = -zeta * natural - root, -zeta * natural + root
    return 1 - (fast * np.exp(slow * t) - slow * np.exp(fast * t)) / (fast - slow)


def two_pole_settling(crossing, margin, accuracy=measurements.ACCURACY):
    """Time in s at which the two-pole step enters and stays within accuracy of 1."""
    natural, zeta = two_pole(crossing, margin)
    slowest = zeta * natural if zeta <= 1 else natural * (zeta - math.sqrt(zeta ** 2 - 1))
    # the grid is lengthened until its last quarter lies inside the band
    end = 20 / slowest
    while True:
        times = np.linspace(0, end, 200001)
        outside = np.nonzero(np.abs(two_pole_step(crossing, margin, times) - 1) > accuracy)[0]
        if outside[-1] < 0.75 * len(times):
            break
        end *= 2
    last = outside[-1]
    return optimize.brentq(lambda t: abs(two_pole_step(crossing, margin, t) - 1) - accuracy,
                           times[last], times[last + 1], xtol=1e-15)


# the step from the loop gain

def loop_step(frequencies, gain, times):
    """Step response of T / (1 + T) from T sampled over frequency, final value 1.

    The response of a causal system is 2 / pi times the integral of Re H(w) sin(w t) / w, which
    is taken over ln f on a grid fine enough for the highest frequency and the latest time;
    below the sweep H is held at its value at the lowest frequency.
    """
    frequencies, gain, times = np.asarray(frequencies, float), np.asarray(gain, complex), np.asarray(times, float)
    if frequencies.ndim != 1 or frequencies.shape != gain.shape or len(frequencies) < 10:
        raise EvaluationError("the frequencies and loop gain are not two columns of the same length")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gain))) or np.any(np.diff(frequencies) <= 0):
        raise EvaluationError("the loop gain is not a finite sweep of rising frequency")
    closed = (gain / (1 + gain)).real
    logarithm = np.log(frequencies)
    span = 2 * math.pi * frequencies[-1] * times.max()
    grid = np.linspace(logarithm[0], logarithm[-1], int(60 * span * (logarithm[-1] - logarithm[0]) / (2 * math.pi)) + 10001)
    real = np.interp(grid, logarithm, closed)
    weights = np.full(len(grid), grid[1] - grid[0])
    weights[[0, -1]] /= 2
    result = np.empty(len(times))
    for n, t in enumerate(times):
        result[n] = np.sum(weights * real * np.sin(2 * math.pi * np.exp(grid) * t))
        result[n] += closed[0] * special.sici(2 * math.pi * frequencies[0] * t)[0]
    return 2 / math.pi * result / closed[0]


# agreement

def phase_agrees(from_overshoot, from_tian):
    return bool(abs(from_overshoot - from_tian) < PHASE_TOLERANCE)


def step_agrees(computed, simulated):
    return float(np.max(np.abs(np.asarray(computed) - np.asarray(simulated)))) < STEP_TOLERANCE


def settling_agrees(estimate, simulated):
    return bool(1 / SETTLE_RATIO < simulated / estimate < SETTLE_RATIO)


# the runs

def design_of(loop, path=ota.SIZES_FILE):
    """The table of the sizes file for the OTA of one loop: the design that serves it, where the file has it."""
    tables = tomllib.loads(Path(path).read_text())
    served = [name for name, loops in ota_loops.DESIGNS.items() if loop in loops and name in tables]
    name = served[0] if served else "ota"
    design = ota.read_sizes(path, name)
    # the committed sizes run at the law's current, as in the benches
    return bias_law.biased(name, design) if Path(path) == ota.SIZES_FILE else design


def setup(loop, point=POINT, design=None):
    """(netlist, model, caps, ibias) of a loop at a point, as the sizing's evaluate_point makes them."""
    process, temperature, passives = point
    netlist, ibias, _ = ota_loops.prepare(design or design_of(loop), point)
    return netlist, spice.header(process, temperature, passives), ota_loops.plan_capacitors(), ibias


def step_deck(loop, netlist, model, caps, ibias, sign):
    """The settle bench of one loop with its signals held at VREF and STEP on the quiet input at STEP_AT."""
    text = ota_loops.settle_deck(loop, netlist, model, caps, ibias)
    text, held = re.subn(r"(?m)^(vvin vin|vv1 v1|vv2 v2) 0 .*$", lambda found: f"{found[1]} 0 {ota_loops.VREF:g}", text)
    level = ota_loops.VCMI + sign * STEP
    text, stepped = re.subn(r"(?m)^vquiet quiet 0 \S+$",
                            f"vquiet quiet 0 pwl(0 {ota_loops.VCMI:g} {STEP_AT:.6g} {ota_loops.VCMI:g} "
                            f"{STEP_AT + ota_loops.EDGE:.6g} {level:.6g})", text)
    if not held or stepped != 1:
        raise EvaluationError(f"the settle bench of {loop} has not the signal and quiet sources of a step deck")
    return text


def run_step(folder, loop, netlist, model, caps, ibias):
    """(times, output) of the difference of the +STEP and -STEP runs, halved, on a 5 ps grid."""
    waveforms = []
    for sign, name in ((1, "rise"), (-1, "fall")):
        part = Path(folder) / name
        part.mkdir(parents=True, exist_ok=True)
        spice.run(part, "settle", step_deck(loop, netlist, model, caps, ibias, sign))
        waveforms.append(measurements.read_table(part / "settle.txt", 2)[1])
    rise, fall = waveforms
    times = np.arange(0, min(rise[-1, 0], fall[-1, 0]), 5e-12)
    return times, (np.interp(times, rise[:, 0], rise[:, 1]) - np.interp(times, fall[:, 0], fall[:, 1])) / 2


def measure(folder, loop, point=POINT, design=None):
    """Figures and waveforms of one loop at one point, from the sizing's own runs and the step runs."""
    netlist, model, caps, ibias = setup(loop, point, design)
    folder = Path(folder)
    found = {"loop": loop, "point": point}

    loop_folder = folder / "loop"
    found["crossing_mhz"], found["pm_deg"], found["gm_db"] = ota_loops.run_loop_gain(loop_folder, loop, netlist, model, caps, ibias)
    _, data = measurements.read_table(loop_folder / "loop.txt", 9)
    found["frequencies"] = data[:, 0]
    found["readings"] = [measurements.complex_columns(data, 1 + 2 * k) for k in range(4)]
    found["loop_gain"] = measurements.tian(*found["readings"])

    times, output = run_step(folder / "step", loop, netlist, model, caps, ibias)
    start = STEP_AT + ota_loops.EDGE / 2
    found["step_times"], found["step_output"] = times, output
    found["overshoot"] = overshoot(times, output, start)
    found["step_settle_ns"] = measurements.settling_time(times, output, start) * 1e9
    after, fraction = response(times, output, start)
    found["step_simulated"] = np.interp(COMPARED, after, fraction)
    found["step_computed"] = loop_step(found["frequencies"], found["loop_gain"], COMPARED)

    found["two_pole_settle_ns"] = two_pole_settling(found["crossing_mhz"] * 1e6, found["pm_deg"]) * 1e9
    found["settle_ns"] = ota_loops.run_settle(folder / "settle", loop, netlist, model, caps, ibias)
    return found


def main():
    parser = argparse.ArgumentParser(description="second methods for the loop figures of the OTA sizing at ff_hot")
    parser.add_argument("loops", nargs="*", help=f"of {', '.join(ota_loops.LOOPS)}; all by default")
    parser.add_argument("--workers", type=int, default=1)
    args = parser.parse_args()
    loops = args.loops or list(ota_loops.LOOPS)
    if set(loops) - set(ota_loops.LOOPS):
        parser.error(f"there is no loop {', '.join(sorted(set(loops) - set(ota_loops.LOOPS)))}")
    with tempfile.TemporaryDirectory() as folder:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
            results = list(pool.map(lambda loop: measure(Path(folder) / loop, loop), loops))
    print(f"{'loop':12}{'fc MHz':>8}{'PM deg':>8}{'OS':>10}{'PM(OS)':>8}{'step err':>10}"
          f"{'2-pole ns':>11}{'step ns':>9}{'bench ns':>10}")
    for found in results:
        try:
            from_overshoot = f"{phase_margin(damping(found['overshoot'])):8.1f}"
        except EvaluationError:
            from_overshoot = f"{'none':>8}"
        error = np.max(np.abs(found["step_computed"] - found["step_simulated"]))
        print(f"{found['loop']:12}{found['crossing_mhz']:8.2f}{found['pm_deg']:8.1f}{found['overshoot']:10.2e}{from_overshoot}"
              f"{error:10.3f}{found['two_pole_settle_ns']:11.1f}{found['step_settle_ns']:9.1f}{found['settle_ns']:10.1f}")


if __name__ == "__main__":
    main()
