"""Model bench against the whole circuit"""

import csv
import sys

import numpy as np

from measure import MeasureError
from measure.transient import window
from measure.wrdata import column, read_table

from . import decks
from .fit import (CODES, I_KNEE, TNOM, at_temperature, ladder, shunt_output, stair_levels, temperature_coefficients,
                  trim_code, worst_difference)
from .runs import (Pool, SimulationError, compile_model, environment, printed, read_operating_point, report, simulate,
                   top_level)

TEMPERATURES = (-20.0, 27.0, 70.0)
FIT_CODES = (0, 32, 63)
SHUNT_LOAD = 600e3
SHUNT_INPUTS = (4.5e-6, 7e-6, 12e-6, 22e-6, 47e-6)
# The low stairs settle slowly, since node d falls on M7's current and M8's transconductance is low.
SHUNT_SPANS = (150e-6, 100e-6) + (80e-6,) * 4
COMPARED = {600e3: (5e-6, 10e-6, 20e-6, 50e-6, 200e-6, 1e-3, 2e-3),
            60e3: (30e-6, 50e-6, 200e-6, 1e-3, 2e-3)}
CIRCUIT_FIRST, CIRCUIT_SPAN = 299e-6, 100e-6
TRIM_INPUT, TARGET = 50e-6, 1.2
I_BEND = 50e-9
REF_OK_LOW = 0.6
BYPASS_LOW = 0.5e-6
SETTLED_V, SETTLED_A = 0.1e-3, 0.1e-6

# parameters of the model card that carry a temperature drift
DRIFTING = ("v_unit", "r2_fixed", "vgs6", "v_slope", "r_out", "i_own", "i_limit", "i_series_own")


def _checked_temperature(table, temperature, name):
    seen = float(np.mean(column(table, "v(temperature)", name)))
    if abs(seen - temperature) > 0.01:
        raise MeasureError(f"{name} ran at {seen:.3g} C, not {temperature:g} C")


def _running(time, ref_ok, start, end, name):
    lowest = window(time, ref_ok, start, end, "min")
    if lowest < REF_OK_LOW:
        raise MeasureError(f"{name}: the reference is not running (ref_ok falls to {lowest:.3g} V)")


def _levels(name, time, value, ends, span, tolerance):
    try:
        return stair_levels(time, value, ends, span, tolerance)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def series_result(folder, temperature):
    """Series limit and the series path's own current from V1 (A)."""
    name = folder.name
    table = read_table(folder / "series.txt")
    _checked_temperature(table, temperature, name)
    time = column(table, "time", name)
    end = decks.SERIES_END
    _running(time, column(table, "v(ref_ok)", name), end - 40e-6, end, name)
    limit = _levels(name, time, column(table, "i(vseries_out)", name), [end], 20e-6, SETTLED_A)[0]
    supply = -_levels(name, time, column(table, "i(vrail1)", name), [end], 20e-6, SETTLED_A)[0]
    if limit < 1e-6:
        raise MeasureError(f"{name}: the series path passes {limit * 1e6:.3g} uA")
    return limit, supply - limit


def shunt_result(folder, temperature, ends):
    """V2, V_R2, M8's current and the shunt's own current at the end of each stair."""
    name = folder.name
    table = read_table(folder / "shunt.txt")
    _checked_temperature(table, temperature, name)
    time = column(table, "time", name)
    _running(time, column(table, "v(ref_ok)", name), ends[0] - SHUNT_SPANS[0] / 2, ends[-1], name)

    def levels(vector, tolerance):
        return _levels(name, time, column(table, vector, name), ends, 5e-6, tolerance)

    v2 = levels("v(v2)", SETTLED_V)
    r2top = levels("v(xdut.r2top)", SETTLED_V)
    bypass = levels("i(vbypass)", SETTLED_A)
    own = levels("i(vinput)", None) - v2 / SHUNT_LOAD - bypass - levels("i(viref)", None)
    if np.any(bypass < BYPASS_LOW):
        raise MeasureError(f"{name}: the bypass device carries {bypass.min() * 1e6:.3g} uA at a stair")
    return {"v2": v2, "r2top": r2top, "bypass": bypass, "own": own}


