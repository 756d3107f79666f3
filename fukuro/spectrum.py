"""Tone amplitude by DFT."""

import math

import numpy as np

from fukuro.records import MeasurementError

# Whole-cycle tolerance, relative to the cycles in one window period
CYCLE_TOLERANCE = 1e-4


def _check_record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError("time and signal differ in length")
    if time.size < 2:
        raise MeasurementError("record has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("record holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the record")
    return time, values


def _check_tone(frequency, window_period):
    """Refuse a tone that is not positive or a window that holds no whole number of its periods."""
    if not frequency > 0:
        raise MeasurementError(f"tone frequency {frequency} Hz is not positive")
    cycles = frequency * window_period
    if round(cycles) < 1 or abs(cycles - round(cycles)) > CYCLE_TOLERANCE * cycles:
        raise MeasurementError(
            f"window period {window_period:.6g} s holds {cycles:.6g} periods of {frequency:.6g} Hz, not a whole number"
        )


def window_bounds(time, start, window_period, periods=None):
    """Return the start and stop of a whole number of window periods.

    That is the given number of periods, or the largest number that fits.
    """
    if not window_period > 0:
        raise MeasurementError(f"window period {window_period} s is not positive")
    if start < time[0]:
        raise MeasurementError(f"window start {start:.6g} s is before the record starts at {time[0]:.6g} s")

    # Allow for the last time point being rounded on output
    count = math.floor((time[-1] - start) / window_period + 1e-6)
    if count < 1:
        raise MeasurementError(
            f"record from {start:.6g} s to {time[-1]:.6g} s is shorter than one window period of {window_period:.6g} s"
        )
    if periods is not None:
        if count < periods:
            raise MeasurementError(
                f"record from {start:.6g} s to {time[-1]:.6g} s holds {count} of the {periods} window periods asked for"
            )
        count = periods
    return start, start + count * window_period


def _linear_fourier(time, values, omega):
    """Integrate a piecewise-linear record times exp(-j omega t) exactly."""
    step = np.diff(time)
    middle = 0.5 * (time[1:] + time[:-1])
    mean = 0.5 * (values[1:] + values[:-1])
    rise = np.diff(values)
    half = 0.5 * omega * step

    # Use series where sin(u) - u cos(u) cancels
    sinc = np.sinc(half / np.pi)
    small = np.abs(half) < 1e-3
    safe = np.where(small, 1.0, half)
    slope_term = np.where(small, half / 3 - half**3 / 30, (np.sin(safe) - safe * np.cos(safe)) / safe**2)

    segments = np.exp(-1j * omega * middle) * step * (mean * sinc - 0.5j * rise * slope_term)
    return segments.sum()


def tone_amplitude(time, values, frequency, start, window_period, periods=None):
    """Return the complex peak amplitude A at frequency, so that v(t) holds Re(A exp(j 2 pi f t)).

    The record is taken as piecewise linear between its points, and the window
    is the given number of window periods from start, or the largest number
    that fits.
    """
    time, values = _check_record(time, values)
    _check_tone(frequency, window_period)

    # Clip the record to the window
    begin, end = window_bounds(time, start, window_period, periods)
    inside = (time > begin) & (time < end)
    edges = np.interp([begin, end], time, values)
    window_time = np.concatenate(([begin], time[inside], [end]))
    window_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))

    omega = 2 * np.pi * frequency
    return 2 * _linear_fourier(window_time, window_values, omega) / (end - begin)


# Points of the even grid on which a window is fitted
FIT_POINTS = 20000
# Harmonics of the tone fitted with it
FIT_HARMONICS = 9


def tone_over_trend(time, values, frequency, start, window_period, periods=None, order=2):
    """Return the complex peak amplitude A of a tone that rides on a slow trend.

    The window is chosen as in tone_amplitude. Over it, the record (piecewise linear
    between its points) is fitted by least squares with a polynomial in time of the
    given order plus Re(A exp(j 2 pi f t)) and its harmonics, so that a decaying offset, such as the
    tail of a coupling capacitor's charge, does not leak into the tone.
    """
    # Fit the harmonics too, since over one window they are not orthogonal to the trend
    harmonics = [harmonic * frequency for harmonic in range(1, FIT_HARMONICS + 1)]
    return tones_over_trend(time, values, harmonics, start, window_period, periods, order)[0]


def tones_over_trend(time, values, frequencies, start, window_period, periods=None, order=2):
    """Return the complex peak amplitudes of several tones that ride on a slow trend.

    The record is fitted as in tone_over_trend, with every listed tone in place of one
    tone's harmonics. Each tone must fill the window with whole periods. List every
    strong tone, because one left out leaks into the trend.
    """
    time, values = _check_record(time, values)
    frequencies = [float(frequency) for frequency in frequencies]
    if not frequencies or len(set(frequencies)) != len(frequencies):
        raise MeasurementError("the tones to fit are missing or repeated")
    for frequency in frequencies:
        _check_tone(frequency, window_period)
    if isinstance(order, bool) or not isinstance(order, int) or not 0 <= order <= 3:
        raise MeasurementError(f"trend order {order!r} is not 0, 1, 2 or 3")
    begin, end = window_bounds(time, start, window_period, periods)

    # Resample evenly, then fit the trend and every tone together
    grid = np.linspace(begin, end, FIT_POINTS + 1)
    signal = np.interp(grid, time, values)
    centred = (grid - 0.5 * (begin + end)) / (end - begin)
    columns = [centred**power for power in range(order + 1)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * grid
        columns += [np.cos(phase), np.sin(phase)]
    solution, _, rank, _ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    if rank < len(columns):
        raise MeasurementError("the window holds too few points to fit the tones and their trend")
    return [complex(solution[order + 1 + 2 * index], -solution[order + 2 + 2 * index]) for index in range(len(frequencies))]
