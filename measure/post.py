"""Figures that the benches' decks cannot compute themselves.

Run by signoff after a deck, in the project's root, with SIGNOFF_DIR holding the deck's tables.
Each figure is printed as 'name = value'.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError
from .loop import margins, spectrum, tian
from .ringing import damping, phase_margin, pulse_window
from .transient import droop, edges, settle_time, window
from .wrdata import column, read_table

WINDOW = (1.15, 1.25)


def _print_loop(name, ugf, pm, gain_phase):
    print(f"ugf{name}_khz = {ugf / 1e3:.4g}")
    print(f"lf_phase{name}_deg = {gain_phase:.4g}")
    if pm is not None:
        print(f"pm{name}_deg = {pm:.4g}")


def ac_loop_gain(folder, prefix):
    """(frequency, loop gain) of the two AC injection runs of a Tian bench."""
    voltage = read_table(folder / f"{prefix}_v.txt")
    current = read_table(folder / f"{prefix}_i.txt")
    frequency = column(voltage, "frequency", prefix)
    if not np.allclose(frequency, column(current, "frequency", prefix)):
        raise MeasureError(f"{prefix}: the two AC runs have other frequencies")
    return frequency, tian(column(voltage, "y", prefix), column(voltage, "x", prefix), column(current, "i(vprobe)", prefix))


def _loop(folder, prefix):
    frequency, gain = ac_loop_gain(folder, prefix)
    return (*margins(frequency, gain), float(np.degrees(np.angle(gain[0]))))


PULSE_FREQUENCIES = np.logspace(np.log10(8e3), np.log10(3e6), 61)
PULSE_WINDOW = 140e-6
STEP_DELAY = 150e-6


def _at_rest(time, value, start, what):
    """Refuse a rail that moves by more than 10 mV in the 20 us before an event."""
    ripple = window(time, value, start - 20e-6, start, "max") - window(time, value, start - 20e-6, start, "min")
    if ripple > 10e-3:
        raise MeasureError(f"V2 moves by {ripple * 1e3:.3g} mV in the 20 us before {what}")


def _pulse_start(time, pulse, prefix):
    """Time of the injection pulse, in a run long enough for the step after it to settle."""
    moving = np.nonzero(np.abs(pulse) > 0.01 * np.abs(pulse).max())[0]
    if moving.size == 0:
        raise MeasureError("no injection pulse found")
    start = time[max(moving[0] - 1, 0)]
    if time[-1] < start + STEP_DELAY + 20e-6:
        raise MeasureError(f"{prefix}: the run ends before the step after the pulse has settled")
    return start


def _step(time, value, start):
    """Settled change of value across the step that follows the pulse."""
    before = window(time, value, start + STEP_DELAY - 10e-6, start + STEP_DELAY - 1e-6, "mean")
    return window(time, value, time[-1] - 10e-6, time[-1], "mean") - before


def _small_step(time, value, start, what):
    """Step of a quantity that the loop nearly cancels, refused while its tail still moves.

    At DC the loop leaves only a residue of the step on V2 and on the current that the bypass does
    not take, and the sign of the loop gain hangs on that residue. A tail still moving by a quarter
    of it over the last 10 us could flip the sign, so the run is refused instead.
    """
    change = _step(time, value, start)
    drift = window(time, value, time[-1] - 10e-6, time[-1], "mean") - window(time, value, time[-1] - 20e-6, time[-1] - 10e-6, "mean")
    if abs(drift) > 0.25 * abs(change):
        raise MeasureError(f"{what} still moves by {abs(drift):.3g} over the last 10 us against a step of {abs(change):.3g}")
    return change


def _pulsed_loop(folder, prefix):
    """Loop gain from a voltage pulse and a current pulse, each in its own transient.

    The pulses give the loop gain from 8 kHz up, and the steps after them give it at DC, which is
    placed first, at 1 Hz, to tell a right-half-plane pole from an ordinary low-frequency pole.
    """
    voltage = read_table(folder / f"{prefix}_v.txt")
    current = read_table(folder / f"{prefix}_i.txt")
    time, returned, forward = column(voltage, "time", prefix), column(voltage, "y", prefix), column(voltage, "x", prefix)
    start = _pulse_start(time, returned - forward, prefix)
    _at_rest(time, forward, start, f"the pulse of {prefix}, so the loop is not at rest")
    voltage_return = spectrum(time, returned, start, start + PULSE_WINDOW, PULSE_FREQUENCIES)
    voltage_forward = spectrum(time, forward, start, start + PULSE_WINDOW, PULSE_FREQUENCIES)
    return_dc = _step(time, returned, start)
    forward_dc = _small_step(time, forward, start, f"{prefix}: V2 after the voltage step")
    time, probe, inject = column(current, "time", prefix), column(current, "probe", prefix), column(current, "inject", prefix)
    start = _pulse_start(time, inject, prefix)
    probe_current = spectrum(time, probe, start, start + PULSE_WINDOW, PULSE_FREQUENCIES)
    probe_current /= spectrum(time, inject, start, start + PULSE_WINDOW, PULSE_FREQUENCIES)
    inject_dc = _step(time, inject, start)
    unabsorbed_dc = _small_step(time, probe + inject, start, f"{prefix}: the current that the bypass leaves after the current step")
    probe_dc = (unabsorbed_dc - inject_dc) / inject_dc
    gain = tian(np.r_[return_dc, voltage_return], np.r_[forward_dc, voltage_forward], np.r_[probe_dc, probe_current])
    return (*margins(np.r_[1.0, PULSE_FREQUENCIES], gain), float(np.degrees(np.angle(gain[0]))))


def stability(folder):
    """Shunt loop from AC at a live operating point, or from pulses where none converged."""
    if "frequency" in read_table(folder / "loop_v.txt"):
        _print_loop("", *_loop(folder, "loop"))
    else:
        print("note: stability: the loop comes from pulses, as no operating point converged to the live state")
        _print_loop("", *_pulsed_loop(folder, "loop"))


def stability_low(folder):
    _print_loop("_low", *_pulsed_loop(folder, "low"))


def clamp_stability(folder):
    _print_loop("", *_loop(folder, "loop"))


def _events(table):
    time, stimulus = column(table, "time"), column(table, "iin")
    found = edges(time, stimulus)
    if not found:
        raise MeasureError("no input step found")
    return time, found


def gap_rises(time, gap, v2):
    """Times at which gap is asserted, with thresholds that follow its V2 supply.

    gap rises above 0.6 of V2 and falls below 0.4 of V2. While V2 is below 0.2 V the state is
    held, since the logic cannot switch there and the ratio means nothing.
    """
    time, gap, v2 = (np.asarray(x, dtype=float) for x in (time, gap, v2))
    if time.size < 2 or gap.shape != time.shape or v2.shape != time.shape:
        raise MeasureError("gap needs time, gap and V2 vectors of one length")
    rises, high = [], False
    for t, level, supply in zip(time, gap, v2):
        if supply < 0.2:
            continue
        if not high and level > 0.6 * supply:
            high = True
            rises.append(float(t))
        elif high and level < 0.4 * supply:
            high = False
    return rises


SETTLE_LIMIT = 60e-6
ONSET_FLOOR_V = 1.5
START_LEAD_V = 0.5


def start_figures(time, v1, v2, iin, clamp, start):
    """Clamp share of the input and V1's rise through the first start from an empty rail.

    The share is the largest ratio of clamp current to input current from the end of the input's
    100 ns edge until V1 first reaches 1.5 V, below the clamp's onset at every corner. The slope is
    V1's mean rise from the step until V1 first leads V2 by 0.5 V, the series path's headroom.
    """
    arrays = [np.asarray(x, dtype=float) for x in (time, v1, v2, iin, clamp)]
    time, v1, v2, iin, clamp = arrays
    if any(x.shape != time.shape for x in arrays):
        raise MeasureError("the start needs time, V1, V2, input and clamp vectors of one length")
    after = time >= start + 0.2e-6
    below = np.nonzero(after & (v1 >= ONSET_FLOOR_V))[0]
    if below.size == 0:
        raise MeasureError(f"V1 never reaches {ONSET_FLOOR_V} V after the first step")
    inside = after & (time < time[below[0]]) & (iin > 0)
    share = float((clamp[inside] / iin[inside]).max()) if inside.any() else 0.0
    ahead = np.nonzero((time >= start) & (v1 - v2 >= START_LEAD_V))[0]
    if ahead.size == 0:
        raise MeasureError(f"V1 never leads V2 by {START_LEAD_V} V after the first step")
    k = ahead[0]
    if time[k] <= start:
        raise MeasureError("V1 already leads V2 at the first step, so the rail is not empty")
    slope = (v1[k] - np.interp(start, time, v1)) / (time[k] - start)
    return share, slope


def rebound(time, value, start):
    """Largest rise of value above its lowest point so far, from start to the end of the run."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the run ends before {start * 1e6:.4g} us")
    tail = value[inside]
    return float((tail - np.minimum.accumulate(tail)).max())


