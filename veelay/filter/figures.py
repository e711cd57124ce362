"""Figures of a response, as the response rows of the specification name them."""

import math
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "postfilter.limits.toml"

F_REFERENCE = 1e3
PASSBAND = (10.0, 20e3)
F_NOTCH = 224e3
NOTCH_WINDOW = (100e3, 400e3)


def gains_db(gains):
    gains = np.abs(np.asarray(gains, dtype=complex))
    if gains.size == 0 or not np.all(np.isfinite(gains)):
        raise ValueError("the response holds no gain or one that is not a number")
    return 20 * np.log10(np.maximum(gains, 1e-30))


def passband_range(freqs, gains, reference):
    """(lowest, highest) departure in dB of |gains| from |reference| over the passband."""
    freqs = np.asarray(freqs, dtype=float)
    inside = (freqs >= PASSBAND[0]) & (freqs <= PASSBAND[1])
    if freqs.shape != np.shape(gains) or not inside.any():
        raise ValueError("the response has no point in the passband, or frequencies and gains differ in length")
    if freqs[inside].min() > PASSBAND[0] * 1.01 or freqs[inside].max() < PASSBAND[1] * 0.99:
        raise ValueError(f"the response does not span the passband of {PASSBAND[0]:g} to {PASSBAND[1]:g} Hz")
    departure = gains_db(np.asarray(gains)[inside]) - gains_db([reference])[0]
    return float(departure.min()), float(departure.max())


def passband_deviation(freqs, gains, reference):
    """Largest departure in dB of |gains| from |reference| over the passband, either way."""
    return max(abs(value) for value in passband_range(freqs, gains, reference))


def attenuation(gain, reference):
    """dB below the reference gain."""
    return float(gains_db([reference])[0] - gains_db([gain])[0])


def notch_frequency(freqs, gains, refine=None):
    """Frequency of the least gain inside the notch window, which must be a minimum inside it.

    refine, if given, returns |H| at one frequency, and the minimum is found to 1 Hz with it.
    """
    freqs = np.asarray(freqs, dtype=float)
    level = gains_db(gains)
    if freqs.shape != level.shape or freqs.size < 3 or np.any(np.diff(freqs) <= 0):
        raise ValueError("the notch search needs at least three rising frequencies with one gain each")
    inside = np.flatnonzero((freqs >= NOTCH_WINDOW[0]) & (freqs <= NOTCH_WINDOW[1]))
    if inside.size < 3:
        raise ValueError(f"the response has too few points between {NOTCH_WINDOW[0]:g} and {NOTCH_WINDOW[1]:g} Hz")
    least = inside[np.argmin(level[inside])]
    if least in (inside[0], inside[-1]):
        raise ValueError(f"no transmission zero between {NOTCH_WINDOW[0] / 1e3:g} and {NOTCH_WINDOW[1] / 1e3:g} kHz")
    if refine is None:
        return float(freqs[least])
    found = minimize_scalar(lambda f: refine(f), bounds=(freqs[least - 1], freqs[least + 1]), method="bounded",
                            options={"xatol": 1.0})
    return float(found.x)


def largest(freqs, gains, refine=None):
    """(greatest |gain|, its frequency), found to 1 Hz with refine(f) = |H(f)| where the peak is inside."""
    freqs = np.asarray(freqs, dtype=float)
    level = np.abs(np.asarray(gains, dtype=complex))
    if freqs.shape != level.shape or freqs.size < 3 or np.any(np.diff(freqs) <= 0) or not np.all(np.isfinite(level)):
        raise ValueError("the peak search needs at least three rising frequencies, each with a finite gain")
    i = int(np.argmax(level))
    if refine is None or i in (0, len(freqs) - 1):
        return float(level[i]), float(freqs[i])
    found = minimize_scalar(lambda f: -refine(f), bounds=(freqs[i - 1], freqs[i + 1]), method="bounded",
                            options={"xatol": 1.0})
    return float(-found.fun), float(found.x)


def limits(path=LIMITS):
    """{row: (figure, min, max)} of the response and notch rows of the specification."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} does not exist")
    rows = tomllib.loads(path.read_text()).get("spec", [])
    found = {row["name"]: (row["figure"].split(".", 1)[1], row.get("min"), row.get("max"))
             for row in rows if row.get("figure", "").split(".")[0] in ("response", "notch")}
    needed = {"passband", "atten_224k", "notch_depth", "notch_freq"}
    if not needed <= set(found):
        raise ValueError(f"{path} lacks the rows {', '.join(sorted(needed - set(found)))}")
    return found


def judge(figures, rows, margins=None):
    """Rows missed by the figures, each as 'row: figure value against limit'. A margin tightens a row."""
    missed = []
    margins = margins or {}
    for row, (name, low, high) in rows.items():
        if name not in figures:
            raise ValueError(f"the figures lack {name}, which the row {row} judges")
        value = figures[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} is not a number")
        margin = margins.get(row, 0.0)
        if low is not None and value < low + margin:
            missed.append(f"{row}: {name} {value:.4g} below {low + margin:.4g}")
        if high is not None and value > high - margin:
            missed.append(f"{row}: {name} {value:.4g} above {high - margin:.4g}")
    return missed
