"""Behavioural model of the fibsar conversion, with the error sources that its block runs measure."""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402

# step weights in u (half an LSB); the twelfth is never applied to the DAC
FIBONACCI = (144, 89, 55, 34, 21, 13, 8, 5, 3, 2, 1, 1)
DAC_STEPS = 11
ADDER_OFFSET = 60
CODES = 256
BOLTZMANN = 1.380649e-23

SAMPLE_RATE = 1e6
CONVERSIONS = 4096
CYCLES = 1983
AMPLITUDE_DBFS = -0.4


class ParameterError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    """One corner's parameter set.

    weights are the eleven DAC moves in u against the input gain, as the ladder bench reads them.
    gain is the summing-node swing over the input swing, which refers the comparator's own offset
    and noise to the input. tracking holds the lag coefficients of the sampler in seconds, so its
    error is -(t0 + t2 x^2 + t4 x^4) times the input slope, with x the input over vref. settling is the
    fraction of each move still missing at the next decision."""

    vref: float
    weights: tuple
    gain: float
    offset_mv: float
    noise_mv: float
    ktc_noise_mv: float
    tracking: tuple
    settling: float

    def __post_init__(self):
        weights = tuple(float(weight) for weight in self.weights)
        tracking = tuple(float(value) for value in self.tracking)
        object.__setattr__(self, "weights", weights)
        object.__setattr__(self, "tracking", tracking)
        if len(weights) != DAC_STEPS:
            raise ParameterError(f"{len(weights)} weights, not {DAC_STEPS}")
        if len(tracking) != 3:
            raise ParameterError(f"{len(tracking)} tracking coefficients, not 3")
        scalars = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)
                   if field.name not in ("weights", "tracking")}
        for name, value in scalars.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParameterError(f"{name} is not a number: {value!r}")
        if not all(math.isfinite(value) for value in (*scalars.values(), *weights, *tracking)):
            raise ParameterError("a parameter is not finite")
        for name in ("vref", "gain"):
            if scalars[name] <= 0:
                raise ParameterError(f"{name} must be positive, not {scalars[name]}")
        for name in ("noise_mv", "ktc_noise_mv"):
            if scalars[name] < 0:
                raise ParameterError(f"{name} is an rms value and can't be negative")
        for ideal, weight in zip(FIBONACCI, weights):
            if not 0.5 * ideal < weight < 1.5 * ideal:
                raise ParameterError(f"weight {weight} is no measure of the Fibonacci weight {ideal}")

    @classmethod
    def from_dict(cls, values):
        names = {field.name for field in dataclasses.fields(cls)}
        if missing := sorted(names - set(values)):
            raise ParameterError(f"parameters missing: {', '.join(missing)}")
        if unknown := sorted(set(values) - names):
            raise ParameterError(f"unknown parameters: {', '.join(unknown)}")
        return cls(**values)

    @classmethod
    def ideal(cls, vref=1.2, **changes):
        values = dict(vref=vref, weights=FIBONACCI[:DAC_STEPS], gain=0.5, offset_mv=0.0, noise_mv=0.0,
                      ktc_noise_mv=0.0, tracking=(0.0, 0.0, 0.0), settling=0.0)
        return cls.from_dict(values | changes)

    @property
    def unit(self):
        return self.vref / CODES


def ideal_codes(vin, vref=1.2):
    lsb = 2 * vref / CODES
    return np.clip(np.floor(np.asarray(vin, dtype=float) / lsb + 0.5) + CODES // 2, 0, CODES - 1).astype(int)


def convert(parameters, vin, slope=None, seed=1):
    """Codes for differential inputs vin (V) with input slopes (V/s) at the sampling instants."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    slope = np.zeros_like(vin) if slope is None else np.broadcast_to(np.asarray(slope, dtype=float), vin.shape)
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(slope))):
        raise ValueError("an input is not finite")

    # separate streams, so that one source's draws do not depend on another's size
    sampling_stream, comparator_stream = (np.random.default_rng(child)
                                          for child in np.random.SeedSequence(seed).spawn(2))

    # sampled value
    x = vin / parameters.vref
    first, second, fourth = parameters.tracking
    lag = first + second * x ** 2 + fourth * x ** 4
    sampled = vin - lag * slope + sampling_stream.normal(0.0, 1e-3 * parameters.ktc_noise_mv, vin.shape)

    # search in u
    unit = parameters.unit
    residue = sampled / unit
    offset = 1e-3 * parameters.offset_mv / parameters.gain / unit
    noise = 1e-3 * parameters.noise_mv / parameters.gain / unit
    noise_draws = comparator_stream.normal(0.0, 1.0, (len(FIBONACCI), vin.size)).reshape(len(FIBONACCI), *vin.shape)
    total = np.zeros(vin.shape, dtype=int)
    last_move = np.zeros(vin.shape)
    for step, ideal in enumerate(FIBONACCI):
        seen = residue + parameters.settling * last_move - offset + noise * noise_draws[step]
        decision = seen > 0
        total += ideal * decision
        if step < DAC_STEPS:
            last_move = np.where(decision, parameters.weights[step], -parameters.weights[step])
            residue = residue - last_move

    # correction adder
    return np.clip(total - ADDER_OFFSET, 0, CODES - 1)


def sine_input(vref, conversions=CONVERSIONS, cycles=CYCLES, amplitude_dbfs=AMPLITUDE_DBFS,
               sample_rate=SAMPLE_RATE):
    """Values and slopes of a coherent sine at the sampling instants.

    The phase is moved by a quarter of the spacing between sampled phases, so no instant falls on
    0 V differential."""
    amplitude = vref * 10 ** (amplitude_dbfs / 20)
    frequency = cycles * sample_rate / conversions
    phase = 2 * np.pi * (cycles * np.arange(conversions) / conversions + 0.25 / conversions)
    return amplitude * np.sin(phase), 2 * np.pi * frequency * amplitude * np.cos(phase)


def sndr(parameters, conversions=CONVERSIONS, cycles=CYCLES, amplitude_dbfs=AMPLITUDE_DBFS, seed=1):
    vin, slope = sine_input(parameters.vref, conversions, cycles, amplitude_dbfs)
    codes = convert(parameters, vin, slope, seed)
    return measure.sine([int(code) for code in codes], conversions, cycles)


def ktc_noise_mv(capacitance_f, gain, temperature_c):
    """Input-referred kT/C noise of both summing nodes, frozen when rst opens."""
    variance = 2 * BOLTZMANN * (temperature_c + 273.15) / capacitance_f
    return 1e3 * math.sqrt(variance) / gain