def gap_counts(found, rises):
    """Gap assertions of each input fall, counted from its start to the next fall.

    A re-assertion after the input's return thus counts against the gap or step down before it.
    Returns the counts of the falls, the assertions before the first fall, and the gaps to zero
    that were never asserted while the input came back. A last fall to zero that never returns
    need not assert gap: at 60 kOhm the rail has died before the input reaches the trip.
    """
    rises = np.asarray(rises, dtype=float)
    falls, before = [], 0.0
    for start, level in found:
        if level < before:
            falls.append((start, level))
        before = level
    if not falls:
        raise MeasureError("the input has no gap or step down")
    counts, missed = [], 0
    for k, (start, level) in enumerate(falls):
        end = falls[k + 1][0] if k + 1 < len(falls) else np.inf
        count = int(np.count_nonzero((rises >= start) & (rises < end)))
        counts.append(count)
        missed += level <= 0 and count == 0 and k + 1 < len(falls)
    return counts, int(np.count_nonzero(rises < falls[0][0])), missed


def steps(folder):
    table = read_table(folder / "steps.txt")
    time, found = _events(table)
    v2 = column(table, "v(v2)")

    # settling after each rise that the next event leaves 60 us to judge
    worst = 0.0
    for k, (start, level) in enumerate(found):
        if level <= 0:
            continue
        end = found[k + 1][0] if k + 1 < len(found) else time[-1]
        if end - start < SETTLE_LIMIT:
            print(f"note: the return at {start * 1e6:.5g} us is followed by the next event {(end - start) * 1e6:.3g} us later, so it is judged with that event")
            continue
        settle = settle_time(time, v2, *WINDOW, start, end)
        worst = max(worst, settle)
        if k == 0:
            print(f"start_us = {settle * 1e6:.4g}")
    print(f"settle_us = {worst * 1e6:.4g}")
    print(f"v2_peak_v = {window(time, v2, found[0][0], time[-1], 'max'):.5g}")
    v1 = column(table, "v(v1)")
    print(f"v1_peak_v = {window(time, v1, found[0][0], time[-1], 'max'):.5g}")

    # clamp share and V1 slope through the first start
    share, slope = start_figures(time, v1, v2, column(table, "iin"), column(table, "clamp"), found[0][0])
    print(f"start_clamp_share_pct = {share * 100:.4g}")
    print(f"start_v1_slope_v_per_us = {slope * 1e-6:.4g}")

    # the rail after the input's last fall to zero
    if found[-1][1] > 0:
        raise MeasureError("the input does not end with a fall to zero")
    iin = column(table, "iin")
    flowing = np.nonzero(iin > 1e-3 * np.abs(iin).max())[0]
    zero = time[flowing[-1] + 1] if flowing[-1] + 1 < time.size else time[-1]
    print(f"fall_rebound_mv = {rebound(time, v2, zero) * 1e3:.4g}")

    # gap assertions of each gap and step down
    rises = gap_rises(time, column(table, "v(xdut.gap)"), v2)
    counts, others, missed = gap_counts(found, rises)
    print(f"gap_edges_max = {max(counts)}")
    print(f"gap_edges_elsewhere = {others}")
    print(f"gaps_missed = {missed}")


