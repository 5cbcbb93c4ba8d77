import json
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
    assert drive.main(["stop", "tag", "--runs", str(tmp_path), "--sweep", "phase=0,0.5"]) == 0
    assert seen == [{"phase": "0"}, {"phase": "0.5"}]
    assert capsys.readouterr().out.splitlines()[-1] == "figure: 1 (tt_27_1.2 phase=0) to 1 (tt_27_1.2 phase=0.5)"


def test_failed_run_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setattr(drive, "run", lambda job: dict(fake_run(job), error="broken"))
    assert drive.main(["standby", "tag", "--runs", str(tmp_path)]) == 1


# STOP DECK ON A STAND-IN CHANNEL
# OUT is a 20 ns square wave up to 191 ns and a written pattern after it; d follows EN through an RC.
STAND_IN = """.subckt ring_nmos vdd vss en out
Vosc osc 0 pulse(0 1.2 0 100p 100p 9.9n 20n)
Vlate late 0 pwl({late})
Rd en d {rd}
Cd d 0 1p
Bout out 0 V = (time < 191e-9 ? v(osc) : v(late)) * {gate}
Rvr vr 0 1k
Rtap tapb 0 1k
Rls ls 0 1k
.ends ring_nmos
"""


def stop(tmp_path, monkeypatch, phase, late="0 0 1u 0", rd="35k", gate="(v(d) > 0.6 ? 1 : 0)", tafter="250n"):
    text = STAND_IN.format(late=late, rd=rd, gate=gate)
    monkeypatch.setattr(drive, "netlist", lambda table, scope: text)
    tmp_path.mkdir(exist_ok=True)
    job = ("stop", ("tt", 27, VDD), None, tmp_path / "run", None, "all", {"phase": phase, "tafter": tafter},
           drive.simulator(tmp_path), "klu")
    return drive.run(job)


def pulse(start, width):
    return f"{start}n 0 {start + 0.1}n 1.2 {start + width}n 1.2 {start + width + 0.1}n 0"


def test_stop_reads_settled_period_and_phase(tmp_path, monkeypatch):
    figures = stop(tmp_path, monkeypatch, "0.25")
    assert figures["period_ns"] == pytest.approx(20.0, abs=0.01)
    assert figures["high_ns"] == pytest.approx(10.0, abs=0.01)
    assert figures["phase_run"] == pytest.approx(0.25, abs=0.005)


def test_pulse_in_progress_is_whole(tmp_path, monkeypatch):
    figures = stop(tmp_path, monkeypatch, "0.25")
    assert "error" not in figures
    assert figures["pulses"] == 1 and figures["narrowest"] == pytest.approx(1.0, abs=0.01)
    assert figures["edges_closed"] == 0


@pytest.mark.parametrize("pattern", [(2, 8), (8, 2)])
def test_narrowest_of_unequal_pulses_in_either_order(tmp_path, monkeypatch, pattern):
    first, second = pattern
    late = f"0 0 {pulse(192, first)} {pulse(205, second)}"
    figures = stop(tmp_path, monkeypatch, "0.55", late=late)
    assert figures["pulses"] == 2
    assert figures["narrowest"] == pytest.approx(0.2, abs=0.02)


def test_pulse_cut_by_the_gate(tmp_path, monkeypatch):
    late = f"0 0 {pulse(200, 15)}"
    figures = stop(tmp_path, monkeypatch, "0.55", late=late, rd="20k")
    assert figures["close_ns"] == pytest.approx(13.86, abs=0.1)
    assert figures["narrowest"] == pytest.approx((191.05 + figures["close_ns"] - 200.05) / 10, abs=0.01)


def test_edges_after_the_gate_closed_are_counted(tmp_path, monkeypatch):
    late = f"0 0 {pulse(220, 10)} {pulse(240, 10)}"
    figures = stop(tmp_path, monkeypatch, "0.55", late=late, gate="1", tafter="70n")
    assert figures["edges_closed"] == 4


def test_no_pulse_after_enable_prints_no_narrowest(tmp_path, monkeypatch):
    figures = stop(tmp_path, monkeypatch, "0.55")
    assert figures["pulses"] == 0 and "narrowest" not in figures
    assert "error" not in figures


def test_release_that_never_falls_fails(tmp_path, monkeypatch):
    figures = stop(tmp_path, monkeypatch, "0.25", rd="1e9", gate="1")
    assert "error" in figures


def test_output_high_at_the_end_fails(tmp_path, monkeypatch):
    late = "0 0 220n 0 220.1n 1.2"
    figures = stop(tmp_path, monkeypatch, "0.55", late=late, gate="1", tafter="70n")
    assert "error" in figures


@pytest.mark.parametrize("pattern", [(1, 3), (3, 1)])
def test_narrowest_low_gap_of_unequal_gaps_in_either_order(tmp_path, monkeypatch, pattern):
    first, second = pattern
    # the first gap, after the last square-wave pulse, is 2 ns
    late = f"0 0 {pulse(192, 2)} {pulse(194 + first, 2)} {pulse(196 + first + second, 2)}"
    figures = stop(tmp_path, monkeypatch, "0.55", late=late)
    assert figures["pulses"] == 3 and figures["gaps"] == 3
    assert figures["narrowest_gap"] == pytest.approx(0.1, abs=0.01)


def test_gap_before_enable_falls_does_not_count(tmp_path, monkeypatch):
    figures = stop(tmp_path, monkeypatch, "0.25")
    assert figures["gaps"] == 0 and "narrowest_gap" not in figures


@pytest.mark.parametrize("text", [None, "{not json"])
def test_remeasure_without_a_readable_record_fails(tmp_path, capsys, text):
    if text is not None:
        (tmp_path / "old").mkdir()
        (tmp_path / "old" / "results.json").write_text(text)
    assert drive.main(["startup", "old", "--runs", str(tmp_path), "--remeasure"]) == 1
    assert "can't read the record" in capsys.readouterr().err
