"""Measurements of the loops' runs: wrdata tables, the settling of a step, and the margins of a loop gain by Tian's probe."""

import math
import re
from pathlib import Path

import numpy as np

from . import spice

ACCURACY = 5e-4
# the window at the end of a run whose mean is taken as the final value
FINAL = 10e-9
GAIN_MARGIN_CAP = 60.0


class EvaluationError(RuntimeError):
    pass


class NotSettled(EvaluationError):
    """The output still moves at the end of the run, so its settling time is longer than the run."""


def read_table(path, columns=None):
    """The columns of a wrdata file with vector names; a missing, short or garbled file fails."""
    path = Path(path)
    if not path.exists():
        raise EvaluationError(f"{path.name} was not written")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    if any(re.fullmatch(spice.NUMBER, name) for name in names):
        raise EvaluationError(f"{path.name} has no vector names, so its first row would be lost")
    if columns is not None and len(names) != columns:
        raise EvaluationError(f"{path.name} has {len(names)} columns, not {columns}")
    try:
        data = np.array([[float(value) for value in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise EvaluationError(f"{path.name} holds a value that is not a number") from error
    if data.ndim != 2 or len(data) < 10 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise EvaluationError(f"{path.name} is short, ragged or not finite")
    return names, data


def step_of(times, values, start, accuracy=ACCURACY, final=FINAL):
    """(times, values, value at start, final value) of a waveform with a step at start.

    The final value is the mean of the last `final` seconds, which must itself lie within accuracy of
    the step; otherwise the waveform has not settled in the run and the reading fails.
    """
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise EvaluationError("the times and values are not two columns of the same length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values)) and math.isfinite(start)):
        raise EvaluationError("the waveform holds a value that is not finite")
    # wrdata's nine digits can print two close time points alike, so only a step back fails
    if np.any(np.diff(times) < 0):
        raise EvaluationError("the times go backwards")
    if times[0] > start or times[-1] - final <= start:
        raise EvaluationError("the run does not cover the step and its final window")
    before = np.interp(start, times, values)
    tail = times >= times[-1] - final
    settled = values[tail].mean()
    step = settled - before
    # The mean of a flat window can differ from its samples by a rounding error, which
    # would put every sample outside a band made from it.
    if not abs(step) > 1e-9 * np.max(np.abs(values)):
        raise EvaluationError("the output does not step")
    band = accuracy * abs(step)
    if np.ptp(values[tail]) > band:
        raise NotSettled(f"the output still moves by {np.ptp(values[tail]):.3g} V in its final window, against a band of {band:.3g} V")
    return times, values, before, settled


def settling_time(times, values, start, accuracy=ACCURACY, final=FINAL):
    """Time after start at which the waveform enters and stays within accuracy of the step to its final value."""
    times, values, before, settled = step_of(times, values, start, accuracy, final)
    band = accuracy * abs(settled - before)
    outside = np.nonzero((np.abs(values - settled) > band) & (times >= start))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    # the crossing into the band, between the last sample outside and the next
    t0, t1 = times[last], times[last + 1]
    e0, e1 = abs(values[last] - settled) - band, abs(values[last + 1] - settled) - band
    return t0 + (t1 - t0) * e0 / (e0 - e1) - start


def tian(vv, iv, vi, ii):
    """Loop gain from the two injections of the probe at the OTA's input.

    vv and iv are the voltage of the OTA's side and the current through the series source from the
    loop's side, with 1 V in series; vi and ii the same with 1 A into the OTA's side. T is positive at
    low frequency in a negative-feedback loop.
    """
    voltage = -(vv + 1) / vv
    # ii flows out of the loop's side, and 1 + ii into the OTA's side
    current = -ii / (1 + ii)
    return (voltage * current - 1) / (voltage + current + 2)


def margin(frequencies, gain):
    """(crossover in Hz, phase margin in degrees, gain margin in dB) of a loop gain T.

    The crossover is where |T| falls through 1 for the first time, and the gain margin is read where
    the phase of T first reaches -180 degrees above it. A phase that never gets there gives
    GAIN_MARGIN_CAP. T must be positive at the low end of the sweep.
    """
    frequencies, gain = np.asarray(frequencies, float), np.asarray(gain, complex)
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(below) or magnitude[0] < 1:
        raise EvaluationError("the loop gain does not fall through 1 in the sweep")
    k = below[0]
    # log-linear interpolation of the crossing
    w = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    crossing = math.exp(math.log(frequencies[k]) + w * (math.log(frequencies[k + 1]) - math.log(frequencies[k])))
    phase = np.unwrap(np.angle(gain))
    # the phase of T starts near 0 at low frequency, or a whole turn away
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    # A T that starts near 180 degrees (a sign error, or positive feedback) would
    # otherwise read a margin of about 270 degrees, so it fails here.
    if abs(phase[0]) >= math.pi / 2:
        raise EvaluationError(f"the loop gain starts at {math.degrees(phase[0]):.0f} degrees, not near 0")
    at = phase[k] + w * (phase[k + 1] - phase[k])
    late = np.nonzero(phase[k + 1:] <= -math.pi)[0]
    if not len(late):
        return crossing, 180 + math.degrees(at), GAIN_MARGIN_CAP
    j = k + 1 + late[0]
    u = (phase[j - 1] + math.pi) / (phase[j - 1] - phase[j])
    level = math.exp(math.log(magnitude[j - 1]) + u * (math.log(magnitude[j]) - math.log(magnitude[j - 1])))
    return crossing, 180 + math.degrees(at), min(GAIN_MARGIN_CAP, -20 * math.log10(level))


def complex_columns(data, start):
    """Pairs of real and imaginary columns from start, as complex."""
    return data[:, start] + 1j * data[:, start + 1]
