"""Figures of PIPDIR's benches, computed from the waveforms that the decks write."""

import numpy as np

from pipdir.waves import BadData


class NoFigure(Exception):
    """A figure that the data can't give, such as a window outside the run."""


def _check(t, y):
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.shape != y.shape or t.ndim != 1 or len(t) < 2:
        raise BadData("a waveform needs equal time and value arrays of two points or more")
    if np.any(np.diff(t) <= 0):
        raise BadData("time does not rise")
    return t, y


def _cross(t, y, index, level):
    """Time at which the segment from index to index + 1 crosses level."""
    y0, y1 = y[index], y[index + 1]
    return t[index] + (level - y0) * (t[index + 1] - t[index]) / (y1 - y0)


def pulses(t, y, vdd, start=None, stop=None):
    """Pulses of a logic signal as (rise, fall) times at half VDD.

    A pulse counts once the signal has been below 30% of VDD and rises past 70%, so noise
    near the middle is not counted twice. A pulse still high at the end has fall None.
    """
    t, y = _check(t, y)
    if vdd <= 0:
        raise BadData("VDD must be positive")
    keep = np.ones(len(t), bool)
    if start is not None:
        keep &= t >= start
    if stop is not None:
        keep &= t <= stop
    t, y = t[keep], y[keep]
    low, mid, high = 0.3 * vdd, 0.5 * vdd, 0.7 * vdd
    found, armed, rise, high_seen = [], y[0] < low, None, False
    for index in range(len(t) - 1):
        if rise is None:
            if y[index] < low:
                armed = True
            if armed and y[index] < mid <= y[index + 1]:
                rise, high_seen = _cross(t, y, index, mid), False
        if rise is not None:
            high_seen = high_seen or y[index + 1] >= high
            if y[index] >= mid > y[index + 1]:
                if high_seen:
                    found.append((rise, _cross(t, y, index, mid)))
                    armed = False
                rise = None
    if rise is not None and high_seen:
        found.append((rise, None))
    return found


def window(t, y, start, stop):
    """The samples of y from start to stop, with both ends interpolated in."""
    t, y = _check(t, y)
    if not start < stop:
        raise NoFigure(f"the window {start:g} to {stop:g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise NoFigure(f"the window {start:g} to {stop:g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    return times, np.interp(times, t, y)


def window_min(t, y, start, stop):
    return float(window(t, y, start, stop)[1].min())


def window_max(t, y, start, stop):
    return float(window(t, y, start, stop)[1].max())


def window_mean(t, y, start, stop):
    times, values = window(t, y, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def block_means(t, y, start, stop, width):
    """Means of y over consecutive windows of the given width from start; a short last window is dropped."""
    count = int(np.floor((stop - start) / width + 1e-9))
    if count < 1:
        raise NoFigure(f"no whole window of {width:g} s between {start:g} and {stop:g} s")
    return [window_mean(t, y, start + n * width, start + (n + 1) * width) for n in range(count)]


def charge_block_means(t, charge, start, stop, width):
    """Mean currents over consecutive windows, from the running integral of the current.

    Differences of the integral stay exact where the samples are coarser than a ripple on the current.
    """
    count = int(np.floor((stop - start) / width + 1e-9))
    if count < 1:
        raise NoFigure(f"no whole window of {width:g} s between {start:g} and {stop:g} s")
    edges = start + width * np.arange(count + 1)
    return list(np.diff(value_at(t, charge, edges)) / width)


def value_at(t, y, times):
    """y interpolated at the given times, which must lie inside the run."""
    t, y = _check(t, y)
    times = np.asarray(times, float)
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise NoFigure(f"a time between {times.min():g} and {times.max():g} s lies outside the run ({t[0]:g} to {t[-1]:g} s)")
    return np.interp(times, t, y)


def phase_margin(frequency, loop):
    """Phase margin in degrees of a loop gain L (the closed loop is 1/(1 + L)).

    Taken at every frequency where |L| falls through 1, and the worst is returned, between
    -180 and 180 degrees. A loop that never falls through 1 in the sweep has no figure.
    """
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    if frequency.shape != loop.shape or len(frequency) < 2:
        raise BadData("a loop gain needs equal frequency and gain arrays of two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise BadData("frequency does not rise")
    magnitude = np.log(np.abs(loop))
    phase = np.unwrap(np.angle(loop))
    margins = []
    for index in np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        at = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((np.degrees(at) + 360) % 360 - 180)
    if not margins:
        raise NoFigure("the loop gain never falls through 1 in the sweep")
    return float(min(margins))


def first_rise(t, y, level, start):
    """First time after start at which y rises through level."""
    t, y = _check(t, y)
    found = np.nonzero((t[:-1] >= start) & (y[:-1] < level) & (y[1:] >= level))[0]
    if not len(found):
        raise NoFigure(f"the signal never rises through {level:g} after {start:g} s")
    return float(_cross(t, y, found[0], level))


def crossover(frequency, loop):
    """Frequency at which |L| last falls through 1, interpolated on logarithmic scales."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    magnitude = np.log(np.abs(loop))
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if not len(falls):
        raise NoFigure("the loop gain never falls through 1 in the sweep")
    index = falls[-1]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    low, high = np.log(frequency[index]), np.log(frequency[index + 1])
    return float(np.exp(low + share * (high - low)))


def held_level(t, y, settled, width=0.5e-3):
    """The largest mean of y over windows of the given width from settled on, so a spike while the output
    settles does not count as the peak."""
    t, y = _check(t, y)
    held = max(block_means(t, y, settled, t[-1], width))
    if held <= 0:
        raise NoFigure("the output holds no current of the triggered sign")
    return held


def persistence(t, y, trigger, settled, width=0.5e-3):
    """Time from trigger until y falls below half its held level."""
    t, y = _check(t, y)
    held = held_level(t, y, settled, width)
    after = t >= settled
    late_time, late = t[after], y[after]
    if late[0] < held / 2:
        raise NoFigure("the output is already below half its held level when it has settled")
    falls = np.nonzero((late[:-1] >= held / 2) & (late[1:] < held / 2))[0]
    if not len(falls):
        raise NoFigure("the output is still above half its held level when the run ends")
    return float(_cross(late_time, late, falls[0], held / 2) - trigger)