def _ripple(time, value, start, end):
    return window(time, value, start, end, "max") - window(time, value, start, end, "min")


def _stair_ripple(time, value, found):
    """Largest peak-to-peak of value in the last third of each stair, where the rail has settled.

    The first stair starts from an empty rail, which at 5 uA takes half of it to charge.
    """
    worst = 0.0
    for k, (start, level) in enumerate(found):
        end = found[k + 1][0] if k + 1 < len(found) else time[-1]
        if level > 0:
            worst = max(worst, _ripple(time, value, end - (end - start) / 3, end))
    return worst


def regulation(folder):
    table = read_table(folder / "regulation.txt")
    time, found = _events(table)
    v2 = column(table, "v(v2)")
    levels = []
    for k, (start, level) in enumerate(found):
        end = found[k + 1][0] if k + 1 < len(found) else time[-1]
        if level > 0:
            levels.append(window(time, v2, end - 10e-6, end, "mean"))
    if not levels:
        raise MeasureError("the staircase has no settled stair")
    print(f"v2_min_v = {min(levels):.5g}")
    print(f"v2_max_v = {max(levels):.5g}")
    print(f"stairs = {len(levels)}")
    if "r2top" in table:
        print(f"r2top_ripple_mv = {_stair_ripple(time, column(table, 'r2top'), found) * 1e3:.4g}")