def fit_card(series, shunt, temperatures, codes):
    """Model card from the series runs {T: (limit, own)} and shunt runs {(T, code): levels}.

    Returns the card and the worst residual of the shunt fit (V).
    """
    values = {name: [] for name in DRIFTING}
    residual = 0.0
    for temperature in temperatures:
        points = [shunt[(temperature, code)] for code in codes]
        code_of_point = np.concatenate([np.full(point["v2"].size, code) for code, point in zip(codes, points)])
        v2, r2top, bypass, own = (np.concatenate([point[key] for point in points]) for key in ("v2", "r2top", "bypass", "own"))
        v_unit, r2_fixed = ladder(code_of_point, r2top)
        vgs6, v_slope, r_out, worst = shunt_output(bypass, v2 - v_unit * (r2_fixed + code_of_point))
        limit, series_own = series[temperature]
        for key, value in zip(DRIFTING, (v_unit, r2_fixed, vgs6, v_slope, r_out, float(np.mean(own)), limit, series_own)):
            values[key].append(value)
        residual = max(residual, worst)

    parameters = {"tnom": TNOM, "i_knee": I_KNEE, "i_bend": I_BEND}
    for key in DRIFTING:
        nominal, tc1, tc2 = temperature_coefficients(temperatures, values[key])
        parameters.update({key: nominal, f"{key}_tc1": tc1, f"{key}_tc2": tc2})
    return parameters, residual


def at(parameters, key, temperature):
    return at_temperature(parameters[key], parameters[f"{key}_tc1"], parameters[f"{key}_tc2"], temperature)


def model_v2(osdi, parameters, folder, instances, temperature, title):
    """V2 of the model at each (rload, instance parameters)."""
    simulate(folder, decks.rail_deck(osdi, parameters, instances, temperature, title))
    values = read_operating_point(folder / "rail.raw")
    try:
        return np.array([values[f"v(v{index})"] for index in range(len(instances))])
    except KeyError as missing:
        raise MeasureError(f"{folder.name}: the rawfile has no {missing}") from None


