"""Bit decision tests."""

import numpy as np
import pytest

from fukuro.bits import bit_errors, decode_bits
from fukuro.records import MeasurementError

SUPPLY = 1.62
BIT = 1e-6
FIRST = 2e-6
PATTERN = [1, 0, 1, 1]


def comparator_output(bits, delay, stop=8e-6, edge=5e-9, invert=False, seed=3):
    """Return an uneven time grid and a 0 to supply output with sloped edges."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(0.2e-9, 20e-9, int(stop / 0.1e-9)))))
    time = time[time <= stop]
    levels = [0] + list(bits) + [0]
    corners_time = [0.0]
    corners_level = [levels[0]]
    for index in range(1, len(levels)):
        change = FIRST + delay + (index - 1) * BIT
        corners_time += [change, change + edge]
        corners_level += [levels[index - 1], levels[index]]
    data = SUPPLY * np.interp(time, corners_time, corners_level)
    if invert:
        data = SUPPLY - data
    return time, data


def test_clean_pattern_is_read_back():
    time, data = comparator_output(PATTERN, 0.3e-6)
    received = decode_bits(time, data, SUPPLY, BIT, FIRST, 0.3e-6, 4)
    assert received == PATTERN
    assert bit_errors(PATTERN, received) == 0


def test_one_flipped_bit_is_one_error():
    time, data = comparator_output([1, 0, 0, 1], 0.3e-6)
    received = decode_bits(time, data, SUPPLY, BIT, FIRST, 0.3e-6, 4)
    assert received == [1, 0, 0, 1]
    assert bit_errors(PATTERN, received) == 1


def test_half_bit_latency_needs_the_right_delay_sign():
    time, data = comparator_output(PATTERN, 0.5e-6)
    assert decode_bits(time, data, SUPPLY, BIT, FIRST, 0.5e-6, 4) == PATTERN
    wrong = decode_bits(time, data, SUPPLY, BIT, FIRST, -0.5e-6, 4)
    assert wrong == [0, 1, 0, 1]
    assert bit_errors(PATTERN, wrong) == 3


def test_inverted_output_gives_every_bit_wrong():
    time, data = comparator_output(PATTERN, 0.3e-6, invert=True)
    assert bit_errors(PATTERN, decode_bits(time, data, SUPPLY, BIT, FIRST, 0.3e-6, 4)) == 4


def test_decision_level_is_half_the_supply():
    time = np.array([0.0, 10e-6])
    assert decode_bits(time, np.full(2, 0.45 * SUPPLY), SUPPLY, BIT, FIRST, 0.0, 4) == [0] * 4
    assert decode_bits(time, np.full(2, 0.55 * SUPPLY), SUPPLY, BIT, FIRST, 0.0, 4) == [1] * 4


def test_record_ending_before_last_sample_fails():
    time, data = comparator_output(PATTERN, 0.3e-6, stop=5.7e-6)
    with pytest.raises(MeasurementError, match="after the record ends"):
        decode_bits(time, data, SUPPLY, BIT, FIRST, 0.3e-6, 4)


def test_sample_before_record_start_fails():
    time, data = comparator_output(PATTERN, 0.3e-6)
    with pytest.raises(MeasurementError, match="before the record starts"):
        decode_bits(time, data, SUPPLY, BIT, FIRST, -2.6e-6, 4)


def test_unequal_pattern_lengths_fail():
    with pytest.raises(MeasurementError, match="differ in length"):
        bit_errors([1, 0, 1, 1], [1, 0, 1])
