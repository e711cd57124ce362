"""Figures of the response and notch benches from the filter's output sampled once per clock period."""

import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice, tech
from .filter import figures, plan
from .filter.equations import FC
from .filter.model import GROUND, SIGNALS, Circuit, transfer_figures
from .measurements import EvaluationError, read_table
from .ota_bench import PASSIVES

PERIOD = 1 / FC
STEP = PERIOD / 8
GRID_TOLERANCE = 1e-12
COLUMNS = ("time", "v(vout)", "v(v1)", "v(v2)")
VREF = 0.6

# the start before the step
SETTLE_PERIODS = 20
# the signal range that the switches and OTA outputs are sized for
RAILS = (0.35, 0.85)
# a mode left at the step that drifts by 1e-6 of A moves H by 0.011 dB at 200 kHz and the notch by 35 Hz
DRIFT = 1e-6

# The slow mode's envelope of 64 periods falls by 1e-6 in 900 periods, before the last tenth begins.
RESPONSE_PERIODS = 1000
TAIL = 0.1
DECAYED = 1e-5

MODEL_POINTS = np.geomspace(100.0, 200e3, 3001)

NOTCH_LEVEL = 0.1
NOTCH_AMPLITUDE = 0.1
NOTCH_FREQUENCY = figures.F_NOTCH
# 126 periods hold exactly 5 cycles of 224 kHz
NOTCH_PERIODS = 126


# the bench's table

