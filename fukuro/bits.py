"""Bit decisions from the comparator output."""

import numpy as np

from fukuro.records import MeasurementError


def sampling_times(bit_period, first_bit, delay, count):
    """Return the middle of each bit after the chain's latency."""
    if not bit_period > 0:
        raise MeasurementError(f"bit period {bit_period} s is not positive")
    if count < 1:
        raise MeasurementError("no bits to decode")
    return first_bit + delay + (np.arange(count) + 0.5) * bit_period


def decode_bits(time, data, supply, bit_period, first_bit, delay, count):
    """Read each bit as 1 where the output is above half the supply."""
    time = np.asarray(time, dtype=float)
    data = np.asarray(data, dtype=float)
    if time.ndim != 1 or time.shape != data.shape or time.size < 2:
        raise MeasurementError("time and data must be equal records of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the record")
    if not supply > 0:
        raise MeasurementError(f"supply {supply} V is not positive")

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


def bit_errors(sent, received):
    """Count the bits that differ."""
    if len(sent) != len(received):
        raise MeasurementError("sent and received patterns differ in length")
    return sum(int(a != b) for a, b in zip(sent, received))


def pattern_text(bits):
    return "".join(str(bit) for bit in bits)
