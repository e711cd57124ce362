"""Period-by-period charge model of the biquad and the deglitcher as they are drawn, with ideal OTAs."""

import math

import numpy as np
from scipy.integrate import simpson

from .equations import F_BAND, FC
from .figures import (F_NOTCH, F_REFERENCE, NOTCH_WINDOW, PASSBAND, attenuation, largest, notch_frequency,
                      passband_range)

OUTPUTS = ("v1", "v2", "vout")
# virtual grounds of OA1, OA2 and the deglitcher, in the order of OUTPUTS
GROUND = ("vg1", "vg2", "vg3")
SIGNALS = ("vin",) + OUTPUTS

# (left plate, right plate) in phase 1 (CLK high) and phase 2 (CLK low). VIN changes early in
# phase 1 and holds through phase 2. Both VREF and VCMI are "ref", since every voltage is counted
# from VREF on the signal side and from VCMI on the virtual-ground side.
WIRING = {
    "CA": (("v1", "vg1"), ("v1", "vg1")),
    "C11": (("ref", "ref"), ("vin", "vg1")),
    "C12": (("ref", "ref"), ("v2", "vg1")),
    "CB": (("v2", "vg2"), ("v2", "vg2")),
    "C1pp": (("vin", "vg2"), ("vin", "vg2")),
    "C13": (("ref", "vg2"), ("v1", "ref")),
    "C14": (("v2", "vg2"), ("ref", "ref")),
    "C21": (("vout", "vg3"), ("v2", "ref")),
    "C22": (("vout", "vg3"), ("vout", "vg3")),
}
SWITCHED = ("C11", "C12", "C13", "C14", "C21")
GROUPS = {"oa1": ("C11", "C12", "CA"), "oa2": ("C1pp", "C13", "C14", "CB"), "deglitcher": ("C21", "C22")}

# one kT/C source in series with the left plate of each switched capacitor in each phase
SOURCES = tuple((name, phase) for name in SWITCHED for phase in (1, 2))
INPUTS = ("vin",) + SOURCES


def check_caps(caps, coupling=None):
    """Refuses a table with a capacitor missing, unknown, negative or not a number."""
    missing = [name for name in WIRING if name not in caps]
    if missing:
        raise ValueError(f"the capacitor table has no {', '.join(missing)}")
    unknown = [name for name in caps if name not in WIRING]
    if unknown:
        raise ValueError(f"the capacitor table has unknown entries {', '.join(unknown)}")
    for name, value in caps.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} = {value!r} is not a positive capacitance")
    for key, value in (coupling or {}).items():
        if not (isinstance(key, tuple) and len(key) == 2 and key[0] in SIGNALS and key[1] in GROUND):
            raise ValueError(f"a coupling goes from one of {', '.join(SIGNALS)} into one of {', '.join(GROUND)}, not {key!r}")
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"the coupling {key} = {value!r} is not a capacitance")


