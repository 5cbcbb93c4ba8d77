import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))
import budget_projection as projection  # noqa: E402

# The schematic figures of the run sch_pmos_startup, the only run that the projection reads.
RUNS = Path(__file__).resolve().parent / "cases" / "budget_runs"
RECORD = json.loads((RUNS / "sch_pmos_startup" / "results.json").read_text())
SLOW = {"tt_m40", "ss_m40", "ff_m40", "sf_m40", "fs_m40", "ss_27"}

# Design study of the PMOS-weighted channel, Budget of the monitor
ITEMS = {"oscillation, 15 corners": 1350, "oscillation, 40 samples": 3550, "start-up, 15 corners": 1245,
         "skew and swapped outputs, 4 runs": 357, "feedback open, start-up at tt_27": 296, "stop benches": 170,
         "layout faults and rebuilds": 71, "DRC, LVS, PEX": 67, "standby": 2}
LEVERS = [9151, 7364, 7107, 6331, 5458, 4586]


def project(tmp_path, capsys, record=None, text=None):
    folder = tmp_path / "runs" / "sch_pmos_startup"
    folder.mkdir(parents=True)
    if record is not None or text is not None:
        (folder / "results.json").write_text(json.dumps(record) if text is None else text)
    code = projection.main(["--runs", str(tmp_path / "runs")])
    out, err = capsys.readouterr()
    return code, out, err


# THE STUDY'S FIGURES
def test_the_study_run_gives_the_study_table():
    ring = projection.rings(projection.schematic_run(RUNS / "sch_pmos_startup" / "results.json"))
    items, total, cap = projection.budget(ring, True, 7)
    assert {name: round(value) for name, value in items.items()} == ITEMS
    assert round(total) == 7107 and cap == 1750
    assert [round(projection.budget(ring, *steps)[1]) for _, steps in projection.STEPS] == LEVERS


def test_the_report_of_the_study_run(capsys):
    assert projection.main(["--runs", str(RUNS)]) == 0
    out = capsys.readouterr().out
    assert "planned 7107 over 1707 31.6%" in out
    assert "release cut that closes it 89 " in out


# BUDGET
@pytest.mark.parametrize("over, cut", [(0.0, 0), (0.01, 1), (-0.01, 0), (1.0, 1), (2.5, 3), (200.0, 200)])
def test_the_release_cut_is_the_first_within_the_budget(over, cut):
    assert projection.closing_cut(lambda ns: projection.BUDGET + over - ns) == cut


@pytest.mark.parametrize("over", [200.01, 1e4])
def test_no_release_cut_when_still_over_at_the_longest(over):
    assert projection.closing_cut(lambda ns: projection.BUDGET + over - ns) is None


def test_the_report_says_when_no_cut_closes_it(tmp_path, capsys):
    record = json.loads(json.dumps(RECORD))
    for result in record["results"]:
        if result["temp"] == 125 and result["process"] != "ff":
            result["settled_period_ns"] *= 10
    code, out, _ = project(tmp_path, capsys, record)
    assert code == 0
    assert "no release cut up to 200 ns closes it" in out and "release cut that closes it" not in out


# RATES
@pytest.mark.parametrize("rates", [{"tt_27": 0.3, "ss_m40": 0.2}, {"tt_27": 0.2, "ss_m40": 0.3}])
def test_each_corner_is_charged_at_the_rate_of_its_timed_corner(rates):
    for corner in projection.CORNERS:
        assert projection.rate(corner, rates) == rates["ss_m40" if corner in SLOW else "tt_27"], corner

    ring = {corner: (100.0, 150.0) for corner in projection.CORNERS}
    window = projection.oscillation(ring, "tt_27", True, 0.0)
    items = projection.budget(ring, True, 7, rates=rates)[0]
    assert items["oscillation, 15 corners"] == pytest.approx((6 * rates["ss_m40"] + 9 * rates["tt_27"]) * window)


# MISSING AND GARBLED RUNS
def changed(change):
    record = json.loads(json.dumps(RECORD))
    change(record["results"])
    return record


def at(results, process, temp):
    return next(result for result in results if result["process"] == process and result["temp"] == temp)


@pytest.mark.parametrize("record, text, message", [
    (None, None, "can't read"),
    (None, '{"results": [', "can't read"),
    ({"runs": []}, None, "can't read"),
    (changed(lambda results: at(results, "fs", 125).update(error="ngspice failed")), None, "fs_125 failed"),
    (changed(lambda results: results.remove(at(results, "fs", 125))), None, "no run at fs_125"),
    (changed(lambda results: at(results, "ss", -40).update(vdd=1.08)), None, "ss_m40, 1.08 V"),
    (changed(lambda results: results.append(dict(at(results, "sf", 27)))), None, "repeats"),
    (changed(lambda results: at(results, "ff", 27).update(temp=85)), None, "ff_85"),
    (changed(lambda results: at(results, "sf", -40).pop("settled_period_ns")), None, "sf_m40"),
    (changed(lambda results: at(results, "tt", 125).update(t_edge_ns=None)), None, "tt_125"),
    (changed(lambda results: at(results, "ff", -40).update(t_edge_ns=float("nan"))), None, "ff_m40"),
])
def test_a_missing_or_garbled_run_fails(tmp_path, capsys, record, text, message):
    code, out, err = project(tmp_path, capsys, record, text)
    assert code == 1
    assert message in err and out == ""
