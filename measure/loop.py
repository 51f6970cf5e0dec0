"""Loop gain from Tian's double injection, and its margins."""

import numpy as np

from . import MeasureError


def tian(voltage_return, voltage_forward, probe_current):
    """Loop gain T from two AC runs at one break point.

    The probe is a voltage source from the return side (y) to the forward side (x), and a unit
    current source into the forward side. Run one injects 1 V with the probe: voltage_return and
    voltage_forward are v(y) and v(x). Run two injects 1 A: probe_current is the current through
    the voltage source, from y to x. T is positive at low frequency for negative feedback.
    """
    voltage_gain = -np.asarray(voltage_return) / np.asarray(voltage_forward)
    current = np.asarray(probe_current)
    current_gain = -current / (current + 1.0)
    return (voltage_gain * current_gain - 1.0) / (voltage_gain + current_gain + 2.0)


def margins(frequency, gain):
    """(unity-gain frequency in Hz, phase margin in degrees) at the first downward crossing of |T| = 1.

    The phase margin is None where the loop gain is not positive at the lowest frequency: the loop
    opened at the probe then has a right-half-plane pole, and a margin read at the crossing would
    not tell whether the closed loop is stable.
    """
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise MeasureError("loop gain needs matching frequency and gain vectors of two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below one from the start")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError(f"loop gain stays above one up to {frequency[-1]:.3g} Hz")
    k = below[0]

    # Interpolate on log magnitude against log frequency
    x0, x1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    y0, y1 = np.log10(magnitude[k - 1]), np.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    if np.real(gain[0]) <= 0:
        return crossing, None
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossing, 180.0 + phase_at


def spectrum(time, value, start, end, frequency):
    """Fourier transform of value minus its level at start, over start to end, at each frequency.

    The trapezoid rule runs on the simulator's own time points, so no resampling is needed. The
    signal must have settled again by end.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 3 or time.shape != value.shape or np.any(np.diff(time) < 0):
        raise MeasureError("a waveform needs matching, rising time and value vectors")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {end:.4g} s lies outside the run")
    inside = (time >= start) & (time <= end)
    t = time[inside]
    deviation = value[inside] - np.interp(start, time, value)
    kernel = np.exp(-2j * np.pi * np.outer(frequency, t))
    return np.trapezoid(kernel * deviation, t, axis=1)
