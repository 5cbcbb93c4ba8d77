import shutil
import subprocess
from pathlib import Path

import pytest

from ring_monitor import measure

VDD = 1.2
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def square_wave(edges, end, rise=0.2e-9, step=0.05e-9, high_time=None, low=0.0, high=VDD, dip=None):
    """Samples of a wave between two levels that rises at each given time and falls half a period later.

    dip, a level, pulls the middle of every high phase down to it for one rise time.
    """
    times, values = [], []
    periods = [later - earlier for earlier, later in zip(edges, edges[1:])] or [10e-9]
    swing = high - low
    t = 0.0
    while t <= end:
        level = low
        for index, edge in enumerate(edges):
            width = high_time or periods[min(index, len(periods) - 1)] / 2
            if edge <= t < edge + rise:
                level = low + swing * (t - edge) / rise
            elif edge + rise <= t < edge + width:
                level = high
                middle = edge + width / 2
                if dip is not None and middle - rise <= t < middle + rise:
                    level = dip + (high - dip) * abs(t - middle) / rise
            elif edge + width <= t < edge + width + rise:
                level = high - swing * (t - edge - width) / rise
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


@pytest.mark.parametrize("count", [3, 4, 5])
def test_fewer_than_six_periods_give_no_early_figure(count):
    with pytest.raises(measure.MeasureError, match="fewer than 3 judged and 3 reference"):
        early(edges_from(20e-9, [15e-9] * count), 220e-9)


def test_exactly_six_periods_give_an_early_figure():
    assert early(edges_from(20e-9, [15e-9 * 1.1] + [15e-9] * 5), 220e-9) == pytest.approx(0.1, abs=0.005)


def test_early_figure_with_enable_that_never_rises_fails():
    time, out = square_wave(edges_from(20e-9, [15e-9] * 12), 220e-9)
    with pytest.raises(measure.MeasureError, match="enable"):
        measure.early_period_error(time, out, [0.0] * len(time), [VDD] * len(time))


def write_columns(folder, time, out, enable, supply):
    rows = ["time v(out) v(en) v(vdd)"] + [f"{t:.9e} {o:.6e} {e:.6e} {s:.6e}" for t, o, e, s in zip(time, out, enable, supply)]
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")
    return folder