@dataclass
class Record:
    """A table on the grid of T/8; first is the grid index of its first row, counted from t = 0."""
    name: str
    times: np.ndarray
    columns: dict
    first: int

    def samples(self, column):
        """(k of the first sample, samples) of one column at t = k T - T/8, one per period."""
        start = max(1, -(-(self.first + 1) // 8))
        return start, self.columns[column][8 * start - 1 - self.first::8]


def read_record(path):
    """The columns time, v(vout), v(v1) and v(v2) of a bench's wrdata table, on a uniform grid of T/8."""
    names, data = read_table(path)
    name = Path(path).name
    lowered = [column.lower() for column in names]
    columns = {}
    for column in COLUMNS:
        count = lowered.count(column)
        if count != 1:
            raise EvaluationError(f"{name} has {count or 'no'} columns named {column}")
        columns[column.removeprefix("v(").removesuffix(")")] = data[:, lowered.index(column)]
    times = columns.pop("time")

    first = round(times[0] / STEP)
    worst = np.max(np.abs(times - (first + np.arange(len(times))) * STEP))
    if first < 0 or worst > GRID_TOLERANCE:
        raise EvaluationError(f"{name} is not on a uniform grid of T/8 = {STEP * 1e9:.4f} ns from t = 0; "
                              f"a point lies {worst * 1e12:.3g} ps off it")
    return Record(name, times, columns, first)


# impulse response and H(z)

def check_start(record, step_period, amplitude, reference=None):
    """Refuses an output that is railed or still moving in the last periods before the step.

    With a reference (the same bench without the step), the drift is that of the difference.
    """
    for table in (record,) if reference is None else (record, reference):
        start = (step_period - SETTLE_PERIODS) * PERIOD - GRID_TOLERANCE
        inside = (table.times >= start) & (table.times <= step_period * PERIOD + GRID_TOLERANCE)
        for column in ("vout", "v1", "v2"):
            values = table.columns[column][inside]
            worst = values[np.argmax(np.abs(values - sum(RAILS) / 2))]
            if not RAILS[0] <= worst <= RAILS[1]:
                raise EvaluationError(f"v({column}) of {table.name} reaches {worst:.3f} V in the {SETTLE_PERIODS} "
                                      f"periods before the step, outside {RAILS[0]:g} to {RAILS[1]:g} V")
    first, vout = stepped(record, reference)
    drift = np.ptp(vout[step_period - SETTLE_PERIODS - first:step_period - first + 1])
    if drift > DRIFT * abs(amplitude):
        raise EvaluationError(f"VOUT moves by {drift * 1e6:.3g} uV in the {SETTLE_PERIODS} periods before the step, "
                              f"more than {DRIFT:g} of the step of {amplitude:g} V")


def stepped(record, reference=None):
    """(k of the first sample, VOUT samples), less those of the reference run where one is given."""
    first, vout = record.samples("vout")
    if reference is None:
        return first, vout
    other, base = reference.samples("vout")
    if other != first or len(base) < len(vout):
        raise EvaluationError(f"{reference.name} does not cover the periods of {record.name}")
    return first, vout - base[:len(vout)]


def impulse_response(record, step_period, amplitude, reference=None):
    """h[n] of VOUT, n >= 0, from a step of amplitude volts at VIN in the period step_period."""
    if not (isinstance(amplitude, (int, float)) and math.isfinite(amplitude) and amplitude != 0):
        raise EvaluationError(f"the step must have a nonzero amplitude in volts, not {amplitude!r}")
    if not isinstance(step_period, (int, np.integer)) or isinstance(step_period, bool):
        raise EvaluationError(f"the step's period must be a whole number, not {step_period!r}")
    first, vout = stepped(record, reference)
    if step_period - SETTLE_PERIODS < first:
        raise EvaluationError(f"{record.name} holds too few samples before the step in period {step_period}; "
                              f"the start check needs {SETTLE_PERIODS} periods")
    after = first + len(vout) - 1 - step_period
    if after < RESPONSE_PERIODS:
        raise EvaluationError(f"{record.name} holds {max(after, 0)} samples after the step, fewer than {RESPONSE_PERIODS}")
    check_start(record, step_period, amplitude, reference)

    response = np.diff(vout[step_period - first:]) / amplitude
    peak = np.max(np.abs(response))
    tail = np.max(np.abs(response[-math.ceil(TAIL * len(response)):]))
    if not peak > 0:
        raise EvaluationError("VOUT does not respond to the step")
    if tail > DECAYED * peak:
        raise EvaluationError(f"the impulse response has not decayed by the end of {record.name}: its last tenth "
                              f"reaches {tail / peak:.3g} of its peak, against {DECAYED:g}")
    return response


def transfer(response, freqs, fc=FC):
    """H(f) = sum of h[n] exp(-j 2 pi f n / fc) at each frequency."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    return np.polyval(np.asarray(response)[::-1], np.exp(-2j * np.pi * freqs / fc))


def model_error(measured, circuit, freqs=MODEL_POINTS):
    """(largest |dB difference| of measured(freqs) from the circuit's transfer, its frequency in Hz)."""
    def error(points):
        return figures.gains_db(measured(points)) - figures.gains_db(circuit.transfer(points))

    return figures.largest(freqs, np.abs(error(freqs)), refine=lambda f: abs(error([f])[0]))


def response_figures(response, circuit):
    """The response bench's figures of an impulse response, with model_error_db against the circuit."""
    def measured(freqs):
        return transfer(response, freqs, circuit.fc)

    found = transfer_figures(measured)
    error, where = model_error(measured, circuit)
    found.update(model_error_db=error, model_error_khz=where / 1e3,
                 dc_gain_db=float(figures.gains_db([np.sum(response)])[0]))
    return found


# fit of a held tone

@dataclass(frozen=True)
class Tone:
    """y[k] = offset + cosine cos(w k) + sine sin(w k) + the natural modes; residual is the rms left."""
    offset: float
    cosine: float
    sine: float
    residual: float

    @property
    def amplitude(self):
        return math.hypot(self.cosine, self.sine)


def modes(circuit):
    """Eigenvalues of the circuit's period matrix."""
    return tuple(np.linalg.eigvals(circuit.a))


def mode_columns(values, count):
    """lambda^j, j = 0 .. count - 1, as real columns: one for a real mode, two for a complex pair."""
    kept = []
    for value in values:
        value = complex(value)
        if not cmath.isfinite(value) or abs(value) >= 1:
            raise EvaluationError(f"the natural mode {value:.6g} does not decay")
        value = value.conjugate() if value.imag < 0 else value
        if not any(abs(value - other) < 1e-9 for other in kept):
            kept.append(value)
    j = np.arange(count)
    columns = []
    for value in kept:
        power = value ** j
        columns.append(power.real)
        if abs(value.imag) > 1e-12:
            columns.append(power.imag)
    return columns


def fit_tone(values, frequency, natural=(), first=0, fc=FC):
    """Least-squares fit of a tone, an offset and the given natural modes to samples y[k], k from first."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise EvaluationError("the tone fit needs one row of finite samples")
    if not (isinstance(frequency, (int, float)) and 0 < frequency < fc / 2):
        raise EvaluationError(f"the tone must lie above 0 and below fc/2, not at {frequency!r} Hz")
    k = first + np.arange(len(values))
    angle = 2 * np.pi * frequency / fc * k
    matrix = np.column_stack([np.ones(len(values)), np.cos(angle), np.sin(angle)] + mode_columns(natural, len(values)))
    if len(values) < 2 * matrix.shape[1]:
        raise EvaluationError(f"{len(values)} samples are too few to fit {matrix.shape[1]} terms")

    # Columns of unit length, and samples counted from their median, keep the solve well scaled.
    scale = np.linalg.norm(matrix, axis=0)
    centre = float(np.median(values))
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, values - centre, rcond=None)
    if rank < matrix.shape[1]:
        raise EvaluationError("the tone cannot be told apart from the offset or a natural mode in this window")
    solution = solution / scale
    residual = values - centre - matrix @ solution
    return Tone(float(solution[0] + centre), float(solution[1]), float(solution[2]),
                float(np.sqrt(np.mean(residual ** 2))))


def record_tone(record, frequency, circuit, periods):
    """The tone fitted to the last periods samples of VOUT, with the circuit's natural modes."""
    if not isinstance(periods, (int, np.integer)) or isinstance(periods, bool) or periods < 1:
        raise EvaluationError(f"the window must be a whole number of periods, not {periods!r}")
    first, vout = record.samples("vout")
    if len(vout) < periods:
        raise EvaluationError(f"{record.name} holds {len(vout)} samples, fewer than the window of {periods}")
    return fit_tone(vout[-periods:], frequency, modes(circuit), first + len(vout) - periods, circuit.fc)


def notch_attenuation(record, circuit, level=NOTCH_LEVEL, amplitude=NOTCH_AMPLITUDE, frequency=NOTCH_FREQUENCY,
                      periods=NOTCH_PERIODS, vref=VREF):
    """atten_224k_db of the notch bench: the gain at DC over the gain of the held tone, in dB."""
    for name, value in (("level", level), ("amplitude", amplitude)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value != 0):
            raise EvaluationError(f"the {name} of VIN must be a nonzero number of volts, not {value!r}")
    cycles = periods * frequency / circuit.fc
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise EvaluationError(f"{periods} periods hold {cycles:.6g} cycles of {frequency / 1e3:g} kHz, "
                              "not a whole number")
    tone = record_tone(record, frequency, circuit, periods)
    dc_gain = abs(tone.offset - vref) / abs(level)
    tone_gain = tone.amplitude / abs(amplitude)
    if not (dc_gain > 0 and tone_gain > 0):
        raise EvaluationError("the fit finds no DC level or no tone at VOUT")
    return {"atten_224k_db": 20 * math.log10(dc_gain / tone_gain), "dc_gain_db": 20 * math.log10(dc_gain),
            "tone_gain_db": 20 * math.log10(tone_gain), "residual_uv": tone.residual * 1e6}


def held_sine(record, response, circuit, frequency, amplitude, periods):
    """The fitted gain of a held sine in dB beside |H| of the impulse response there (the second method)."""
    if not (isinstance(amplitude, (int, float)) and math.isfinite(amplitude) and amplitude != 0):
        raise EvaluationError(f"the sine must have a nonzero amplitude in volts, not {amplitude!r}")
    fitted = 20 * math.log10(record_tone(record, frequency, circuit, periods).amplitude / abs(amplitude))
    impulse = float(figures.gains_db(transfer(response, [frequency], circuit.fc))[0])
    return {"sine_gain_db": fitted, "impulse_gain_db": impulse, "difference_db": fitted - impulse}


# the model of the netlist under test

# (top plate, bottom plate) of each capacitor's units, in each subcircuit
MIM_PLATES = {
    "biquad": {("vg1", "v1"): "CA", ("c11r", "c11l"): "C11", ("c12r", "c12l"): "C12", ("vg2", "v2"): "CB",
               ("vg2", "vin"): "C1pp", ("c13r", "c13l"): "C13", ("c14r", "c14l"): "C14"},
    "deglitcher": {("c21r", "c21l"): "C21", ("vg3", "vout"): "C22"},
}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


@dataclass
class NetlistModel:
    """Capacitances in F of the netlist under test, and the same capacitors from the plan's unit counts."""
    corner: str
    caps: dict
    units: dict
    coupling: dict
    drawn: dict
    drawn_units: dict
    note: str

    def circuit(self):
        return Circuit(self.caps, self.coupling)

    def drawn_circuit(self):
        return Circuit(self.drawn)

    def lines(self):
        """The two models side by side, as text lines."""
        rows = [f"{'capacitor':<10}{'netlist units':>14}{'fF':>10}{'plan units':>12}{'fF':>10}{'difference':>12}"]
        for name, value in self.caps.items():
            drawn = self.drawn[name]
            rows.append(f"{name:<10}{self.units[name]:>14}{value * 1e15:>10.3f}{self.drawn_units[name]:>12}"
                        f"{drawn * 1e15:>10.3f}{100 * (value / drawn - 1):>+10.3f} %")
        for (node, ground), value in self.coupling.items():
            rows.append(f"coupling from {node} into {ground}: {value * 1e15:.4f} fF")
        return rows + [self.note]


def logical_lines(text):
    """Lower-case lines of SPICE text with comments dropped and '+' continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)[$;].*", "", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number} of the netlist continues nothing")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def subcircuits(text):
    """{name: [element lines as token lists]} of every .subckt of the netlist."""
    found, open_ = {}, []
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if len(tokens) < 2:
                raise ValueError("a .subckt line of the netlist has no name")
            open_.append((tokens[1], []))
        elif tokens[0] == ".ends":
            if not open_:
                raise ValueError("the netlist has an .ends without a .subckt")
            name, body = open_.pop()
            # signoff writes a subcell once for each cell of the bench that uses it
            if name in found and found[name] != body:
                raise ValueError(f"the netlist defines the subcircuit {name} twice, in two ways")
            found[name] = body
        elif open_:
            open_[-1][1].append(tokens)
    if open_:
        raise ValueError(f"the subcircuit {open_[-1][0]} of the netlist has no .ends")
    return found


def spice_value(text):
    """A SPICE number with an optional scale suffix (1.5f, 2e-15, 10meg), or None."""
    match = re.fullmatch(rf"({spice.NUMBER})(meg|[tgkmunpfa])?[a-z]*", text)
    if not match:
        return None
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def parameters(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def mim_units(tokens, corner, subcircuit):
    """(capacitance in F, units) of one cap_mim_m3_1 instance, from W and L in um and m."""
    name = tokens[0]
    values = parameters(tokens)
    sizes = []
    for key in ("w", "l"):
        text = values.get(key)
        if text is None or not re.fullmatch(spice.NUMBER, text) or not float(text) > 0:
            raise ValueError(f"{name} of {subcircuit} has {key.upper()}={text}, not a plain width in um")
        sizes.append(float(text))
    count = values.get("m", "1")
    if not re.fullmatch(r"\+?\d+", count) or int(count) < 1:
        raise ValueError(f"{name} of {subcircuit} has m={count}, not a whole number of units")
    return int(count) * tech.mim_capacitance(*sizes, corner), int(count)


def netlist_model(text, cap="typ", plan_path=plan.PLAN):
    """The model's capacitances from the biquad and deglitcher of a netlist, at signoff's cap corner."""
    if cap not in PASSIVES:
        raise ValueError(f"SIGNOFF_CAP = {cap!r} is not one of {', '.join(PASSIVES)}")
    corner = PASSIVES[cap]
    found = subcircuits(text)
    caps, units, coupling = {}, {}, {}
    unknown, dummies, ignored, ignored_farad = [], 0, 0, 0.0
    for subcircuit, plates in MIM_PLATES.items():
        if subcircuit not in found:
            raise ValueError(f"the netlist has no subcircuit {subcircuit}")
        for tokens in found[subcircuit]:
            element = tokens[0]
            if element.startswith("x"):
                nodes = [token for token in tokens[1:] if "=" not in token]
                if not nodes or nodes[-1] != tech.MIM.lower():
                    continue
                if len(nodes) != 3:
                    raise ValueError(f"{element} of {subcircuit} has {len(nodes) - 1} plates, not 2")
                top, bottom = nodes[:2]
                if top == bottom:
                    dummies += 1
                    continue
                if (top, bottom) not in plates:
                    unknown.append(f"{element} ({top}, {bottom})")
                    continue
                capacitor = plates[(top, bottom)]
                value, count = mim_units(tokens, corner, subcircuit)
                caps[capacitor] = caps.get(capacitor, 0.0) + value
                units[capacitor] = units.get(capacitor, 0) + count
            elif element.startswith("c"):
                if len(tokens) < 3:
                    raise ValueError(f"the capacitor {element} of {subcircuit} has fewer than two nodes")
                pair = set(tokens[1:3])
                value = parameters(tokens[3:]).get("c")
                value = spice_value(value) if value else next(
                    (number for token in tokens[3:] if "=" not in token and (number := spice_value(token)) is not None), None)
                signal, ground = (sorted(pair & set(SIGNALS)), sorted(pair & set(GROUND)))
                if len(signal) == 1 and len(ground) == 1:
                    if value is None or not value >= 0:
                        raise ValueError(f"the coupling {element} of {subcircuit} has no value that can be read")
                    key = (signal[0], ground[0])
                    coupling[key] = coupling.get(key, 0.0) + value
                else:
                    ignored += 1
                    ignored_farad += value or 0.0
    if unknown:
        more = f" and {len(unknown) - 5} more" if len(unknown) > 5 else ""
        raise ValueError(f"MIM units that are no capacitor of the model: {', '.join(unknown[:5])}{more}")
    missing = [name for subcircuit in MIM_PLATES.values() for name in subcircuit.values() if name not in caps]
    if missing:
        raise ValueError(f"the netlist has no MIM units of {', '.join(missing)}")

    drawn_plan = plan.read(plan_path)
    drawn_units = {name: count for entry in drawn_plan.values() for name, count in entry["counts"].items()}
    caps = {name: caps[name] for name in drawn_units}
    units = {name: units[name] for name in drawn_units}
    note = (f"left out of the model: {ignored} other capacitor element{'s' * (ignored != 1)} "
            f"({ignored_farad * 1e15:.3f} fF in all) and {dummies} shorted MIM unit{'s' * (dummies != 1)}")
    return NetlistModel(corner, caps, units, coupling, plan.capacitances(drawn_plan, corner), drawn_units, note)


# the benches

def response_bench(table, netlist, cap, step_period, amplitude, reference=None):
    """(figures, NetlistModel) of one run of the response bench, from its table and signoff's netlist.

    reference names the table of the same run with a step of 0 V, whose VOUT is subtracted.
    """
    models = netlist_model(netlist, cap)
    base = read_record(reference) if reference is not None else None
    response = impulse_response(read_record(table), step_period, amplitude, base)
    return response_figures(response, models.circuit()), models


def notch_bench(table, netlist, cap, **options):
    """(figures, NetlistModel) of one run of the notch bench; options go to notch_attenuation."""
    models = netlist_model(netlist, cap)
    return notch_attenuation(read_record(table), models.circuit(), **options), models
