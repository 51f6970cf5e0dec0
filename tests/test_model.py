"""Tests of the rail model benches"""

import math
import subprocess

import numpy as np
import pytest

from measure import MeasureError
from model import bench, decks, fit, runs, spread


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def linear_curve(mid, step):
    return mid + step * (np.arange(fit.CODES) - fit.MID_CODE)


# stairs

def test_stair_levels_read_the_end_of_each_stair():
    time = np.linspace(0, 300e-6, 3001)
    value = np.where(time < 100e-6, 1.0, np.where(time < 200e-6, 2.0, 5.0))
    levels = fit.stair_levels(time, value, [100e-6, 200e-6, 300e-6], span=10e-6, tolerance=1e-3)
    assert levels == pytest.approx([1.0, 2.0, 5.0], abs=1e-3)


def test_stair_levels_refuse_a_stair_that_still_moves():
    time = np.linspace(0, 100e-6, 1001)
    value = 1.2 + 20.0 * time
    with pytest.raises(MeasureError, match="still moves"):
        fit.stair_levels(time, value, [100e-6], span=5e-6, tolerance=0.05e-3)
    assert fit.stair_levels(time, value, [100e-6], span=5e-6)[0] == pytest.approx(1.2 + 20.0 * 97.5e-6)


def test_stair_levels_refuse_a_stair_outside_the_run():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(MeasureError, match="outside"):
        fit.stair_levels(time, np.ones_like(time), [150e-6])


# R2 ladder

@pytest.mark.parametrize("codes", [[0, 32, 63], [63, 0, 32]])
def test_ladder_recovers_unit_and_fixed_part(codes):
    codes = np.array(codes)
    v_unit, r2_fixed = fit.ladder(codes, 5.03e-3 * (132.9 + codes))
    assert v_unit == pytest.approx(5.03e-3, rel=1e-9)
    assert r2_fixed == pytest.approx(132.9, rel=1e-9)


def test_ladder_refuses_a_falling_drop():
    codes = np.array([0, 32, 63])
    with pytest.raises(MeasureError, match="does not rise"):
        fit.ladder(codes, 1.0 - 5e-3 * codes)


@pytest.mark.parametrize("codes, drops", [([32, 32], [0.8, 0.8]), ([0, 63], [0.7, float("nan")]), ([0, 63], [0.7])])
def test_ladder_refuses_poor_input(codes, drops):
    with pytest.raises(MeasureError):
        fit.ladder(codes, drops)


# shunt output

def shunt_excess(bypass, vgs6=0.377, v_slope=1.35e-3, r_out=32.0):
    return vgs6 + v_slope * np.log(bypass / fit.I_KNEE) + r_out * bypass


def test_shunt_output_recovers_its_parameters():
    bypass = np.array([1.8, 3.3, 6.3, 11.3, 19.3, 29.3, 32.6, 44.3]) * 1e-6
    vgs6, v_slope, r_out, residual = fit.shunt_output(bypass, shunt_excess(bypass))
    assert vgs6 == pytest.approx(0.377, abs=1e-7)
    assert v_slope == pytest.approx(1.35e-3, rel=1e-4)
    assert r_out == pytest.approx(32.0, rel=1e-3)
    assert residual < 1e-7


def test_shunt_output_tells_slope_from_resistance():
    bypass = np.array([2, 4, 8, 16, 32, 44]) * 1e-6
    _, v_slope, r_out, _ = fit.shunt_output(bypass, shunt_excess(bypass, v_slope=2.7e-3, r_out=16.0))
    assert v_slope == pytest.approx(2.7e-3, rel=1e-3)
    assert r_out == pytest.approx(16.0, rel=1e-2)


def test_shunt_output_refuses_a_dead_bypass_and_too_few_currents():
    with pytest.raises(MeasureError, match="no current"):
        fit.shunt_output([0.0, 5e-6, 10e-6], [0.37, 0.375, 0.38])
    with pytest.raises(MeasureError, match="three currents"):
        fit.shunt_output([5e-6, 5e-6, 10e-6], [0.37, 0.37, 0.38])


# temperature drift