def gap(folder):
    table = read_table(folder / "gap.txt")
    time, found = _events(table)
    falls = [(k, start) for k, (start, level) in enumerate(found) if level <= 0]
    if not falls:
        raise MeasureError("no input gap found")
    k, start = falls[0]
    if k + 1 >= len(found):
        raise MeasureError("the input never returns after the gap")
    end = found[k + 1][0]
    v2 = column(table, "v(v2)")
    if "r2top" in table:
        # reference at rest over the 100 us before the gap
        print(f"r2top_ripple_mv = {_ripple(time, column(table, 'r2top'), max(start - 100e-6, time[0]), start) * 1e3:.4g}")
    _at_rest(time, v2, start, "the gap, so it has not settled")
    print(f"droop_mv = {droop(time, v2, start, end + 20e-6) * 1e3:.4g}")
    if "i(vshunt)" in table:
        shunt = column(table, "i(vshunt)")
        inside = (time >= start) & (time <= end)
        charge = np.trapezoid(shunt[inside], time[inside])
        print(f"bypass_charge_pc = {charge * 1e12:.4g}")
    if "v(xdut.gap)" in table:
        level = column(table, "v(xdut.gap)")
        rises = np.nonzero((time >= start) & (time <= end) & (level > 0.6))[0]
        if rises.size == 0:
            raise MeasureError("gap never rises during the input gap")
        print(f"gap_delay_ns = {(time[rises[0]] - start) * 1e9:.4g}")


LOOP_RECORD = 40e-6
REST_V = 0.5e-3


def reference_loops(folder):
    """Damping of the CTAT and core loops from their ringing after a charge pulse each."""
    table = read_table(folder / "loops.txt")
    time = column(table, "time")
    for name in ("ctat", "core"):
        node, inject = column(table, f"{name}_node"), column(table, f"{name}_inject")
        start, end = pulse_window(time, inject)
        ripple = _ripple(time, node, start - 20e-6, start)
        if ripple > REST_V:
            raise MeasureError(f"the {name} node moves by {ripple * 1e3:.3g} mV before its pulse, so it is not at rest")
        zeta, ring, bound = damping(time, node, start, end, end + LOOP_RECORD)
        print(f"{name}_zeta = {zeta:.4g}")
        print(f"{name}_pm_deg = {phase_margin(zeta):.4g}")
        if bound:
            print(f"note: {name} loop shows no ringing above 1 % of its first swing, so the margin is a lower bound")
        else:
            print(f"{name}_ring_khz = {ring / 1e3:.4g}")


START_BAND = 0.05


def reference_start(folder):
    """Start-up of the reference from an empty rail: when ref_ok rises and how fast the core moves.

    The injector runs while ref_ok is below half of V2 (above 0.1 V), and ref_ok reads high above
    half of V2 once V2 passes 0.3 V. Each core node's move time runs from the start of the last
    injector stretch until the node stays within 5 % of its final value, and yc's from the rise of
    ref_ok. Because V2 itself is still ramping, the V2 reached when the nodes have settled is given
    too.
    """
    table = read_table(folder / "start.txt")
    time, v2, ref_ok = column(table, "time"), column(table, "v(v2)"), column(table, "ref_ok")
    low = (ref_ok < 0.5 * v2) & (v2 > 0.1)
    high = ~low & (v2 > 0.3)
    if not high[-1]:
        raise MeasureError("ref_ok is low at the end of the run, so the reference never started")
    if high[0]:
        raise MeasureError("ref_ok reads high from the start, so the run does not start from an empty rail")
    rise = np.nonzero(~high)[0][-1] + 1
    injecting = np.nonzero(low[:rise])[0]
    if injecting.size:
        last = injecting[-1]
        gaps = np.nonzero(~low[:last])[0]
        start = time[gaps[-1] + 1] if gaps.size else time[0]
    else:
        start = time[rise]
        print("note: ref_ok never read low, so the core started without the injector")
    print(f"ref_ok_us = {time[rise] * 1e6:.4g}")
    print(f"ref_ok_v2_v = {v2[rise]:.4g}")
    print(f"injector_us = {(time[rise] - start) * 1e6:.4g}")

    # move times of the core and the CTAT node
    moves = {}
    for name, origin in (("gn", start), ("gk", start), ("mp1_vsg", start), ("yc", time[rise])):
        node = column(table, name)
        final = window(time, node, time[-1] - 10e-6, time[-1], "mean")
        moves[name] = settle_time(time, node, final * (1 - START_BAND), final * (1 + START_BAND), origin)
    core = max(moves["gn"], moves["gk"], moves["mp1_vsg"])
    print(f"core_move_us = {core * 1e6:.4g}")
    print(f"core_settled_v2_v = {np.interp(start + core, time, v2):.4g}")
    print(f"yc_settle_us = {moves['yc'] * 1e6:.4g}")
    print(f"yc_settled_v2_v = {np.interp(time[rise] + moves['yc'], time, v2):.4g}")

    # time x spends near mid-rail, where it would make the ref_ok inverter conduct through both stacks
    x = column(table, "x")
    middle = (x > 0.3 * v2) & (x < 0.7 * v2) & (v2 > 0.3)
    print(f"x_mid_us = {np.sum(np.diff(time)[middle[:-1]]) * 1e6:.4g}")


