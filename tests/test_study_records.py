import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))
import edge_charge  # noqa: E402
import periods  # noqa: E402

VDD = 1.2
STEP = 0.02e-9


def square(time, first, period):
    phase = (time - first) % period
    return np.where((time >= first) & (phase < period / 2), VDD, 0.0)


def pulses(time, starts, charge, samples=20):
    """Current pulses of the given charge, each held for a number of samples from its start, so that the
    trapezoidal integral of each is exactly that charge."""
    current = np.zeros_like(time)
    for start in starts:
        first = np.searchsorted(time, start)
        current[first:first + samples] += charge / (samples * STEP)
    return current


def values(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# MONITOR RECORD
def monitor_record(folder, period_n, period_p, mean=16e-6, end=1100e-9):
    time = np.arange(0, end, STEP)
    out_n, out_p = square(time, 100e-9, period_n), square(time, 150e-9, period_p)
    columns = np.column_stack([time, out_n, out_p, -np.full_like(time, mean)])
    np.savetxt(folder / "long.txt", columns, header="time v(out_n) v(out_p) i(vdd)", comments="")


@pytest.mark.parametrize("period_n, period_p", [(30e-9, 50e-9), (50e-9, 30e-9)])
def test_periods_of_a_known_record_in_either_order(tmp_path, capsys, period_n, period_p):
    monitor_record(tmp_path, period_n, period_p)
    periods.main(tmp_path)
    figures = values(capsys.readouterr().out)
    assert figures["settled_freq_n_mhz"] == pytest.approx(1e-6 / period_n, rel=1e-4)
    assert figures["settled_freq_p_mhz"] == pytest.approx(1e-6 / period_p, rel=1e-4)
    assert figures["first_period_error_n"] == pytest.approx(0.0, abs=1e-4)
    assert figures["idd_long_ua"] == pytest.approx(16.0, rel=1e-6)
    assert figures["idd_period_low_ua"] == pytest.approx(16.0, rel=1e-6)


def test_long_current_takes_twenty_periods_of_the_slower_ring(tmp_path, capsys):
    """ring_pmos rises at 150 ns and every 50 ns, so twenty periods after its first end at 1200 ns, where the current
    doubles. The window holds 32 whole periods of ring_nmos (rises every 30 ns from 100 ns)."""
    time = np.arange(0, 1400e-9, STEP)
    current = np.where(time < 1200e-9, 16e-6, 32e-6)
    columns = np.column_stack([time, square(time, 100e-9, 30e-9), square(time, 150e-9, 50e-9), -current])
    np.savetxt(tmp_path / "long.txt", columns, header="time v(out_n) v(out_p) i(vdd)", comments="")
    periods.main(tmp_path)
    figures = values(capsys.readouterr().out)
    assert figures["idd_long_periods"] == 20
    assert figures["idd_long_fast_periods"] == 32
    assert figures["idd_long_ua"] == pytest.approx(16.0, rel=1e-4)
    assert figures["idd_period_high_ua"] == pytest.approx(32.0, rel=1e-4)


def test_long_first_period_is_reported(tmp_path, capsys):
    """OUT_P rises at 150, 210 and then every 50 ns: its first period is 20 % long."""
    time = np.arange(0, 1100e-9, STEP)
    out_p = np.where(time < 210e-9, square(time, 150e-9, 60e-9), square(time, 210e-9, 50e-9))
    columns = np.column_stack([time, square(time, 100e-9, 30e-9), out_p, -np.full_like(time, 16e-6)])
    np.savetxt(tmp_path / "long.txt", columns, header="time v(out_n) v(out_p) i(vdd)", comments="")
    periods.main(tmp_path)
    assert values(capsys.readouterr().out)["first_period_error_p"] == pytest.approx(0.2, abs=1e-3)


def test_record_with_a_silent_ring_fails(tmp_path):
    monitor_record(tmp_path, 30e-9, 5000e-9)
    with pytest.raises(SystemExit, match="fewer than four rises"):
        periods.main(tmp_path)


def test_missing_monitor_record_fails(tmp_path):
    with pytest.raises(OSError):
        periods.main(tmp_path)


def test_garbled_monitor_record_fails(tmp_path):
    (tmp_path / "long.txt").write_text("time v(out_n) v(out_p) i(vdd)\n0 0 0 x\n")
    with pytest.raises(ValueError):
        periods.main(tmp_path)


# CHANNEL RECORD
def channel_record(folder, period=30e-9, charge=50e-15, mean=9e-6):
    time = np.arange(0, 1000e-9, STEP)
    out = square(time, 100e-9, period)
    rises = np.arange(100e-9, 1000e-9, period)
    current = mean + pulses(time, rises + 2e-9, charge)
    np.savetxt(folder / "record.txt", np.column_stack([time, -current, out]), header="time i(vdd) v(out)",
               comments="")


def test_edge_charge_of_known_pulses(tmp_path, capsys):
    """50 fC in 0.4 ns, 2 ns after each rise of a 30 ns period: the cumulative charge swings by 50 fC less the
    pulse's share of the mean during the pulse, a rise holds 50 fC less the mean share over 8 ns, and a 50 ns
    window holds one or two pulses against 1.667 of them."""
    channel_record(tmp_path)
    edge_charge.main(50.0, tmp_path)
    figures = values(capsys.readouterr().out)
    assert figures["period_ns"] == pytest.approx(30.0, rel=1e-4)
    assert figures["idd_ua"] == pytest.approx(9.0 + 50e-15 / 30e-9 * 1e6, rel=0.01)
    assert figures["charge_swing_fc"] == pytest.approx(50.0 * (1 - (20 * STEP * 1e9) / 30), rel=0.01)
    assert figures["rise_charge_fc"] == pytest.approx(50.0 * (1 - 8 / 30), rel=0.01)
    assert figures["fall_charge_fc"] == pytest.approx(-50.0 * 8 / 30, rel=0.01)
    assert figures["window_error_low_ua"] == pytest.approx(-50e-15 * (2 / 3) / 50e-9 * 1e6, rel=0.02)
    assert figures["window_error_high_ua"] == pytest.approx(50e-15 * (1 / 3) / 50e-9 * 1e6, rel=0.02)


def test_channel_record_without_rises_fails(tmp_path):
    time = np.arange(0, 1000e-9, STEP)
    np.savetxt(tmp_path / "record.txt", np.column_stack([time, -np.full_like(time, 9e-6), 0 * time]),
               header="time i(vdd) v(out)", comments="")
    with pytest.raises(SystemExit, match="fewer than four"):
        edge_charge.main(50.0, tmp_path)


def test_missing_channel_record_fails(tmp_path):
    with pytest.raises(OSError):
        edge_charge.main(50.0, tmp_path)
