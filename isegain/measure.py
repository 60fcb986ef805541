"""Measurements on integrator waveforms: charge-transfer gain error, settling, cycle counts."""

import math
from dataclasses import dataclass

import numpy as np


class MeasurementError(Exception):
    """The waveform does not hold what the measurement needs."""


# WAVEFORM FILES
def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale, by lower-case name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    if not header or not rows:
        raise MeasurementError(f"{path} holds no waveform")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path}: a row has other than {len(header)} columns")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name.lower(): table[:, index] for index, name in enumerate(header)}


def column(columns, name):
    if name.lower() not in columns:
        raise MeasurementError(f"the waveform has no column {name}")
    return columns[name.lower()]


# EVENTS
def crossings(time, signal, level, rising=True):
    """Interpolated times at which signal crosses level upwards (or downwards)."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, stop = signal[index], signal[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, signal, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, signal)


def first_after(instants, start):
    later = instants[instants > start]
    if not later.size:
        raise MeasurementError(f"no event after {start:.4g} s")
    return later[0]


# GAIN ERROR
@dataclass
class GainError:
    worst: float        # largest |1 - g/alpha| over the level pairs
    signed: float       # the same pair's error with its sign (positive: gain too low)
    mean: float         # mean signed error over the pairs
    pairs: list         # (low level, high level, error) for each pair


def gain_error(vin, vout, alpha):
    """Gain error of an integrator staircase against the simulated capacitor ratio alpha.

    vin[k] is the input sampled before transfer k, vout[k] the output before it, so vout has one more
    sample than vin. Each step between two levels is paired with the step back between the same levels,
    and the pair's gain is (dVo_up - dVo_down) / (Vin_up - Vin_down), which cancels a constant offset and
    its integration.
    """
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if not (math.isfinite(alpha) and alpha > 0):
        raise MeasurementError(f"the capacitor ratio {alpha!r} is not a positive number")
    if vin.ndim != 1 or vout.shape != (vin.size + 1,) or vin.size < 2:
        raise MeasurementError("the staircase needs n input samples and n + 1 output samples, n >= 2")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise MeasurementError("a staircase sample is not finite")
    size = np.median(np.abs(vin))
    if size == 0 or np.any(np.abs(np.abs(vin) - size) > 0.1 * size):
        raise MeasurementError("the input steps are not all of one size")

    level = np.concatenate([[0], np.cumsum(np.sign(vin)).astype(int)])
    steps = {}
    for index in range(vin.size):
        low, high = sorted((level[index], level[index + 1]))
        direction = "up" if level[index + 1] > level[index] else "down"
        if (low, high, direction) in steps:
            raise MeasurementError(f"the step between levels {low} and {high} goes {direction} twice")
        steps[(low, high, direction)] = (vin[index], vout[index + 1] - vout[index])

    pairs = []
    for (low, high, direction), (vin_up, rise) in sorted(steps.items()):
        if direction != "up":
            continue
        if (low, high, "down") not in steps:
            raise MeasurementError(f"the step between levels {low} and {high} has no step back")
        vin_down, fall = steps[(low, high, "down")]
        gain = (rise - fall) / (vin_up - vin_down)
        pairs.append((low, high, 1 - gain / alpha))
    if len(pairs) * 2 != vin.size:
        raise MeasurementError("some steps have no partner between the same levels")

    errors = np.array([error for _, _, error in pairs])
    worst = int(np.argmax(np.abs(errors)))
    return GainError(float(abs(errors[worst])), float(errors[worst]), float(errors.mean()), pairs)


def capacitor_ratio(c1p, c2p, c1n, c2n):
    """C1/C2 of the differential integrator: the mean of the two halves, each capacitor at its own value."""
    values = [c1p, c1n, *c2p, *c2n]
    if not c2p or not c2n or any(not (math.isfinite(value) and value > 0) for value in values):
        raise MeasurementError("a capacitor value is missing or not positive")
    return (c1p / sum(c2p) + c1n / sum(c2n)) / 2


# SETTLING
def settle_time(time, signal, start, band, final=None):
    """Time from start until signal last lies outside +-band (a share) of its final value."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    after = time >= start
    if not after.any():
        raise MeasurementError("the waveform ends before the settling starts")
    target = signal[after][-1] if final is None else final
    if target == 0:
        raise MeasurementError("a final value of zero has no relative band")
    outside = np.nonzero(after & (np.abs(signal - target) > band * abs(target)))[0]
    if not outside.size:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size:
        raise MeasurementError("the signal has not settled by the end of the waveform")
    return float(time[last + 1] - start)


def cycles_between(start, stop, period):
    if not (stop > start and period > 0):
        raise MeasurementError("the event comes before its start")
    return (stop - start) / period


def bus_code(levels, threshold):
    """Integer of a bus given as voltages, most significant bit first."""
    code = 0
    for level in levels:
        if abs(level - threshold) < 0.2 * threshold:
            raise MeasurementError(f"a bus bit sits at {level:.3f} V, neither low nor high")
        code = 2 * code + (level > threshold)
    return code