class Circuit:
    """The biquad and the deglitcher from a table of capacitances in farad.

    coupling maps (node, virtual ground) to an unswitched capacitance, such as ("vin", "vg2").
    """

    def __init__(self, caps, coupling=None, fc=FC):
        check_caps(caps, coupling)
        if not (isinstance(fc, (int, float)) and math.isfinite(fc) and fc > 0):
            raise ValueError(f"the clock must be a positive frequency, not {fc!r}")
        self.caps = dict(caps)
        self.coupling = dict(coupling or {})
        self.fc = fc
        self.elements = [(name, self.caps[name], WIRING[name]) for name in WIRING]
        self.elements += [(f"{node}>{ground}", value, ((node, ground), (node, ground)))
                          for (node, ground), value in self.coupling.items() if value > 0]
        self._period()

    # Within a phase the unknowns are the three OTA outputs at its end. Every other voltage is a row
    # over the known terms [outputs at the end of the last phase, inputs as they stood then, inputs now].
    def _plate(self, name, capacitance, wiring, phase, right_plate, now):
        """Charge on one plate at the end of a phase, as (row over known terms, coefficient per output)."""
        n, m = len(OUTPUTS), len(INPUTS)
        known, unknown = np.zeros(n + 2 * m), np.zeros(n)
        offset = n + (m if now else 0)
        left, right = wiring[phase - 1]
        # the right plate holds C (V_right - V_left - e), e in series with the left plate
        for node, weight in ((right, 1), (left, -1)):
            if node == "vin":
                known[offset] += weight
            elif node in OUTPUTS and now:
                unknown[OUTPUTS.index(node)] += weight
            elif node in OUTPUTS:
                known[OUTPUTS.index(node)] += weight
        if (name, phase) in SOURCES:
            known[offset + INPUTS.index((name, phase))] -= 1
        sign = capacitance if right_plate else -capacitance
        return sign * known, sign * unknown

    def _phase(self, phase):
        """(P, Q, R): outputs at the end of the phase = P x_last + Q w_last + R w_now."""
        before = 2 if phase == 1 else 1
        n, m = len(OUTPUTS), len(INPUTS)
        matrix, right_side = np.zeros((n, n)), np.zeros((n, n + 2 * m))
        for k, ground in enumerate(GROUND):
            for name, capacitance, wiring in self.elements:
                if ground not in wiring[phase - 1]:
                    continue
                right_plate = wiring[phase - 1][1] == ground
                carried = wiring[before - 1][1 if right_plate else 0]
                if carried in GROUND and carried != ground:
                    raise ValueError(f"{name} moves from {carried} to {ground}")
                # the charge on the virtual ground at the end equals what its plates brought in
                known, unknown = self._plate(name, capacitance, wiring, phase, right_plate, True)
                matrix[k] += unknown
                right_side[k] -= known
                known, _ = self._plate(name, capacitance, wiring, before, right_plate, False)
                right_side[k] += known
        solved = np.linalg.solve(matrix, right_side)
        return solved[:, :n], solved[:, n:n + m], solved[:, n + m:]

    def _period(self):
        """x(n) = A x(n-1) + B0 w(n-1) + B1 w(n), x the outputs at the end of phase 2.

        Phase 1 starts from the inputs of the period before (VIN and the phase 2 sources) and
        phase 2 from those of phase 1, which belong to the same period.
        """
        p1, q1, r1 = self._phase(1)
        p2, q2, r2 = self._phase(2)
        self.a = p2 @ p1
        self.b0 = p2 @ q1
        self.b1 = p2 @ r1 + q2 + r2

    def transfer(self, freqs, node="vout", source="vin"):
        """Complex gain from an input to an output sampled once per period (at the rising edge of CLK)."""
        freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
        if node not in OUTPUTS:
            raise ValueError(f"there is no output {node!r}; there are {', '.join(OUTPUTS)}")
        if source not in INPUTS:
            raise ValueError(f"there is no input {source!r}")
        if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0) or np.any(freqs >= self.fc / 2):
            raise ValueError(f"frequencies must lie above 0 and below fc/2 = {self.fc / 2:g} Hz")
        column = INPUTS.index(source)
        row = OUTPUTS.index(node)
        inverse_z = np.exp(-2j * np.pi * freqs / self.fc)[:, None, None]
        matrices = np.eye(len(OUTPUTS)) - self.a * inverse_z
        vectors = (self.b1[:, column] + self.b0[:, column] * inverse_z[:, :, 0])[:, :, None]
        return np.linalg.solve(matrices, vectors)[:, row, 0]


PASSBAND_POINTS = np.geomspace(PASSBAND[0], PASSBAND[1], 2001)
NOTCH_POINTS = np.linspace(NOTCH_WINDOW[0], NOTCH_WINDOW[1], 3001)
BOLTZMANN = 1.380649e-23
NOISE_BAND = (10.0, F_BAND)


def response_figures(circuit, node="vout"):
    """passband_dev_db, atten_224k_db and notch_khz of one output, as the response bench names them."""
    return transfer_figures(lambda freqs: circuit.transfer(freqs, node))


def transfer_figures(transfer):
    """The figures of response_figures from any transfer(freqs), which returns the complex gain at each."""
    reference = transfer([F_REFERENCE])[0]
    low, high = passband_range(PASSBAND_POINTS, transfer(PASSBAND_POINTS), reference)
    notch = notch_frequency(NOTCH_POINTS, transfer(NOTCH_POINTS), refine=lambda f: abs(transfer([f])[0]))
    return {
        "passband_dev_db": max(-low, high),
        "passband_low_db": low,
        "passband_high_db": high,
        "atten_224k_db": attenuation(transfer([F_NOTCH])[0], reference),
        "notch_khz": notch / 1e3,
    }


def peak(circuit, node):
    """(largest |gain|, its frequency in Hz) of one output from 10 Hz to fc/2."""
    freqs = np.geomspace(10.0, 0.499 * circuit.fc, 6001)
    return largest(freqs, circuit.transfer(freqs, node), lambda f: abs(circuit.transfer([f], node)[0]))


def kt_c_noise(circuit, temperature, node="vout", band=NOISE_BAND):
    """In-band V^2 at an output from the kT/C of each switched capacitor, {capacitor: V^2}.

    Each capacitor is sampled once at the end of each phase, with variance kT/C every time. A white
    sequence of variance s^2 has the one-sided density 2 s^2 / fc, and the held output adds sinc^2.
    """
    if not (isinstance(temperature, (int, float)) and math.isfinite(temperature) and temperature > -273.15):
        raise ValueError(f"{temperature!r} is not a temperature in C")
    low, high = band
    if not 0 < low < high < circuit.fc / 2:
        raise ValueError(f"the band {band} must lie above 0 and below fc/2")
    freqs = np.linspace(low, high, 4001)
    hold = np.sinc(freqs / circuit.fc) ** 2
    kt = BOLTZMANN * (temperature + 273.15)
    found = {}
    for name in SWITCHED:
        density = sum(np.abs(circuit.transfer(freqs, node, (name, phase))) ** 2 for phase in (1, 2))
        found[name] = kt / circuit.caps[name] * 2 / circuit.fc * float(simpson(density * hold, x=freqs))
    return found