def test_stopped_ring_reads_window_end_and_fails_early_figure(tmp_path, monkeypatch, capsys):
    time, out = square_wave([20e-9], 1105e-9, step=0.5e-9)
    write_columns(tmp_path, time, out, enable_wave(time), [VDD] * len(time))
    with pytest.raises(measure.MeasureError, match="0 periods"):
        measure.startup(tmp_path)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["startup"]) == 0
    printed = capsys.readouterr()
    assert printed.out.startswith("t_edge_ns = 1099.") and printed.err == ""
    assert measure.main(["early"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("error: early_period_error: 0 periods, fewer than 3 judged")


def test_both_posts_print_their_figure(tmp_path, monkeypatch, capsys):
    time, out = square_wave(edges_from(20e-9, [15e-9 * 1.1] + [15e-9] * 8), 220e-9)
    write_columns(tmp_path, time, out, enable_wave(time), [VDD] * len(time))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["early"]) == 0
    assert measure.main(["startup"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["early_period_error", "t_edge_ns"]
    assert float(printed["early_period_error"]) == pytest.approx(0.1, abs=0.001)
    assert float(printed["t_edge_ns"]) == pytest.approx(15.18, abs=0.05)


# REFERENCE PERIOD
def test_short_early_periods_against_a_later_reference():
    edges = edges_from(20e-9, [10.5e-9] * 3 + [15e-9] * 3)
    assert early(edges, 220e-9) == pytest.approx(0.3, abs=0.005)
    with pytest.raises(measure.MeasureError, match="no edge is followed"):
        delay(edges, 220e-9)


def test_four_periods_are_no_reference_for_three():
    edges = edges_from(20e-9, [10.5e-9] * 3 + [15e-9])
    with pytest.raises(measure.MeasureError, match="fewer than"):
        early(edges, 220e-9)
    with pytest.raises(measure.MeasureError, match="ends before"):
        delay(edges, 220e-9)


def test_drifting_ring_fails():
    edges = edges_from(20e-9, [24e-9, 23e-9, 22e-9, 21e-9, 20e-9, 19.5e-9])
    with pytest.raises(measure.MeasureError, match="drift by 7.4"):
        early(edges, 220e-9)
    with pytest.raises(measure.MeasureError, match="drift"):
        delay(edges, 220e-9)


def test_drifting_ring_in_a_long_window_reads_window_end():
    edges = edges_from(20e-9, [60e-9, 55e-9, 50e-9, 45e-9, 40e-9, 35e-9])
    assert delay(edges, 1105e-9) == pytest.approx(1100.0, abs=0.1)


@pytest.mark.parametrize("growth, settles", [(0.0201, True), (0.0205, False)])
def test_reference_drift_limit(growth, settles):
    edges = edges_from(20e-9, [15e-9] * 3 + [15e-9, 15e-9, 15e-9 * (1 + growth)])
    if settles:
        assert early(edges, 220e-9) == pytest.approx(growth / 3, abs=0.001)
    else:
        with pytest.raises(measure.MeasureError, match="more than 2 %"):
            early(edges, 220e-9)


@pytest.mark.parametrize("count, found", [(5, False), (6, True)])
def test_settled_edge_needs_three_judged_and_three_reference_periods(count, found):
    edges = edges_from(20e-9, [15e-9] * count)
    if found:
        assert delay(edges, 220e-9) == pytest.approx(15.18, abs=0.05)
    else:
        with pytest.raises(measure.MeasureError, match="fewer than 3 judged and 3 reference"):
            delay(edges, 220e-9)


def test_judged_periods_never_overlap_the_reference():
    """The two short periods at the end can only be judged against a reference that includes them."""
    edges = edges_from(20e-9, [15e-9] * 4 + [11e-9] * 3)
    with pytest.raises(measure.MeasureError, match="no edge is followed"):
        delay(edges, 220e-9)


# LEVELS
def levels(low, high, dip=None, end=220e-9):
    time, out = square_wave(edges_from(20e-9, [15e-9] * 12), end, low=low, high=high, dip=dip)
    return time, out


@pytest.mark.parametrize("low, armed", [(0.099 * VDD, True), (0.101 * VDD, False)])
def test_low_level_limit(low, armed):
    time, out = levels(low, VDD, end=1105e-9)
    result = measure.startup_delay_ns(time, out, enable_wave(time), [VDD] * len(time))
    assert result == pytest.approx(15.18 if armed else 1100.0, abs=0.05)


@pytest.mark.parametrize("high, counted", [(0.901 * VDD, True), (0.899 * VDD, False)])
def test_high_level_limit(high, counted):
    time, out = levels(0.0, high, end=1105e-9)
    result = measure.startup_delay_ns(time, out, enable_wave(time), [VDD] * len(time))
    crossing = 20e-9 + 0.2e-9 * 0.9 / 0.901 - 4.975e-9
    assert result == pytest.approx(crossing * 1e9 if counted else 1100.0, abs=0.05)


def test_dip_through_the_high_level_is_no_new_edge():
    time, out = levels(0.0, VDD, dip=0.5 * VDD)
    assert len(measure.full_swing_edges(time, out, VDD)) == 13
    assert len(measure.crossings(time, out, 0.9 * VDD)) == 26
    assert measure.early_period_error(time, out, enable_wave(time), [VDD] * len(time)) == pytest.approx(0.0, abs=0.005)
    assert measure.startup_delay_ns(time, out, enable_wave(time), [VDD] * len(time)) == pytest.approx(15.18, abs=0.05)


# WINDOW
def window_case(window_ns):
    """A silent output and an enable that crosses half the supply at exactly 5 ns."""
    start = 5e-9
    time = [0.0, 4.9e-9, 5.1e-9, 100e-9, start + window_ns * 1e-9]
    enable = [0.0, 0.0, VDD, VDD, VDD]
    return time, [0.0] * len(time), enable, [VDD] * len(time)


def test_window_just_past_the_limit_reads_its_end():
    assert measure.startup_delay_ns(*window_case(1000.1)) == pytest.approx(1000.1, abs=1e-6)


def test_window_just_short_of_the_limit_fails():
    with pytest.raises(measure.MeasureError, match="999.9 ns that ends before the 1000 ns limit"):
        measure.startup_delay_ns(*window_case(999.9))


# PICKS
@pytest.mark.parametrize("first, second", [(0.8, VDD), (VDD, 0.8)])
def test_highest_supply_sets_the_levels(first, second):
    """The wave reaches 1.0 V, above 90 % of 0.8 V but below 90 % of 1.2 V, so no edge counts."""
    time, out = levels(0.0, 1.0, end=1105e-9)
    supply = [first if t < 500e-9 else second for t in time]
    assert measure.startup_delay_ns(time, out, enable_wave(time), supply) == pytest.approx(1100.0, abs=0.1)


def test_supply_that_never_rises_fails():
    time, out = levels(0.0, VDD)
    with pytest.raises(measure.MeasureError, match="supply"):
        measure.startup_delay_ns(time, out, enable_wave(time), [0.0] * len(time))


@pytest.mark.parametrize("pulses", [[(5e-9, 8e-9), (60e-9, None)], [(5e-9, 50e-9), (60e-9, None)]])
def test_enable_that_rises_twice_counts_from_the_first_rise(pulses):
    time, out = levels(0.0, VDD)
    enable = [VDD if any(on <= t and (off is None or t < off) for on, off in pulses) else 0.0 for t in time]
    assert measure.startup_delay_ns(time, out, enable, [VDD] * len(time)) == pytest.approx(15.18 + 0.025, abs=0.05)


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


# START-UP DECKS
def run_startup_deck(folder, bench, cell, first_edge_ns, period_ns=186.0):
    """The bench around a stand-in cell whose OUT is a pulse train, with its first 90 % crossing first_edge_ns after EN."""
    assert shutil.which("ngspice"), "ngspice is needed"
    lines = (BENCHES / bench).read_text().splitlines()
    enabled_ns, rise_ns = 5.05, 0.2
    start_ns = enabled_ns + first_edge_ns - 0.9 * rise_ns
    high_ns = period_ns / 2 - rise_ns
    standin = [f".subckt {cell} VDD VSS EN OUT", f"Vout OUT VSS pulse(0 1.2 {start_ns}n {rise_ns}n {rise_ns}n {high_ns}n {period_ns}n)", ".ends"]
    (folder / "deck.sp").write_text("\n".join([lines[0], ".param vdd=1.2", *standin, *lines[1:]]) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return measure.startup_columns(folder)


@pytest.mark.parametrize("first_edge_ns", [990.0, 1010.0], ids=["just_inside", "just_past"])
def test_pmos_deck_holds_a_slow_start_near_the_limit(tmp_path, first_edge_ns):
    columns = run_startup_deck(tmp_path, "pmos_startup.sp", "ring_pmos", first_edge_ns)
    assert measure.startup_delay_ns(*columns) == pytest.approx(first_edge_ns, abs=0.05)
    assert measure.early_period_error(*columns) == pytest.approx(0.0, abs=1e-4)


def test_pmos_deck_reads_a_ring_that_never_starts_as_late(tmp_path):
    columns = run_startup_deck(tmp_path, "pmos_startup.sp", "ring_pmos", 3000.0)
    assert measure.startup_delay_ns(*columns) == pytest.approx(2500.0, abs=1.0)
    with pytest.raises(measure.NotSettled, match="0 periods"):
        measure.early_period_error(*columns)


def test_nmos_deck_window_is_too_short_for_the_slow_ring(tmp_path):
    """The ring_nmos deck stops at 1105 ns, so six periods of 186 ns after a start at 400 ns do not fit and it reads late."""
    assert measure.startup_delay_ns(*run_startup_deck(tmp_path, "channel_startup.sp", "ring_nmos", 400.0)) > measure.LIMIT_NS


# MONITOR RECORD
CASES = Path(__file__).resolve().parent / "cases"


def write_monitor(folder, out_n_edges, out_p_edges, end, step=0.1e-9):
    """A monitor record with both outputs on one time axis; None gives an output that stays low."""
    time = square_wave([], end, step=step)[0]
    outputs = [square_wave(edges, end, step=step)[1] if edges else [0.0] * len(time) for edges in (out_n_edges, out_p_edges)]
    rows = ["time v(out_n) v(out_p) v(en) v(vdd)"]
    rows += [f"{t:.9e} {n:.6e} {p:.6e} {e:.6e} {VDD:.6e}" for t, n, p, e in zip(time, *outputs, enable_wave(time))]
    (folder / "startup.txt").write_text("\n".join(rows) + "\n")
    return folder


FAST = edges_from(20e-9, [15e-9] * 20)  # settled edge 15.18 ns after EN
SLOW = edges_from(100e-9, [45e-9] * 7)  # settled edge 95.18 ns after EN


@pytest.mark.parametrize("out_n, out_p, later", [(FAST, SLOW, "p"), (SLOW, FAST, "n")], ids=["p_later", "n_later"])
def test_monitor_reads_the_later_ring_in_either_order(tmp_path, out_n, out_p, later):
    figures = measure.monitor(write_monitor(tmp_path, out_n, out_p, 420e-9))
    earlier = "n" if later == "p" else "p"
    assert list(figures) == ["t_edge_ns", "t_edge_n_ns", "t_edge_p_ns", "early_period_error_n", "early_period_error_p"]
    assert figures["t_edge_ns"] == pytest.approx(95.18, abs=0.05)
    assert figures[f"t_edge_{later}_ns"] == pytest.approx(95.18, abs=0.05)
    assert figures[f"t_edge_{earlier}_ns"] == pytest.approx(15.18, abs=0.05)
    assert figures["early_period_error_n"] == pytest.approx(0.0, abs=0.005)
    assert figures["early_period_error_p"] == pytest.approx(0.0, abs=0.005)


def test_monitor_keeps_each_ring_its_own_early_figure(tmp_path):
    out_n = edges_from(20e-9, [15e-9 * 0.85] + [15e-9] * 20)
    out_p = edges_from(100e-9, [45e-9 * 1.1] + [45e-9] * 7)
    figures = measure.monitor(write_monitor(tmp_path, out_n, out_p, 470e-9))
    assert figures["early_period_error_n"] == pytest.approx(0.15, abs=0.005)
    assert figures["early_period_error_p"] == pytest.approx(0.1, abs=0.005)


UNSETTLED = {
    "one_edge": [20e-9],
    "silent": None,
    "short_reference": edges_from(20e-9, [10.5e-9] * 3 + [15e-9] * 3),  # a channel's early post would read 0.3
}


@pytest.mark.parametrize("kind", UNSETTLED)
@pytest.mark.parametrize("ring", ["n", "p"])
def test_ring_that_never_settles_reads_window_end_and_has_no_figures(tmp_path, ring, kind):
    out_n, out_p = (UNSETTLED[kind], FAST) if ring == "n" else (FAST, UNSETTLED[kind])
    figures = measure.monitor(write_monitor(tmp_path, out_n, out_p, 1105e-9, step=0.5e-9))
    other = "p" if ring == "n" else "n"
    assert figures["t_edge_ns"] == pytest.approx(1100.0, abs=0.5)
    assert list(figures) == ["t_edge_ns", f"t_edge_{other}_ns", f"early_period_error_{other}"]
    assert figures[f"t_edge_{other}_ns"] == pytest.approx(15.18, abs=0.6)  # 0.5 ns samples


def test_neither_ring_settling_reads_window_end_alone(tmp_path):
    assert measure.monitor(write_monitor(tmp_path, [20e-9], None, 1105e-9, step=0.5e-9)) == pytest.approx({"t_edge_ns": 1100.0}, abs=0.5)


@pytest.mark.parametrize("window_ns, passes", [(999.9, False), (1000.1, True)])
def test_monitor_window_against_the_limit(tmp_path, window_ns, passes):
    time = [0.0, 4.9e-9, 5.1e-9, 100e-9, 5e-9 + window_ns * 1e-9]
    rows = ["time v(out_n) v(out_p) v(en) v(vdd)"]
    rows += [f"{t:.12e} 0 0 {VDD if t > 5e-9 else 0.0} {VDD}" for t in time]
    (tmp_path / "startup.txt").write_text("\n".join(rows) + "\n")
    if passes:
        assert measure.monitor(tmp_path) == pytest.approx({"t_edge_ns": 1000.1}, abs=1e-6)
    else:
        with pytest.raises(measure.MeasureError, match="ring n: 0 periods.*; ring p: 0 periods.*999.9 ns that ends before"):
            measure.monitor(tmp_path)


def test_monitor_settled_ring_beside_a_short_window_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="ring p: .*ends before the 1000 ns limit"):
        measure.monitor(write_monitor(tmp_path, FAST, [20e-9], 420e-9))


def test_monitor_enable_that_never_rises_fails(tmp_path):
    write_monitor(tmp_path, FAST, SLOW, 420e-9)
    rows = (tmp_path / "startup.txt").read_text().splitlines()
    held = [rows[0]] + [" ".join(row.split()[:3] + ["0", row.split()[4]]) for row in rows[1:]]
    (tmp_path / "startup.txt").write_text("\n".join(held) + "\n")
    with pytest.raises(measure.MeasureError, match="enable"):
        measure.monitor(tmp_path)


def test_monitor_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such waveform file"):
        measure.monitor(tmp_path)


def test_monitor_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "startup_monitor_garbled.txt", tmp_path / "startup.txt")
    with pytest.raises(measure.MeasureError, match=":4: could not convert"):
        measure.monitor(tmp_path)


def test_monitor_refuses_a_channel_record(tmp_path):
    time, out = square_wave(FAST, 420e-9)
    write_columns(tmp_path, time, out, enable_wave(time), [VDD] * len(time))
    with pytest.raises(measure.MeasureError, match="columns time v\\(out\\) v\\(en\\) v\\(vdd\\), expected time v\\(out_n\\)"):
        measure.monitor(tmp_path)


def test_monitor_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    out_n = edges_from(20e-9, [15e-9 * 0.85] + [15e-9] * 20)
    write_monitor(tmp_path, out_n, SLOW, 420e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["monitor"]) == 0
    printed = capsys.readouterr()
    assert printed.err == ""
    figures = {name: float(value) for name, value in (line.split(" = ") for line in printed.out.splitlines())}
    assert list(figures) == ["t_edge_ns", "t_edge_n_ns", "t_edge_p_ns", "early_period_error_n", "early_period_error_p"]
    assert figures == pytest.approx({"t_edge_ns": 95.18, "t_edge_n_ns": 15.18, "t_edge_p_ns": 95.18,
                                     "early_period_error_n": 0.15, "early_period_error_p": 0.0}, abs=0.1)
    assert figures["early_period_error_n"] == pytest.approx(0.15, abs=0.005)


def test_monitor_post_prints_window_end_without_the_unsettled_ring(tmp_path, monkeypatch, capsys):
    write_monitor(tmp_path, FAST, [20e-9], 1105e-9, step=0.5e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["monitor"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["t_edge_ns", "t_edge_n_ns", "early_period_error_n"]
    assert lines[0].startswith("t_edge_ns = 1099.")


def test_monitor_post_fails_on_missing_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["monitor"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.startswith("error: monitor: ") and "no such waveform file" in printed.err


# MONITOR DECK
def pulse(first_edge_ns, period_ns):
    """A pulse train whose first 90 % crossing comes first_edge_ns after EN crosses half the supply (5.05 ns)."""
    rise_ns = 0.2
    return f"pulse(0 1.2 {5.05 + first_edge_ns - 0.9 * rise_ns}n {rise_ns}n {rise_ns}n {period_ns / 2 - rise_ns}n {period_ns}n)"


def pwl_train(edges_ns, end_ns):
    """A pulse train with the given 90 % crossings after EN, each high for half of the period that follows it."""
    rise_ns, points = 0.2, ["0 0"]
    periods = [later - earlier for earlier, later in zip(edges_ns, edges_ns[1:])]
    for edge, period in zip(edges_ns, periods + periods[-1:]):
        start = 5.05 + edge - 0.9 * rise_ns
        fall = start + period / 2
        points += [f"{start}n 0", f"{start + rise_ns}n 1.2", f"{fall}n 1.2", f"{fall + rise_ns}n 0"]
    points.append(f"{end_ns}n 0")
    return f"pwl({' '.join(points)})"


def run_monitor_deck(folder, out_n, out_p):
    """benches/startup.sp around a stand-in ring_monitor whose outputs are the given sources."""
    assert shutil.which("ngspice"), "ngspice is needed"
    lines = (BENCHES / "startup.sp").read_text().splitlines()
    standin = [".subckt ring_monitor VDD VSS EN_N EN_P OUT_N OUT_P", f"Vn OUT_N VSS {out_n}", f"Vp OUT_P VSS {out_p}", ".ends"]
    (folder / "deck.sp").write_text("\n".join([lines[0], ".param vdd=1.2", *standin, *lines[1:]]) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in (done.stdout + done.stderr).lower(), done.stdout + done.stderr
    time = measure.read_wrdata(folder / "startup.txt", ["v(out_n)", "v(out_p)", "v(en)", "v(vdd)"])[0]
    return (time[-1] - 5.05e-9) * 1e9, measure.monitor(folder)


@pytest.mark.parametrize("slower", ["n", "p"])
def test_deck_stops_at_the_seventh_edge_of_the_slower_ring(tmp_path, slower):
    fast, slow = pulse(15.0, 15.0), pulse(95.0, 45.0)
    end_ns, figures = run_monitor_deck(tmp_path, *((slow, fast) if slower == "n" else (fast, slow)))
    assert 95.0 + 6 * 45.0 <= end_ns <= 95.0 + 6 * 45.0 + 0.1
    assert figures["t_edge_ns"] == pytest.approx(95.0, abs=0.01)
    assert figures[f"t_edge_{slower}_ns"] == pytest.approx(95.0, abs=0.01)
    assert figures[f"t_edge_{'p' if slower == 'n' else 'n'}_ns"] == pytest.approx(15.0, abs=0.01)
    assert len(figures) == 5


@pytest.mark.parametrize("slower", ["n", "p"])
def test_deck_waits_for_seven_edges_after_a_late_settled_edge(tmp_path, slower):
    """A first period 30 % short moves the settled edge to the second, so the deck needs an eighth edge."""
    slow_edges = edges_from(95.0, [45.0 * 0.7] + [45.0] * 8)
    fast, slow = pulse(15.0, 15.0), pwl_train(slow_edges, 3000.0)
    end_ns, figures = run_monitor_deck(tmp_path, *((slow, fast) if slower == "n" else (fast, slow)))
    assert slow_edges[7] <= end_ns <= slow_edges[7] + 0.1
    assert figures["t_edge_ns"] == pytest.approx(slow_edges[1], abs=0.01)
    assert figures[f"early_period_error_{slower}"] == pytest.approx(0.3, abs=0.001)


@pytest.mark.parametrize("first_edge_ns", [990.0, 1010.0], ids=["just_inside", "just_past"])
def test_deck_holds_a_slow_start_near_the_limit(tmp_path, first_edge_ns):
    end_ns, figures = run_monitor_deck(tmp_path, pulse(15.0, 15.0), pulse(first_edge_ns, 186.0))
    if first_edge_ns < measure.LIMIT_NS:
        assert end_ns == pytest.approx(first_edge_ns + 6 * 186.0, abs=0.1)
        assert figures["t_edge_ns"] == pytest.approx(first_edge_ns, abs=0.01)
        assert figures["early_period_error_p"] == pytest.approx(0.0, abs=1e-4)
    else:
        assert 1000.1 <= end_ns <= 1000.2
        assert figures["t_edge_ns"] == pytest.approx(end_ns, abs=1e-6)
        assert "t_edge_p_ns" not in figures and "early_period_error_p" not in figures


@pytest.mark.parametrize("silent", ["n", "p"])
def test_deck_stops_soon_after_the_limit_for_an_output_that_never_starts(tmp_path, silent):
    running = pulse(15.0, 15.0)
    end_ns, figures = run_monitor_deck(tmp_path, *(("dc 0", running) if silent == "n" else (running, "dc 0")))
    assert 1000.1 <= end_ns <= 1000.2
    assert figures["t_edge_ns"] == pytest.approx(end_ns, abs=1e-6)
    other = "p" if silent == "n" else "n"
    assert list(figures) == ["t_edge_ns", f"t_edge_{other}_ns", f"early_period_error_{other}"]


@pytest.mark.parametrize("stuck", ["n", "p"])
def test_deck_runs_to_the_cap_for_an_output_that_never_settles(tmp_path, stuck):
    """One edge and then high for good: the ring is not silent, so only the cap ends the run."""
    running, single = pulse(15.0, 15.0), "pwl(0 0 24.87n 0 25.07n 1.2)"
    end_ns, figures = run_monitor_deck(tmp_path, *((single, running) if stuck == "n" else (running, single)))
    assert end_ns == pytest.approx(2505.0 - 5.05, abs=0.1)
    assert figures["t_edge_ns"] == pytest.approx(end_ns, abs=1e-6)
    assert f"t_edge_{stuck}_ns" not in figures and f"early_period_error_{stuck}" not in figures


def test_deck_reads_the_slow_crossing_start(tmp_path):
    """Design review R18: at ss, -40 C and 1.08 V ring_pmos starts at 353 ns with a 247.6 ns period, and its seventh
    edge comes near 1839 ns, inside the cap."""
    end_ns, figures = run_monitor_deck(tmp_path, pulse(140.0, 134.4), pulse(353.0, 247.6))
    assert end_ns == pytest.approx(353.0 + 6 * 247.6, abs=0.1)
    assert figures["t_edge_ns"] == pytest.approx(353.0, abs=0.01)