def test_temperature_coefficients_through_three_temperatures():
    temperatures = [-20.0, 27.0, 70.0]
    values = [fit.at_temperature(35e-6, 1.4e-4, -5e-6, t) for t in temperatures]
    nominal, tc1, tc2 = fit.temperature_coefficients(temperatures, values)
    assert nominal == pytest.approx(35e-6, rel=1e-9)
    assert tc1 == pytest.approx(1.4e-4, rel=1e-6)
    assert tc2 == pytest.approx(-5e-6, rel=1e-6)


def test_temperature_coefficients_in_either_order_and_of_one_value():
    forward = fit.temperature_coefficients([-20.0, 70.0], [0.9, 1.1])
    backward = fit.temperature_coefficients([70.0, -20.0], [1.1, 0.9])
    assert forward == pytest.approx(backward)
    assert forward[1] > 0
    assert fit.temperature_coefficients([27.0], [0.5]) == (0.5, 0.0, 0.0)


@pytest.mark.parametrize("temperatures, values", [([70.0], [0.5]), ([27.0, 27.0], [0.5, 0.6]), ([-20.0, 27.0], [0.5, 0.0])])
def test_temperature_coefficients_refuse_poor_input(temperatures, values):
    with pytest.raises(MeasureError):
        fit.temperature_coefficients(temperatures, values)


# trim rules

def test_trim_code_takes_the_step_it_sees():
    # 4.45 mV a code: the first try lands 4.4 mV short, and the step seen corrects it by one code
    curve = linear_curve(1.16, 4.45e-3)
    assert fit.trim_code(curve, 1.2) == 41
    assert abs(curve[41] - 1.2) < abs(curve[40] - 1.2)


@pytest.mark.parametrize("mid, code", [(1.16, 40), (1.24, 24), (0.9, 63), (1.5, 0)])
def test_trim_code_on_an_exact_half_step(mid, code):
    assert fit.trim_code(linear_curve(mid, 5e-3), 1.2) == code


def test_trim_code_refuses_poor_curves():
    with pytest.raises(MeasureError, match="each of"):
        fit.trim_code(linear_curve(1.2, 5e-3)[:63], 1.2)
    with pytest.raises(MeasureError, match="does not rise"):
        fit.trim_code(linear_curve(1.16, -5e-3), 1.2)


def brute_sar(curve, limit):
    below = [code for code in range(fit.CODES) if curve[code] <= limit]
    return max(below) if below else 0


def test_sar_code_ends_on_the_highest_code_not_above_the_target():
    curve = linear_curve(1.209, 5.03e-3)
    code = fit.sar_code(curve, 1.2)
    assert code == 30 and curve[30] <= 1.2 < curve[31]
    assert fit.sar_code(curve, 1.2, offset=2e-3) == 30
    assert fit.sar_code(curve, 1.2, offset=-2e-3) == 29
    assert fit.sar_code(curve, 0.5) == 0
    assert fit.sar_code(curve, 2.0) == 63


def test_sar_code_matches_a_search_of_every_code():
    generator = np.random.default_rng(5)
    for _ in range(200):
        curve = np.cumsum(generator.uniform(3e-3, 7e-3, fit.CODES)) + generator.uniform(0.9, 1.1)
        target = generator.uniform(curve[0] - 0.01, curve[-1] + 0.01)
        assert fit.sar_code(curve, target) == brute_sar(curve, target)


# worst difference and spread

def test_worst_difference_in_both_orders():
    first, second = [1.200, 1.195, 1.199], [1.201, 1.190, 1.199]
    assert fit.worst_difference(first, second) == pytest.approx(5e-3)
    assert fit.worst_difference(second, first) == pytest.approx(5e-3)


@pytest.mark.parametrize("first, second", [([1.2, 1.2], [1.2]), ([], []), ([1.2], [float("nan")])])
def test_worst_difference_refuses_poor_input(first, second):
    with pytest.raises(MeasureError):
        fit.worst_difference(first, second)


def test_three_sigma_of_a_known_sample():
    assert fit.three_sigma([1.0, 2.0, 3.0, 4.0, 5.0]) == pytest.approx(3 * math.sqrt(2.5))
    with pytest.raises(MeasureError):
        fit.three_sigma([1.0])


# comparator offset

def ramp_decisions(offset, v2=1.2):
    target = v2 + np.linspace(-5e-3, 5e-3, 101)
    return target, (v2 - target > offset).astype(float)


@pytest.mark.parametrize("offset", [0.7e-3, -0.7e-3, 2.1e-3])
def test_comparator_offset_keeps_its_sign(offset):
    target, decisions = ramp_decisions(offset)
    assert fit.comparator_offset(target, decisions, 1.2) == pytest.approx(offset, abs=0.06e-3)