RESET_LEVEL = 0.9
SAFE_CODE = 12
CODE_WEIGHTS = (32, 16, 8, 4, 2, 1)
SAMPLING_PERIOD = 20e-6
WORST_LAG = 1e-6


def pin_code(pins, v2):
    """Code on the trim pins t4, t3, t2, t1, t0, th, each low for a set bit, read against half of V2."""
    v2 = np.asarray(v2, dtype=float)
    code = np.zeros(v2.shape, dtype=int)
    if len(pins) != 6:
        raise MeasureError("the code needs six trim pins")
    for weight, pin in zip(CODE_WEIGHTS, pins):
        pin = np.asarray(pin, dtype=float)
        if pin.shape != v2.shape:
            raise MeasureError("each trim pin needs a vector as long as V2")
        code += weight * (pin < 0.5 * v2)
    return code


def memory_code(bits):
    """Code in the tag's memory from its six bits m5 to m0 on 0/1 V bridges, None while any is unknown."""
    code = 0
    for weight, bit in zip(CODE_WEIGHTS, bits):
        if 0.2 < bit < 0.8:
            return None
        code += weight * (bit > 0.5)
    return code


def power_cycle(folder):
    """Safe code at each start, the code of the first search stored, and its reload after the rail emptied."""
    table = read_table(folder / "power_cycle.txt")
    time, found = _events(table)
    v2 = column(table, "v(v2)")
    code = pin_code([column(table, f"v({pin})") for pin in ("t4", "t3", "t2", "t1", "t0", "th")], v2)
    memory = [column(table, f"v(m{k})") for k in (5, 4, 3, 2, 1, 0)]

    # each start from an empty rail: the input rises from zero after V2 fell below the reset level
    starts, before = [], 0.0
    for k, (start, level) in enumerate(found):
        end = found[k + 1][0] if k + 1 < len(found) else time[-1]
        if before <= 0 < level:
            lowest = window(time, v2, found[k - 1][0], start, "min") if k else v2[0]
            if lowest >= RESET_LEVEL:
                raise MeasureError(f"V2 fell only to {lowest:.3g} V before the input at {start * 1e6:.4g} us returned")
            starts.append((start, end))
        before = level
    if len(starts) < 2:
        raise MeasureError("the run needs a start and a return after the rail has emptied")

    # code that the first start's search left on the pins, and the code that the memory holds then
    first_end = np.searchsorted(time, starts[0][1]) - 1
    searched = int(code[first_end])
    stored = memory_code([bit[first_end] for bit in memory])
    if stored is None:
        raise MeasureError(f"the memory holds no code at {time[first_end] * 1e6:.4g} us, after the first search")
    print(f"search_code = {searched}")
    print(f"stored_code = {stored}")
    print(f"stored_is_searched = {int(stored == searched)}")

    # each start shows the safe code first, and every later start reloads the stored code
    loads, settles, safe, peaks, reloaded = [], [], [], [], []
    for k, (start, end) in enumerate(starts):
        inside = (time >= start) & (time <= end)
        t, c, v = time[inside], code[inside], v2[inside]
        powered = np.nonzero(v > RESET_LEVEL)[0]
        if powered.size == 0:
            raise MeasureError(f"V2 never passed the reset level after {start * 1e6:.4g} us")
        safe.append(int(c[powered[0]]) == SAFE_CODE)
        if k == 0:
            continue
        reloaded.append(int(c[-1]) == stored)
        settles.append(settle_time(time, v2, *WINDOW, start, end))
        peaks.append(window(time, v2, start, end, "max"))
        if not reloaded[-1]:
            continue
        wrong = np.nonzero(c != stored)[0]
        loaded = t[wrong[-1] + 1] if wrong.size else t[0]
        loads.append(loaded - start)
    print(f"starts = {len(starts)}")
    print(f"safe_code_held = {int(all(safe))}")
    print(f"reload_code_match = {int(all(reloaded))}")
    print(f"settle_us = {max(settles) * 1e6:.4g}")
    print(f"reload_peak_v = {max(peaks):.5g}")
    print(f"v2_peak_v = {window(time, v2, found[0][0], time[-1], 'max'):.5g}")
    if not all(reloaded):
        raise MeasureError(f"the pins end a start after the reload at a code other than the stored {stored}, so no load time")
    print(f"load_us = {max(loads) * 1e6:.4g}")

