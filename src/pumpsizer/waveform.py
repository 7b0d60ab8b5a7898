# ============================================================================
# waveform.py                  Whole-period windows, fundamentals and power
# ============================================================================

import math
import numbers
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _samples(time, **arrays):
    time = _finite("time", time)
    if time.size < 2:
        raise WaveformError(f"time holds {time.size} points, at least 2 are needed")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"time is not strictly increasing at index {index} "
                            f"({time[index]:g} s after {time[index - 1]:g} s)")

    checked = []
    for name, values in arrays.items():
        values = _finite(name, values)
        if values.size != time.size:
            raise WaveformError(f"{name} holds {values.size} points but time holds {time.size}")
        checked.append(values)
    return time, checked


def _finite(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError(f"{name} is not an array of numbers") from None
    if values.ndim != 1:
        raise WaveformError(f"{name} must be one-dimensional, not of shape {values.shape}")
    bad = ~np.isfinite(values)
    if np.any(bad):
        raise WaveformError(f"{name} holds NaN or infinite values at {int(bad.sum())} points "
                            f"(first at index {int(np.argmax(bad))})")
    return values


def _frequency(frequency_hz):
    try:
        frequency_hz = float(frequency_hz)
    except (TypeError, ValueError):
        raise WaveformError(f"frequency {frequency_hz!r} is not a number") from None
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise WaveformError(f"frequency must be positive and finite, not {frequency_hz:g} Hz")
    return frequency_hz


def _whole(name, number, least):
    if isinstance(number, bool) or not isinstance(number, numbers.Integral) or number < least:
        kind = "a positive integer" if least > 0 else "an integer of 0 or more"
        raise WaveformError(f"{name} must be {kind}, not {number!r}")
    return int(number)


# ----------------------------------------------------------------------------
# Reading wrdata output
# ----------------------------------------------------------------------------

def read_table(path, names):
    """Vectors written by ngspice wrdata, as name -> array plus "time".

    wrdata writes a scale column ahead of every vector, so a line holds
    2 x len(names) numbers. A first line of vector names (wr_vecnames) is
    checked against names and skipped."""
    names = list(names)
    if not names:
        raise WaveformError("read_table needs at least one vector name")
    if len(set(names)) != len(names) or "time" in names:
        raise WaveformError(f"vector names {names} repeat or include 'time'")

    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if lines and not _numeric(lines[0][1][0]):
        _check_header(path, lines.pop(0), names)
    if not lines:
        raise WaveformError(f"{path}: holds no data")

    width = 2 * len(names)
    rows = []
    for number, words in lines:
        if len(words) != width:
            raise WaveformError(f"{path}, line {number}: {len(words)} columns, expected {width} "
                                f"(time and value for each of {len(names)} vectors)")
        try:
            row = [float(word) for word in words]
        except ValueError:
            word = next(word for word in words if not _numeric(word))
            raise WaveformError(f"{path}, line {number}: {word!r} is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}, line {number}: holds NaN or infinite values")
        rows.append(row)

    table = np.array(rows)
    scales = table[:, 0::2]
    mismatch = np.any(scales != scales[:, :1], axis=1)
    if np.any(mismatch):
        number = lines[int(np.argmax(mismatch))][0]
        raise WaveformError(f"{path}, line {number}: time columns disagree")

    result = {"time": table[:, 0].copy()}
    for index, name in enumerate(names):
        result[name] = table[:, 2 * index + 1].copy()
    return result


def _numeric(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _check_header(path, line, names):
    number, words = line
    scales, found = words[0::2], words[1::2]
    if (len(words) != 2 * len(names) or len(set(scales)) != 1
            or [name.lower() for name in found] != [name.lower() for name in names]):
        raise WaveformError(f"{path}, line {number}: {' '.join(words)[:60]!r} is neither data "
                            f"nor a header naming {', '.join(names)}")


# ----------------------------------------------------------------------------
# Windows of whole periods
# ----------------------------------------------------------------------------

def window(time, frequency_hz, first_period, periods):
    """Start and stop (s) of the window of whole carrier periods."""
    time, _ = _samples(time)
    frequency_hz = _frequency(frequency_hz)
    first_period = _whole("first period", first_period, 0)
    if isinstance(periods, numbers.Integral) and not isinstance(periods, bool) and periods < 1:
        raise WaveformError(f"window of {periods} periods holds less than one whole period")
    periods = _whole("count of periods", periods, 1)

    start = first_period / frequency_hz
    stop = (first_period + periods) / frequency_hz

    # wrdata keeps nine digits, so a run that stops exactly on a period edge
    # can read back a little short. Ends within a millionth of a period pass.
    slack = 1e-6 / frequency_hz
    if start < time[0] - slack or stop > time[-1] + slack:
        raise WaveformError(f"window of periods {first_period} to {first_period + periods} "
                            f"({start:.6g} s to {stop:.6g} s) reaches past the data "
                            f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    return start, stop


def _cut(time, values, start, stop):
    inside = (time > start) & (time < stop)
    knots = np.concatenate(([start], time[inside], [stop]))
    return knots, np.interp(knots, time, values)


def _integral(knots, values):
    return float(np.sum(np.diff(knots) * (values[:-1] + values[1:])) / 2)


def mean(time, values, frequency_hz, first_period, periods):
    """Mean of the piecewise-linear waveform over the window."""
    time, (values,) = _samples(time, values=values)
    start, stop = window(time, frequency_hz, first_period, periods)
    return _integral(*_cut(time, values, start, stop)) / (stop - start)


def window_means(time, values, frequency_hz, first_period, periods, count):
    """Means of count successive windows of periods periods each."""
    time, (values,) = _samples(time, values=values)
    first_period = _whole("first period", first_period, 0)
    periods = _whole("count of periods", periods, 1)
    count = _whole("count of windows", count, 1)
    window(time, frequency_hz, first_period, periods * count)
    return np.array([mean(time, values, frequency_hz, first_period + index * periods, periods)
                     for index in range(count)])


# ----------------------------------------------------------------------------
# Fundamental
# ----------------------------------------------------------------------------

def fundamental(time, values, frequency_hz, first_period, periods):
    """Peak phasor X1 with values(t) close to Re(X1 exp(j w t)).

    Integrates the piecewise-linear waveform against exp(-j w t) exactly.
    Note that the linear interpolant of a sine sampled at step h is smaller
    by sinc^2(f h), which is 0.2 % at 40 steps a period, so runs whose
    power matters to 0.1 % need 100 or more steps a period."""
    time, (values,) = _samples(time, values=values)
    start, stop = window(time, frequency_hz, first_period, periods)
    knots, level = _cut(time, values, start, stop)
    omega = 2 * math.pi * frequency_hz

    # By parts, so each step adds its rise times the step's mean of
    # exp(-j w t). The sinc form keeps very short steps free of cancellation.
    steps = np.diff(knots)
    middles = knots[:-1] + steps / 2
    rises = np.diff(level)
    inner = np.sum(rises * np.exp(-1j * omega * middles) * np.sinc(frequency_hz * steps))
    ends = level[-1] * np.exp(-1j * omega * stop) - level[0] * np.exp(-1j * omega * start)
    integral = 1j * ends / omega - 1j * inner / omega
    return complex(2 * integral / (stop - start))


# ----------------------------------------------------------------------------
# Impedance and power
# ----------------------------------------------------------------------------

def impedance(time, voltage, current, frequency_hz, first_period, periods):
    """V1 / I1 at the carrier, in ohms."""
    time, (voltage, current) = _samples(time, voltage=voltage, current=current)
    voltage_1 = fundamental(time, voltage, frequency_hz, first_period, periods)
    current_1 = fundamental(time, current, frequency_hz, first_period, periods)

    # A current with no carrier content still leaves rounding noise in I1,
    # so I1 counts as zero below a billionth of the current's peak.
    start, stop = window(time, frequency_hz, first_period, periods)
    peak = np.max(np.abs(_cut(time, current, start, stop)[1]))
    if abs(current_1) <= 1e-9 * peak:
        raise WaveformError(f"current has no fundamental at {frequency_hz:g} Hz "
                            f"(|I1| = {abs(current_1):.3g} A), so the impedance is undefined")
    return voltage_1 / current_1


def power_vi(time, voltage, current, frequency_hz, first_period, periods):
    """Mean of v * i over the window, in watts."""
    time, (voltage, current) = _samples(time, voltage=voltage, current=current)
    return mean(time, voltage * current, frequency_hz, first_period, periods)


def power_fundamental(time, voltage, current, frequency_hz, first_period, periods):
    """0.5 Re(V1 conj(I1)), the power carried at the carrier alone."""
    time, (voltage, current) = _samples(time, voltage=voltage, current=current)
    voltage_1 = fundamental(time, voltage, frequency_hz, first_period, periods)
    current_1 = fundamental(time, current, frequency_hz, first_period, periods)
    return 0.5 * (voltage_1 * current_1.conjugate()).real


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settled_from(means, tolerance):
    """Index of the first window from which every later mean agrees with
    the last within tolerance times the last mean's magnitude."""
    means = _finite("means", means)
    try:
        tolerance = float(tolerance)
    except (TypeError, ValueError):
        raise WaveformError(f"tolerance {tolerance!r} is not a number") from None
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise WaveformError(f"tolerance must be positive and finite, not {tolerance:g}")
    if means.size < 3:
        raise WaveformError(f"not settled: {means.size} windows given, at least 3 are needed")

    last = means[-1]
    apart = np.abs(means - last) > tolerance * abs(last)
    index = int(np.flatnonzero(apart)[-1]) + 1 if np.any(apart) else 0
    if index >= means.size - 1:
        raise WaveformError(f"not settled: window {means.size - 2} differs from the last "
                            f"({means[-2]:.6g} against {last:.6g}) by more than "
                            f"{tolerance:g} of it")
    return index
