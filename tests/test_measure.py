import shutil
import subprocess

import pytest

from ring_monitor import measure

VDD = 1.2


def square_wave(edges, end, rise=0.2e-9, step=0.05e-9, high_time=None):
    """Samples of a 0 to VDD wave that rises at each given time and falls half a period later."""
    times, values = [], []
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])] or [10e-9]
    t = 0.0
    while t <= end:
        level = 0.0
        for index, edge in enumerate(edges):
            width = high_time or periods[min(index, len(periods) - 1)] / 2
            if edge <= t < edge + rise:
                level = VDD * (t - edge) / rise
            elif edge + rise <= t < edge + width:
                level = VDD
            elif edge + width <= t < edge + width + rise:
                level = VDD * (1 - (t - edge - width) / rise)
        times.append(t)
        values.append(level)
        t += step
    return times, values


def enable_wave(times, at=5e-9):
    return [VDD if t >= at else 0.0 for t in times]


def edges_from(start, periods):
    edges = [start]
    for period in periods:
        edges.append(edges[-1] + period)
    return edges


def delay(edges, end):
    time, out = square_wave(edges, end)
    return measure.startup_delay_ns(time, out, enable_wave(time), [VDD] * len(time))


# SETTLED EDGES
def test_steady_oscillation_reads_first_edge():
    edges = edges_from(20e-9, [15e-9] * 12)
    assert delay(edges, 220e-9) == pytest.approx(15.0 + 0.18, abs=0.05)


def test_short_first_periods_are_skipped():
    edges = edges_from(20e-9, [11e-9, 11e-9] + [15e-9] * 10)
    assert delay(edges, 220e-9) == pytest.approx(15.0 + 22.0 + 0.18, abs=0.05)


def test_period_just_inside_tolerance_counts():
    edges = edges_from(20e-9, [15e-9 * 0.81] + [15e-9] * 10)
    assert delay(edges, 220e-9) == pytest.approx(15.18, abs=0.05)


def test_period_just_past_tolerance_does_not_count():
    edges = edges_from(20e-9, [15e-9 * 0.79] + [15e-9] * 10)
    assert delay(edges, 220e-9) == pytest.approx(15.18 + 15 * 0.79, abs=0.05)


def test_long_first_period_past_tolerance_does_not_count():
    edges = edges_from(20e-9, [15e-9 * 1.21] + [15e-9] * 10)
    assert delay(edges, 220e-9) == pytest.approx(15.18 + 15 * 1.21, abs=0.05)


# NO SETTLED EDGE
def test_single_edge_reads_window_end():
    assert delay([20e-9], 1105e-9) == pytest.approx(1100.0, abs=0.1)


def test_single_edge_in_short_window_fails():
    with pytest.raises(measure.MeasureError, match="ends before"):
        delay([20e-9], 400e-9)


def test_partial_swing_is_no_edge():
    time, out = square_wave(edges_from(20e-9, [15e-9] * 70), 1105e-9)
    out = [0.5 * VDD + 0.5 * value for value in out]
    assert measure.startup_delay_ns(time, out, enable_wave(time), [VDD] * len(time)) == pytest.approx(1100.0, abs=0.1)


def test_edges_before_enable_are_ignored():
    edges = edges_from(1e-9, [15e-9] * 12)
    time, out = square_wave(edges, 220e-9)
    result = measure.startup_delay_ns(time, out, enable_wave(time, at=10e-9), [VDD] * len(time))
    assert result == pytest.approx(16.0 + 0.18 - 10.0, abs=0.05)


def test_enable_that_never_rises_fails():
    time, out = square_wave(edges_from(20e-9, [15e-9] * 12), 220e-9)
    with pytest.raises(measure.MeasureError, match="enable"):
        measure.startup_delay_ns(time, out, [0.0] * len(time), [VDD] * len(time))


# EARLY PERIODS
def early(edges, end):
    time, out = square_wave(edges, end)
    return measure.early_period_error(time, out, enable_wave(time), [VDD] * len(time))


def test_steady_oscillation_has_no_early_error():
    assert early(edges_from(20e-9, [15e-9] * 12), 220e-9) == pytest.approx(0.0, abs=0.005)


def test_short_first_period_just_inside_tolerance():
    assert early(edges_from(20e-9, [15e-9 * 0.81] + [15e-9] * 10), 220e-9) == pytest.approx(0.19, abs=0.005)


