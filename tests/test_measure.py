"""Tests of the measurement code on signals with known answers."""

import numpy as np
import pytest

from measure import MeasureError
from measure import post
from measure.loop import margins, tian
from measure.transient import droop, edges, settle_time, window
from measure.wrdata import read_table


def figures(printed):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in printed.splitlines() if "=" in line)}


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


# wrdata tables

def test_table_merges_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(x) v(x) i(vprobe)\n 1.0 2.0 -3.0 4.0\n 10.0 5.0 6.0 7.0\n")
    table = read_table(path)
    assert list(table) == ["frequency", "v(x)", "i(vprobe)"]
    assert table["v(x)"][0] == 2 - 3j
    assert table["i(vprobe)"][1] == 7


@pytest.mark.parametrize("text", ["", " time v(v2)\n", " time v(v2)\n 0 1\n 1\n", " time v(v2)\n 0 abc\n", " time v(v2)\n 0 nan\n"])
def test_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path)


def test_table_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such result file"):
        read_table(tmp_path / "absent.txt")


# Tian's double injection

def probe_runs(frequency, conductance, impedance_forward, impedance_return):
    """Responses of a loop whose forward side is an impedance and whose return side is a transconductance."""
    admittance_forward, admittance_return = 1 / impedance_forward, 1 / impedance_return
    # Voltage run: v_x = v_y + 1, and the probe current v_x Y_x leaves node y
    voltage_return = -(admittance_forward + conductance) / (admittance_forward + admittance_return + conductance)
    voltage_forward = voltage_return + 1
    # Current run: 1 A into the joined node
    level = 1 / (admittance_forward + admittance_return + conductance)
    probe_current = level * admittance_forward - 1
    return voltage_return, voltage_forward, probe_current


def test_tian_recovers_a_known_loop():
    frequency = np.logspace(1, 7, 61)
    s = 2j * np.pi * frequency
    conductance = 2e-3
    impedance_forward = 1 / (1 / 10e3 + s * 1e-9)
    impedance_return = 1 / (1 / 50e3 + s * 2e-12)
    gain = tian(*probe_runs(frequency, conductance, impedance_forward, impedance_return))
    expected = conductance * impedance_forward * impedance_return / (impedance_forward + impedance_return)
    assert np.allclose(gain, expected, rtol=1e-9)


def test_tian_is_not_the_open_forward_gain():
    frequency = np.array([1e3])
    impedance = np.array([10e3 + 0j])
    gain = tian(*probe_runs(frequency, 1e-3, impedance, impedance))
    assert abs(gain[0] - 5.0) < 1e-9


# Margins

def single_pole(frequency, dc_gain, pole):
    return dc_gain / (1 + 1j * frequency / pole)


def test_margins_of_a_single_pole():
    frequency = np.logspace(0, 7, 141)
    ugf, pm = margins(frequency, single_pole(frequency, 1000, 100))
    assert ugf == pytest.approx(100 * np.sqrt(1000**2 - 1), rel=0.01)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(1000**2 - 1))), abs=0.2)


def test_margins_of_two_poles():
    frequency = np.logspace(0, 8, 161)
    gain = single_pole(frequency, 1000, 100) / (1 + 1j * frequency / 100e3)
    fine = np.logspace(4, 6, 200001)
    exact = single_pole(fine, 1000, 100) / (1 + 1j * fine / 100e3)
    crossing = fine[np.argmin(np.abs(np.abs(exact) - 1))]
    ugf, pm = margins(frequency, gain)
    assert ugf == pytest.approx(crossing, rel=0.02)
    assert pm == pytest.approx(180 + np.degrees(np.angle(exact[np.argmin(np.abs(np.abs(exact) - 1))])), abs=1.0)
    assert 35 < pm < 60


def test_margins_refuse_a_loop_that_never_crosses():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError, match="stays above one"):
        margins(frequency, single_pole(frequency, 1e6, 1e6))


def test_margins_refuse_a_small_loop():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(MeasureError, match="below one"):
        margins(frequency, single_pole(frequency, 0.5, 10))


def test_margins_leave_out_the_margin_of_a_loop_with_a_right_half_plane_pole():
    frequency = np.logspace(0, 6, 61)
    ugf, pm = margins(frequency, 100 / (1j * frequency / 10 - 1))
    assert ugf == pytest.approx(10 * np.sqrt(100**2 - 1), rel=0.02)
    assert pm is None


