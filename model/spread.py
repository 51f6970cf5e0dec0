"""Spread bench over model draws"""

import sys

import numpy as np

from measure import MeasureError
from measure.wrdata import column, read_table

from . import decks
from .bench import FIT_CODES, SHUNT_INPUTS, SHUNT_SPANS, TARGET, TRIM_INPUT, fit_card, model_v2, series_result, shunt_result
from .fit import CODES, MID_CODE, TNOM, comparator_offset, decisions_at, sar_code, three_sigma
from .runs import Pool, SimulationError, compile_model, environment, mismatch_header, report

SEEDS = tuple(range(1, 17))
DRAWS = 200
DRAW_SEED = 20250
TRIM_LOAD = 600e3
SEED_SPANS = (80e-6,)
CLOCK_PERIOD = 4e-6
RAMP_STEP = 0.2e-3
RAMP_HALF = 4e-3
V2_HELD = 1.2


def comparator_ramp():
    """Target levels, one a decision, each set a quarter period before its clock edge; the PWL and the run's end."""
    levels = V2_HELD + np.arange(-RAMP_HALF, RAMP_HALF + RAMP_STEP / 2, RAMP_STEP)
    edges = CLOCK_PERIOD / 2 + CLOCK_PERIOD * np.arange(levels.size)
    points = [f"0 {levels[0]:.7g}"]
    for index in range(1, levels.size):
        change = edges[index] - CLOCK_PERIOD / 4
        points.append(f"{change:.7g} {levels[index - 1]:.7g} {change + 0.1e-6:.7g} {levels[index]:.7g}")
    return levels, edges, f"pwl({' '.join(points)})", edges[-1] + CLOCK_PERIOD / 2


def offset_result(folder, levels, edges):
    name = folder.name
    table = read_table(folder / "comparator.txt")
    time = column(table, "time", name)
    decided = decisions_at(time, column(table, "v(cmp_out)", name), edges + 0.45 * CLOCK_PERIOD, 0.5 * V2_HELD)
    try:
        return comparator_offset(levels, decided, V2_HELD)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def trim_stair(result, ends):
    """V2 and V_R2 at the one stair of a seed run."""
    if len(ends) != 1:
        raise MeasureError("a seed run holds exactly one stair")
    return result["v2"][0], result["r2top"][0]


def run():
    header, netlist, folder, _ = environment()
    folder.mkdir(parents=True, exist_ok=True)
    report("compiling model/parcel.va")
    osdi = compile_model(folder)
    header_text = header.read_text()

    pool = Pool()
    try:
        # run the comparator alone, nominal and seeded
        levels, edges, ramp, end = comparator_ramp()
        report(f"comparator alone, nominal and {len(SEEDS)} seeds")
        headers = {0: header}
        for seed in SEEDS:
            headers[seed] = folder / f"header_seed_{seed}.spice"
            headers[seed].write_text(mismatch_header(header_text, seed))
        comparators = [pool.submit(folder / f"comparator_{seed}", decks.comparator_deck(path, netlist, ramp, CLOCK_PERIOD, end))
                       for seed, path in headers.items()]

        # run the series path and the nominal shunt at 27 C
        report("series path and shunt alone at 27 C")
        Pool.wait([pool.submit(folder / "series_27", decks.series_deck(header, netlist, TNOM))])
        series = {TNOM: series_result(folder / "series_27", TNOM)}
        limit = series[TNOM][0]
        inputs = sorted(SHUNT_INPUTS + (limit,))
        stimulus, ends = decks.staircase(inputs, SHUNT_SPANS)
        nominal = {code: pool.submit(folder / f"shunt_27_{code}", decks.shunt_deck(header, netlist, TNOM, code, stimulus, ends[-1]))
                   for code in FIT_CODES}

        # run the shunt at the mid code on the trim stair alone, nominal and seeded
        report(f"shunt alone at the mid code, nominal and {len(SEEDS)} seeds")
        seed_stimulus, seed_ends = decks.staircase([limit], SEED_SPANS)
        seeded = {seed: pool.submit(folder / f"shunt_seed_{seed}",
                                    decks.shunt_deck(path, netlist, TNOM, MID_CODE, seed_stimulus, seed_ends[-1]))
                  for seed, path in headers.items()}

        Pool.wait(list(nominal.values()) + list(seeded.values()) + comparators)
    finally:
        pool.close()

    # fit the nominal model at 27 C
    shunt = {(TNOM, code): shunt_result(folder / f"shunt_27_{code}", TNOM, ends) for code in FIT_CODES}
    parameters, _ = fit_card(series, shunt, (TNOM,), FIT_CODES)

    # fit the mismatch terms
    stairs = {seed: trim_stair(shunt_result(folder / f"shunt_seed_{seed}", TNOM, seed_ends), seed_ends)
              for seed in (0,) + SEEDS}
    v2_nominal, r2_nominal = stairs[0]
    ptat = np.array([stairs[seed][1] / r2_nominal - 1 for seed in SEEDS])
    shunt_shift = np.array([(stairs[seed][0] - stairs[seed][1]) - (v2_nominal - r2_nominal) for seed in SEEDS])
    offsets = {seed: offset_result(folder / f"comparator_{seed}", levels, edges) for seed in (0,) + SEEDS}
    offset_seeded = np.array([offsets[seed] for seed in SEEDS])
    ptat_sigma, shunt_sigma = float(np.std(ptat, ddof=1)), float(np.std(shunt_shift, ddof=1))
    comparator_sigma = float(np.std(offset_seeded, ddof=1))

    # draw the model and search each draw
    generator = np.random.default_rng(DRAW_SEED)
    draws = np.column_stack([generator.normal(0, ptat_sigma, DRAWS), generator.normal(0, shunt_sigma, DRAWS),
                             offsets[0] + generator.normal(0, comparator_sigma, DRAWS)])
    report(f"model: {DRAWS} draws at every code")
    instances = [(TRIM_LOAD, {"iin": TRIM_INPUT, "code": code, "ptat_mismatch": draw[0], "shunt_mismatch": draw[1]})
                 for draw in draws for code in range(CODES)]
    curves = model_v2(osdi, parameters, folder / "model_draws", instances, TNOM,
                      "V2 against code for each mismatch draw at 27 C, 50 uA into 600 kOhm").reshape(DRAWS, CODES)
    untrimmed = curves[:, MID_CODE]
    codes = np.array([sar_code(curve, TARGET, draw[2]) for curve, draw in zip(curves, draws)])
    trimmed = curves[np.arange(DRAWS), codes]

    print(f"fit_seeds = {len(SEEDS)}")
    print(f"ptat_sigma_pct = {ptat_sigma * 100:.4g}")
    print(f"shunt_sigma_mv = {shunt_sigma * 1e3:.4g}")
    print(f"comparator_sigma_mv = {comparator_sigma * 1e3:.4g}")
    print(f"comparator_nominal_mv = {offsets[0] * 1e3:.3g}")
    print(f"untrimmed_mean_v = {np.mean(untrimmed):.5g}")
    print(f"untrimmed_3sigma_mv = {three_sigma(untrimmed) * 1e3:.4g}")
    print(f"trimmed_error_mean_mv = {(np.mean(trimmed) - TARGET) * 1e3:.4g}")
    print(f"trimmed_3sigma_mv = {three_sigma(trimmed) * 1e3:.4g}")
    print(f"code_lowest = {codes.min()}")
    print(f"code_highest = {codes.max()}")


def main():
    try:
        run()
    except (MeasureError, SimulationError, OSError) as error:
        print(f"Error: spread: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
