"""Figures of the wake bench from ngspice's wrdata tables: period averages, settling, ripple and READY."""

import math
from pathlib import Path

import numpy as np

# the band around the running value that a settled current stays in
BAND = 0.01
# two halves of the running run's last window may differ by this much at most
STEADY = 0.002


class WakeError(ValueError):
    pass


def read_table(path, columns):
    """(time, [column arrays]) of a wrdata file written with wr_singlescale and a header line."""
    path = Path(path)
    if not path.is_file():
        raise WakeError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WakeError(f"{path} holds no waveform")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != columns + 1:
            raise WakeError(f"{path}, line {number}: {len(fields)} fields, expected {columns + 1}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WakeError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WakeError(f"{path}, line {number}: a value is not finite")
        rows.append(row)
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WakeError(f"{path}: time does not rise")
    return time, [data[:, k] for k in range(1, columns + 1)]


def period_averages(time, values, start, period):
    """[(start of the period, average)] of every whole period from start to the end of the run."""
    if period <= 0:
        raise WakeError(f"the period must be positive, not {period}")
    if start < time[0] or start + period > time[-1] * (1 + 1e-12):
        raise WakeError(f"no whole period from {start:g} s within {time[0]:g} to {time[-1]:g} s")
    found = []
    count = int((time[-1] - start) / period * (1 + 1e-9))
    for k in range(count):
        low, high = start + k * period, start + (k + 1) * period
        grid = np.concatenate(([low], time[(time > low) & (time < high)], [high]))
        found.append((low, float(np.trapezoid(np.interp(grid, time, values), grid) / period)))
    return found


def running_value(time, values, period, periods):
    """The average of the last whole periods of a run started at the running state.

    The halves of that window must agree within STEADY, so that a run still drifting, or caught in a
    slow oscillation, gives no running value.
    """
    if periods < 2 or periods % 2:
        raise WakeError(f"the window needs an even number of periods, not {periods}")
    start = time[-1] - periods * period
    averages = [value for _, value in period_averages(time, values, start, period)][-periods:]
    if len(averages) < periods:
        raise WakeError(f"the run holds {len(averages)} whole periods, fewer than {periods}")
    first, second = np.mean(averages[:periods // 2]), np.mean(averages[periods // 2:])
    value = float(np.mean(averages))
    if value == 0 or abs(second - first) > STEADY * abs(value):
        raise WakeError(f"the running run is not steady: {first:.6g} then {second:.6g}")
    return value


def settle_time(time, values, start, period, running, band=BAND):
    """Time from start to the end of the last whole period whose average is outside the band around running.

    A current whose last period is still outside the band never settled in the run, which fails.
    """
    if running == 0 or not math.isfinite(running):
        raise WakeError(f"the running value {running!r} gives no band")
    averages = period_averages(time, values, start, period)
    outside = [low for low, value in averages if abs(value - running) > band * abs(running)]
    if not outside:
        return 0.0
    if outside[-1] == averages[-1][0]:
        raise WakeError(f"the current is outside the band in the run's last period ({averages[-1][1]:.6g} against {running:.6g})")
    return outside[-1] + period - start


def worst_settle(times):
    """(name, time) of the latest settling of {name: time}."""
    if not times:
        raise WakeError("no current to settle")
    name = max(times, key=lambda key: times[key])
    return name, times[name]


def ripple(time, values, period, periods):
    """Peak-to-peak of the last whole periods, as a fraction of their average."""
    start = time[-1] - periods * period
    if start < time[0]:
        raise WakeError(f"the run is shorter than {periods} periods")
    window = values[time >= start]
    mean = float(np.mean(window))
    if mean == 0:
        raise WakeError("the current is zero, so its ripple has no scale")
    return float((window.max() - window.min()) / abs(mean))


def crossing(time, values, start, level):
    """The first time after start at which the waveform rises through level, or None."""
    after = time >= start
    above = values > level
    found = np.nonzero(after[1:] & above[1:] & ~above[:-1])[0]
    if not found.size:
        return None
    k = found[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def average(time, values, start, period):
    """The average over the whole periods from start to the end."""
    averages = period_averages(time, values, start, period)
    if not averages:
        raise WakeError("no whole period to average")
    return float(np.mean([value for _, value in averages]))