def test_short_first_period_just_past_tolerance():
    assert early(edges_from(20e-9, [15e-9 * 0.79] + [15e-9] * 10), 220e-9) == pytest.approx(0.21, abs=0.005)


def test_long_third_period_just_past_tolerance():
    assert early(edges_from(20e-9, [15e-9, 15e-9, 15e-9 * 1.21] + [15e-9] * 10), 220e-9) == pytest.approx(0.21, abs=0.005)


def test_fourth_period_is_not_early():
    assert early(edges_from(20e-9, [15e-9] * 3 + [15e-9 * 1.5] + [15e-9] * 10), 300e-9) == pytest.approx(0.0, abs=0.005)


@pytest.mark.parametrize("first, second", [(0.9, 1.15), (1.15, 0.9)])
def test_worst_of_unequal_periods_in_either_order(first, second):
    edges = edges_from(20e-9, [15e-9 * first, 15e-9 * second] + [15e-9] * 10)
    assert early(edges, 250e-9) == pytest.approx(0.15, abs=0.005)


def test_runt_pulse_after_release_reads_short_period():
    edges = edges_from(20e-9, [15e-9 * 0.63] + [15e-9] * 10)
    assert early(edges, 220e-9) == pytest.approx(0.37, abs=0.005)


def test_too_few_edges_give_no_early_figure():
    assert early(edges_from(20e-9, [15e-9] * 3), 220e-9) is None


def test_early_figure_with_enable_that_never_rises_fails():
    time, out = square_wave(edges_from(20e-9, [15e-9] * 12), 220e-9)
    with pytest.raises(measure.MeasureError, match="enable"):
        measure.early_period_error(time, out, [0.0] * len(time), [VDD] * len(time))


def test_stopped_ring_leaves_early_figure_out(tmp_path):
    time, out = square_wave([20e-9], 1105e-9, step=0.5e-9)
    rows = ["time v(out) v(en) v(vdd)"] + [f"{t:.6e} {o:.6e} {e:.6e} {VDD}" for t, o, e in zip(time, out, enable_wave(time))]
    (tmp_path / "startup.txt").write_text("\n".join(rows) + "\n")
    assert measure.startup(tmp_path) == {"t_edge_ns": pytest.approx(1100.0, abs=0.6)}


# FILES
def write(tmp_path, text):
    (tmp_path / "startup.txt").write_text(text)
    return tmp_path


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.startup(tmp_path)


def test_empty_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.startup(write(tmp_path, ""))


def test_wrong_columns_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.startup(write(tmp_path, "time v(out) v(vdd)\n0 0 1.2\n1e-9 0 1.2\n"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match=":3:"):
        measure.startup(write(tmp_path, "time v(out) v(en) v(vdd)\n0 0 0 1.2\n1e-9 0 x 1.2\n"))


def test_short_row_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="3 values"):
        measure.startup(write(tmp_path, "time v(out) v(en) v(vdd)\n0 0 0 1.2\n1e-9 0 1.2\n"))


def test_time_going_back_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="time"):
        measure.startup(write(tmp_path, "time v(out) v(en) v(vdd)\n0 0 0 1.2\n2e-9 0 0 1.2\n1e-9 0 0 1.2\n"))


def test_main_prints_figure_and_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["startup"]) == 1
    assert "no such waveform" in capsys.readouterr().err
    assert measure.main(["nonsense"]) == 2


# HAND CALCULATION
def test_known_pulse_source_through_ngspice(tmp_path):
    """A pulse source that starts 40 ns after the enable, 0.2 ns rise: 90 % comes 0.18 ns later."""
    assert shutil.which("ngspice"), "ngspice is needed"
    deck = tmp_path / "pulse.sp"
    deck.write_text("""known pulse
Vdd vdd 0 1.2
Ven en 0 pwl(0 0 5n 0 5.001n 1.2)
Vout out 0 pulse(0 1.2 45n 0.2n 0.2n 7.3n 15n)
.control
tran 10p 200n
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(out) v(en) v(vdd)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    figures = measure.startup(tmp_path)
    assert figures["t_edge_ns"] == pytest.approx(40.0 + 0.18 - 0.0005, abs=0.01)
    assert figures["early_period_error"] == pytest.approx(0.0, abs=1e-4)
