import os
import shutil
from pathlib import Path

import pytest

from ring_monitor import oscillation
from ring_monitor.oscillation import BenchError, Finger

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
BENCH = TESTS.parent / "benches" / "channel_oscillation.sp"


def fingers_of(case, cell="ring_nmos"):
    return oscillation.header_fingers((CASES / case).read_text(), cell, case)


def output(header_currents, freq_mhz=35.9, idd_ua=9.76, vr_v=0.837, extra=""):
    """Lines as ngspice prints them for the bench's measures and figures, with each finger's charge over the window."""
    start, stop = 8.3084e-8, 1.9449e-7
    lines = [
        "No. of Data Rows : 16391",
        f"first               =  {start:.6e}",
        f"last                =  {stop:.6e}",
        f"charge              =  -1.08760e-12 from=  {start:.5e} to=  {stop:.5e}",
    ]
    for index, current in enumerate(header_currents, start=1):
        lines.append(f"header_{index}            =  {current * (stop - start):.6e} from=  {start:.5e} to=  {stop:.5e}")
    lines += ["", f"freq_mhz = {freq_mhz:.10e}", f"idd_ua = {idd_ua:.10e}", f"vr_v = {vr_v:.10e}", extra]
    return "\n".join(lines) + "\n"


# FINGERS
def test_extracted_fingers_in_both_orientations():
    assert fingers_of("oscillation_fingers.spice") == [
        Finger("X1", 1), Finger("X2", -1), Finger("X3", 1), Finger("X4", -1),
    ]


def test_schematic_header_is_one_instance():
    assert fingers_of("oscillation_schematic.spice") == [Finger("XMheader", 1)]


def test_base_name_keeps_a_single_underscore():
    assert oscillation.base_name("VDD__label0xt12") == "vdd"
    assert oscillation.base_name("VDD_label") == "vdd_label"
    assert oscillation.base_name("vr") == "vr"


def test_missing_subckt_fails():
    with pytest.raises(BenchError, match="no .subckt ring_nmos"):
        fingers_of("oscillation_other_cell.spice")


def test_subckt_without_ends_fails():
    with pytest.raises(BenchError, match="has no .ends"):
        fingers_of("oscillation_no_ends.spice")


def test_no_header_finger_fails():
    with pytest.raises(BenchError, match="no sg13_lv_nmos"):
        fingers_of("oscillation_no_header.spice")


@pytest.mark.parametrize("case", [
    "oscillation_parameter_among_nodes.spice",
    "oscillation_three_nodes.spice",
    "oscillation_open_brace.spice",
])
def test_garbled_instance_fails(case):
    with pytest.raises(BenchError, match=r":2: "):
        fingers_of(case)


def test_continuation_without_a_line_fails():
    with pytest.raises(BenchError, match="continuation"):
        oscillation.header_fingers("+ VDD hg VR VSS sg13_lv_nmos\n", "ring_nmos")


# DECK
def test_deck_holds_bench_and_finger_measures():
    fingers = [Finger("X24", 1), Finger("X59", -1)]
    deck = oscillation.build_deck(BENCH.read_text(), Path("/run/header.spice"), Path("/run/cells.spice"), "ring_nmos", fingers)
    lines = deck.splitlines()
    assert lines[0] == BENCH.read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    control, figures = lines.index(".control"), lines.index("* FIGURES")
    assert lines[control + 2] == "save @n.xdut.x59.nsg13_lv_nmos[ids] @n.xdut.x59.nsg13_lv_nmos[sdint]"
    window = next(line for line in lines if line.startswith("meas tran charge")).split("i(vdd) ")[1]
    assert f"meas tran header_2 integ finger_2 {window}" in lines[control:figures]
    assert lines[-1] == ".end"


def test_bench_without_figures_label_fails():
    bench = BENCH.read_text().replace("* FIGURES", "* RESULTS")
    with pytest.raises(BenchError, match="FIGURES"):
        oscillation.build_deck(bench, Path("h"), Path("n"), "ring_nmos", [Finger("X1", 1)])


# OUTPUT
def test_signs_follow_orientation_in_both_orders():
    forward = oscillation.figures(0, output([5e-6, -3e-6]), "", [Finger("X1", 1), Finger("X2", -1)])
    backward = oscillation.figures(0, output([-3e-6, 5e-6]), "", [Finger("X2", -1), Finger("X1", 1)])
    assert forward["header_ua"] == pytest.approx(8.0)
    assert backward["header_ua"] == pytest.approx(8.0)
    assert forward["header_fingers"] == 2
    assert (forward["freq_mhz"], forward["idd_ua"], forward["vr_v"]) == pytest.approx((35.9, 9.76, 0.837))