def rises(time, signal, level=0.5):
    """Times at which signal rises through level, interpolated."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    above = signal >= level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return time[k] + (level - signal[k]) / (signal[k + 1] - signal[k]) * (time[k + 1] - time[k])


def power_up(folder):
    """Time into the window of a trimmed part from an empty rail, with the reset's release at its worst phase."""
    table = read_table(folder / "power_up.txt")
    time, found = _events(table)
    v2 = column(table, "v(v2)")
    code = pin_code([column(table, f"v({pin})") for pin in ("t4", "t3", "t2", "t1", "t0", "th")], v2)
    stored = memory_code([column(table, f"v(m{k})")[-1] for k in (5, 4, 3, 2, 1, 0)])
    if stored is None:
        raise MeasureError("the memory holds no code at the end of the run")
    if len(found) != 1 or found[0][1] <= 0:
        raise MeasureError(f"the run needs one input step from an empty rail, and it has {len(found)} input events")
    start = found[0][0]
    if v2[time <= start].max() >= RESET_LEVEL:
        raise MeasureError("V2 passed the reset level before the input step")

    # V2 at the reset level against the last edge of the sampling clock before it
    crossing = rises(time, v2, RESET_LEVEL)
    crossing = crossing[crossing > start]
    if crossing.size == 0:
        raise MeasureError("V2 never reached the reset level")
    crossing = crossing[0]
    edges_before = rises(time, column(table, "v(sample_view)"))
    edges_before = edges_before[edges_before <= crossing]
    if edges_before.size == 0:
        raise MeasureError("no edge of the sampling clock before V2 reached the reset level")
    lag = crossing - edges_before[-1]
    print(f"reset_lag_us = {lag * 1e6:.4g}")
    if lag > WORST_LAG:
        raise MeasureError(f"V2 reached the reset level {lag * 1e6:.3g} us after a sampling edge, "
                           f"not within {WORST_LAG * 1e6:.3g} us, so the clock phase is not the worst")
    releases = rises(time, column(table, "v(reset_view)"))
    releases = releases[releases > crossing]
    if releases.size == 0:
        raise MeasureError("the reset was never released")
    print(f"reset_delay_us = {(releases[0] - crossing) * 1e6:.4g}")

    # safe code until the load, then the stored code for good
    at_level = np.searchsorted(time, crossing)
    print(f"stored_code = {stored}")
    print(f"safe_code_held = {int(code[at_level] == SAFE_CODE)}")
    print(f"reload_code_match = {int(code[-1] == stored)}")
    if code[-1] != stored:
        raise MeasureError(f"the pins end the run at code {code[-1]}, not the stored {stored}")
    wrong = np.nonzero(code != stored)[0]
    print(f"load_us = {(time[wrong[-1] + 1] - start) * 1e6:.4g}")
    print(f"v2_peak_v = {window(time, v2, start, time[-1], 'max'):.5g}")
    print(f"settle_us = {settle_time(time, v2, *WINDOW, start) * 1e6:.4g}")


BENCHES = {"stability": stability, "stability_low": stability_low, "clamp_stability": clamp_stability, "steps": steps, "regulation": regulation, "gap": gap,
           "reference_loops": reference_loops, "reference_start": reference_start, "power_up": power_up, "power_cycle": power_cycle}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        BENCHES[arguments.bench](Path(arguments.folder))
    except MeasureError as error:
        print(f"Error: {arguments.bench}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