def circuit_levels(folder, ends):
    """Settled V2 at each stair of each load in the whole-circuit run."""
    levels = {}
    for rload, stair_ends in ends.items():
        name = f"circuit_{int(rload / 1e3)}k"
        table = read_table(folder / f"{name}.txt")
        time = column(table, "time", name)
        _running(time, column(table, "v(xdut.ref_ok)", name), stair_ends[0] - 100e-6, stair_ends[-1], name)
        levels[rload] = _levels(name, time, column(table, "v(v2)", name), stair_ends, 10e-6, SETTLED_V)
    return levels


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def run():
    header, netlist, folder, corner_temperature = environment()
    folder.mkdir(parents=True, exist_ok=True)
    report("compiling model/parcel.va")
    osdi = compile_model(folder)
    top = folder / "top.spice"
    top.write_text(top_level())

    # start the whole circuit beside the block runs
    pool = Pool()
    try:
        circuit_text, circuit_ends = decks.circuit_deck(header, netlist, top, COMPARED, CIRCUIT_FIRST, CIRCUIT_SPAN)
        report("whole circuit: trim prologue, then both loads")
        circuit = pool.submit(folder / "circuit", circuit_text)

        # run the series path first, since its limit is a stair of the shunt runs
        report("series path at three temperatures")
        series_runs = {t: pool.submit(folder / f"series_{t:g}", decks.series_deck(header, netlist, t)) for t in TEMPERATURES}
        Pool.wait(series_runs.values())
        series = {t: series_result(folder / f"series_{t:g}", t) for t in TEMPERATURES}

        # run the shunt alone
        report("shunt alone at three temperatures and three codes")
        shunt_runs, shunt_ends = {}, {}
        for temperature in TEMPERATURES:
            inputs = sorted(SHUNT_INPUTS + (series[temperature][0],))
            stimulus, ends = decks.staircase(inputs, SHUNT_SPANS)
            shunt_ends[temperature] = (ends, inputs.index(series[temperature][0]))
            for code in FIT_CODES:
                deck = decks.shunt_deck(header, netlist, temperature, code, stimulus, ends[-1])
                shunt_runs[(temperature, code)] = pool.submit(folder / f"shunt_{temperature:g}_{code}", deck)
        Pool.wait(shunt_runs.values())
        shunt = {key: shunt_result(folder / f"shunt_{key[0]:g}_{key[1]}", key[0], shunt_ends[key[0]][0]) for key in shunt_runs}

        (circuit_log,) = Pool.wait([circuit])
    finally:
        pool.close()

    # fit the model card
    parameters, residual = fit_card(series, shunt, TEMPERATURES, FIT_CODES)
    (folder / "rail.model").write_text(decks.model_card(parameters) + "\n")

    # trim the model at 27 C by the prologue's rule
    report("model: trim curve at 27 C and the compared points")
    curve = model_v2(osdi, parameters, folder / "model_trim",
                     [(SHUNT_LOAD, {"iin": TRIM_INPUT, "code": code}) for code in range(CODES)], TNOM,
                     "V2 against code at 27 C, 50 uA into 600 kOhm")
    code_model = trim_code(curve, TARGET)
    points = [(rload, iin) for rload in sorted(COMPARED, reverse=True) for iin in COMPARED[rload]]
    model = model_v2(osdi, parameters, folder / "model_compare",
                     [(rload, {"iin": iin, "code": code_model}) for rload, iin in points], corner_temperature,
                     "V2 over the input ranges at the trimmed code")

    # compare with the whole circuit as its prologue trimmed it
    code_circuit = int(printed(circuit_log, "trim_code"))
    levels = circuit_levels(folder / "circuit", circuit_ends)
    circuit_v2 = np.concatenate([levels[rload] for rload in sorted(COMPARED, reverse=True)])
    agreement = worst_difference(model, circuit_v2)

    # write the curves for the datasheet
    block = {code: shunt[(TNOM, code)]["v2"][shunt_ends[TNOM][1]] for code in FIT_CODES}
    write_csv(folder / "trim_curve.csv", ["code", "v2_model_v", "v2_circuit_v"],
              [[code, f"{curve[code]:.6f}", f"{block[code]:.6f}" if code in block else ""] for code in range(CODES)])
    write_csv(folder / "comparison.csv", ["rload_ohm", "iin_a", "v2_model_v", "v2_circuit_v"],
              [[f"{rload:g}", f"{iin:g}", f"{m:.6f}", f"{c:.6f}"] for (rload, iin), m, c in zip(points, model, circuit_v2)])

    # print the figures, fitted ones at the corner's temperature
    t = corner_temperature
    print(f"agreement_mv = {agreement * 1e3:.4g}")
    print(f"code_model = {code_model}")
    print(f"code_circuit = {code_circuit}")
    print(f"series_limit_ua = {at(parameters, 'i_limit', t) * 1e6:.4g}")
    print(f"series_own_ua = {at(parameters, 'i_series_own', t) * 1e6:.4g}")
    print(f"v_unit_mv = {at(parameters, 'v_unit', t) * 1e3:.5g}")
    print(f"r2_fixed_units = {at(parameters, 'r2_fixed', t):.5g}")
    print(f"vgs6_mv = {at(parameters, 'vgs6', t) * 1e3:.5g}")
    print(f"v_slope_mv = {at(parameters, 'v_slope', t) * 1e3:.4g}")
    print(f"r_out_ohm = {at(parameters, 'r_out', t):.4g}")
    print(f"shunt_own_ua = {at(parameters, 'i_own', t) * 1e6:.4g}")
    print(f"fit_residual_mv = {residual * 1e3:.3g}")


def main():
    try:
        run()
    except (MeasureError, SimulationError, OSError) as error:
        print(f"Error: model: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
