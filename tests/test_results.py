"""Tests of the table of worst figures at every corner."""

import textwrap

import pytest

from measure import results

CONFIG = textwrap.dedent('''
    kind = "analog"
    kit = "ihp-sg13g2"

    [[corner]]
    name = "tt"

    [[corner]]
    name = "ss_cold"

    [[spec]]
    name = "peak"
    figure = "steps.v2_peak_v"
    max = 1.3
    unit = "V"

    [[spec]]
    name = "window"
    figure = "startup.v2_final_v"
    min = 1.15
    max = 1.25
    unit = "V"
    corners = ["tt"]
''')

VALUES = textwrap.dedent('''\
    row,where,value,unit,netlist
    peak,tt istep=5e-05,1.25,V,schematic
    peak,tt istep=0.002,1.31,V,schematic
    window,tt,1.16,V,schematic
''')


@pytest.fixture
def files(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "values.csv").write_text(VALUES)
    return "config.toml", "values.csv"


def test_worst_figure_and_miss(files):
    lines = results.table(*files).splitlines()
    assert lines[0] == "| Row | Limit | tt | ss_cold |"
    assert lines[2] == "| peak | at most 1.3 V | 1.31 (missed) | no figure |"


def test_window_and_corners_not_named(files):
    lines = results.table(*files).splitlines()
    assert lines[3] == "| window | 1.15 to 1.25 V | 1.16 |  |"


def test_missing_include_stops(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "config.toml").write_text('include = "missing.limits.toml"\n')
    (tmp_path / "values.csv").write_text(VALUES)
    with pytest.raises(SystemExit):
        results.table("config.toml", "values.csv")


def test_bench_times_sum_each_run_from_its_deck(tmp_path):
    import os
    from measure.bench_times import bench_times
    run = tmp_path / "steps" / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text("deck")
    (run / "steps.txt").write_text("table")
    os.utime(run / "run.sp", (1000, 1000))
    os.utime(run / "steps.txt", (1120, 1120))
    assert bench_times(tmp_path) == {"steps": (2.0, 1)}
