import json
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))
import drive  # noqa: E402
from ring_monitor import measure  # noqa: E402

VDD = 1.2
STEP = 0.05e-9


# WAVEFORM FILES
def write(path, names, rows):
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def square(t, first, period):
    if t < first:
        return 0.0
    return VDD if (t - first) % period < period / 2 else 0.0


def startup_folder(folder, edges=12, release=80e-9, end=400e-9, period=20e-9):
    """EN at 10 ns, VR up at once to 0.7 V and to 0.8 V at the release, OUT running from the release."""
    times = [index * STEP for index in range(int(end / STEP) + 1)]
    last = release + 1e-9 + (edges - 0.5) * period
    out = [square(t, release + 1e-9, period) if t < last else 0.0 for t in times]
    enable = [VDD if t >= 10e-9 else 0.0 for t in times]
    rail = [0.0 if t < 10e-9 else 0.7 if t < release else 0.8 for t in times]
    d = [VDD if t >= release else 0.0 for t in times]
    write(folder / "startup.txt", ["v(out)", "v(en)", "v(vdd)"], [(t, o, e, VDD) for t, o, e in zip(times, out, enable)])
    write(folder / "nodes.txt", ["v(xdut.vr)", "v(xdut.d)", "v(xdut.tapb)", "v(xdut.hg)"],
          [(t, r, x, 0.0, e) for t, r, x, e in zip(times, rail, d, enable)])
    return folder


# STUDY FIGURES
def test_release_rail_and_period(tmp_path):
    figures = drive.study_figures(startup_folder(tmp_path))
    assert figures["t_release_ns"] == pytest.approx(70.0, abs=0.06)
    assert figures["vr_held_v"] == pytest.approx(0.7)
    assert figures["vr_release_v"] == pytest.approx(0.8)
    assert figures["t_rail_ns"] == pytest.approx(0.0, abs=0.06)
    assert figures["settled_period_ns"] == pytest.approx(20.0, abs=0.01)


def test_four_edges_give_a_period(tmp_path):
    assert drive.study_figures(startup_folder(tmp_path, edges=4))["settled_period_ns"] == pytest.approx(20.0, abs=0.01)


def test_three_edges_give_no_period(tmp_path):
    with pytest.raises(measure.MeasureError, match="3 OUT edges"):
        drive.study_figures(startup_folder(tmp_path, edges=3))


def test_release_that_never_comes_fails(tmp_path):
    startup_folder(tmp_path, release=500e-9)
    with pytest.raises(measure.MeasureError, match="d never crosses"):
        drive.study_figures(tmp_path)


def test_missing_node_file_fails(tmp_path):
    (startup_folder(tmp_path) / "nodes.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no such waveform file"):
        drive.study_figures(tmp_path)


def test_garbled_node_file_fails(tmp_path):
    path = startup_folder(tmp_path) / "nodes.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(measure.MeasureError):
        drive.study_figures(tmp_path)


# RESULTS
def result(folder, **extra):
    return {"bench": "startup", "process": "tt", "temp": 27, "vdd": VDD, "seed": None, "folder": str(folder), **extra}


def test_measured_run_takes_the_sign_off_figures(tmp_path):
    figures = drive.measured(result(startup_folder(tmp_path, edges=14, end=500e-9)))
    assert "error" not in figures
    assert figures["t_edge_ns"] == pytest.approx(measure.startup(tmp_path)["t_edge_ns"])
    assert figures["early_period_error"] == pytest.approx(measure.startup(tmp_path)["early_period_error"])


def test_stopped_ring_is_an_error_and_keeps_the_study_figures(tmp_path):
    figures = drive.measured(result(startup_folder(tmp_path, edges=4)))
    assert "error" in figures
    assert figures["t_release_ns"] == pytest.approx(70.0, abs=0.06)


def test_ngspice_failure_is_an_error(tmp_path):
    figures = drive.measured(result(startup_folder(tmp_path, edges=14, end=500e-9), ngspice="failed"))
    assert figures["error"].startswith("ngspice failed")


def test_measuring_again_drops_old_figures(tmp_path):
    old = result(tmp_path, t_edge_ns=1.0, error="old")
    figures = drive.measured(old)
    assert "t_edge_ns" not in figures
    assert "no such waveform file" in figures["error"]


