"""Bit decision tests."""

import numpy as np
import pytest

from fukuro.bits import decode_bits, decode_burst, high_pulses, level_changes
from fukuro.records import MeasurementError

SUPPLY = 1.62
BIT = 1e-6
FIRST = 2e-6
DELAY = 0.3e-6
PATTERN = [1, 0, 1, 1]


def comparator_output(bits, delay, stop=8e-6, edge=5e-9, invert=False, pulses=(), seed=3):
    """Return an uneven time grid and a 0 to supply output with sloped edges.

    pulses adds (start, stop) stretches at the other level, such as a glitch.
    """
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
    data = np.interp(time, corners_time, corners_level)
    for start, end in pulses:
        inside = (time >= start) & (time <= end)
        data[inside] = 1 - data[inside]
    data = SUPPLY * data
    if invert:
        data = SUPPLY - data
    return time, data


def judge(time, data, delay=DELAY, sent=PATTERN, quiet_start=0.0):
    return decode_burst(time, data, SUPPLY, BIT, FIRST, delay, sent, quiet_start)


def test_clean_pattern_has_no_error():
    time, data = comparator_output(PATTERN, DELAY)
    burst = judge(time, data)
    assert burst.received == PATTERN
    assert burst.unsteady == [] and burst.false_ones == 0
    assert burst.errors == 0


def test_one_flipped_bit_is_one_error():
    time, data = comparator_output([1, 0, 0, 1], DELAY)
    burst = judge(time, data)
    assert burst.received == [1, 0, 0, 1]
    assert burst.errors == 1


def test_glitch_inside_a_bit_is_an_error_though_its_middle_is_right():
    # 40 ns low in the second quarter of the third bit, which reads 1 at its middle
    time, data = comparator_output(PATTERN, DELAY, pulses=[(4.6e-6, 4.64e-6)])
    burst = judge(time, data)
    assert burst.received == PATTERN
    assert burst.unsteady == [3]
    assert burst.errors == 1


def test_glitch_in_the_outer_quarter_is_not_counted():
    time, data = comparator_output(PATTERN, DELAY, pulses=[(4.33e-6, 4.36e-6)])
    burst = judge(time, data)
    assert burst.unsteady == []
    assert burst.errors == 0


def test_false_one_before_the_burst_is_an_error():
    # A one from 0.18 to 0.9 us after the LO starts, as a slow LO start gives
    time, data = comparator_output(PATTERN, DELAY, pulses=[(0.18e-6, 0.9e-6)])
    burst = judge(time, data)
    assert burst.received == PATTERN
    assert burst.false_ones == 1
    assert burst.errors == 1


def test_two_false_ones_and_a_wrong_bit_add_up():
    time, data = comparator_output([1, 1, 1, 1], DELAY, pulses=[(0.2e-6, 0.3e-6), (1.0e-6, 1.1e-6)])
    burst = judge(time, data)
    assert burst.false_ones == 2
    assert burst.errors == 3


def test_false_one_before_the_quiet_start_is_not_counted():
    time, data = comparator_output(PATTERN, DELAY, pulses=[(0.1e-6, 0.4e-6)])
    assert judge(time, data, quiet_start=0.5e-6).errors == 0
    assert judge(time, data, quiet_start=0.0).errors == 1


def test_half_bit_latency_needs_the_right_delay_sign():
    time, data = comparator_output(PATTERN, 0.5e-6)
    assert judge(time, data, delay=0.5e-6).errors == 0
    assert decode_bits(time, data, SUPPLY, BIT, FIRST, -0.5e-6, 4) == [0, 1, 0, 1]


def test_latency_off_by_a_quarter_bit_makes_every_edge_an_error():
    time, data = comparator_output(PATTERN, DELAY)
    burst = judge(time, data, delay=DELAY + 0.5e-6)
    assert burst.errors >= 2


def test_inverted_output_gives_every_bit_wrong_and_a_false_one():
    time, data = comparator_output(PATTERN, DELAY, invert=True)
    burst = judge(time, data)
    assert burst.received == [0, 1, 0, 0]
    assert burst.false_ones == 1
    assert burst.errors == 5


def test_decision_level_is_half_the_supply():
    time = np.array([0.0, 10e-6])
    assert decode_bits(time, np.full(2, 0.45 * SUPPLY), SUPPLY, BIT, FIRST, 0.0, 4) == [0] * 4
    assert decode_bits(time, np.full(2, 0.55 * SUPPLY), SUPPLY, BIT, FIRST, 0.0, 4) == [1] * 4


def test_level_counts_on_a_known_record():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    data = SUPPLY * np.array([1.0, 0.0, 1.0, 1.0, 0.0, 1.0])
    assert level_changes(time, data, SUPPLY, 0.0, 5.0) == 4
    assert high_pulses(time, data, SUPPLY, 0.0, 5.0) == 3
    assert high_pulses(time, data, SUPPLY, 0.7, 1.2) == 0
    assert level_changes(time, data, SUPPLY, 0.7, 1.2) == 0


def test_record_ending_inside_the_last_middle_half_fails():
    time, data = comparator_output(PATTERN, DELAY, stop=5.9e-6)
    with pytest.raises(MeasurementError, match="middle of bit 4 ends"):
        judge(time, data)


def test_quiet_stretch_that_ends_before_it_starts_fails():
    time, data = comparator_output(PATTERN, DELAY)
    with pytest.raises(MeasurementError, match="quiet stretch"):
        judge(time, data, quiet_start=2.5e-6)


def test_sample_before_record_start_fails():
    time, data = comparator_output(PATTERN, DELAY)
    with pytest.raises(MeasurementError, match="before the record starts"):
        decode_bits(time, data, SUPPLY, BIT, FIRST, -2.6e-6, 4)
