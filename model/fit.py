"""Rail model fit and trim rules"""

import math

import numpy as np
from scipy.optimize import lsq_linear

from measure import MeasureError
from measure.transient import window

TNOM = 27.0
I_KNEE = 10e-6
CODES = 64
MID_CODE = 32
HALF_STEP = 0.005


def stair_levels(time, value, ends, span=10e-6, tolerance=None):
    """Mean of value over the last span of each stair.

    With a tolerance, a stair whose mean moved by more than the tolerance from the span before
    is refused, because it has not settled.
    """
    levels = []
    for end in ends:
        level = window(time, value, end - span, end, "mean")
        if tolerance is not None:
            before = window(time, value, end - 2 * span, end - span, "mean")
            if abs(level - before) > tolerance:
                raise MeasureError(f"the stair that ends at {end * 1e6:.4g} us still moves by {abs(level - before):.3g} over {span * 1e6:.3g} us")
        levels.append(level)
    return np.array(levels)


def _finite(*arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.shape != arrays[0].shape for array in arrays) or arrays[0].size == 0:
        raise MeasureError("the fit needs vectors of one length, none empty")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError("a value of the fit is not finite")
    return arrays


def ladder(codes, v_r2):
    """Drop of one unit (V) and R2's fixed part (units) from V_R2 = v_unit (r2_fixed + code)."""
    codes, v_r2 = _finite(codes, v_r2)
    if np.unique(codes).size < 2:
        raise MeasureError("the ladder needs V_R2 at two codes or more")
    slope, intercept = np.polyfit(codes, v_r2, 1)
    if slope <= 0 or intercept <= 0:
        raise MeasureError(f"V_R2 does not rise from a positive fixed part with the code (slope {slope:.3g} V)")
    return float(slope), float(intercept / slope)


def shunt_output(bypass, excess):
    """|V_GS6| at I_KNEE, v_slope (V) and r_out (Ohm) from excess = V2 - V_R2 against M8's current.

    excess = vgs6 + v_slope ln(bypass / I_KNEE) + r_out bypass, with v_slope and r_out held
    positive. Returns them with the worst residual (V).
    """
    bypass, excess = _finite(bypass, excess)
    if np.any(bypass <= 0):
        raise MeasureError("M8 carries no current at a point of the shunt fit")
    if np.unique(np.round(bypass / I_KNEE, 6)).size < 3:
        raise MeasureError("the shunt fit needs three currents or more")
    ratio = bypass / I_KNEE
    matrix = np.column_stack([np.ones_like(ratio), np.log(ratio), ratio])
    result = lsq_linear(matrix, excess, bounds=([0.0, 1e-6, 1e-6], [np.inf, np.inf, np.inf]))
    if not result.success:
        raise MeasureError(f"the shunt fit failed: {result.message}")
    vgs6, v_slope, drop = result.x
    residual = float(np.max(np.abs(matrix @ result.x - excess)))
    return float(vgs6), float(v_slope), float(drop / I_KNEE), residual


def temperature_coefficients(temperatures, values, tnom=TNOM):
    """value(T) = value(tnom) (1 + tc1 (T - tnom) + tc2 (T - tnom)^2) through the values given.

    One temperature (which must be tnom) gives no drift, two a straight line, three or more a
    least-squares parabola.
    """
    temperatures, values = _finite(temperatures, values)
    offsets = temperatures - tnom
    count = np.unique(temperatures).size
    if count != temperatures.size:
        raise MeasureError("a temperature stands twice")
    if count == 1:
        if offsets[0] != 0:
            raise MeasureError(f"a value at one temperature must be at {tnom:g} C")
        coefficients = [0.0, 0.0, values[0]]
    else:
        coefficients = np.polyfit(offsets, values, min(count - 1, 2))
        coefficients = np.concatenate([np.zeros(3 - coefficients.size), coefficients])
    second, first, nominal = coefficients
    if nominal <= 1e-9 * np.max(np.abs(values)):
        raise MeasureError(f"a value at {tnom:g} C is not positive ({nominal:.3g})")
    return float(nominal), float(first / nominal), float(second / nominal)


def at_temperature(nominal, tc1, tc2, temperature, tnom=TNOM):
    offset = temperature - tnom
    return nominal * (1 + tc1 * offset + tc2 * offset * offset)


def _curve(v2_of_code):
    curve = np.asarray(v2_of_code, dtype=float)
    if curve.shape != (CODES,) or not np.all(np.isfinite(curve)):
        raise MeasureError(f"a trim needs V2 at each of the {CODES} codes")
    return curve


def _clip(code):
    return int(min(max(code, 0), CODES - 1))


def trim_code(v2_of_code, target):
    """Code of the trim prologue: a first code from the mid code in 5 mV half steps, corrected with the step seen."""
    curve = _curve(v2_of_code)
    mid = curve[MID_CODE]
    first = _clip(MID_CODE + math.floor((target - mid) / HALF_STEP + 0.5))
    step = HALF_STEP
    if first != MID_CODE:
        step = (curve[first] - mid) / (first - MID_CODE)
    if step <= 0:
        raise MeasureError("V2 does not rise with the code")
    return _clip(first + math.floor((target - curve[first]) / step + 0.5))


def sar_code(v2_of_code, target, offset=0.0):
    """Code that the search ends on: from the top bit down, a trial bit is kept unless V2 is above the target plus the comparator's offset."""
    curve = _curve(v2_of_code)
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if not curve[trial] > target + offset:
            code = trial
    return code


def worst_difference(first, second):
    first, second = _finite(first, second)
    return float(np.max(np.abs(first - second)))


def three_sigma(values):
    (values,) = _finite(values)
    if values.size < 2:
        raise MeasureError("a spread needs two values or more")
    return float(3 * np.std(values, ddof=1))


def comparator_offset(target, decisions, v2):
    """Offset (V) from decisions against a rising target: high while V2 is above the target plus the offset.

    The decisions must start high, end low and change once.
    """
    target, decisions = _finite(target, decisions)
    high = decisions > 0.5
    if np.any(np.diff(target) <= 0):
        raise MeasureError("the target must rise from one decision to the next")
    changes = np.nonzero(high[1:] != high[:-1])[0]
    if not high[0] or high[-1] or changes.size != 1:
        raise MeasureError(f"the decisions must fall once over the ramp, they change {changes.size} times")
    trip = 0.5 * (target[changes[0]] + target[changes[0] + 1])
    return float(v2 - trip)


def decisions_at(time, value, times, threshold):
    """1 where value lies above threshold at each of times, else 0; every time must lie inside the run."""
    time, value = _finite(time, value)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError("a decision time lies outside the run")
    return (np.interp(times, time, value) > threshold).astype(float)