@pytest.mark.parametrize("values", [(2.0, 3.0), (3.0, 2.0)])
def test_summary_names_least_and_greatest(values):
    runs = [{"process": process, "temp": 27, "vdd": VDD, "seed": None, "figure": value}
            for process, value in zip(("ss", "ff"), values)]
    least = "ss" if values[0] < values[1] else "ff"
    greatest = "ff" if least == "ss" else "ss"
    assert drive.summary(runs) == [f"figure: 2 ({least}_27_1.2) to 3 ({greatest}_27_1.2)"]


def test_unknown_deck_parameter_fails():
    with pytest.raises(SystemExit, match="no parameter nothing"):
        drive.deck("startup", {"nothing": "1"})


def test_table_setting():
    table = drive.channel(["header=Size(18, 3.6, 4)", "bleeder=None"])
    assert table.header == drive.Size(18, 3.6, 4) and table.bleeder is None


# RUN FOLDERS
def fake_run(job):
    bench, (process, temp, vdd), seed, folder, *_ = job
    folder.mkdir(parents=True)
    return {"bench": bench, "process": process, "temp": temp, "vdd": vdd, "seed": seed, **job[6], "folder": str(folder),
            "figure": 1.0}


def test_existing_run_is_kept_without_force(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(drive, "run", fake_run)
    (tmp_path / "tag").mkdir()
    (tmp_path / "tag" / "results.json").write_text("old")
    assert drive.main(["standby", "tag", "--runs", str(tmp_path)]) == 1
    assert "--force" in capsys.readouterr().err
    assert (tmp_path / "tag" / "results.json").read_text() == "old"


def test_force_replaces_a_run_and_records_the_command(tmp_path, monkeypatch):
    monkeypatch.setattr(drive, "run", fake_run)
    (tmp_path / "tag").mkdir()
    (tmp_path / "tag" / "stale").write_text("old")
    argv = ["standby", "tag", "--runs", str(tmp_path), "--force", "--corner", "ss,-40,1.08"]
    assert drive.main(argv) == 0
    assert not (tmp_path / "tag" / "stale").exists()
    record = json.loads((tmp_path / "tag" / "results.json").read_text())
    assert record["command"]["line"].endswith("drive.py standby tag --runs " + str(tmp_path) + " --force --corner ss,-40,1.08")
    assert record["results"][0]["process"] == "ss"


def test_runs_default_to_the_build_folder():
    assert drive.RUNS == Path(__file__).resolve().parent.parent / "build" / "study"


def test_sweep_makes_one_run_per_value(tmp_path, monkeypatch, capsys):
    seen = []
    monkeypatch.setattr(drive, "run", lambda job: seen.append(job[6]) or fake_run(job))
    assert drive.main(["stop", "tag", "--runs", str(tmp_path), "--sweep", "first=0,0.5"]) == 0
    assert seen == [{"first": "0"}, {"first": "0.5"}]
    assert capsys.readouterr().out.splitlines()[-1] == "figure: 1 (tt_27_1.2 first=0) to 1 (tt_27_1.2 first=0.5)"


def test_channel_option_turns_the_deck_and_netlist_to_the_cell(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(drive, "run", lambda job: seen.append(job[4]) or fake_run(job))
    assert drive.main(["stop", "tag", "--runs", str(tmp_path), "--channel", "ring_pmos"]) == 0
    assert [table.name for table in seen] == ["ring_pmos"]
    title, rest = drive.deck("stop", {}, "ring_pmos")
    assert title.startswith("* ring_pmos") and "ring_nmos" not in rest
    assert re.search(r"(?m)^XDUT .* ring_pmos$", rest)
    assert ".include ring_pmos.spi" in drive.header("tt", 27, VDD, None, "klu", "ring_pmos")


def test_failed_run_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(drive, "run", lambda job: dict(fake_run(job), error="broken"))
    assert drive.main(["standby", "tag", "--runs", str(tmp_path)]) == 1


# STOP DECK ON A STAND-IN CHANNEL
# OUT is a 20 ns square wave, high for 10 ns between mid-supply crossings and rising at 30.05 ns and every 20 ns
# after, so the reference rise is at 50.05 ns. ls rises 0.2 ns before OUT, and lsx falls 0.4 ns before OUT rises
# and rises 0.2 ns after OUT falls. run falls once the EN edge, delayed by a line, has arrived, and with free=0
# only while lsx is high, as the run latch does. It can't fall before the time opens. Once run is low, the
# written pattern extra drives OUT.
STAND_IN = """.subckt ring_nmos vdd vss en out
Vosc osc 0 {oscillator}
Vls ls 0 pulse(0 1.2 29.8n 100p 100p 9.9n 20n)
Vlsx lsx 0 pulse(1.2 0 29.6n 100p 100p 10.5n 20n)
Tdelay en 0 late 0 z0=50 td={delay}
Rlate late 0 50
Bclear 0 held I = (time > {opens} && v(late) < 0.6 && ({free} > 0 || v(lsx) > 0.6) && v(held) < 1.2) ? 1m : 0
Chold held 0 10f
Rhold held 0 1e12
Brun run 0 V = v(held) < 0.6 ? 1.2 : 0
Vextra extra 0 pwl({extra})
Bout out 0 V = v(osc) * (v(held) < 0.6 ? 1 : 0) + v(extra) * (v(held) > 0.6 ? 1 : 0)
.ends ring_nmos
"""
SQUARE = "pulse(0 1.2 30n 100p 100p 9.9n 20n)"


def stop(tmp_path, monkeypatch, first, count=1, step=0.1, oscillator=SQUARE, delay="1p", free=0, extra="0 0 1u 0",
         opens="40n"):
    text = STAND_IN.format(oscillator=oscillator, delay=delay, free=free, extra=extra, opens=opens)
    monkeypatch.setattr(drive, "netlist", lambda table, scope: text)
    tmp_path.mkdir(exist_ok=True)
    params = {"first": first, "count": count, "step": step}
    job = ("stop", ("tt", 27, VDD), None, tmp_path / "run", drive.sizing.RING_NMOS, "all", params,
           drive.simulator(tmp_path), "klu")
    return drive.run(job)


def pulses(start, *widths_and_gaps):
    """PWL points of OUT pulses from start (ns): width, gap, width, ... with 0.1 ns edges."""
    points, time, high = [], start, True
    for length in widths_and_gaps:
        level, other = (0, 1.2) if high else (1.2, 0)
        points += [f"{time}n {level}", f"{time + 0.1}n {other}"]
        time += length
        high = not high
    points += [f"{time}n 1.2", f"{time + 0.1}n 0"]
    return "0 0 " + " ".join(points)


def test_stop_reads_period_latch_inputs_and_gate(tmp_path, monkeypatch):
    figures = stop(tmp_path, monkeypatch, 0.25)
    assert "error" not in figures
    assert figures["period_ns"] == pytest.approx(20.0, abs=0.01)
    assert figures["high_ns"] == pytest.approx(10.0, abs=0.01)
    assert figures["lsx_fall_phase"] == pytest.approx(-0.02, abs=0.001)
    assert figures["lsx_rise_phase"] == pytest.approx(0.51, abs=0.001)
    assert figures["gate_ns"] == pytest.approx(0.2, abs=0.01)


def test_pulse_in_progress_is_whole_and_closes_on_lsx(tmp_path, monkeypatch):
    figures = stop(tmp_path, monkeypatch, 0.25)
    (phase,) = figures["phases"]
    assert phase["phase"] == pytest.approx(0.25, abs=0.001)
    assert phase["pulses"] == 1 and phase["narrowest"] == pytest.approx(1.0, abs=0.005)
    assert phase["close_ns"] == pytest.approx(60.25 - 55.05, abs=0.05)
    assert phase["edges"] == 0 and phase["gaps"] == 0 and "narrowest_gap" not in phase
    assert figures["narrowest"] == pytest.approx(1.0, abs=0.005) and figures["edges_closed"] == 0


def test_every_phase_of_the_row_is_run(tmp_path, monkeypatch):
    figures = stop(tmp_path, monkeypatch, 0.25, count=2, step=0.5)
    assert [round(phase["phase"], 3) for phase in figures["phases"]] == [0.25, 0.75]
    assert [phase["pulses"] for phase in figures["phases"]] == [1, 0]
    assert figures["phases_run"] == 2
    assert figures["close_min_ns"] == pytest.approx(0.0, abs=0.05)
    assert figures["close_max_ns"] == pytest.approx(5.2, abs=0.05)


@pytest.mark.parametrize("delay, narrowest", [("14n", 0.3), ("30n", 0.1)])
def test_narrowest_cut_of_two_phases_in_either_order(tmp_path, monkeypatch, delay, narrowest):
    # EN falls at 59.05 and 61.05 ns. A 14 ns line closes at 73.05 and 75.05 ns (0.3, then 0.5); a 30 ns line
    # closes at 89.05 ns in a low time after a whole pulse and at 91.05 ns, 1 ns into the next one (1, then 0.1).
    figures = stop(tmp_path, monkeypatch, 0.45, count=2, step=0.1, delay=delay, free=1)
    widths = [phase["narrowest"] for phase in figures["phases"]]
    assert widths == sorted(widths, reverse=(narrowest == 0.1))
    assert figures["narrowest"] == pytest.approx(narrowest, abs=0.005)


def test_edges_after_the_close_are_counted(tmp_path, monkeypatch):
    figures = stop(tmp_path, monkeypatch, 0.75, extra=pulses(67, 1, 1, 1))
    assert figures["phases"][0]["edges"] == 4 and figures["edges_closed"] == 4


@pytest.mark.parametrize("gaps", [(1, 3), (3, 1)])
def test_narrowest_low_gap_of_unequal_gaps_in_either_order(tmp_path, monkeypatch, gaps):
    # The first gap runs from the last square-wave fall, 60.05 ns, to 67.05 ns.
    figures = stop(tmp_path, monkeypatch, 0.75, extra=pulses(67, 1, gaps[0], 1, gaps[1], 1))
    phase = figures["phases"][0]
    assert phase["pulses"] == 3 and phase["gaps"] == 3
    assert phase["narrowest"] == pytest.approx(0.1, abs=0.005)
    assert figures["narrowest_gap"] == pytest.approx(0.1, abs=0.005)


def test_no_pulse_after_enable_prints_no_narrowest(tmp_path, monkeypatch):
    figures = stop(tmp_path, monkeypatch, 0.75)
    assert "error" not in figures
    assert figures["phases"][0]["pulses"] == 0 and "narrowest" not in figures


def kinked(end=300):
    """The square wave with edges that pass mid-supply within 2 ps and then creep over 5 ns, so the two samples
    after a crossing do not lie on the line through it. Both crossings are 0.82 ps later than in the square wave."""
    points = ["0 0"]
    for start in range(30, end, 20):
        points += [f"{start + 0.049}n 0", f"{start + 0.051}n 0.66", f"{start + 5}n 1.2",
                   f"{start + 10.049}n 1.2", f"{start + 10.051}n 0.54", f"{start + 15}n 0"]
    return "pwl(" + " ".join(points) + ")"


@pytest.mark.parametrize("phase, extra, figure, value", [(0.25, "0 0 1u 0", "narrowest", 1.0),
                                                         (0.75, pulses(67, 1), "narrowest_gap", 0.7)],
                         ids=["pulse", "gap"])
def test_edge_within_one_sample_of_the_start(tmp_path, monkeypatch, phase, extra, figure, value):
    # At 0.25 the pulse in progress rose at 50.05 ns, just after the last low sample before EN. At 0.75 the gap
    # runs from the fall at 60.05 ns, just after the last high sample before it, to the written rise at 67.05 ns.
    figures = stop(tmp_path, monkeypatch, phase, oscillator=kinked(), extra=extra)
    assert "error" not in figures
    assert figures[figure] == pytest.approx(value, abs=0.005)


@pytest.mark.parametrize("shift", [-0.3, 0.3])
def test_close_either_side_of_two_periods(tmp_path, monkeypatch, shift):
    # EN falls at 65.05 ns and a free close follows it by the line. At the limit the run goes on for the margin and
    # one high time after the close, so both edges of a written pulse half a nanosecond before that end count.
    close = 65.05 + 40 + shift
    figures = stop(tmp_path, monkeypatch, 0.75, delay=f"{40 + shift}n", free=1, opens="45n",
                   extra=pulses(close + 10.5, 0.2))
    if shift < 0:
        assert "error" not in figures
        assert figures["phases"][0]["close_ns"] == pytest.approx(40 + shift, abs=0.05)
        assert figures["edges_closed"] == 2
    else:
        assert "error" in figures and "phases" not in figures


@pytest.mark.parametrize("case", [{"opens": "1u"}, {"oscillator": "0"}, {"extra": "0 0 70n 0 70.1n 1.2"}])
def test_stop_that_cannot_be_measured_is_an_error(tmp_path, monkeypatch, case):
    figures = stop(tmp_path, monkeypatch, 0.75, **case)
    assert "error" in figures and "narrowest" not in figures


@pytest.mark.parametrize("text", [None, "{not json"])
def test_remeasure_without_a_readable_record_fails(tmp_path, capsys, text):
    if text is not None:
        (tmp_path / "old").mkdir()
        (tmp_path / "old" / "results.json").write_text(text)
    assert drive.main(["startup", "old", "--runs", str(tmp_path), "--remeasure"]) == 1
    assert "can't read the record" in capsys.readouterr().err