def test_header_current_just_above_zero_passes():
    assert oscillation.figures(0, output([1e-12]), "", [Finger("X1", 1)])["header_ua"] == pytest.approx(1e-6)


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_header_current_not_positive_fails(value):
    with pytest.raises(BenchError, match="not positive"):
        oscillation.figures(0, output([value]), "", [Finger("X1", 1)])


def test_missing_finger_measure_fails():
    with pytest.raises(BenchError, match="no header_2"):
        oscillation.figures(0, output([5e-6]), "", [Finger("X1", 1), Finger("X2", -1)])


def test_missing_bench_figure_fails():
    text = output([5e-6]).replace("vr_v =", "vr =")
    with pytest.raises(BenchError, match="no vr_v"):
        oscillation.figures(0, text, "", [Finger("X1", 1)])


def test_garbled_value_fails():
    text = output([5e-6]).replace("idd_ua = ", "idd_ua = 9.7x")
    with pytest.raises(BenchError, match="not a number"):
        oscillation.figures(0, text, "", [Finger("X1", 1)])


def test_finger_measure_without_window_fails():
    text = output([5e-6]).replace(" from=  8.30840e-08 to=  1.94490e-07", "", 2)
    with pytest.raises(BenchError, match="header_1 without its window"):
        oscillation.figures(0, text, "", [Finger("X1", 1)])


def test_reversed_window_fails():
    text = output([5e-6]).replace("from=  8.30840e-08 to=  1.94490e-07", "from=  1.94490e-07 to=  8.30840e-08")
    with pytest.raises(BenchError, match="window of header_1"):
        oscillation.figures(0, text, "", [Finger("X1", 1)])


def test_failed_probe_is_allowed():
    stderr = "Error: measure  probe  when(WHEN) : out of interval\n"
    extra = " meas tran probe when v(out)=0.6 td=60n rise=5 failed!"
    result = oscillation.figures(0, output([5e-6], extra=extra), stderr, [Finger("X1", 1)])
    assert result["header_ua"] == pytest.approx(5.0)


def test_failed_finger_measure_fails():
    stderr = "Error: measure  header_1  avg(AVG) : out of interval\n"
    with pytest.raises(BenchError, match="header_1"):
        oscillation.figures(0, output([5e-6]), stderr, [Finger("X1", 1)])


def test_error_line_fails():
    with pytest.raises(BenchError, match="Timestep too small"):
        oscillation.figures(0, output([5e-6], extra="doAnalyses: TRAN:  Timestep too small"), "", [Finger("X1", 1)])


def test_nonzero_exit_fails():
    with pytest.raises(BenchError, match="code 1"):
        oscillation.figures(1, output([5e-6]), "", [Finger("X1", 1)])


# COMMAND
def run_main(tmp_path, monkeypatch, capsys, netlist=None, **environment):
    for name in oscillation.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    defaults = {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": netlist or tmp_path / "cells.spice"}
    for name, value in (defaults | environment).items():
        if value is not None:
            monkeypatch.setenv(name, str(value))
    code = oscillation.main(["--bench", str(BENCH)])
    return code, capsys.readouterr()


def test_missing_environment_fails(tmp_path, monkeypatch, capsys):
    code, printed = run_main(tmp_path, monkeypatch, capsys, SIGNOFF_NETLIST=None)
    assert code == 1
    assert printed.err.count("\n") == 1 and "SIGNOFF_NETLIST" in printed.err


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* header\n")
    code, printed = run_main(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "can't read the netlist" in printed.err


def test_ngspice_on_a_small_ring(tmp_path, monkeypatch, capsys):
    """Only the header draws from VDD once the enable has settled, so its current must equal the total."""
    assert shutil.which("ngspice"), "ngspice is needed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert kit.is_dir(), f"no {kit}"
    init = tmp_path / "init"
    init.mkdir()
    osdi = [f"osdi {path}" for path in sorted((kit / "osdi").glob("*.osdi"))]
    (init / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *osdi]) + "\n")
    (tmp_path / "header.spice").write_text(f".lib {kit}/models/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    code, printed = run_main(tmp_path, monkeypatch, capsys, netlist=CASES / "oscillation_ring.spice")
    assert code == 0, printed.err
    values = dict(line.split(" = ") for line in printed.out.splitlines())
    assert list(values) == ["freq_mhz", "idd_ua", "vr_v", "header_ua", "header_fingers"]
    assert values["header_fingers"] == "2"
    assert float(values["header_ua"]) == pytest.approx(float(values["idd_ua"]), rel=0.005)
    assert float(values["freq_mhz"]) > 50
