import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

from pentac.measure import BITS, CODES
from pentac.table import MeasureError

TAPS = CODES - 1
SAMPLE_RATE = 100e6
PER_TAP = ("tap_v", "offset_v", "lag_s", "kick_fraction", "noise_v")
NOISE_SEED = 1


class ParameterError(MeasureError):
    """A parameter file that the model cannot use."""


# PARAMETERS

@dataclass(frozen=True)
class Parameters:
    vrefn: float
    vrefp: float
    tap_v: np.ndarray
    offset_v: np.ndarray
    lag_s: np.ndarray
    kick_fraction: np.ndarray
    noise_v: np.ndarray  # input-referred rms, an estimate from .noise
    corner: str = ""
    seed: int | None = None
    sources: dict = field(default_factory=dict)

    @property
    def lsb(self):
        return (self.vrefp - self.vrefn) / CODES

    @property
    def trip_v(self):
        return self.tap_v + self.offset_v

    @classmethod
    def ideal(cls, vrefn=0.2, vrefp=1.6, **changes):
        """Exact taps, no offset, lag, kick or noise, unless changes says otherwise."""
        lsb = (vrefp - vrefn) / CODES
        values = {"tap_v": vrefn + lsb * np.arange(1, CODES)} | {name: np.zeros(TAPS) for name in PER_TAP[1:]}
        for name, value in changes.items():
            values[name] = np.broadcast_to(np.asarray(value, dtype=float), (TAPS,)).copy()
        return cls(vrefn, vrefp, **values)


