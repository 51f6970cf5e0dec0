"""Damping of a local loop from its ringing after a charge pulse."""

import numpy as np

from . import MeasureError

# Ringing below this share of the first excursion is taken as none
RING_FLOOR = 0.01


def pulse_window(time, current, share=0.01):
    """(start, end) of the one pulse in an injected current."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.size < 3 or time.shape != current.shape:
        raise MeasureError("a pulse needs matching time and current vectors")
    peak = np.abs(current).max()
    if peak <= 0:
        raise MeasureError("no injection pulse found")
    moving = np.nonzero(np.abs(current) > share * peak)[0]
    return float(time[max(moving[0] - 1, 0)]), float(time[min(moving[-1] + 1, time.size - 1)])


def damping(time, value, start, end, stop, floor=RING_FLOOR):
    """Damping ratio of the response that follows a pulse from start to end, read up to stop.

    The level before start is the reference. After the pulse, a loop whose closed-loop poles are
    a complex pair rings as one damped sine, whose successive extremes shrink by
    exp(-pi zeta / sqrt(1 - zeta^2)) whatever node is watched. A first swing that peaks at the
    pulse's end rather than after it only raises the ratio, so zeta is never overstated. Returns (zeta, ring frequency in
    Hz or None, bound), where bound is True when no opposite excursion above floor times the
    first one is seen, so zeta is only known to be at least the value given.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 3 or time.shape != value.shape or np.any(np.diff(time) < 0):
        raise MeasureError("a waveform needs matching, rising time and value vectors")
    if not time[0] < start < end < stop <= time[-1]:
        raise MeasureError(f"pulse window {start:.4g} to {stop:.4g} s lies outside the run")
    before = (time >= start - 10e-6) & (time < start)
    if np.count_nonzero(before) < 2:
        raise MeasureError("the run has no settled level before the pulse")
    level = float(np.mean(value[before]))
    after = (time >= end) & (time <= stop)
    t, deviation = time[after], value[after] - level
    first = int(np.argmax(np.abs(deviation)))
    peak = deviation[first]
    if peak == 0:
        raise MeasureError("the node does not respond to the pulse")

    # refuse a response that has not died away, since its largest swing is no first excursion
    tail = t >= t[0] + 0.8 * (t[-1] - t[0])
    if np.abs(deviation[tail]).max() > 0.1 * abs(peak):
        raise MeasureError("the node still swings at the end of the record, so the loop rings on or is unstable")

    # opposite excursion after the first extreme
    rest = -np.sign(peak) * deviation[first:]
    second = int(np.argmax(rest))
    ratio = rest[second] / abs(peak)
    if ratio < floor:
        decrement = np.log(1 / floor)
        return decrement / np.hypot(np.pi, decrement), None, True
    decrement = np.log(1 / ratio)
    half_period = t[first + second] - t[first]
    return decrement / np.hypot(np.pi, decrement), 0.5 / half_period, False


def phase_margin(zeta):
    """Phase margin in degrees of the two-pole loop whose closed loop has damping ratio zeta."""
    if zeta <= 0:
        raise MeasureError(f"damping ratio {zeta:.3g} is not positive, so the loop is not stable")
    return float(np.degrees(np.arctan(2 * zeta / np.sqrt(np.sqrt(1 + 4 * zeta**4) - 2 * zeta**2))))
