"""Bit decisions from the comparator output."""

from dataclasses import dataclass

import numpy as np

from fukuro.records import MeasurementError


@dataclass(frozen=True)
class Burst:
    received: list
    unsteady: list
    false_ones: int
    errors: int


def sampling_times(bit_period, first_bit, delay, count):
    """Return the middle of each bit after the chain's latency."""
    if not bit_period > 0:
        raise MeasurementError(f"bit period {bit_period} s is not positive")
    if count < 1:
        raise MeasurementError("no bits to decode")
    return first_bit + delay + (np.arange(count) + 0.5) * bit_period


def _check_record(time, data, supply):
    time = np.asarray(time, dtype=float)
    data = np.asarray(data, dtype=float)
    if time.ndim != 1 or time.shape != data.shape or time.size < 2:
        raise MeasurementError("time and data must be equal records of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the record")
    if not supply > 0:
        raise MeasurementError(f"supply {supply} V is not positive")
    return time, data


def _inside(time, start, stop, what):
    if start < time[0]:
        raise MeasurementError(f"{what} starts at {start:.6g} s, before the record starts")
    if stop > time[-1]:
        raise MeasurementError(f"{what} ends at {stop:.6g} s, after the record ends at {time[-1]:.6g} s")


def _levels(time, data, supply, start, stop):
    """Return the logic level at every point from start to stop, ends interpolated."""
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, data)
    values = np.concatenate(([edges[0]], data[inside], [edges[1]]))
    return values > supply / 2


def level_changes(time, data, supply, start, stop):
    """Count the crossings of half the supply from start to stop."""
    levels = _levels(time, data, supply, start, stop)
    return int(np.count_nonzero(levels[1:] != levels[:-1]))


def high_pulses(time, data, supply, start, stop):
    """Count the separate stretches above half the supply from start to stop."""
    levels = _levels(time, data, supply, start, stop)
    return int(levels[0]) + int(np.count_nonzero(levels[1:] & ~levels[:-1]))


def decode_bits(time, data, supply, bit_period, first_bit, delay, count):
    """Read each bit as 1 where the output is above half the supply."""
    time, data = _check_record(time, data, supply)

    # Refuse instants outside the record
    instants = sampling_times(bit_period, first_bit, delay, count)
    if instants[0] < time[0]:
        raise MeasurementError(f"first bit is sampled at {instants[0]:.6g} s, before the record starts")
    if instants[-1] > time[-1]:
        raise MeasurementError(
            f"last bit is sampled at {instants[-1]:.6g} s, after the record ends at {time[-1]:.6g} s"
        )

    levels = np.interp(instants, time, data)
    return [int(level > supply / 2) for level in levels]


def decode_burst(time, data, supply, bit_period, first_bit, delay, sent, quiet_start):
    """Judge a burst as a wake-up receiver sees it.

    A bit is wrong where its middle level differs from the one sent, or where
    the output changes level inside the middle half of the bit. Every stretch of
    ones from quiet_start (the LO start) to the first bit at the antenna is one
    more error.
    """
    time, data = _check_record(time, data, supply)
    if not quiet_start < first_bit:
        raise MeasurementError(f"quiet stretch from {quiet_start:.6g} s ends before it starts at {first_bit:.6g} s")
    received = decode_bits(time, data, supply, bit_period, first_bit, delay, len(sent))

    # Middle half of each bit
    unsteady = []
    for index in range(len(sent)):
        start = first_bit + delay + (index + 0.25) * bit_period
        stop = start + 0.5 * bit_period
        _inside(time, start, stop, f"middle of bit {index + 1}")
        if level_changes(time, data, supply, start, stop):
            unsteady.append(index + 1)

    # Quiet stretch before the burst
    _inside(time, quiet_start, first_bit, "quiet stretch")
    false_ones = high_pulses(time, data, supply, quiet_start, first_bit)

    wrong = [
        index + 1 for index, (a, b) in enumerate(zip(sent, received)) if a != b or index + 1 in unsteady
    ]
    return Burst(received=received, unsteady=unsteady, false_ones=false_ones, errors=len(wrong) + false_ones)


def pattern_text(bits):
    return "".join(str(bit) for bit in bits)