def test_comparator_offset_refuses_poor_records():
    target, decisions = ramp_decisions(0.0)
    chattering = decisions.copy()
    chattering[60] = 1.0
    with pytest.raises(MeasureError, match="change 3 times"):
        fit.comparator_offset(target, chattering, 1.2)
    with pytest.raises(MeasureError, match="fall once"):
        fit.comparator_offset(target, np.ones_like(target), 1.2)
    with pytest.raises(MeasureError, match="rise"):
        fit.comparator_offset(target[::-1], decisions, 1.2)


def test_decisions_at_sample_the_output():
    time = np.linspace(0, 10e-6, 101)
    output = np.where((time > 2e-6) & (time < 6e-6), 1.2, 0.0)
    assert list(fit.decisions_at(time, output, [1e-6, 4e-6, 8e-6], 0.6)) == [0, 1, 0]
    with pytest.raises(MeasureError, match="outside"):
        fit.decisions_at(time, output, [12e-6], 0.6)


# run handling

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def test_mismatch_header_switches_sections_and_seed():
    text = runs.mismatch_header(HEADER, 7)
    assert "cornerMOSlv.lib mos_tt_mismatch" in text and "cornerHBT.lib hbt_typ_mismatch" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 method=gear" in text and "seed=1" not in text
    assert runs.mismatch_header(text, 8).count("_mismatch_mismatch") == 0


def test_mismatch_header_adds_a_seed_and_refuses_a_header_without_sections():
    text = runs.mismatch_header(HEADER.replace("seed=1 ", ""), 3)
    assert text.rstrip().endswith(".option seed=3")
    with pytest.raises(runs.SimulationError):
        runs.mismatch_header(".temp 27\n", 3)


def test_printed_reads_one_value():
    log = "trim_mid_v          =  1.209181e+00 from=  1.9e-04 to=  2.0e-04\ntrim_code = 30\n"
    assert runs.printed(log, "trim_code") == 30
    assert runs.printed(log, "trim_mid_v") == pytest.approx(1.209181)
    with pytest.raises(MeasureError, match="0 times"):
        runs.printed(log, "trim_v")
    with pytest.raises(MeasureError, match="2 times"):
        runs.printed(log + "trim_code = 31\n", "trim_code")
    with pytest.raises(MeasureError, match="not a number"):
        runs.printed("trim_code = abc\n", "trim_code")


def test_top_level_drops_the_cell_includes(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "parcel.spice").write_text("* top\n.include clamp.spice\n.subckt parcel v1 v2\nXc v1 v2 clamp\n.ends parcel\n")
    text = runs.top_level(tmp_path)
    assert ".include" not in text and ".subckt parcel v1 v2" in text
    (tmp_path / "circuits" / "parcel.spice").write_text("* top\n.include clamp.spice\n")
    with pytest.raises(runs.SimulationError):
        runs.top_level(tmp_path)


RAW = """Title: parcel model: test
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
	0	v(v0)	voltage
	1	v(n0#bypass)	voltage
	2	v(v1)	voltage
Values:
 0	1.199128e+00
	1.198e+00
	1.197463e+00
"""


def test_read_operating_point_by_name(tmp_path):
    path = tmp_path / "rail.raw"
    path.write_text(RAW)
    values = runs.read_operating_point(path)
    assert values["v(v0)"] == pytest.approx(1.199128)
    assert values["v(v1)"] == pytest.approx(1.197463)


@pytest.mark.parametrize("text", [RAW.replace("No. Points: 1", "No. Points: 2"), RAW.replace("\t1.197463e+00\n", ""),
                                  RAW.replace("1.198e+00", "abc"), RAW.replace("1.198e+00", "nan"), "Title: x\n"])
def test_read_operating_point_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "rail.raw"
    path.write_text(text)
    with pytest.raises(MeasureError):
        runs.read_operating_point(path)


def test_read_operating_point_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such result file"):
        runs.read_operating_point(tmp_path / "rail.raw")


def test_staircase_times_its_stairs():
    stimulus, ends = decks.staircase([4.5e-6, 9e-6], [150e-6, 50e-6])
    assert ends == pytest.approx([250e-6, 300e-6])
    assert stimulus.startswith("pwl(0 0 1e-06 2e-05 0.0001 2e-05 0.0001001 4.5e-06 0.00025 4.5e-06")
    with pytest.raises(ValueError):
        decks.staircase([4.5e-6, 9e-6], [150e-6])


