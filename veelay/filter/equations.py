"""Capacitor ratios of the low-pass notch biquad and the deglitcher, after the thesis
"The Design of a Postfilter for a Delta-Sigma Digital-to-Analog Converter", sections 2.1,
2.2 and 2.5. Equation numbers are the thesis's."""

import math
from dataclasses import dataclass

FC = 5.6448e6
F_PEAK = 20e3
F_POLE = F_PEAK * math.sqrt(2)
F_ZERO = 224e3
F_BAND = 22.05e3

# values printed by the thesis, for comparison only
THESIS = {
    "Q": 1.0121, "Mp_db": 1.249,
    "C1pp": 0.016277, "C11": 0.031728, "C12": 0.031728, "C13": 0.031728, "C14": 0.031596, "alpha": 0.039313,
    "peak_v1": 1.4753, "peak_v1_khz": 24.3, "peak_v2": 1.1546, "peak_out": 1.0271,
    "dr_CA": 1.4364, "dr_C13": 0.04557, "dr_CB": 1.124136, "dr_C12": 0.035667, "dr_C14": 0.035518,
    "min_C12": 1.124136, "min_CA": 40.2713, "min_C13": 2.79982, "min_C14": 2.18208, "min_CB": 69.0617, "min_C22": 25.43657,
}


def positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")


def pole_q(f_peak=F_PEAK, f_pole=F_POLE, f_zero=F_ZERO):
    """Eq. 2.5: the Q that puts the peak of Eq. 2.3 at f_peak."""
    positive(f_peak=f_peak, f_pole=f_pole, f_zero=f_zero)
    if not f_peak < f_pole < f_zero:
        raise ValueError(f"need f_peak < f_pole < f_zero, not {f_peak}, {f_pole}, {f_zero}")
    wm, w0, wn = (2 * math.pi * f for f in (f_peak, f_pole, f_zero))
    inverse_q2 = 2 * (w0**2 - wm**2) * (wn**2 - w0**2) / (w0**2 * (wn**2 + wm**2))
    return 1 / math.sqrt(inverse_q2)


def analog_gain(f, q, f_pole=F_POLE, f_zero=F_ZERO):
    """|G(j 2 pi f)| of Eq. 2.3 with beta2 of Eq. 2.6 (unity gain at DC)."""
    w, w0, wn = (2 * math.pi * x for x in (f, f_pole, f_zero))
    beta2 = w0**2 / wn**2
    return abs(beta2 * (wn**2 - w**2) / complex(w0**2 - w**2, w * w0 / q))


@dataclass(frozen=True)
class Design:
    q: float
    mp_db: float
    r: float
    w1t: float
    wnt: float
    k1: float
    a: tuple
    b: tuple
    caps: dict
    alpha: float


def biquad(f_peak=F_PEAK, f_pole=F_POLE, f_zero=F_ZERO, fc=FC):
    """Eqs. 2.5 to 2.15 and 2.18 to 2.20, with CA = CB = C22 = 1 and C1' = 0."""
    positive(fc=fc)
    q = pole_q(f_peak, f_pole, f_zero)
    if f_zero >= fc / 2:
        raise ValueError(f"the zero at {f_zero} Hz is not below fc/2 = {fc / 2} Hz")
    mp_db = 20 * math.log10(analog_gain(f_peak, q, f_pole, f_zero))

    # Eqs. 2.8 to 2.13
    t = 1 / fc
    w0 = 2 * math.pi * f_pole
    w1t = w0 * math.sqrt(1 - 1 / (4 * q * q)) * t
    wnt = 2 * math.pi * f_zero * t
    r = math.exp(-w0 * t / (2 * q))
    k1 = (1 + r * r - 2 * r * math.cos(w1t)) / (2 - 2 * math.cos(wnt))
    a2 = a0 = k1 / r**2
    a1 = -2 * k1 * math.cos(wnt) / r**2
    b2 = 1 / r**2
    b1 = -2 * math.cos(w1t) / r

    # Eqs. 2.18 to 2.20: the deglitcher's droop at the peak cancels Mp
    y = 10 ** (-mp_db / 10)
    c = math.cos(2 * math.pi * f_peak * t)
    alpha = (2 * y * (1 - c) + math.sqrt((2 * y * (1 - c)) ** 2 + 8 * (1 - y) * y * (1 - c))) / (2 * (1 - y))

    # Eq. 2.15, with C12 = C13
    c12 = c13 = math.sqrt(1 + b1 + b2)
    caps = {"C1pp": a2, "C11": (a0 + a1 + a2) / c13, "C12": c12, "C13": c13, "C14": b2 - 1,
            "CA": 1.0, "CB": 1.0, "C21": alpha, "C22": 1.0}
    return Design(q, mp_db, r, w1t, wnt, k1, (a0, a1, a2), (1.0, b1, b2), caps, alpha)


def eq_2_14(z, caps):
    """Eq. 2.14 with C1' = 0, for any CA and CB: V2/VIN of the biquad."""
    c = caps
    numerator = c["C1pp"] * c["CA"] * z**2 + (c["C11"] * c["C13"] - 2 * c["C1pp"] * c["CA"]) * z + c["C1pp"] * c["CA"]
    denominator = (c["CA"] * (c["CB"] + c["C14"]) * z**2 + (c["C12"] * c["C13"] - c["CA"] * c["C14"] - 2 * c["CA"] * c["CB"]) * z
                   + c["CA"] * c["CB"])
    return -numerator / denominator


def eq_2_17(z, caps):
    """Eq. 2.17: VOUT/V2 of the deglitcher."""
    alpha = caps["C21"] / caps["C22"]
    return alpha / ((1 + alpha) - 1 / z)


def zero_frequency(caps, fc=FC):
    """The transmission zero of Eq. 2.14: cos(wT) = 1 - C11 C13 / (2 C1'' CA)."""
    cosine = 1 - caps["C11"] * caps["C13"] / (2 * caps["C1pp"] * caps["CA"])
    if not -1 <= cosine <= 1:
        raise ValueError("the zero of these capacitors is not on the unit circle")
    return math.acos(cosine) * fc / (2 * math.pi)