def test_clamp_stability_prints_no_margin_for_a_right_half_plane_pole(tmp_path, capsys):
    frequency = np.logspace(0, 6, 61)
    gain = 100 / (1j * frequency / 10 - 1)
    # a forward side of infinite impedance: T equals the voltage gain
    write_table(tmp_path / "loop_v.txt", ["frequency", "y", "y", "x", "x"],
                [frequency, np.real(-gain), np.imag(-gain), np.ones_like(frequency), np.zeros_like(frequency)])
    write_table(tmp_path / "loop_i.txt", ["frequency", "i(vprobe)", "i(vprobe)"],
                [frequency, -(1 - 1e-9) * np.ones_like(frequency), np.zeros_like(frequency)])
    assert post.main(["clamp_stability", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert "pm_deg" not in found and abs(found["lf_phase_deg"]) > 170


def pulse_responses(tmp_path, prefix, conductance, impedance_forward, impedance_return):
    """Tables of the two pulsed runs of a linear loop, computed through the FFT."""
    step, count, start = 10e-9, 2**16, 100e-6
    time = np.arange(count) * step
    pulse = np.clip(np.minimum(time - start, start + 300e-9 - time) / 50e-9, 0, 1)
    pulse += np.clip((time - start - 150e-6) / 50e-9, 0, 1)
    frequency = np.fft.rfftfreq(count, step)
    s = 2j * np.pi * frequency
    s[0] = 1e-3
    # the step must settle before the record ends, as in the bench
    assert time[-1] > start + 150e-6 + 100e-6
    voltage_return, voltage_forward, probe_current = probe_runs(frequency, conductance, impedance_forward(s), impedance_return(s))
    shape = np.fft.rfft(pulse)
    level = 1.2
    returned = level + 20e-3 * np.fft.irfft(voltage_return * shape, count)
    forward = level + 20e-3 * np.fft.irfft(voltage_forward * shape, count)
    probe = 20e-6 * np.fft.irfft(probe_current * shape, count)
    write_table(tmp_path / f"{prefix}_v.txt", ["time", "y", "x"], [time, returned, forward])
    write_table(tmp_path / f"{prefix}_i.txt", ["time", "probe", "inject"], [time, probe, 20e-6 * pulse])


def test_stability_from_pulses_recovers_a_known_loop(tmp_path, capsys):
    forward = lambda s: 1 / (1 / 10e3 + s * 1e-9)
    returned = lambda s: 1 / (1 / 50e3 + s * 2e-12)
    pulse_responses(tmp_path, "loop", 2e-3, forward, returned)
    frequency = np.logspace(3, 7, 4001)
    s = 2j * np.pi * frequency
    exact = 2e-3 * forward(s) * returned(s) / (forward(s) + returned(s))
    ugf, pm = margins(frequency, exact)
    assert post.main(["stability", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["ugf_khz"] == pytest.approx(ugf / 1e3, rel=0.03)
    assert found["pm_deg"] == pytest.approx(pm, abs=2)
    assert "pm_low_deg" not in found


def test_stability_fails_without_a_pulse(tmp_path, capsys):
    time = np.linspace(0, 600e-6, 601)
    write_table(tmp_path / "loop_v.txt", ["time", "y", "x"], [time, 1.2 + 0 * time, 1.2 + 0 * time])
    write_table(tmp_path / "loop_i.txt", ["time", "probe", "inject"], [time, 0 * time, 0 * time])
    assert post.main(["stability", str(tmp_path)]) == 1
    assert "no injection pulse" in capsys.readouterr().out


# Transient measures

def test_settle_time_from_below_and_above():
    time = np.linspace(0, 100e-6, 100001)
    tau = 10e-6
    rising = 1.2 - 0.2 * np.exp(-time / tau)
    falling = 1.2 + 0.2 * np.exp(-time / tau)
    assert settle_time(time, rising, 1.15, 1.25, 0.0) == pytest.approx(tau * np.log(4), rel=1e-3)
    assert settle_time(time, falling, 1.15, 1.25, 0.0) == pytest.approx(tau * np.log(4), rel=1e-3)


def test_settle_time_takes_the_last_entry():
    time = np.linspace(0, 100e-6, 10001)
    value = np.where(time < 20e-6, 1.2, np.where(time < 30e-6, 1.3, 1.2))
    assert settle_time(time, value, 1.15, 1.25, 0.0) == pytest.approx(30e-6, abs=0.02e-6)


def test_settle_time_refuses_a_rail_that_never_settles():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError, match="never settles"):
        settle_time(time, 1.1 + 0 * time, 1.15, 1.25, 0.0)


def test_droop_of_a_known_dip():
    time = np.linspace(0, 20e-6, 2001)
    value = 1.2 - 0.05 * np.clip(np.minimum(time - 5e-6, 15e-6 - time) / 5e-6, 0, None)
    assert droop(time, value, 5e-6, 15e-6) == pytest.approx(0.05, rel=1e-3)


def test_window_mean_is_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 2.0])
    value = np.array([1.0, 1.0, 3.0, 3.0])
    assert window(time, value, 0.0, 2.0, "mean") == pytest.approx(((1 + 1) / 2 * 1 + (1 + 3) / 2 * 0.1 + 3 * 0.9) / 2)
    assert window(time, value, 0.0, 2.0, "max") == 3.0


def test_edges_find_ramps_and_their_levels():
    time = np.array([0, 1e-6, 1.1e-6, 50e-6, 50.1e-6, 55e-6, 55.1e-6, 100e-6])
    current = np.array([0, 0, 50e-6, 50e-6, 0, 0, 2e-3, 2e-3])
    assert edges(time, current) == [(1e-6, 50e-6), (50e-6, 0.0), (55e-6, 2e-3)]


def test_edges_ignore_picoampere_wander_in_a_gap():
    time = np.linspace(0, 100e-6, 10001)
    current = np.where((time >= 50e-6) & (time < 55e-6), 1e-12 * (1 + np.sin(time * 1e7)), 50e-6)
    current[:100] = 0
    found = edges(time, current)
    assert [round(start * 1e6, 1) for start, level in found] == [1.0, 50.0, 55.0]


# Post scripts on written tables

def staircase(tmp_path, name, settle_times, gap=None):
    """A rail that settles with the given time constants after each of three input steps."""
    time = np.linspace(0, 300e-6, 30001)
    current = np.select([time < 1e-6, time < 100e-6, time < 200e-6], [0, 50e-6, 2e-3], 50e-6)
    v2 = np.zeros_like(time)
    for start, tau in zip((1e-6, 100e-6, 200e-6), settle_times):
        after = time >= start
        v2[after] = 1.2 - 0.4 * np.exp(-(time[after] - start) / tau)
    gap = np.zeros_like(time) if gap is None else gap(time, v2)
    write_table(tmp_path / name, ["time", "v(v2)", "iin", "v(xdut.gap)"], [time, v2, current, gap])


def pulses(time, v2, starts, width=0.2e-6):
    """gap at the level of V2 for width after each start."""
    high = np.zeros_like(time, dtype=bool)
    for start in starts:
        high |= (time >= start) & (time < start + width)
    return np.where(high, v2, 0.0)


@pytest.mark.parametrize("taus", [(2e-6, 8e-6, 4e-6), (8e-6, 2e-6, 4e-6)])
def test_steps_reports_the_worst_settling(tmp_path, capsys, taus):
    staircase(tmp_path, "steps.txt", taus)
    assert post.main(["steps", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["settle_us"] == pytest.approx(8 * np.log(0.4 / 0.05), abs=0.02)


def test_steps_counts_gap_edges_at_the_step_down(tmp_path, capsys):
    staircase(tmp_path, "steps.txt", (2e-6, 2e-6, 2e-6), lambda time, v2: pulses(time, v2, [201e-6, 203e-6, 205e-6, 50e-6]))
    assert post.main(["steps", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["gap_edges_max"] == 3
    assert found["gap_edges_elsewhere"] == 1
    assert found["gaps_missed"] == 0


def gaps_table(tmp_path, first, second):
    """Two 5 us input gaps with the given numbers of gap assertions in each."""
    time = np.linspace(0, 100e-6, 100001)
    current = np.where(((time >= 20e-6) & (time < 25e-6)) | ((time >= 60e-6) & (time < 65e-6)), 0.0, 50e-6)
    current[time < 1e-6] = 0
    v2 = np.full_like(time, 1.2)
    starts = [20.1e-6 + 1e-6 * k for k in range(first)] + [60.1e-6 + 1e-6 * k for k in range(second)]
    write_table(tmp_path / "steps.txt", ["time", "v(v2)", "iin", "v(xdut.gap)"], [time, v2, current, pulses(time, v2, starts)])


@pytest.mark.parametrize("counts", [(1, 3), (3, 1)])
def test_steps_takes_the_most_gap_edges_in_either_order(tmp_path, capsys, counts):
    gaps_table(tmp_path, *counts)
    assert post.main(["steps", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["gap_edges_max"] == 3 and found["gaps_missed"] == 0


def test_steps_reports_a_gap_that_was_missed(tmp_path, capsys):
    gaps_table(tmp_path, 0, 1)
    assert post.main(["steps", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["gaps_missed"] == 1 and found["gap_edges_max"] == 1


def test_steps_fails_without_the_gap_column(tmp_path, capsys):
    staircase(tmp_path, "steps.txt", (2e-6, 2e-6, 2e-6))
    text = (tmp_path / "steps.txt").read_text().replace("v(xdut.gap)", "v(other)")
    (tmp_path / "steps.txt").write_text(text)
    assert post.main(["steps", str(tmp_path)]) == 1
    assert "no column v(xdut.gap)" in capsys.readouterr().out


def test_gap_rises_follow_a_collapsing_supply():
    time = np.linspace(0, 10e-6, 10001)
    v2 = np.where(time < 5e-6, 1.2, 0.3)
    # high at V2 from 1 to 8 us, with a dip to 0.3 of V2 at 6 us and a drop below 0.2 V of V2 at 7 us
    gap = np.where((time >= 1e-6) & (time < 8e-6), v2, 0.0)
    gap[(time >= 6e-6) & (time < 6.2e-6)] = 0.09
    v2[(time >= 7e-6) & (time < 7.5e-6)] = 0.1
    gap[(time >= 7e-6) & (time < 7.5e-6)] = 0.0
    rises = post.gap_rises(time, gap, v2)
    assert rises == pytest.approx([1e-6, 6.2e-6], abs=2e-9)


def test_gap_rises_ignore_a_glitch_below_the_threshold():
    time = np.linspace(0, 1e-6, 101)
    v2 = np.full_like(time, 1.2)
    assert post.gap_rises(time, np.where(time > 0.5e-6, 0.7, 0.0), v2) == []
    assert len(post.gap_rises(time, np.where(time > 0.5e-6, 0.73, 0.0), v2)) == 1


def test_gap_rises_refuse_vectors_of_other_lengths():
    with pytest.raises(MeasureError):
        post.gap_rises(np.arange(3.0), np.zeros(2), np.zeros(3))


@pytest.mark.parametrize("order", [(1.19, 1.21), (1.21, 1.19)])
def test_regulation_reports_both_extremes(tmp_path, capsys, order):
    time = np.linspace(0, 300e-6, 3001)
    current = np.select([time < 1e-6, time < 100e-6, time < 200e-6], [0, 5e-6, 50e-6], 2e-3)
    v2 = np.select([time < 100e-6, time < 200e-6], [order[0], order[1]], 1.2)
    write_table(tmp_path / "regulation.txt", ["time", "v(v2)", "iin"], [time, v2, current])
    assert post.main(["regulation", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["v2_min_v"] == pytest.approx(1.19) and found["v2_max_v"] == pytest.approx(1.21)
    assert found["stairs"] == 3


def test_gap_droop(tmp_path, capsys):
    time = np.linspace(0, 100e-6, 10001)
    current = np.where((time >= 50e-6) & (time < 55e-6), 0.0, 50e-6)
    v2 = 1.2 - 0.06 * np.clip(np.minimum(time - 50e-6, 60e-6 - time) / 5e-6, 0, 1)
    write_table(tmp_path / "gap.txt", ["time", "v(v2)", "iin"], [time, v2, current])
    assert post.main(["gap", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["droop_mv"] == pytest.approx(60, rel=1e-3)


def test_gap_refuses_a_rail_that_has_not_settled(tmp_path, capsys):
    time = np.linspace(0, 100e-6, 10001)
    current = np.where((time >= 50e-6) & (time < 55e-6), 0.0, 50e-6)
    v2 = 1.2 + 0.2 * np.sin(2 * np.pi * time / 4e-6)
    write_table(tmp_path / "gap.txt", ["time", "v(v2)", "iin"], [time, v2, current])
    assert post.main(["gap", str(tmp_path)]) == 1
    assert "has not settled" in capsys.readouterr().out


def test_post_fails_on_a_missing_table(tmp_path, capsys):
    assert post.main(["steps", str(tmp_path)]) == 1
    assert "Error: steps:" in capsys.readouterr().out