# block run results

def shunt_run(folder, temperature=27.0, ref_ok=1.2, bypass=(2e-6, 10e-6, 30e-6), v2=(1.2050, 1.2067, 1.2089)):
    folder.mkdir()
    ends = [100e-6, 200e-6, 300e-6]
    time = np.linspace(0, 300e-6, 3001)
    index = np.searchsorted(ends, time, side="left").clip(0, 2)
    own, iref = 0.6e-6, 50e-9
    v2_wave = np.array(v2)[index]
    bypass_wave = np.array(bypass)[index]
    write_table(folder / "shunt.txt",
                ["time", "v(v2)", "v(xdut.r2top)", "v(ref_ok)", "v(temperature)", "i(vinput)", "i(vbypass)", "i(viref)"],
                [time, v2_wave, v2_wave - 0.377, np.full_like(time, ref_ok), np.full_like(time, temperature),
                 bypass_wave + own + iref + v2_wave / bench.SHUNT_LOAD, bypass_wave, np.full_like(time, iref)])
    return ends


def test_shunt_result_reads_levels_and_own_current(tmp_path):
    ends = shunt_run(tmp_path / "shunt_27_32")
    result = bench.shunt_result(tmp_path / "shunt_27_32", 27.0, ends)
    assert result["bypass"] == pytest.approx([2e-6, 10e-6, 30e-6])
    assert result["own"] == pytest.approx([0.6e-6] * 3, rel=1e-6)
    assert result["v2"] - result["r2top"] == pytest.approx([0.377] * 3)


@pytest.mark.parametrize("change, message", [({"ref_ok": 0.2}, "not running"), ({"temperature": 70.0}, "ran at 70"),
                                             ({"bypass": (0.1e-6, 10e-6, 30e-6)}, "bypass device")])
def test_shunt_result_refuses_a_bad_run(tmp_path, change, message):
    ends = shunt_run(tmp_path / "shunt_27_32", **change)
    with pytest.raises(MeasureError, match=message):
        bench.shunt_result(tmp_path / "shunt_27_32", 27.0, ends)


def test_shunt_result_refuses_a_missing_table(tmp_path):
    (tmp_path / "shunt_27_32").mkdir()
    with pytest.raises(MeasureError, match="no such result file"):
        bench.shunt_result(tmp_path / "shunt_27_32", 27.0, [100e-6])


def test_series_result_reads_limit_and_own_current(tmp_path):
    folder = tmp_path / "series_27"
    folder.mkdir()
    time = np.linspace(0, decks.SERIES_END, 1501)
    write_table(folder / "series.txt", ["time", "v(ref_ok)", "v(temperature)", "i(vseries_out)", "i(vrail1)"],
                [time, np.full_like(time, 1.2), np.full_like(time, 27.0), np.full_like(time, 35e-6),
                 np.full_like(time, -35.1e-6)])
    limit, own = bench.series_result(folder, 27.0)
    assert limit == pytest.approx(35e-6)
    assert own == pytest.approx(0.1e-6, rel=1e-6)


# the fit against a known model

TRUE = {"v_unit": (5.03e-3, 7e-4, 5e-8), "r2_fixed": (132.9, -1.5e-4, -3e-6), "vgs6": (0.3768, -1.4e-3, -3.5e-6),
        "v_slope": (1.35e-3, 7e-3, 4e-5), "r_out": (32.6, 2.8e-3, -4e-5), "i_own": (0.62e-6, 4e-4, -2.6e-6),
        "i_limit": (35.3e-6, 1.4e-4, -5e-6), "i_series_own": (0.095e-6, 1e-4, -4.5e-6)}


def true_value(key, temperature):
    return fit.at_temperature(*TRUE[key], temperature)