def _number(data, name, path):
    value = data[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{path}: {name} is {value!r}, not a finite number")
    return float(value)


def _per_tap(data, name, path):
    values = data[name]
    if not isinstance(values, list) or len(values) != TAPS:
        size = len(values) if isinstance(values, list) else type(values).__name__
        raise ParameterError(f"{path}: {name} holds {size}, not a list of {TAPS} numbers")
    for k, value in enumerate(values, start=1):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: {name} of tap {k} is {value!r}, not a finite number")
    return np.array(values, dtype=float)


def read_parameters(path):
    """Parameters from a parameters.json. Anything missing or out of range raises ParameterError."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror or error}") from None
    except (ValueError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ParameterError(f"{path}: not a JSON object")
    missing = [name for name in ("corner", "seed", "vrefn", "vrefp", *PER_TAP, "sources") if name not in data]
    if missing:
        raise ParameterError(f"{path}: no {', '.join(missing)}")

    corner, seed, sources = data["corner"], data["seed"], data["sources"]
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"{path}: corner is {corner!r}")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int)):
        raise ParameterError(f"{path}: seed is {seed!r}, neither a whole number nor null")
    if not isinstance(sources, dict) or any(not isinstance(sources.get(name), str) for name in PER_TAP):
        raise ParameterError(f"{path}: sources needs a line of text for each of {', '.join(PER_TAP)}")

    vrefn, vrefp = _number(data, "vrefn", path), _number(data, "vrefp", path)
    if not vrefp > vrefn:
        raise ParameterError(f"{path}: vrefp {vrefp} V is not above vrefn {vrefn} V")
    values = {name: _per_tap(data, name, path) for name in PER_TAP}

    # A fraction of 1 or more never lets go of the previous sample.
    if np.any(np.abs(values["kick_fraction"]) >= 1):
        raise ParameterError(f"{path}: kick_fraction outside -1 to 1")
    if np.any(values["noise_v"] < 0):
        raise ParameterError(f"{path}: negative noise_v")
    if np.any(np.diff(values["tap_v"]) <= 0):
        raise ParameterError(f"{path}: tap_v does not rise from tap 1 to tap {TAPS}")
    return Parameters(vrefn, vrefp, corner=corner, seed=seed, sources=dict(sources), **values)


# DECISION

def held_inputs(parameters, inputs, initial=None):
    """Held VIN-side input of every comparator for each sample,
    held(n) = x(n) + f (held(n-1) - x(n)) with f the kick fraction, which is a
    first-order filter. inputs has a row a sample and a column a tap, and holds
    x = vin(t_n - lag_k). Before the first sample the holds sit at initial, or
    at the first input."""
    inputs = np.asarray(inputs, dtype=float)
    initial = inputs[0] if initial is None else np.asarray(initial, dtype=float)
    held = np.empty_like(inputs)
    for k, kick in enumerate(parameters.kick_fraction):
        held[:, k], _ = lfilter([1 - kick], [1, -kick], inputs[:, k], zi=[kick * initial[k]])
    return held


def decide(parameters, held, draws=None):
    """Thermometer bits, True where the held input plus its noise lies above the trip point."""
    noisy = held if draws is None else held + parameters.noise_v * draws
    return noisy > parameters.trip_v


# ENCODER
# Bit for bit as rtl/pentac_encoder.sv.

def bubble_correct(thermometer):
    thermometer = np.asarray(thermometer, dtype=bool)
    ends = thermometer.shape[:-1] + (1,)
    padded = np.concatenate([np.ones(ends, bool), thermometer, np.zeros(ends, bool)], axis=-1)
    below, here, above = padded[..., :-2], padded[..., 1:-1], padded[..., 2:]
    return (below & here) | (here & above) | (below & above)


def gray_code(corrected):
    corrected = np.asarray(corrected, dtype=bool)
    gray = np.zeros(corrected.shape[:-1], dtype=int)
    for j in range(BITS):
        taps = [i - 1 for i in range(1, CODES) if i % (2 << j) == (1 << j)]
        gray |= np.bitwise_xor.reduce(corrected[..., taps], axis=-1).astype(int) << j
    return gray


def gray_to_binary(gray):
    gray = np.asarray(gray, dtype=int)
    binary = np.zeros_like(gray)
    for j in range(BITS):
        parity = np.zeros_like(gray)
        for bit in range(j, BITS):
            parity ^= (gray >> bit) & 1
        binary |= parity << j
    return binary


def encode(thermometer):
    return gray_to_binary(gray_code(bubble_correct(thermometer)))


# SINE

@dataclass(frozen=True)
class SineResult:
    codes: np.ndarray
    cycles: int
    frequency: float
    sinad_db: float

    @property
    def enob_bits(self):
        return (self.sinad_db - 1.76) / 6.02


def coherent_cycles(samples, frequency, sample_rate=SAMPLE_RATE):
    """The whole number of cycles nearest frequency that shares no factor with samples."""
    target = frequency * samples / sample_rate
    for step in range(samples):
        for cycles in (round(target) - step, round(target) + step):
            if 0 < cycles < samples / 2 and math.gcd(cycles, samples) == 1:
                return cycles
    raise ValueError(f"no cycle count coprime with {samples} below Nyquist")


def sinad_db(codes, cycles):
    """Signal bin against every other bin but DC, from the one-sided spectrum of a coherent record."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes)) ** 2
    power[1:(codes.size + 1) // 2] *= 2  # both sides, except DC and Nyquist
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if not rest > 0:
        raise ValueError("no error power in the record")
    return float(10 * np.log10(signal / rest))


def convert_sine(parameters, samples=4096, frequency=5e6, level_dbfs=-0.5, noise=True, seed=NOISE_SEED,
                 sample_rate=SAMPLE_RATE):
    """Codes of a coherent sine at level_dbfs of vrefp - vrefn, centred between
    the references, and its SINAD."""
    if samples < 4096:
        raise ValueError(f"{samples} samples, 4096 at least")
    cycles = coherent_cycles(samples, frequency, sample_rate)
    amplitude = (parameters.vrefp - parameters.vrefn) / 2 * 10 ** (level_dbfs / 20)
    centre = (parameters.vrefp + parameters.vrefn) / 2

    # Two periods of the record, of which the second is kept, so that the
    # holds start in their periodic state.
    n = np.arange(-samples, samples)[:, None]
    phase = 2 * np.pi * cycles / samples * (n - parameters.lag_s * sample_rate)
    held = held_inputs(parameters, centre + amplitude * np.sin(phase))[samples:]

    draws = np.random.default_rng(seed).standard_normal(held.shape) if noise else None
    codes = encode(decide(parameters, held, draws))
    return SineResult(codes, cycles, cycles * sample_rate / samples, sinad_db(codes, cycles))


# TRANSITION LEVELS

def comparator_levels(parameters, times, source, instants):
    """Level of the source at the sampling instant at which each comparator
    trips as the source rises through it. Each comparator holds
    source(instant - lag) through its kick, from the first instant on, and its
    level is interpolated between the two samples either side of its trip."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() - parameters.lag_s.max() < times[0] or instants.max() - parameters.lag_s.min() > times[-1]:
        raise MeasureError("a sampling instant less its lag lies outside the source record")
    inputs = np.interp(instants[:, None] - parameters.lag_s, times, source)
    margin = held_inputs(parameters, inputs) - parameters.trip_v
    reference = np.interp(instants, times, source)

    levels = np.empty(TAPS)
    for k in range(TAPS):
        above = margin[:, k] > 0
        rising = np.flatnonzero(~above[:-1] & above[1:])
        falling = np.flatnonzero(above[:-1] & ~above[1:])
        if rising.size != 1 or falling.size:
            raise MeasureError(f"comparator {k + 1} trips {rising.size} times and releases "
                               f"{falling.size} times on the source, not once and never")
        i = rising[0]
        share = -margin[i, k] / (margin[i + 1, k] - margin[i, k])
        levels[k] = reference[i] + share * (reference[i + 1] - reference[i])
    return levels


def transition_levels(levels):
    """Input at which the code moves from k-1 to k, k = 1..31, from the
    comparators' levels through the encoder. The code is taken between each
    pair of neighbouring levels, and transition k lies above the lowest level
    by the width over which the code reads below k, as a code-density
    measurement on a slow ramp finds it."""
    levels = np.asarray(levels, dtype=float)
    bounds = np.sort(levels)
    probes = (bounds[:-1] + bounds[1:]) / 2
    codes = encode(probes[:, None] > levels)
    widths = np.diff(bounds)
    return np.array([bounds[0] + widths[codes < k].sum() for k in range(1, CODES)])


def worst_level_error(model, ramp, lsb):
    """Transition and signed error in LSB of the largest |model - ramp|, the
    lower transition on a tie. model holds the 31 levels in order, ramp the
    (k, level) pairs of the transistor ramp, which must hold every transition."""
    found = dict(ramp)
    missing = [k for k in range(1, CODES) if k not in found]
    if missing:
        raise MeasureError(f"the ramp brackets no level for transitions {missing}")
    if len(model) != TAPS:
        raise MeasureError(f"{len(model)} model levels, {TAPS} needed")
    errors = [(model[k - 1] - found[k]) / lsb for k in range(1, CODES)]
    worst = max(range(TAPS), key=lambda i: (abs(errors[i]), -i))
    return worst + 1, float(errors[worst])
