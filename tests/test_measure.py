"""Tests of the measurement code on signals with known answers."""

import numpy as np
import pytest

from measure import MeasureError
from measure import post
from measure.loop import margins, tian
from measure.ringing import damping, phase_margin, pulse_window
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


def test_stability_reads_the_ac_loop_of_the_shunt(tmp_path, capsys):
    frequency = np.logspace(1, 9, 161)
    gain = 1e4 / (1 + 1j * frequency / 20)
    write_table(tmp_path / "loop_v.txt", ["frequency", "y", "y", "x", "x"],
                [frequency, np.real(-gain), np.imag(-gain), np.ones_like(frequency), np.zeros_like(frequency)])
    write_table(tmp_path / "loop_i.txt", ["frequency", "i(vprobe)", "i(vprobe)"],
                [frequency, -(1 - 1e-9) * np.ones_like(frequency), np.zeros_like(frequency)])
    assert post.main(["stability", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["ugf_khz"] == pytest.approx(200, rel=0.02)
    assert found["pm_deg"] == pytest.approx(90, abs=1)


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
    pulse_responses(tmp_path, "low", 2e-3, forward, returned)
    frequency = np.logspace(3, 7, 4001)
    s = 2j * np.pi * frequency
    exact = 2e-3 * forward(s) * returned(s) / (forward(s) + returned(s))
    ugf, pm = margins(frequency, exact)
    assert post.main(["stability_low", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["ugf_low_khz"] == pytest.approx(ugf / 1e3, rel=0.03)
    assert found["pm_low_deg"] == pytest.approx(pm, abs=2)


def residue_after_step(tail, tau, settle):
    """A residue of -1 nA left by a step at 150 us after the pulse, with a decaying tail on top."""
    time = np.linspace(0, 150e-6 + settle, 200001)
    after = time >= 150e-6
    value = np.where(after, -1e-9 + tail * np.exp(-(time - 150e-6) / tau), 0.0)
    return time, value


def test_small_step_reads_a_settled_residue():
    time, value = residue_after_step(30e-9, 10e-6, 200e-6)
    assert post._small_step(time, value, 0.0, "residue") == pytest.approx(-1e-9, rel=0.01)


def test_small_step_refuses_a_tail_that_hides_the_sign():
    time, value = residue_after_step(30e-9, 40e-6, 100e-6)
    # the unsettled record would read a positive residue
    assert post._step(time, value, 0.0) > 0
    with pytest.raises(MeasureError, match="still moves"):
        post._small_step(time, value, 0.0, "residue")


def test_stability_falls_back_to_pulses(tmp_path, capsys):
    forward = lambda s: 1 / (1 / 10e3 + s * 1e-9)
    returned = lambda s: 1 / (1 / 50e3 + s * 2e-12)
    pulse_responses(tmp_path, "loop", 2e-3, forward, returned)
    frequency = np.logspace(3, 7, 4001)
    s = 2j * np.pi * frequency
    ugf, pm = margins(frequency, 2e-3 * forward(s) * returned(s) / (forward(s) + returned(s)))
    assert post.main(["stability", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "comes from pulses" in out
    assert figures(out)["pm_deg"] == pytest.approx(pm, abs=2)


def test_stability_low_fails_without_a_pulse(tmp_path, capsys):
    time = np.linspace(0, 600e-6, 601)
    write_table(tmp_path / "low_v.txt", ["time", "y", "x"], [time, 1.2 + 0 * time, 1.2 + 0 * time])
    write_table(tmp_path / "low_i.txt", ["time", "probe", "inject"], [time, 0 * time, 0 * time])
    assert post.main(["stability_low", str(tmp_path)]) == 1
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

STEPS_COLUMNS = ["time", "v(v2)", "v(v1)", "iin", "clamp", "v(xdut.gap)"]


def start_and_fall(time, current, v2):
    """V1 rising at 1 V/us from the first step, a clamp taking 4 % of the input, and the input
    falling to zero over the last 50 us of the run with V2 decaying after it."""
    v1 = np.clip((time - 1e-6) * 1e6, 0, 2.2)
    fall = time >= time[-1] - 60e-6
    current = np.where(fall, current * np.clip((time[-1] - 10e-6 - time) / 50e-6, 0, 1), current)
    gone = time >= time[-1] - 10e-6
    v2 = np.where(gone, v2 * np.exp(-(time - (time[-1] - 10e-6)) / 20e-6), v2)
    return v1, current, 0.04 * current, v2


def staircase(tmp_path, name, settle_times, gap=None):
    """A rail that settles with the given time constants after each of three input steps, then a fall to zero."""
    time = np.linspace(0, 400e-6, 40001)
    current = np.select([time < 1e-6, time < 100e-6, time < 200e-6], [0, 50e-6, 2e-3], 50e-6)
    v2 = np.zeros_like(time)
    for start, tau in zip((1e-6, 100e-6, 200e-6), settle_times):
        after = time >= start
        v2[after] = 1.2 - 0.4 * np.exp(-(time[after] - start) / tau)
    v1, current, clamp, v2 = start_and_fall(time, current, v2)
    gap = np.zeros_like(time) if gap is None else gap(time, v2)
    write_table(tmp_path / name, STEPS_COLUMNS, [time, v2, v1, current, clamp, gap])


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
    assert found["start_us"] == pytest.approx(taus[0] * 1e6 * np.log(0.4 / 0.05), abs=0.02)


def test_steps_counts_gap_edges_at_the_step_down(tmp_path, capsys):
    staircase(tmp_path, "steps.txt", (2e-6, 2e-6, 2e-6), lambda time, v2: pulses(time, v2, [201e-6, 203e-6, 205e-6, 50e-6, 345e-6]))
    assert post.main(["steps", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["gap_edges_max"] == 3
    assert found["gap_edges_elsewhere"] == 1
    assert found["gaps_missed"] == 0


def gaps_table(tmp_path, first, second, pulse_starts=None):
    """Two 5 us input gaps with the given numbers of gap assertions in each, and a fall to zero."""
    time = np.linspace(0, 200e-6, 200001)
    current = np.where(((time >= 20e-6) & (time < 25e-6)) | ((time >= 60e-6) & (time < 65e-6)), 0.0, 50e-6)
    current[time < 1e-6] = 0
    v2 = np.full_like(time, 1.2)
    v2[time < 1e-6] = 0
    v1, current, clamp, v2 = start_and_fall(time, current, v2)
    if pulse_starts is None:
        pulse_starts = [20.1e-6 + 1e-6 * k for k in range(first)] + [60.1e-6 + 1e-6 * k for k in range(second)] + [180e-6]
    write_table(tmp_path / "steps.txt", STEPS_COLUMNS, [time, v2, v1, current, clamp, pulses(time, v2, pulse_starts)])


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


def test_steps_counts_a_reassertion_after_the_return_against_its_gap(tmp_path, capsys):
    # one assertion in each gap, and a second one 1 us after the first gap's input returned
    gaps_table(tmp_path, 0, 0, [20.1e-6, 26e-6, 60.1e-6, 180e-6])
    assert post.main(["steps", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["gap_edges_max"] == 2
    assert found["gap_edges_elsewhere"] == 0
    assert found["gaps_missed"] == 0


def test_steps_misses_a_returning_gap_but_not_the_fall_to_zero(tmp_path, capsys):
    gaps_table(tmp_path, 0, 0, [20.1e-6, 60.1e-6])
    assert post.main(["steps", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["gaps_missed"] == 0
    gaps_table(tmp_path, 0, 0, [20.1e-6, 180e-6])
    assert post.main(["steps", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["gaps_missed"] == 1


def test_steps_judges_a_short_return_with_the_next_event(tmp_path, capsys):
    # the second gap starts 1.5 us after the first one's return, before V2 can settle
    time = np.linspace(0, 200e-6, 200001)
    current = np.where(((time >= 100e-6) & (time < 105e-6)) | ((time >= 106.5e-6) & (time < 111.5e-6)), 0.0, 50e-6)
    current[time < 1e-6] = 0
    v2 = np.full_like(time, 1.2)
    v2[time < 1e-6] = 0
    v2[(time >= 100e-6) & (time < 111.5e-6)] = 1.0
    v1, current, clamp, v2 = start_and_fall(time, current, v2)
    gap = pulses(time, v2, [100.1e-6, 106.6e-6, 180e-6])
    write_table(tmp_path / "steps.txt", STEPS_COLUMNS, [time, v2, v1, current, clamp, gap])
    assert post.main(["steps", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "note: the return at 105" in printed
    found = figures(printed)
    assert found["settle_us"] < 0.01 and found["gap_edges_max"] == 1 and found["gaps_missed"] == 0


def test_steps_refuses_an_input_that_does_not_end_at_zero(tmp_path, capsys):
    staircase(tmp_path, "steps.txt", (2e-6, 2e-6, 2e-6))
    table = np.loadtxt(tmp_path / "steps.txt", skiprows=1)
    table = table[table[:, 0] < 330e-6]
    write_table(tmp_path / "steps.txt", STEPS_COLUMNS, list(table.T))
    assert post.main(["steps", str(tmp_path)]) == 1
    assert "does not end with a fall to zero" in capsys.readouterr().out


@pytest.mark.parametrize("slope", [0.5e6, 2e6])
def test_start_figures_of_a_known_start(slope):
    time = np.linspace(0, 20e-6, 20001)
    iin = np.where(time >= 1.1e-6, 50e-6, 0.0)
    v1 = np.clip((time - 1e-6) * slope, 0, 2.5)
    # the clamp takes 6 % below 1.5 V and 60 % above
    clamp = np.where(v1 < 1.5, 0.06, 0.6) * iin
    v2 = np.clip((time - 1e-6) * 0.1e6, 0, 1.2)
    share, found = post.start_figures(time, v1, v2, iin, clamp, 1e-6)
    assert share == pytest.approx(0.06, rel=1e-3)
    # V1 leads V2 by 0.5 V once (slope - 0.1 V/us) t = 0.5 V
    assert found == pytest.approx(slope, rel=2e-3)


def test_start_figures_refuse_a_v1_that_never_reaches_the_onset():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError, match="never reaches|never leads"):
        post.start_figures(time, np.full_like(time, 1.0), np.zeros_like(time), np.full_like(time, 50e-6), np.zeros_like(time), 1e-6)


@pytest.mark.parametrize("bump", [0.03, 0.3])
def test_rebound_of_a_decay_with_a_restart(bump):
    time = np.linspace(0, 100e-6, 10001)
    v2 = 1.2 * np.exp(-time / 20e-6)
    lowest = 1.2 * np.exp(-50e-6 / 20e-6)
    v2[time >= 50e-6] = lowest + bump * np.sin(np.pi * (time[time >= 50e-6] - 50e-6) / 50e-6)
    assert post.rebound(time, v2, 10e-6) == pytest.approx(bump, rel=1e-3)
    assert post.rebound(time, 1.2 * np.exp(-time / 20e-6), 10e-6) == 0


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


# Ringing of the reference loops

def ringing_trace(time, start, zeta, natural, amplitude, width=0.2e-6, phase=0.0):
    """Node deviation of a two-pole loop after a short pulse, a damped sine from the pulse's end."""
    after = time >= start + width
    t = time[after] - start - width
    deviation = np.zeros_like(time)
    if zeta < 1:
        ring = 2 * np.pi * natural * np.sqrt(1 - zeta**2)
        deviation[after] = amplitude * np.exp(-zeta * 2 * np.pi * natural * t) * np.sin(ring * t + phase)
    else:
        deviation[after] = amplitude * (np.exp(-t * 2 * np.pi * natural / 4) - np.exp(-t * 2 * np.pi * natural))
    return deviation


def pulse_current(time, start, width=0.2e-6):
    return np.where((time >= start) & (time < start + width), 25e-9, 0.0)


@pytest.mark.parametrize("zeta", [0.2, 0.5])
@pytest.mark.parametrize("sign", [1, -1])
def test_damping_of_a_known_ring(zeta, sign):
    time = np.arange(0, 100e-6, 10e-9)
    value = 0.4 + ringing_trace(time, 20e-6, zeta, 100e3, sign * 4e-3)
    found, ring, bound = damping(time, value, 20e-6, 20.2e-6, 60e-6)
    assert found == pytest.approx(zeta, abs=0.01)
    assert ring == pytest.approx(100e3 * np.sqrt(1 - zeta**2), rel=0.02)
    assert not bound


def test_phase_margin_of_known_damping():
    assert phase_margin(0.5) == pytest.approx(51.83, abs=0.05)
    assert phase_margin(0.2) == pytest.approx(22.6, abs=0.1)
    with pytest.raises(MeasureError, match="not stable"):
        phase_margin(-0.1)


def test_damping_from_a_swing_that_starts_at_its_peak_is_not_overstated():
    time = np.arange(0, 100e-6, 10e-9)
    value = 0.4 + ringing_trace(time, 20e-6, 0.5, 100e3, 4e-3, phase=np.pi / 2)
    found, ring, bound = damping(time, value, 20e-6, 20.2e-6, 60e-6)
    assert 0.4 < found < 0.5


def test_damping_of_a_loop_without_ringing_is_a_bound():
    time = np.arange(0, 100e-6, 10e-9)
    value = 0.4 + ringing_trace(time, 20e-6, 2.0, 100e3, 4e-3)
    found, ring, bound = damping(time, value, 20e-6, 20.2e-6, 60e-6)
    assert bound and ring is None
    assert found == pytest.approx(np.log(100) / np.hypot(np.pi, np.log(100)))


def test_damping_refuses_a_growing_ring():
    time = np.arange(0, 100e-6, 10e-9)
    value = 0.4 + ringing_trace(time, 20e-6, -0.05, 100e3, 4e-3)
    with pytest.raises(MeasureError, match="still swings"):
        damping(time, value, 20e-6, 20.2e-6, 60e-6)


def test_pulse_window_refuses_a_missing_pulse():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError, match="no injection pulse"):
        pulse_window(time, 0 * time)
    assert pulse_window(time, pulse_current(time, 0.5e-3, 30e-6)) == pytest.approx((0.49e-3, 0.53e-3))


def loops_table(path, ctat_zeta, core_zeta, wander=0.0):
    time = np.arange(0, 250e-6, 10e-9)
    ctat = 0.4 + ringing_trace(time, 150e-6, ctat_zeta, 80e3, 4e-3) + wander * np.sin(2 * np.pi * time / 7e-6)
    core = 0.35 + ringing_trace(time, 200e-6, core_zeta, 200e3, -3e-3)
    write_table(path / "loops.txt", ["time", "ctat_node", "ctat_inject", "core_node", "core_inject", "v(xdut.xshunt.r2top)"],
                [time, ctat, pulse_current(time, 150e-6), core, pulse_current(time, 200e-6), 0.8 + 0 * time])


def test_reference_loops_prints_both_margins(tmp_path, capsys):
    loops_table(tmp_path, 0.35, 3.0)
    assert post.main(["reference_loops", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    found = figures(printed)
    assert found["ctat_zeta"] == pytest.approx(0.35, abs=0.01)
    assert found["ctat_pm_deg"] == pytest.approx(phase_margin(0.35), abs=1)
    assert found["core_pm_deg"] == pytest.approx(70.9, abs=0.1)
    assert "core loop shows no ringing" in printed and "core_ring_khz" not in found


def test_reference_loops_refuse_a_node_that_wanders(tmp_path, capsys):
    loops_table(tmp_path, 0.35, 3.0, wander=2e-3)
    assert post.main(["reference_loops", str(tmp_path)]) == 1
    assert "not at rest" in capsys.readouterr().out


def test_reference_loops_fail_on_a_missing_column(tmp_path, capsys):
    time = np.arange(0, 250e-6, 10e-9)
    write_table(tmp_path / "loops.txt", ["time", "ctat_node"], [time, 0.4 + 0 * time])
    assert post.main(["reference_loops", str(tmp_path)]) == 1
    assert "no column ctat_inject" in capsys.readouterr().out


# Reference at rest

@pytest.mark.parametrize("wandering", [0, 1])
def test_regulation_reports_the_worst_r2top_ripple(tmp_path, capsys, wandering):
    time = np.linspace(0, 300e-6, 30001)
    current = np.select([time < 1e-6, time < 100e-6, time < 200e-6], [0, 5e-6, 50e-6], 2e-3)
    stair = np.select([time < 100e-6, time < 200e-6], [0, 1], 2)
    # r2top steps by 20 mV between stairs, which is no ripple, and wanders by 3 mV on one stair
    r2top = 0.8 + 0.02 * stair + 1.5e-3 * (stair == wandering) * np.sin(2 * np.pi * time / 7e-6)
    write_table(tmp_path / "regulation.txt", ["time", "v(v2)", "iin", "r2top"], [time, 1.2 + 0 * time, current, r2top])
    assert post.main(["regulation", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["r2top_ripple_mv"] == pytest.approx(3.0, rel=0.02)


def test_gap_reports_r2top_ripple_before_the_gap(tmp_path, capsys):
    time = np.linspace(0, 300e-6, 30001)
    current = np.where((time >= 200e-6) & (time < 205e-6), 0.0, 50e-6)
    current[time < 1e-6] = 0
    v2 = 1.2 - 0.05 * np.clip(np.minimum(time - 200e-6, 210e-6 - time) / 5e-6, 0, 1)
    r2top = 0.8 + 0.5e-3 * np.sin(2 * np.pi * time / 9e-6) * (time < 200e-6) + 0.05 * (time > 200e-6)
    write_table(tmp_path / "gap.txt", ["time", "v(v2)", "iin", "r2top"], [time, v2, current, r2top])
    assert post.main(["gap", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["r2top_ripple_mv"] == pytest.approx(1.0, rel=0.02)
    assert found["droop_mv"] == pytest.approx(50, rel=1e-3)


def test_regulation_prints_no_ripple_without_r2top(tmp_path, capsys):
    time = np.linspace(0, 300e-6, 3001)
    current = np.select([time < 1e-6, time < 100e-6], [0, 5e-6], 50e-6)
    write_table(tmp_path / "regulation.txt", ["time", "v(v2)", "iin"], [time, 1.2 + 0 * time, current])
    assert post.main(["regulation", str(tmp_path)]) == 0
    assert "r2top_ripple_mv" not in figures(capsys.readouterr().out)


# Reference start-up

def start_table(path, final_ref_ok=True, coupled_high=0.3):
    time = np.linspace(0, 100e-6, 100001)
    v2 = 1.2 * np.clip(time / 40e-6, 0, 1)
    ref_ok = np.where(time < 20e-6, coupled_high, np.where(time < 25e-6, 0.0, v2 if final_ref_ok else 0.0))
    rise = lambda start, tau, level: level * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    write_table(path / "start.txt", ["time", "v(v2)", "ref_ok", "gn", "gk", "mp1_vsg", "yc", "x"],
                [time, v2, ref_ok, rise(20e-6, 0.5e-6, 0.2), rise(20e-6, 0.3e-6, 0.4), rise(20e-6, 0.2e-6, 0.4),
                 rise(25e-6, 2e-6, 0.45), np.where(time < 25e-6, v2, 0.0)])


def test_reference_start_times_the_injector_and_the_nodes(tmp_path, capsys):
    start_table(tmp_path)
    assert post.main(["reference_start", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["ref_ok_us"] == pytest.approx(25, abs=0.01)
    assert found["ref_ok_v2_v"] == pytest.approx(0.75, abs=0.01)
    assert found["injector_us"] == pytest.approx(5, abs=0.01)
    assert found["core_move_us"] == pytest.approx(0.5 * np.log(20), abs=0.01)
    assert found["yc_settle_us"] == pytest.approx(2 * np.log(20), abs=0.01)
    assert found["core_settled_v2_v"] == pytest.approx(1.2 * (20 + 0.5 * np.log(20)) / 40, abs=0.002)
    # x jumps from v2 to 0 at the rise
    assert found["x_mid_us"] == pytest.approx(0, abs=0.01)


def test_reference_start_times_x_near_mid_rail(tmp_path, capsys):
    start_table(tmp_path)
    table = post.read_table(tmp_path / "start.txt")
    time, v2 = table["time"], table["v(v2)"]
    x = np.where((time > 25e-6) & (time < 28e-6), 0.5 * v2, np.where(time <= 25e-6, v2, 0.0))
    write_table(tmp_path / "start.txt", list(table), [*(table[name] for name in list(table)[:-1]), x])
    assert post.main(["reference_start", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["x_mid_us"] == pytest.approx(3, abs=0.01)


def test_reference_start_refuses_a_dead_reference(tmp_path, capsys):
    start_table(tmp_path, final_ref_ok=False)
    assert post.main(["reference_start", str(tmp_path)]) == 1
    assert "never started" in capsys.readouterr().out


def test_reference_start_notes_a_core_that_needs_no_injector(tmp_path, capsys):
    time = np.linspace(0, 100e-6, 10001)
    v2 = 1.2 * np.clip(time / 40e-6, 0, 1)
    settled = lambda level: level * np.clip(time / 5e-6, 0, 1)
    write_table(tmp_path / "start.txt", ["time", "v(v2)", "ref_ok", "gn", "gk", "mp1_vsg", "yc", "x"],
                [time, v2, v2, settled(0.2), settled(0.4), settled(0.4), settled(0.45), 0 * time])
    assert post.main(["reference_start", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    found = figures(printed)
    assert "without the injector" in printed
    assert found["ref_ok_us"] == pytest.approx(10, abs=0.02) and found["injector_us"] == 0
    assert found["core_move_us"] == 0


def test_reference_start_fails_on_a_missing_column(tmp_path, capsys):
    time = np.linspace(0, 100e-6, 1001)
    v2 = 1.2 * np.clip(time / 40e-6, 0, 1)
    write_table(tmp_path / "start.txt", ["time", "v(v2)", "ref_ok"], [time, v2, v2])
    assert post.main(["reference_start", str(tmp_path)]) == 1
    assert "no column gn" in capsys.readouterr().out
    write_table(tmp_path / "start.txt", ["time", "v(v2)", "ref_ok"], [time, 1.2 + 0 * time, 1.2 + 0 * time])
    assert post.main(["reference_start", str(tmp_path)]) == 1
    assert "empty rail" in capsys.readouterr().out


# power cycle: search, collapse of the rail and the stored code's load

def power_cycle_table(tmp_path, loads, stored=20, floor=0.05, memory=None):
    """A search after the first start, and reloads loads[k] after each later start from an empty rail.

    The memory holds `memory` (the searched code unless given) from the end of the search on.
    """
    time = np.linspace(0, 600e-6, 60001)
    starts, ends = (1e-6, 250e-6, 420e-6), (150e-6, 350e-6, 601e-6)
    current = np.zeros_like(time)
    v2 = np.zeros_like(time)
    code = np.full(time.shape, 12)
    for start, end in zip(starts, ends):
        inside = (time >= start) & (time < end)
        current[inside] = 2e-3
        v2[inside] = 1.2 * (1 - np.exp(-(time[inside] - start) / 5e-6))
        after = (time >= end) & (time < end + 70e-6)
        v2[after] = np.maximum(1.2 * np.exp(-(time[after] - end) / 20e-6), floor)
    code[(time >= 40e-6) & (time < 100e-6)] = 32
    code[(time >= 100e-6) & (time < ends[0])] = stored
    for start, end, load in zip(starts[1:], ends[1:], loads):
        code[(time >= start + load) & (time < end)] = stored
    pins = [np.where((code // weight) % 2 == 1, 0.0, v2) for weight in (32, 16, 8, 4, 2, 1)]
    held = stored if memory is None else memory
    written = time >= 100e-6
    bits = [np.where(written, float((held // weight) % 2), 0.5) for weight in (32, 16, 8, 4, 2, 1)]
    write_table(tmp_path / "power_cycle.txt", ["time", "v(v2)", "iin", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)", "v(th)",
                                            "v(m5)", "v(m4)", "v(m3)", "v(m2)", "v(m1)", "v(m0)"],
                [time, v2, current, *pins, *bits])


def test_pin_code_reads_inverted_pins():
    v2 = np.array([1.2, 1.2])
    pins = [np.array([0.0, 1.2]), np.array([1.2, 0.0])] + [np.array([1.2, 1.2])] * 3 + [np.array([0.0, 1.2])]
    assert list(post.pin_code(pins, v2)) == [33, 16]


def test_pin_code_refuses_a_missing_pin():
    with pytest.raises(MeasureError):
        post.pin_code([np.ones(2)] * 5, np.ones(2))


@pytest.mark.parametrize("loads", [(20e-6, 45e-6), (45e-6, 20e-6)])
def test_power_cycle_takes_the_later_load(tmp_path, capsys, loads):
    power_cycle_table(tmp_path, loads)
    assert post.main(["power_cycle", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["load_us"] == pytest.approx(45, abs=0.05)
    assert found["starts"] == 3 and found["stored_code"] == 20 and found["safe_code_held"] == 1
    assert found["reload_code_match"] == 1 and found["stored_is_searched"] == 1
    assert found["v2_peak_v"] == pytest.approx(1.2, abs=1e-3)


def test_power_cycle_refuses_a_rail_that_never_emptied(tmp_path, capsys):
    power_cycle_table(tmp_path, (20e-6, 20e-6), floor=1.0)
    assert post.main(["power_cycle", str(tmp_path)]) == 1
    assert "fell only to" in capsys.readouterr().out


def test_power_cycle_reports_a_code_that_never_loads(tmp_path, capsys):
    power_cycle_table(tmp_path, (20e-6, 300e-6))
    assert post.main(["power_cycle", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert figures(out)["reload_code_match"] == 0 and "no load time" in out


def test_power_cycle_reports_a_memory_that_holds_another_code(tmp_path, capsys):
    # the search leaves 20 on the pins, the memory holds 21, and each reload puts 20 back
    power_cycle_table(tmp_path, (20e-6, 20e-6), memory=21)
    assert post.main(["power_cycle", str(tmp_path)]) == 1
    found = figures(capsys.readouterr().out)
    assert found["stored_is_searched"] == 0 and found["reload_code_match"] == 0


def test_power_cycle_refuses_a_memory_never_written(tmp_path, capsys):
    power_cycle_table(tmp_path, (20e-6, 20e-6))
    text = (tmp_path / "power_cycle.txt").read_text().splitlines()
    table = np.loadtxt(text[1:])
    table[:, 9:] = 0.5
    write_table(tmp_path / "power_cycle.txt", text[0].split(), table.T)
    assert post.main(["power_cycle", str(tmp_path)]) == 1
    assert "holds no code" in capsys.readouterr().out


def test_power_cycle_reports_a_start_at_another_code(tmp_path, capsys):
    power_cycle_table(tmp_path, (20e-6, 20e-6))
    text = (tmp_path / "power_cycle.txt").read_text().splitlines()
    table = np.loadtxt(text[1:])
    late = (table[:, 0] >= 250e-6) & (table[:, 0] < 270e-6)
    table[late, 3] = 0.0
    write_table(tmp_path / "power_cycle.txt", text[0].split(), table.T)
    assert post.main(["power_cycle", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["safe_code_held"] == 0


# power-up of a trimmed part from an empty rail

def power_up_table(tmp_path, lag=0.1e-6, stored=30, load=25e-6, settle_tau=3e-6, names=None):
    """A step at 5 us, V2 at the reset level `lag` after a sampling edge, the reset released one
    sampling period later and the stored code on the pins `load` after the step."""
    time = np.linspace(0, 175e-6, 35001)
    step = 5e-6
    current = np.where(time >= step, 2e-3, 0.0)
    # V2 rises to 1.0 V at the safe code, reaches the reset level at 15 us + lag, then the stored code
    # lifts it to 1.2 V with time constant settle_tau
    crossing = 15e-6 + lag
    rise = np.clip((time - step) / (crossing - step), 0, None) * 0.9
    v2 = np.where(time < crossing, rise, 0.9 + 0.1 * (1 - np.exp(-(time - crossing) / 1e-6)))
    loaded = time >= step + load
    v2 = np.where(loaded, 1.0 + 0.2 * (1 - np.exp(-(time - step - load) / settle_tau)), v2)
    v2 = np.where(time < step, 0.0, v2)
    code = np.where(loaded, stored, 12)
    pins = [np.where((code // weight) % 2 == 1, 0.0, v2) for weight in (32, 16, 8, 4, 2, 1)]
    bits = [np.full(time.shape, float((stored // weight) % 2)) for weight in (32, 16, 8, 4, 2, 1)]
    sample = ((time - 15e-6) % 20e-6 < 10e-6).astype(float)
    reset = ((time < 0.5e-6) | (time >= crossing + 20e-6 - lag)).astype(float)
    columns = ["time", "v(v2)", "iin", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)", "v(th)",
               "v(m5)", "v(m4)", "v(m3)", "v(m2)", "v(m1)", "v(m0)", "v(sample_view)", "v(reset_view)"]
    data = [time, v2, current, *pins, *bits, sample, reset]
    if names is not None:
        columns, data = zip(*[(name, value) for name, value in zip(columns, data) if name in names])
    write_table(tmp_path / "power_up.txt", columns, data)


def test_power_up_times_the_reset_and_the_settling(tmp_path, capsys):
    power_up_table(tmp_path)
    assert post.main(["power_up", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["reset_lag_us"] == pytest.approx(0.1, abs=0.01)
    assert found["reset_delay_us"] == pytest.approx(19.9, abs=0.01)
    assert found["stored_code"] == 30 and found["safe_code_held"] == 1 and found["reload_code_match"] == 1
    assert found["load_us"] == pytest.approx(25, abs=0.02)
    # 1.0 V plus 0.2 V (1 - exp(-t/tau)) enters 1.15 V at tau ln 4 after the load
    assert found["settle_us"] == pytest.approx(25 + 3 * np.log(4), abs=0.01)
    assert found["v2_peak_v"] == pytest.approx(1.2, abs=1e-3)


@pytest.mark.parametrize("tau", [2e-6, 6e-6])
def test_power_up_settling_follows_the_climb(tmp_path, capsys, tau):
    power_up_table(tmp_path, settle_tau=tau)
    assert post.main(["power_up", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["settle_us"] == pytest.approx(25 + tau * 1e6 * np.log(4), abs=0.01)


def test_power_up_refuses_a_phase_that_is_not_the_worst(tmp_path, capsys):
    power_up_table(tmp_path, lag=5e-6)
    assert post.main(["power_up", str(tmp_path)]) == 1
    assert "not the worst" in capsys.readouterr().out


def test_power_up_refuses_pins_that_never_take_the_stored_code(tmp_path, capsys):
    power_up_table(tmp_path, load=200e-6)
    assert post.main(["power_up", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert figures(out)["reload_code_match"] == 0 and "not the stored 30" in out


def test_power_up_fails_without_the_sampling_clock(tmp_path, capsys):
    power_up_table(tmp_path, names=["time", "v(v2)", "iin", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)", "v(th)",
                                    "v(m5)", "v(m4)", "v(m3)", "v(m2)", "v(m1)", "v(m0)", "v(reset_view)"])
    assert post.main(["power_up", str(tmp_path)]) == 1
    assert "no column v(sample_view)" in capsys.readouterr().out


def test_power_up_refuses_a_second_input_event(tmp_path, capsys):
    power_up_table(tmp_path)
    text = (tmp_path / "power_up.txt").read_text().splitlines()
    table = np.loadtxt(text[1:])
    table[table[:, 0] >= 150e-6, 2] = 0.0
    write_table(tmp_path / "power_up.txt", text[0].split(), table.T)
    assert post.main(["power_up", str(tmp_path)]) == 1
    assert "one input step" in capsys.readouterr().out


def test_rises_interpolate_upward_crossings_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert list(post.rises(time, np.array([0.0, 1.0, 0.0, 0.0, 1.0]))) == pytest.approx([0.5, 3.5])


def test_edges_read_a_slow_ramp_with_tiny_steps_as_one_fall():
    # a fall to zero over 200 us, sampled every 200 ns with a stretch of 0.1 ns steps near its end
    time = np.r_[np.arange(0, 190e-6, 200e-9), 190e-6 + np.arange(1000) * 1e-13, np.arange(190.2e-6, 250e-6, 200e-9)]
    stimulus = 50e-6 * np.clip((200e-6 - time) / 190e-6, 0, 1)
    stimulus[time < 1e-6] = 0
    assert [(round(start * 1e6), level) for start, level in edges(time, stimulus)][-1] == (10, 0.0)
    assert len(edges(time, stimulus)) == 2
