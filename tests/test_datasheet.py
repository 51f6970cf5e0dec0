"""Tests of the datasheet's readers and results table."""

import importlib.util
import math
import pathlib
import textwrap

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CORNERS = ["tt", "ss_cold", "ss_hot"]

CONFIG = textwrap.dedent('''
    kind = "models"
    kit = "ihp-sg13g2"

    [[corner]]
    name = "tt"

    [[corner]]
    name = "ss_cold"

    [[cell]]
    name = "shunt"
    layout = "build/gds/shunt.gds"

    [[bench]]
    name = "steps"
    deck = "benches/steps.sp"

    [[bench]]
    name = "stability"
    deck = "benches/stability.sp"

    [[spec]]
    name = "peak"
    about = "Highest V2"
    figure = "steps.v2_peak_v"
    max = 1.3
    unit = "V"

    [[spec]]
    name = "margin"
    figure = "stability.pm_deg"
    min = 45
    unit = "deg"

    [[spec]]
    name = "spread"
    figure = "spread.untrimmed_3sigma_mv"
    max = 60
    unit = "mV"
    stretch = true
    corners = ["tt"]
''')

HEADER = "row,where,value,unit,netlist\n"


def write_values(path, lines):
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


# values.csv

def test_values_are_read_as_numbers(tmp_path):
    lines = datasheet.read_values(write_values(tmp_path / "values.csv", ["peak,tt istep=5e-05,1.25,V,schematic"]))
    assert lines[0]["value"] == 1.25
    assert lines[0]["where"] == "tt istep=5e-05"


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    "row,where,value\npeak,tt,1.25\n",
    HEADER + "peak,tt,abc,V,schematic\n",
    HEADER + "peak,tt,nan,V,schematic\n",
    HEADER + "peak,tt\n",
])
def test_values_refuse_garbled_files(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(path)


def test_values_refuse_missing_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such values file"):
        datasheet.read_values(tmp_path / "values.csv")


# run folder names

def test_run_names_split_into_corner_and_parameters():
    assert datasheet.parse_run("ss_cold_iin_0.002_rload_600000.0", CORNERS) == ("ss_cold", {"iin": 2e-3, "rload": 600e3})
    assert datasheet.parse_run("tt_sample_3", CORNERS) == ("tt", {"sample": 3.0})
    assert datasheet.parse_run("ss_hot", CORNERS) == ("ss_hot", {})


@pytest.mark.parametrize("name", ["ff_hot_iin_5e-05", "tt_rload", "tt_0.002", "ss"])
def test_run_names_refuse_garbled_names(name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_run(name, CORNERS)


def test_places_in_words():
    assert datasheet.place("ss_cold iin=0.002 rload=600000.0") == "ss_cold, 2 mA, 600 kOhm"
    assert datasheet.place("tt istep=5e-05 rload=60000.0") == "tt, 50 uA step, 60 kOhm"
    assert datasheet.place("tt sample 3") == "tt, seed 3"
    assert datasheet.place("ff_hot code=63") == "ff_hot, code 63"


# regulation staircase

def staircase_table(path, levels, settled):
    """Stairs of 100 us each from 10 us, V2 off by 30 mV in the first half of each stair."""
    time = np.arange(0, 10e-6 + 100e-6 * len(levels) + 1e-9, 0.5e-6)
    iin, v2 = np.zeros_like(time), np.zeros_like(time)
    for k, (level, v) in enumerate(zip(levels, settled)):
        start = 10e-6 + 100e-6 * k
        stair = time >= start
        iin[stair] = level
        v2[stair] = v
        v2[stair & (time < start + 50e-6)] = v + 0.03
    return write_table(path, ["time", "v(v2)", "iin", "r2top"], [time, v2, iin, 0.8 * v2])


def test_staircase_gives_settled_v2_at_each_stair(tmp_path):
    path = staircase_table(tmp_path / "regulation.txt", [5e-6, 50e-6, 2e-3], [1.19, 1.21, 1.20])
    stairs = datasheet.staircase(path)
    assert [level for level, _ in stairs] == pytest.approx([5e-6, 50e-6, 2e-3])
    assert [v2 for _, v2 in stairs] == pytest.approx([1.19, 1.21, 1.20], abs=1e-6)


def test_staircase_refuses_falling_stairs(tmp_path):
    path = staircase_table(tmp_path / "regulation.txt", [50e-6, 5e-6, 2e-3], [1.2, 1.2, 1.2])
    with pytest.raises(datasheet.DatasheetError, match="do not rise"):
        datasheet.staircase(path)


def test_staircase_refuses_missing_column(tmp_path):
    path = write_table(tmp_path / "regulation.txt", ["time", "v(v2)"], [np.arange(10.0), np.ones(10)])
    with pytest.raises(datasheet.DatasheetError, match="no column iin"):
        datasheet.staircase(path)


def test_staircase_refuses_missing_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such result file"):
        datasheet.staircase(tmp_path / "regulation.txt")


# steps and loop gain

def test_steps_refuse_missing_column(tmp_path):
    path = write_table(tmp_path / "steps.txt", ["time", "v(v2)", "v(v1)"], [np.arange(5.0), np.ones(5), np.ones(5)])
    with pytest.raises(datasheet.DatasheetError, match="no column iin"):
        datasheet.step_response(path)


def test_loop_gain_refuses_missing_runs(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such result file"):
        datasheet.loop_gain(tmp_path)


# trim curve

def test_trim_curve_keeps_codes_without_circuit_figure(tmp_path):
    path = tmp_path / "trim_curve.csv"
    path.write_text("code,v2_model_v,v2_circuit_v\n0,1.05,1.052\n32,1.20,\n63,1.35,1.347\n")
    codes, model, circuit = datasheet.trim_curve(path)
    assert list(codes) == [0, 32, 63]
    assert list(model) == [1.05, 1.20, 1.35]
    assert circuit[0] == 1.052 and math.isnan(circuit[1]) and circuit[2] == 1.347


@pytest.mark.parametrize("text", [
    "code,v2_v\n0,1.05\n1,1.06\n",
    "code,v2_model_v,v2_circuit_v\n0,1.05,1.05\n",
    "code,v2_model_v,v2_circuit_v\n0,1.05,1.05\n64,1.36,1.36\n",
    "code,v2_model_v,v2_circuit_v\n1,1.06,1.06\n0,1.05,1.05\n",
    "code,v2_model_v,v2_circuit_v\n0,abc,1.05\n1,1.06,1.06\n",
    "code,v2_model_v,v2_circuit_v\n0,,1.05\n1,1.06,1.06\n",
    "code,v2_model_v,v2_circuit_v\n0,1.05,\n1,1.06,\n",
    "code,v2_model_v,v2_circuit_v\n0,1.05\n1,1.06,1.06\n",
])
def test_trim_curve_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "trim_curve.csv"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.trim_curve(path)


def test_trim_curve_refuses_missing_file(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such trim curve"):
        datasheet.trim_curve(tmp_path / "trim_curve.csv")


# results table

@pytest.fixture
def config(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "config.toml").write_text(CONFIG)
    return "config.toml"


def table(tmp_path, config, lines):
    values = datasheet.read_values(write_values(tmp_path / "values.csv", lines))
    return {row["name"]: row for row in datasheet.table_rows(config, tmp_path, values)}


@pytest.mark.parametrize("order", [1, -1])
def test_table_takes_the_worst_figure_in_either_order(tmp_path, config, order):
    lines = [
        "peak,tt istep=5e-05 rload=600000.0,1.25,V,schematic",
        "peak,ss_cold istep=0.002 rload=600000.0,1.49,V,schematic",
        "margin,tt iin=5e-05 rload=60000.0,89.4,deg,schematic",
        "margin,ss_cold iin=0.002 rload=600000.0,88.7,deg,schematic",
    ][::order]
    rows = table(tmp_path, config, lines)
    assert rows["peak"]["worst"] == "1.49 V"
    assert rows["peak"]["where"] == "ss_cold, 2 mA step, 600 kOhm"
    assert rows["peak"]["status"] == "missed (1 of 2 met)"
    assert rows["margin"]["worst"] == "88.7 deg"
    assert rows["margin"]["where"] == "ss_cold, 2 mA, 600 kOhm"
    assert rows["margin"]["status"] == "met"
    assert rows["margin"]["source"] == "extracted shunt, other blocks as schematics"


def test_table_marks_rows_and_corners_without_figures(tmp_path, config):
    rows = table(tmp_path, config, ["peak,tt istep=5e-05,1.25,V,schematic"])
    assert rows["peak"]["status"] == "met, no figure at ss_cold"
    assert rows["margin"]["worst"] == "no figure"
    assert rows["spread"]["status"] == "stretch, no figure"
    assert rows["spread"]["source"] == "model"


def test_table_refuses_unknown_rows_and_netlists(tmp_path, config):
    with pytest.raises(datasheet.DatasheetError, match="lacks: width"):
        table(tmp_path, config, ["width,tt,1.0,um,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="netlist magic"):
        table(tmp_path, config, ["peak,tt,1.25,V,magic"])


def test_generated_command_names_the_spec_folder_from_build_on(tmp_path):
    clone = tmp_path / "ci" / "main" / "build" / "signoff" / "parcel" / "spec"
    assert datasheet.project_path(clone) == "build/signoff/parcel/spec"


def test_generated_command_refuses_a_folder_outside_the_build_tree(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.project_path(tmp_path / "runs" / "cea1a58_parcel_spec")
