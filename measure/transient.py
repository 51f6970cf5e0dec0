"""Settling, droop and windows of transient waveforms."""

import numpy as np

from . import MeasureError


def _checked(time, value):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise MeasureError("a waveform needs matching time and value vectors of two points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    return time, value


def settle_time(time, value, low, high, start, end=None):
    """Time from start until value enters [low, high] and stays there up to end (default: the last sample)."""
    time, value = _checked(time, value)
    end = time[-1] if end is None else end
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time >= start) & (time <= end)
    t, v = time[inside], value[inside]
    outside = np.nonzero((v < low) | (v > high))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError(f"value is outside {low:g} to {high:g} at {t[-1]:.4g} s, so it never settles")

    # Interpolate the last entry into the window
    edge = high if v[last] > high else low
    share = (edge - v[last]) / (v[last + 1] - v[last])
    return t[last] + share * (t[last + 1] - t[last]) - start


def droop(time, value, start, end):
    """Fall of value from its level at start to its lowest point between start and end."""
    time, value = _checked(time, value)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time >= start) & (time <= end)
    return float(np.interp(start, time, value) - value[inside].min())


def window(time, value, start, end, kind):
    """min, max or mean (time-weighted) of value between start and end."""
    time, value = _checked(time, value)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time >= start) & (time <= end)
    if kind == "min":
        return float(value[inside].min())
    if kind == "max":
        return float(value[inside].max())
    if kind == "mean":
        grid = np.concatenate([[start], time[inside], [end]])
        level = np.interp(grid, time, value)
        return float(np.trapezoid(level, grid) / (end - start))
    raise MeasureError(f"unknown window kind {kind}")


def edges(time, stimulus, share=0.05):
    """Input events as (time, level after): where the stimulus moves by more than share of its larger level.

    Samples of one ramp belong to one event, timed at the ramp's start.
    """
    time, stimulus = _checked(time, stimulus)
    span = stimulus.max() - stimulus.min()
    if span <= 0:
        raise MeasureError("the stimulus never moves")
    # A slow ramp moves by less than the step threshold where the solver takes tiny steps, so a
    # sample also counts as moving while the stimulus changes by 1 % of its range in 100 us or faster.
    change = np.abs(np.diff(stimulus))
    interval = np.diff(time)
    moving = (change > span * 1e-6) | (change > span * 1e2 * interval)
    found, k = [], 0
    while k < moving.size:
        if not moving[k]:
            k += 1
            continue
        first = k
        while k < moving.size and moving[k]:
            k += 1
        before, after = stimulus[first], stimulus[k]
        # A step must be large against its own levels and against the whole range, so that
        # picoampere wander inside a gap is no event.
        if abs(after - before) > share * max(abs(before), abs(after)) and abs(after - before) > 1e-3 * span:
            found.append((float(time[first]), float(after)))
    return found