def test_fit_recovers_a_known_model():
    temperatures, codes = bench.TEMPERATURES, bench.FIT_CODES
    bypass = np.array([1.8, 3.3, 6.3, 11.3, 19.3, 29.3, 44.3]) * 1e-6
    shunt, series = {}, {}
    for t in temperatures:
        series[t] = (true_value("i_limit", t), true_value("i_series_own", t))
        for code in codes:
            r2top = np.full(bypass.size, true_value("v_unit", t) * (true_value("r2_fixed", t) + code))
            v2 = r2top + true_value("vgs6", t) + true_value("v_slope", t) * np.log(bypass / fit.I_KNEE) + true_value("r_out", t) * bypass
            shunt[(t, code)] = {"v2": v2, "r2top": r2top, "bypass": bypass, "own": np.full(bypass.size, true_value("i_own", t))}
    parameters, residual = bench.fit_card(series, shunt, temperatures, codes)
    assert residual < 1e-6
    for key in TRUE:
        for t in temperatures:
            assert bench.at(parameters, key, t) == pytest.approx(true_value(key, t), rel=2e-3), (key, t)


# the compiled model against its own equations

def test_model_solves_its_equations(tmp_path):
    osdi = runs.compile_model(tmp_path)
    parameters = {"tnom": 27.0, "i_knee": fit.I_KNEE, "i_bend": 50e-9}
    for key, (nominal, tc1, tc2) in TRUE.items():
        parameters.update({key: nominal, f"{key}_tc1": tc1, f"{key}_tc2": tc2})
    points = [(600e3, {"iin": 50e-6, "code": 30}), (600e3, {"iin": 5e-6, "code": 30}),
              (60e3, {"iin": 30e-6, "code": 45, "ptat_mismatch": 0.01, "shunt_mismatch": -2e-3})]
    temperature = 70.0
    deck = decks.rail_deck(osdi, parameters, points, temperature, "test")
    (tmp_path / "run.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, check=True, capture_output=True)
    values = runs.read_operating_point(tmp_path / "rail.raw")
    for index, (rload, settings) in enumerate(points):
        v2 = values[f"v(v{index})"]
        feed = min(settings["iin"] - true_value("i_series_own", temperature), true_value("i_limit", temperature))
        bypass = feed - true_value("i_own", temperature) - v2 / rload
        reference = (true_value("v_unit", temperature) * (true_value("r2_fixed", temperature) + settings["code"])
                     * (1 + settings.get("ptat_mismatch", 0)) + true_value("vgs6", temperature) + settings.get("shunt_mismatch", 0))
        expected = (reference + true_value("v_slope", temperature) * math.log(bypass / fit.I_KNEE)
                    + true_value("r_out", temperature) * bypass)
        assert v2 == pytest.approx(expected, abs=20e-6), index


# comparator ramp of the spread bench

def pwl_points(stimulus):
    numbers = [float(token) for token in stimulus[len("pwl("):-1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_comparator_ramp_holds_each_level_at_its_edge():
    levels, edges, stimulus, end = spread.comparator_ramp()
    times, values = pwl_points(stimulus)
    assert np.all(np.diff(levels) > 0) and levels[0] < spread.V2_HELD < levels[-1]
    assert np.interp(edges, times, values) == pytest.approx(levels, abs=1e-9)
    assert end > edges[-1]


def comparator_run(folder, offset):
    levels, edges, stimulus, end = spread.comparator_ramp()
    folder.mkdir()
    time = np.linspace(0, end, 20001)
    times, values = pwl_points(stimulus)
    target = np.interp(time, times, values)
    # the latch decides at each edge and holds until the next one
    decided = np.zeros_like(time)
    for edge, level in zip(edges, levels):
        decided[time >= edge + 0.1e-6] = 1.2 if spread.V2_HELD - level > offset else 0.0
    write_table(folder / "comparator.txt", ["time", "v(cmp_out)", "v(cmp_clk)", "v(vtarget)"],
                [time, decided, np.zeros_like(time), target])
    return levels, edges


@pytest.mark.parametrize("offset", [0.9e-3, -1.3e-3])
def test_offset_result_reads_a_known_offset(tmp_path, offset):
    levels, edges = comparator_run(tmp_path / "comparator_1", offset)
    assert spread.offset_result(tmp_path / "comparator_1", levels, edges) == pytest.approx(offset, abs=spread.RAMP_STEP / 2 + 1e-9)


def test_offset_result_refuses_an_offset_beyond_the_ramp(tmp_path):
    levels, edges = comparator_run(tmp_path / "comparator_1", 2 * spread.RAMP_HALF)
    with pytest.raises(MeasureError, match="comparator_1"):
        spread.offset_result(tmp_path / "comparator_1", levels, edges)
