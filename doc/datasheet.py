"""Datasheet plots and results"""

import argparse
import csv
import math
import os
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, post, results  # noqa: E402
from measure.loop import margins, spectrum, tian  # noqa: E402
from measure.transient import edges, window  # noqa: E402
from measure.wrdata import column, read_table  # noqa: E402

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TRIM_COLUMNS = ["code", "v2_model_v", "v2_circuit_v"]
CODES = 64
WINDOW = (1.15, 1.25)
PEAK_LIMIT = 1.30
SETTLED = 10e-6
FIGURE_SIZE = (6, 4)
DPI = 100
FIGURES = ["datasheet_regulation.png", "datasheet_steps.png", "datasheet_loop.png", "datasheet_trim.png"]

# Sources of the command benches, which a configuration cannot tell
COMMAND_SOURCES = {
    "model": "model against the drawn blocks, extracted",
    "spread": "model",
    "sar_bench": "RTL in Icarus, around the model",
    "sar_reset": "RTL in Icarus",
    "sar_flow": "OpenROAD flow",
}

# Parameters of a run, as printed
QUANTITIES = {"rload": "Ohm", "iin": "A", "istep": "A step"}
PREFIXES = [(1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n")]


class DatasheetError(Exception):
    """An input of the datasheet is missing or garbled."""


# Readers

def read_values(path):
    """Lines of a run's values.csv, each value a finite float."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such values file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: header is {reader.fieldnames}, not {VALUE_COLUMNS}")
        lines = list(reader)
    if not lines:
        raise DatasheetError(f"{path}: no figures")
    for number, line in enumerate(lines, start=2):
        if None in line or any(line[name] is None or not line[name].strip() for name in ("row", "where", "value")):
            raise DatasheetError(f"{path}: line {number} is incomplete")
        try:
            line["value"] = float(line["value"])
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: {line['value']!r} is not a number") from None
        if not math.isfinite(line["value"]):
            raise DatasheetError(f"{path}: line {number}: the value is not finite")
    return lines


def parse_run(name, corners):
    """(corner, {parameter: value}) of a run folder named CORNER_KEY_VALUE..."""
    corner = max((c for c in corners if name == c or name.startswith(c + "_")), key=len, default=None)
    if corner is None:
        raise DatasheetError(f"run {name} starts with no corner of the configuration")
    parameters, key = {}, []
    for token in name[len(corner) + 1:].split("_") if name != corner else []:
        try:
            value = float(token)
        except ValueError:
            key.append(token)
            continue
        if not key:
            raise DatasheetError(f"run {name}: the value {token} has no name")
        parameters["_".join(key)] = value
        key = []
    if key:
        raise DatasheetError(f"run {name}: {'_'.join(key)} has no value")
    return corner, parameters


def staircase(path):
    """(input current, settled V2) of every stair of a regulation run, V2 averaged over its last 10 us."""
    try:
        table = read_table(path)
        time, iin, v2 = column(table, "time", path), column(table, "iin", path), column(table, "v(v2)", path)
        found = edges(time, iin)
        stairs = []
        for k, (start, level) in enumerate(found):
            end = found[k + 1][0] if k + 1 < len(found) else time[-1]
            if level > 0:
                stairs.append((level, window(time, v2, end - SETTLED, end, "mean")))
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    if len(stairs) < 2:
        raise DatasheetError(f"{path}: the staircase has {len(stairs)} stairs")
    levels = [level for level, _ in stairs]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise DatasheetError(f"{path}: the stairs do not rise")
    return stairs


def step_response(path):
    """Time, V2 and input current of a steps run."""
    try:
        table = read_table(path)
        return column(table, "time", path), column(table, "v(v2)", path), column(table, "iin", path)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


def loop_gain(folder, prefix="loop"):
    """(frequency, loop gain, unity-gain frequency, phase margin) of a stability run.

    An AC run gives the loop from its sweep; a run that fell back on pulses gives it from 8 kHz up.
    The composition follows the stability bench's own measurement, and its margins are checked
    against that measurement, so that the curve is the one whose figures the run reported.
    """
    try:
        voltage = read_table(folder / f"{prefix}_v.txt")
        current = read_table(folder / f"{prefix}_i.txt")
        if "frequency" in voltage:
            frequency, gain = post.ac_loop_gain(folder, prefix)
            ugf, pm = margins(frequency, gain)
            if pm is None:
                raise DatasheetError(f"{folder.name}: the loop gain has no phase margin")
            return frequency, gain, ugf, pm
        frequency = post.PULSE_FREQUENCIES
        span = post.PULSE_WINDOW

        # voltage run
        time, returned, forward = (column(voltage, name, prefix) for name in ("time", "y", "x"))
        start = post._pulse_start(time, returned - forward, prefix)
        voltage_return = spectrum(time, returned, start, start + span, frequency)
        voltage_forward = spectrum(time, forward, start, start + span, frequency)
        return_dc = post._step(time, returned, start)
        forward_dc = post._small_step(time, forward, start, f"{prefix}: V2 after the voltage step")

        # current run
        time, probe, inject = (column(current, name, prefix) for name in ("time", "probe", "inject"))
        start = post._pulse_start(time, inject, prefix)
        probe_current = spectrum(time, probe, start, start + span, frequency)
        probe_current /= spectrum(time, inject, start, start + span, frequency)
        inject_dc = post._step(time, inject, start)
        unabsorbed_dc = post._small_step(time, probe + inject, start, f"{prefix}: the current left after the current step")
        probe_dc = (unabsorbed_dc - inject_dc) / inject_dc

        gain = tian(np.r_[return_dc, voltage_return], np.r_[forward_dc, voltage_forward], np.r_[probe_dc, probe_current])
        ugf, pm = margins(np.r_[1.0, frequency], gain)
        reported = post._pulsed_loop(folder, prefix)
    except MeasureError as error:
        raise DatasheetError(f"{folder.name}: {error}") from None
    if pm is None or reported[1] is None or not np.isclose(ugf, reported[0], rtol=1e-9) or not np.isclose(pm, reported[1], rtol=1e-9):
        raise DatasheetError(f"{folder.name}: the loop gain gives {ugf:.4g} Hz and {pm} deg, the bench {reported[0]:.4g} Hz and {reported[1]} deg")
    return frequency, gain[1:], ugf, pm


def trim_curve(path):
    """Codes, model V2 and circuit V2 (nan where the circuit was not run) of a trim_curve.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such trim curve")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != TRIM_COLUMNS:
            raise DatasheetError(f"{path}: header is {reader.fieldnames}, not {TRIM_COLUMNS}")
        lines = list(reader)
    codes, model, circuit = [], [], []
    for number, line in enumerate(lines, start=2):
        if None in line or any(line[name] is None for name in TRIM_COLUMNS):
            raise DatasheetError(f"{path}: line {number} has other than {len(TRIM_COLUMNS)} columns")
        try:
            code = int(line["code"])
            model_v = float(line["v2_model_v"])
            circuit_v = float(line["v2_circuit_v"]) if line["v2_circuit_v"].strip() else math.nan
        except ValueError:
            raise DatasheetError(f"{path}: line {number} holds a value that is not a number") from None
        if not 0 <= code < CODES:
            raise DatasheetError(f"{path}: line {number}: code {code} is outside 0 to {CODES - 1}")
        if not math.isfinite(model_v) or math.isinf(circuit_v):
            raise DatasheetError(f"{path}: line {number}: a voltage is not finite")
        codes.append(code)
        model.append(model_v)
        circuit.append(circuit_v)
    if len(codes) < 2:
        raise DatasheetError(f"{path}: fewer than two codes")
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise DatasheetError(f"{path}: the codes do not rise")
    if all(math.isnan(v) for v in circuit):
        raise DatasheetError(f"{path}: no code has a circuit figure")
    return np.array(codes), np.array(model), np.array(circuit)


def bench_runs(spec, bench, corners):
    """{run name: (folder, corner, parameters)} of a bench, or None when the run has no such bench."""
    folder = Path(spec) / bench
    if not folder.exists():
        return None
    runs = {path.name: (path, *parse_run(path.name, corners)) for path in sorted(folder.iterdir()) if path.is_dir()}
    if not runs:
        raise DatasheetError(f"{folder}: the bench holds no run")
    return runs


# Configuration

def spec_entries(config):
    """Every [[spec]] table of a configuration and its includes, by name."""
    data = tomllib.load(open(config, "rb"))
    entries = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        entries.update(spec_entries(name))
    for entry in data.get("spec", []):
        entries[entry["name"]] = entry
    return entries


def deck_benches(config):
    """Names of the benches of a configuration that are ngspice decks."""
    data = tomllib.load(open(config, "rb"))
    return {bench["name"] for bench in data.get("bench", []) if "deck" in bench}


def drawn_cells(config):
    """Cells whose extracted layout the configuration simulates."""
    data = tomllib.load(open(config, "rb"))
    return [cell["name"] for cell in data.get("cell", []) if "extracted" in cell or "layout" in cell]


# Results table

def quantity(value, unit):
    for scale, prefix in PREFIXES:
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def place(where):
    """A values.csv place (ss_cold iin=0.002 rload=600000.0) in words."""
    tokens = where.split()
    words = [tokens[0]]
    rest = iter(tokens[1:])
    for token in rest:
        if token == "sample":
            words.append(f"seed {next(rest, '?')}")
        elif "=" in token:
            key, value = token.split("=", 1)
            try:
                number = float(value)
            except ValueError:
                words.append(token)
                continue
            if key in QUANTITIES:
                words.append(quantity(number, QUANTITIES[key]))
            else:
                words.append(f"{key} {number:g}")
        else:
            words.append(token)
    return ", ".join(words)


def limit_text(low, high, unit):
    if low is None and high is None:
        return "recorded"
    if low is None:
        return f"at most {high:g} {unit}"
    if high is None:
        return f"at least {low:g} {unit}"
    return f"{low:g} to {high:g} {unit}"


def worst(figures, low, high):
    """The figure nearest to or furthest past its limit, with its place."""
    return min(figures, key=lambda figure: results.margin(figure[0], low, high))


def source_of(bench, words, decks, drawn, logic):
    """Where a row's figures come from."""
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    if bench not in decks:
        raise DatasheetError(f"bench {bench} is neither a deck of the configuration nor a command bench that the datasheet knows")
    unknown = words - {"schematic"}
    if unknown:
        raise DatasheetError(f"bench {bench}: netlist {', '.join(sorted(unknown))} is not known to the datasheet")
    if drawn and set(drawn) >= {"shunt", "series", "clamp", "comparator"}:
        text = f"extracted {', '.join(drawn)}, the kit's inverters from their netlists"
    elif drawn:
        text = f"extracted {', '.join(drawn)}, other blocks as schematics"
    else:
        text = "schematic"
    return text + (", trim_sar RTL in Icarus" if logic else "")


def runs_logic(spec, bench):
    """True if a deck bench's runs co-simulate logic in Icarus, which in these benches holds trim_sar."""
    decks = sorted((Path(spec) / bench).glob("*/run.sp"))
    return any('d_cosim simulation="ivlng"' in deck.read_text() for deck in decks)


def table_rows(config, spec, values):
    """One row a specification row: name, about, limit, worst, place, source, status."""
    rows, corners = results.rows_of(config)
    entries = spec_entries(config)
    decks, drawn = deck_benches(config), drawn_cells(config)
    figures = {}
    for line in values:
        figures.setdefault(line["row"], []).append((line["value"], line["where"], line["netlist"] or ""))
    unknown = set(figures) - {name for name, *_ in rows}
    if unknown:
        raise DatasheetError(f"values name rows that the configuration lacks: {', '.join(sorted(unknown))}")

    out = []
    for name, low, high, unit, named in rows:
        entry = entries[name]
        bench = entry["figure"].split(".")[0]
        found = figures.get(name, [])
        logic = bool(found) and bench in decks and runs_logic(spec, bench)
        source = source_of(bench, {netlist for _, _, netlist in found}, decks, drawn, logic)
        row = {"name": name, "about": entry.get("about", ""), "limit": limit_text(low, high, unit), "source": source}
        if not found:
            row.update(worst="no figure", where="", status="no figure")
        elif low is None and high is None:
            values_only = [value for value, _, _ in found]
            row.update(worst=f"{min(values_only):.5g} to {max(values_only):.5g} {unit}", where="every run", status="recorded")
        else:
            value, where, _ = worst(found, low, high)
            met = sum(results.margin(v, low, high) >= 0 for v, _, _ in found)
            status = "met" if met == len(found) else f"missed ({met} of {len(found)} met)"
            row.update(worst=f"{value:.5g} {unit}", where=place(where), status=status)
        absent = [c for c in (named or corners) if not any(w.split()[0] == c for _, w, _ in found)]
        if found and absent:
            row["status"] += f", no figure at {', '.join(absent)}"
        if entry.get("stretch"):
            row["status"] = "stretch, " + row["status"]
        out.append(row)
    return out


def rst_table(rows):
    heads = ["Row", "Quantity", "Limit", "Worst", "Where", "Source", "Status"]
    keys = ["name", "about", "limit", "worst", "where", "source", "status"]
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 14 30 10 10 14 14 8", ""]
    for cells in [heads] + [[row[key] for key in keys] for row in rows]:
        for k, cell in enumerate(cells):
            text = cell.replace("*", "\\*") if cell else ""
            lines.append(f"   {'*' if k == 0 else ' '} - {text}".rstrip())
    return lines


# Plots

def pyplot():
    """matplotlib's pyplot without a display; imported here, so that the readers run without it."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def corner_colours(corners):
    plt = pyplot()
    palette = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return {corner: palette[k % len(palette)] for k, corner in enumerate(corners)}


def new_figure(rows=1, ratios=None):
    plt = pyplot()
    plt.rcParams.update({"font.size": 8})
    return plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True, squeeze=False,
                        gridspec_kw={"height_ratios": ratios} if ratios else None)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    print(f"datasheet: drew {path.name} ({path.stat().st_size // 1024} kB)")


def plot_regulation(runs, corners, path):
    figure, axes = new_figure()
    axis = axes[0][0]
    colours = corner_colours(corners)
    for name, (folder, corner, parameters) in sorted(runs.items(), key=lambda item: (corners.index(item[1][1]), item[1][2].get("rload", 0))):
        stairs = staircase(folder / "regulation.txt")
        rload = parameters.get("rload")
        if rload is None:
            raise DatasheetError(f"regulation run {name} names no load")
        style = "-" if rload > 100e3 else "--"
        axis.semilogx([level for level, _ in stairs], [v2 for _, v2 in stairs], style, marker="o", markersize=3,
                      color=colours[corner], label=f"{corner}, {quantity(rload, 'Ohm')}")
    for limit in WINDOW:
        axis.axhline(limit, color="grey", linestyle=":", linewidth=1)
    axis.set_ylim(WINDOW[0] - 0.01, WINDOW[1] + 0.01)
    axis.set_xlabel("Input current (A)")
    axis.set_ylabel("Settled V2 (V)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(ncol=2, fontsize=7, loc="upper right")
    save(figure, path)


def plot_steps(runs, picked, path):
    figure, axes = new_figure(2, [3, 1])
    top, bottom = axes[0][0], axes[1][0]
    for name, label in picked:
        if name not in runs:
            raise DatasheetError(f"the steps bench has no run {name}")
        time, v2, iin = step_response(runs[name][0] / "steps.txt")
        line, = top.plot(time * 1e6, v2, linewidth=0.8, label=label)
        bottom.semilogy(time * 1e6, np.maximum(iin, 1e-6), linewidth=0.8, color=line.get_color())
    for limit in WINDOW:
        top.axhline(limit, color="grey", linestyle=":", linewidth=1)
    top.axhline(PEAK_LIMIT, color="red", linestyle=":", linewidth=1)
    top.set_ylim(0, 1.6)
    top.set_ylabel("V2 (V)")
    top.legend(fontsize=7, loc="lower right")
    bottom.set_ylim(5e-7, 5e-3)
    bottom.set_ylabel("Input (A)")
    bottom.set_xlabel("Time (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    save(figure, path)


def plot_loop(runs, picked, reported, path):
    figure, axes = new_figure(2)
    top, bottom = axes[0][0], axes[1][0]
    for name, label in picked:
        if name not in runs:
            raise DatasheetError(f"the stability bench has no run {name}")
        frequency, gain, ugf, pm = loop_gain(runs[name][0])

        # compare with the figures of the run, printed to four digits
        for figure_name, value, unit in (("pm_deg", pm, 1.0), ("ugf_khz", ugf, 1e3)):
            printed = reported.get((name, figure_name))
            if printed is not None and not np.isclose(value / unit, printed, rtol=1e-3):
                raise DatasheetError(f"run {name}: the loop gain gives {figure_name} {value / unit:.4g}, the run's values {printed:.4g}")
        text = f"{label}: {pm:.1f} deg at {ugf / 1e3:.4g} kHz"
        line, = top.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=1, label=text)
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=1, color=line.get_color())
        top.axvline(ugf, color=line.get_color(), linestyle=":", linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.8)
    top.set_ylabel("|T| (dB)")
    top.legend(fontsize=7, loc="upper right")
    bottom.axhline(-180, color="grey", linewidth=0.8)
    bottom.set_ylabel("Phase of T (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
    save(figure, path)


def plot_trim(curves, corners, path):
    figure, axes = new_figure()
    axis = axes[0][0]
    colours = corner_colours(corners)
    for corner in corners:
        codes, model, circuit = curves[corner]
        axis.plot(codes, model, color=colours[corner], linewidth=1, label=corner)
        shown = ~np.isnan(circuit)
        axis.plot(codes[shown], circuit[shown], "o", color=colours[corner], markersize=3, fillstyle="none")
    axis.plot([], [], "o", color="black", markersize=3, fillstyle="none", label="circuit")
    axis.axhline(1.2, color="grey", linestyle=":", linewidth=1)
    axis.set_xlim(0, CODES - 1)
    axis.set_xlabel("Trim code {trim, th}")
    axis.set_ylabel("V2 (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper left")
    save(figure, path)


# Datasheet

def worst_run(values, entries, row):
    """Run folder name of the worst figure of a row, or None when the row has no figure."""
    found = [(line["value"], line["where"]) for line in values if line["row"] == row]
    if not found:
        return None
    where = worst(found, entries[row].get("min"), entries[row].get("max"))[1]
    return where.replace(" ", "_").replace("=", "_")


def run_label(name, corners, keys):
    """Words for a run folder, from its corner and the named parameters."""
    corner, parameters = parse_run(name, corners)
    missing = [key for key in keys if key not in parameters]
    if missing:
        raise DatasheetError(f"run {name} names no {', '.join(missing)}")
    return ", ".join([corner] + [quantity(parameters[key], QUANTITIES[key].split()[0]) for key in keys])


def figure_block(png, caption):
    return ["", f".. figure:: {png.name}", "   :width: 90%", "", *("   " + line for line in caption), ""]


def write_datasheet(spec, run_name, config, out, command):
    spec, out = Path(spec), Path(out)
    if not spec.is_dir():
        raise DatasheetError(f"{spec}: no such run folder")
    values = read_values(spec / "values.csv")
    _, corners = results.rows_of(config)
    entries = spec_entries(config)
    decks, drawn = deck_benches(config), drawn_cells(config)
    rows = table_rows(config, spec, values)
    lines = [f".. Generated by: {command}", ".. Do not edit; run the command again.", ""]
    lines += [f"Every figure below comes from the {run_name}.", ""]
    lines += rst_table(rows)
    missing = [row["name"] for row in rows if row["worst"] == "no figure"]
    for name in missing:
        print(f"datasheet: row {name} has no figure in the run")

    def bench_of(row):
        return entries[row]["figure"].split(".")[0]

    def runs(bench):
        found = bench_runs(spec, bench, corners)
        reported = any(line["row"] in entries and bench_of(line["row"]) == bench for line in values)
        if found is None and reported:
            raise DatasheetError(f"{spec}: values hold figures of the {bench} bench, but the run has no {bench} folder")
        if found is None:
            print(f"datasheet: the run has no {bench} bench, so its figure reads 'no figure'")
        return found

    def source(bench):
        words = {line["netlist"] or "" for line in values if line["row"] in entries and bench_of(line["row"]) == bench}
        return source_of(bench, words or {"schematic"}, decks, drawn, False)

    # regulation staircases
    path = out / FIGURES[0]
    found = runs("regulation")
    if found:
        plot_regulation(found, corners, path)
        lines += figure_block(path, [
            "Settled V2 against input current at every corner, 600 kOhm solid and 60 kOhm dashed, with the",
            "window dotted (regulation bench, mean of the last 10 us of each stair;",
            f"{run_name}; {source('regulation')}).",
        ])
    else:
        lines += ["", "V2 against input current: no figure (the run has no regulation bench).", ""]

    # steps
    path = out / FIGURES[1]
    found = runs("steps")
    if found:
        typical = "tt_istep_5e-05_rload_600000.0"
        picked = [(typical, run_label(typical, corners, ["istep", "rload"]))]
        for row in ("step_peak", "step_settle"):
            name = worst_run(values, entries, row)
            if name and name not in [n for n, _ in picked]:
                picked.append((name, run_label(name, corners, ["istep", "rload"]) + f" (worst {row})"))
        plot_steps(found, picked, path)
        lines += figure_block(path, [
            "V2 and the input current of the steps bench from an empty rail: a step, gaps of 5 us and 50 us,",
            "steps down and up, and gaps of 10, 20 and 30 us. The window is dotted grey and the 1.30 V peak",
            f"limit dotted red ({run_name}; {source('steps')}).",
        ])
    else:
        lines += ["", "Step response: no figure (the run has no steps bench).", ""]

    # loop gain
    path = out / FIGURES[2]
    found = runs("stability")
    if found:
        picked = []
        for row in ("shunt_pm", "shunt_ugf"):
            name = worst_run(values, entries, row)
            if name and name not in [n for n, _ in picked]:
                picked.append((name, run_label(name, corners, ["iin", "rload"])))
        if not picked:
            raise DatasheetError("the stability bench has runs but the values hold no shunt_pm or shunt_ugf figure")
        reported = {}
        for line in values:
            if line["row"] in entries and entries[line["row"]]["figure"].startswith("stability."):
                folder = line["where"].replace(" ", "_").replace("=", "_")
                reported[(folder, entries[line["row"]]["figure"].split(".", 1)[1])] = line["value"]
        plot_loop(found, picked, reported, path)
        lines += figure_block(path, [
            "Shunt loop gain T from Tian injection at the bypass drain, for the runs that hold the lowest",
            "phase margin and the lowest unity-gain frequency (stability bench, 8 kHz to 3 MHz from the",
            f"pulses; {run_name}; {source('stability')}).",
        ])
    else:
        lines += ["", "Loop gain: no figure (the run has no stability bench).", ""]

    # trim curve
    path = out / FIGURES[3]
    found = runs("model")
    if found:
        curves = {}
        for corner in corners:
            if corner not in found:
                raise DatasheetError(f"{spec / 'model'}: no run at {corner}")
            curves[corner] = trim_curve(found[corner][0] / "trim_curve.csv")
        plot_trim(curves, corners, path)
        lines += figure_block(path, [
            "V2 against trim code at every corner, the model as lines and the circuit as circles (model",
            f"bench, trim_curve.csv of each corner; {run_name}; model, and for the circles",
            f"{source_of('regulation', {'schematic'}, decks, drawn, False)}).",
        ])
    else:
        lines += ["", "V2 against trim code: no figure (the run has no model bench).", ""]

    target = out / "datasheet_results.rst"
    target.write_text("\n".join(lines).rstrip() + "\n")
    print(f"datasheet: wrote {target.name} ({len(rows)} rows, {len(missing)} without a figure)")


def publish(staging, out):
    """Move what a whole run wrote into out, and remove a figure of an earlier run that this one lacks."""
    for name in FIGURES:
        stale = out / name
        if stale.exists() and not (staging / name).exists():
            stale.unlink()
            print(f"datasheet: removed {stale}, which an earlier run made")
    for path in sorted(staging.iterdir()):
        os.replace(path, out / path.name)
        print(f"datasheet: {out / path.name}")


def project_path(spec):
    """The spec folder as the project names it: from build/ on, in the project or in a clone of it.

    A folder of the machine that ran the sign-off would mean nothing to a reader, so a spec folder
    with no build/signoff/ in its path is refused.
    """
    parts = spec.parts
    for index in range(len(parts) - 1, -1, -1):
        if parts[index] == "build" and index + 1 < len(parts) and parts[index + 1] == "signoff":
            return "/".join(parts[index:])
    raise DatasheetError(f"{spec} is no build/signoff/ folder of the project or of a clone of it")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots and results table from a sign-off run's spec folder")
    parser.add_argument("spec", help="the run's spec folder (values.csv and one folder a bench)")
    parser.add_argument("run_name", help="the run's name for the captions, e.g. 'sign-off run of commit d875402 on a clean clone'")
    parser.add_argument("--config", default="signoff/parcel.toml")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    spec, out = Path(arguments.spec).resolve(), Path(arguments.out).resolve()
    try:
        command = f'python3 doc/datasheet.py {project_path(spec)} "{arguments.run_name}"'
    except DatasheetError as error:
        print(f"Error: datasheet: {error}")
        return 1

    # Includes in a configuration are named from the project's root
    os.chdir(ROOT)

    # Write into a staging folder first, so that a failed run leaves the last datasheet whole
    try:
        with tempfile.TemporaryDirectory(dir=out, prefix=".datasheet_") as staging:
            write_datasheet(spec, arguments.run_name, arguments.config, Path(staging), command)
            publish(Path(staging), out)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"Error: datasheet: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
