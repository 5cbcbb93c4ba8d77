import dataclasses
import os
import re
import shutil
from pathlib import Path

import pytest

from ring_monitor import oscillation, sizing
from ring_monitor.oscillation import BenchError, Finger

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
BENCH = TESTS.parent / "benches" / "channel_oscillation.sp"
PMOS_BENCH = TESTS.parent / "benches" / "pmos_oscillation.sp"
MONITOR_BENCH = TESTS.parent / "benches" / "headers.sp"
MONITOR_FINGERS = [
    Finger("X38", -1, 3.5, "n"), Finger("X180", 1, 3.5, "n"), Finger("X264", 1, 3.5, "n"), Finger("X443", -1, 3.5, "n"),
    Finger("X36", -1, 2.5, "p"), Finger("X168", 1, 2.5, "p"), Finger("X290", -1, 2.5, "p"), Finger("X410", 1, 2.5, "p"),
]


def fingers_of(case, cell="ring_nmos"):
    return oscillation.header_fingers((CASES / case).read_text(), cell, case)


def variant(case, old, new):
    """The case's text with one piece replaced, which must occur exactly once."""
    text = (CASES / case).read_text()
    assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times in {case}"
    return text.replace(old, new)


def with_width(case, finger, width):
    """The case with one finger's w replaced."""
    text, count = re.subn(rf"(?m)^({finger} .*\sw=)\S+", rf"\g<1>{width}", (CASES / case).read_text())
    assert count == 1, f"{finger} has {count} widths in {case}"
    return text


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
        Finger("X1", 1, 4.5), Finger("X2", -1, 4.5), Finger("X3", 1, 4.5), Finger("X4", -1, 4.5),
    ]


def test_schematic_header_is_one_instance():
    assert fingers_of("oscillation_schematic.spice") == [Finger("XMheader", 1, 18.0)]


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


# HEADER WIDTH
def checked(text, cell="ring_nmos"):
    return oscillation.checked_fingers(text, cell, "case")


def test_extracted_header_adds_up():
    fingers = checked((CASES / "oscillation_extracted.spice").read_text())
    assert [(finger.name, finger.sign) for finger in fingers] == [("X1", 1), ("X2", -1), ("X3", -1), ("X4", 1)]
    assert sum(finger.width for finger in fingers) == pytest.approx(14.0)


def test_extracted_finger_off_its_gate_fails():
    with pytest.raises(BenchError, match=r"\(X1, X2, X3\) add up to 10.5 um, the stage table gives 14 um"):
        checked((CASES / "oscillation_extracted_gate_moved.spice").read_text())


def test_width_formats_add_up():
    fingers = checked((CASES / "oscillation_width_formats.spice").read_text())
    assert [finger.width for finger in fingers] == pytest.approx([3.5] * 4)


def test_schematic_width_spans_its_fingers():
    assert checked((CASES / "oscillation_schematic_header.spice").read_text())[0].width == pytest.approx(14.0)


def test_schematic_multiplier_counts():
    text = variant("oscillation_schematic_header.spice", "w=14u l=4.5u ng=4 m=1", "w=7u l=4.5u ng=2 m=2")
    assert checked(text)[0].width == pytest.approx(14.0)


@pytest.mark.parametrize("finger, width", [
    ("X4", "3.64u"), ("X2", "3.36u"), ("X1", "3.505u"), ("X3", "3.495u"),
], ids=["one_percent_wide", "one_percent_narrow", "grid_step_wide", "grid_step_narrow"])
def test_extracted_width_off_fails(finger, width):
    with pytest.raises(BenchError, match="add up to"):
        checked(with_width("oscillation_extracted.spice", finger, width))


@pytest.mark.parametrize("old, new", [
    ("w=14u l=4.5u ng=4 m=1", "w=3.5u l=4.5u ng=4 m=1"),
    ("w=14u l=4.5u ng=4 m=1", "w=14u l=4.5u ng=4 m=2"),
    ("w=14u l=4.5u ng=4 m=1", "w=14.14u l=4.5u ng=4 m=1"),
    ("w=14u l=4.5u ng=4 m=1", "w=13.86u l=4.5u ng=4 m=1"),
], ids=["per_finger_width", "doubled", "one_percent_wide", "one_percent_narrow"])
def test_schematic_width_off_fails(old, new):
    with pytest.raises(BenchError, match="add up to"):
        checked(variant("oscillation_schematic_header.spice", old, new))


@pytest.mark.parametrize("parameters, message", [
    ("l=4.5u ng=4 m=1", "XMheader has no w"),
    ("w={14u} l=4.5u ng=4 m=1", "can't read the width"),
    ("w=14x l=4.5u ng=4 m=1", "can't read the width"),
    ("w=14um l=4.5u ng=4 m=1", "can't read the width"),
    ("w=-14u l=4.5u ng=4 m=1", "can't read the width"),
    ("w=14u l=4.5u ng=4 m=1 w=14u", "w is given twice"),
    ("w=14u l=4.5u ng=4 m=one", "can't read the multiplier"),
    ("w=14u l=4.5u ng=4 m=1.5", "can't read the multiplier"),
])
def test_unreadable_width_fails(parameters, message):
    text = variant("oscillation_schematic_header.spice", "w=14u l=4.5u ng=4 m=1", parameters)
    with pytest.raises(BenchError, match=f"case:6: {message}"):
        checked(text)


def test_cell_without_stage_table_fails():
    with pytest.raises(BenchError, match="no stage table for ring_nmos_old; there are ring_nmos, ring_pmos"):
        checked((CASES / "oscillation_other_cell.spice").read_text(), "ring_nmos_old")


# RING_PMOS HEADER
def as_pmos(text):
    renamed, count = re.subn(r"(?im)^(\.subckt|\.ends)\s+ring_nmos\b", r"\1 ring_pmos", text)
    assert count >= 1
    return renamed


def without_finger(text, finger):
    kept, count = re.subn(rf"(?m)^{finger} .*\n", "", text)
    assert count == 1
    return kept


@pytest.fixture
def narrow_pmos_header(monkeypatch):
    """ring_pmos with a header of three 3.5 um fingers, so that the two stage tables differ."""
    header = sizing.Size(10.5, 4.5, 3)
    monkeypatch.setitem(sizing.CHANNELS, "ring_pmos", dataclasses.replace(sizing.RING_PMOS, header=header))
    return header


def test_pmos_table_netlist_adds_up():
    fingers = checked(sizing.spice(sizing.RING_PMOS), "ring_pmos")
    assert fingers == [Finger("XMheader", 1, sizing.RING_PMOS.header.w)]


@pytest.mark.parametrize("step", [-0.005, 0.005], ids=["grid_step_narrow", "grid_step_wide"])
def test_pmos_table_netlist_off_by_a_grid_step_fails(step):
    header = sizing.RING_PMOS.header
    old = f"w={header.w:g}u l={header.l:g}u ng={header.ng}"
    text = sizing.spice(sizing.RING_PMOS)
    assert text.count(old) == 1
    text = text.replace(old, f"w={header.w + step:.3f}u l={header.l:g}u ng={header.ng}")
    with pytest.raises(BenchError, match="in ring_pmos \\(XMheader\\) add up to"):
        checked(text, "ring_pmos")


def test_pmos_header_is_held_to_its_own_table(narrow_pmos_header):
    narrow = without_finger((CASES / "oscillation_extracted.spice").read_text(), "X4")
    assert sum(finger.width for finger in checked(as_pmos(narrow), "ring_pmos")) == pytest.approx(10.5)
    with pytest.raises(BenchError, match="add up to 10.5 um, the stage table gives 14 um"):
        checked(narrow, "ring_nmos")


def test_nmos_header_is_held_to_its_own_table(narrow_pmos_header):
    full = (CASES / "oscillation_extracted.spice").read_text()
    assert sum(finger.width for finger in checked(full, "ring_nmos")) == pytest.approx(14.0)
    with pytest.raises(BenchError, match="add up to 14 um, the stage table gives 10.5 um"):
        checked(as_pmos(full), "ring_pmos")


def test_pmos_check_of_a_netlist_without_ring_pmos_fails():
    with pytest.raises(BenchError, match="no .subckt ring_pmos"):
        checked((CASES / "oscillation_extracted.spice").read_text(), "ring_pmos")


def test_nmos_check_of_a_netlist_without_ring_nmos_fails():
    with pytest.raises(BenchError, match="no .subckt ring_nmos"):
        checked(as_pmos((CASES / "oscillation_extracted.spice").read_text()), "ring_nmos")


# BENCH OF A CELL
def test_each_cell_has_its_own_bench():
    assert oscillation.bench_of("ring_nmos") == Path("benches/channel_oscillation.sp")
    assert oscillation.bench_of("ring_pmos") == Path("benches/pmos_oscillation.sp")
    assert oscillation.bench_of("ring_pmos", BENCH) == BENCH
    for cell in ("ring_nmos", "ring_pmos"):
        assert (TESTS.parent / oscillation.bench_of(cell)).is_file()


def test_bench_of_a_cell_without_table_fails():
    with pytest.raises(BenchError, match="no stage table for ring_zmos"):
        oscillation.bench_of("ring_zmos", PMOS_BENCH)


def test_cell_with_table_and_no_bench_needs_one(monkeypatch):
    monkeypatch.setitem(sizing.CHANNELS, "ring_spare", dataclasses.replace(sizing.RING_PMOS, name="ring_spare"))
    with pytest.raises(BenchError, match="ring_spare has no bench of its own"):
        oscillation.bench_of("ring_spare")
    assert oscillation.bench_of("ring_spare", PMOS_BENCH) == PMOS_BENCH


@pytest.mark.parametrize("text, value", [
    ("3.5u", 3.5e-6), ("3.5e-06", 3.5e-6), ("3500N", 3.5e-6), (".5U", 0.5e-6), ("1meg", 1e6), ("2", 2.0), ("3.5E-6", 3.5e-6),
])
def test_spice_numbers(text, value):
    assert oscillation.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["3.5x", "u", "3.5 u", "1e", "{w}", ""])
def test_garbled_spice_number_is_none(text):
    assert oscillation.spice_number(text) is None


# DECK
def test_deck_holds_bench_and_finger_measures():
    fingers = [Finger("X24", 1, 7.0), Finger("X59", -1, 7.0)]
    deck = oscillation.build_deck(BENCH.read_text(), Path("/run/header.spice"), Path("/run/cells.spice"), "ring_nmos", fingers)
    lines = deck.splitlines()
    assert lines[0] == BENCH.read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    control, figures = lines.index(".control"), lines.index("* FIGURES")
    assert lines[control + 2] == "save @n.xdut.x59.nsg13_lv_nmos[ids] @n.xdut.x59.nsg13_lv_nmos[sdint]"
    window = next(line for line in lines if line.startswith("meas tran charge")).split("i(vdd) ")[1]
    assert f"meas tran header_2 integ finger_2 {window}" in lines[control:figures]
    assert lines[-1] == ".end"


def test_pmos_deck_measures_its_fingers():
    fingers = [Finger("X7", -1, 14.0)]
    deck = oscillation.build_deck(PMOS_BENCH.read_text(), Path("h"), Path("n"), "ring_pmos", fingers)
    assert deck.splitlines()[0] == "ring_pmos channel: frequency and supply current after settling"
    assert "save @n.xdut.x7.nsg13_lv_nmos[ids] @n.xdut.x7.nsg13_lv_nmos[sdint]" in deck.splitlines()


@pytest.mark.parametrize("bench, cell", [(BENCH, "ring_pmos"), (PMOS_BENCH, "ring_nmos")], ids=["nmos_bench", "pmos_bench"])
def test_bench_of_the_other_cell_fails(bench, cell):
    with pytest.raises(BenchError, match=f"places 0 instances of {cell}, expected one"):
        oscillation.build_deck(bench.read_text(), Path("h"), Path("n"), cell, [Finger("X1", 1, 14.0)])


def test_bench_without_figures_label_fails():
    bench = BENCH.read_text().replace("* FIGURES", "* RESULTS")
    with pytest.raises(BenchError, match="FIGURES"):
        oscillation.build_deck(bench, Path("h"), Path("n"), "ring_nmos", [Finger("X1", 1, 3.5)])


# OUTPUT
@pytest.mark.parametrize("first, last", [("35.9", "71.8"), ("71.8", "35.9")])
def test_name_printed_twice_keeps_the_last(first, last):
    text = f"freq_mhz = {first}\nidd_ua = 9.76\nfreq_mhz = {last} from=  1e-07 to=  2e-07\n"
    assert oscillation.read_values(text) == {"freq_mhz": (last, " from=  1e-07 to=  2e-07"), "idd_ua": ("9.76", "")}


def test_signs_follow_orientation_in_both_orders():
    forward = oscillation.figures(0, output([5e-6, -3e-6]), "", [Finger("X1", 1, 3.5), Finger("X2", -1, 3.5)])
    backward = oscillation.figures(0, output([-3e-6, 5e-6]), "", [Finger("X2", -1, 3.5), Finger("X1", 1, 3.5)])
    assert forward["header_ua"] == pytest.approx(8.0)
    assert backward["header_ua"] == pytest.approx(8.0)
    assert forward["header_fingers"] == 2
    assert (forward["freq_mhz"], forward["idd_ua"], forward["vr_v"]) == pytest.approx((35.9, 9.76, 0.837))


def test_header_current_just_above_zero_passes():
    assert oscillation.figures(0, output([1e-12]), "", [Finger("X1", 1, 3.5)])["header_ua"] == pytest.approx(1e-6)


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_header_current_not_positive_fails(value):
    with pytest.raises(BenchError, match="not positive"):
        oscillation.figures(0, output([value]), "", [Finger("X1", 1, 3.5)])


def test_missing_finger_measure_fails():
    with pytest.raises(BenchError, match="no header_2"):
        oscillation.figures(0, output([5e-6]), "", [Finger("X1", 1, 3.5), Finger("X2", -1, 3.5)])


def test_missing_bench_figure_fails():
    text = output([5e-6]).replace("vr_v =", "vr =")
    with pytest.raises(BenchError, match="no vr_v"):
        oscillation.figures(0, text, "", [Finger("X1", 1, 3.5)])


def test_garbled_value_fails():
    text = output([5e-6]).replace("idd_ua = ", "idd_ua = 9.7x")
    with pytest.raises(BenchError, match="not a number"):
        oscillation.figures(0, text, "", [Finger("X1", 1, 3.5)])


def test_finger_measure_without_window_fails():
    text = output([5e-6]).replace(" from=  8.30840e-08 to=  1.94490e-07", "", 2)
    with pytest.raises(BenchError, match="header_1 without its window"):
        oscillation.figures(0, text, "", [Finger("X1", 1, 3.5)])


def test_reversed_window_fails():
    text = output([5e-6]).replace("from=  8.30840e-08 to=  1.94490e-07", "from=  1.94490e-07 to=  8.30840e-08")
    with pytest.raises(BenchError, match="window of header_1"):
        oscillation.figures(0, text, "", [Finger("X1", 1, 3.5)])


def test_failed_probe_is_allowed():
    stderr = "Error: measure  probe  when(WHEN) : out of interval\n"
    extra = " meas tran probe when v(out)=0.6 td=60n rise=5 failed!"
    result = oscillation.figures(0, output([5e-6], extra=extra), stderr, [Finger("X1", 1, 3.5)])
    assert result["header_ua"] == pytest.approx(5.0)


def test_failed_finger_measure_fails():
    stderr = "Error: measure  header_1  avg(AVG) : out of interval\n"
    with pytest.raises(BenchError, match="header_1"):
        oscillation.figures(0, output([5e-6]), stderr, [Finger("X1", 1, 3.5)])


def test_error_line_fails():
    with pytest.raises(BenchError, match="Timestep too small"):
        oscillation.figures(0, output([5e-6], extra="doAnalyses: TRAN:  Timestep too small"), "", [Finger("X1", 1, 3.5)])


def test_nonzero_exit_fails():
    with pytest.raises(BenchError, match="code 1"):
        oscillation.figures(1, output([5e-6]), "", [Finger("X1", 1, 3.5)])


# COMMAND
def run_main(tmp_path, monkeypatch, capsys, netlist=None, options=("--bench", str(BENCH)), **environment):
    for name in oscillation.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    defaults = {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": netlist or tmp_path / "cells.spice"}
    for name, value in (defaults | environment).items():
        if value is not None:
            monkeypatch.setenv(name, str(value))
    code = oscillation.main(list(options))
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


def test_command_checks_header_width(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* header\n")
    code, printed = run_main(tmp_path, monkeypatch, capsys, netlist=CASES / "oscillation_extracted_gate_moved.spice")
    assert code == 1
    assert "(X1, X2, X3) add up to 10.5 um" in printed.err
    assert not (tmp_path / oscillation.DECK).exists()


def test_command_with_a_wrong_cell_fails_first(tmp_path, monkeypatch, capsys):
    code, printed = run_main(tmp_path, monkeypatch, capsys, options=["--cell", "ring_zmos"], SIGNOFF_NETLIST=None)
    assert code == 1
    assert "no stage table for ring_zmos" in printed.err
    assert not (tmp_path / oscillation.DECK).exists()


def test_command_for_ring_pmos_on_a_ring_nmos_netlist_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* header\n")
    code, printed = run_main(tmp_path, monkeypatch, capsys, netlist=CASES / "oscillation_extracted.spice", options=["--cell", "ring_pmos"])
    assert code == 1
    assert "no .subckt ring_pmos" in printed.err
    assert not (tmp_path / oscillation.DECK).exists()


def test_command_for_ring_pmos_checks_its_own_table(tmp_path, monkeypatch, capsys, narrow_pmos_header):
    (tmp_path / "header.spice").write_text("* header\n")
    netlist = tmp_path / "pmos.spice"
    netlist.write_text(as_pmos((CASES / "oscillation_extracted.spice").read_text()))
    code, printed = run_main(tmp_path, monkeypatch, capsys, netlist=netlist, options=["--cell", "ring_pmos"])
    assert code == 1
    assert "in ring_pmos (X1, X2, X3, X4) add up to 14 um, the stage table gives 10.5 um" in printed.err
    assert not (tmp_path / oscillation.DECK).exists()


def use_kit(tmp_path, monkeypatch):
    """The kit's typical models at 1.2 V, as signoff would give them to the command."""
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


def run_kit(tmp_path, monkeypatch, capsys, netlist, options=("--bench", str(BENCH))):
    """The command on a netlist with the kit's typical models at 1.2 V, as signoff would run it."""
    use_kit(tmp_path, monkeypatch)
    code, printed = run_main(tmp_path, monkeypatch, capsys, netlist=netlist, options=options)
    assert code == 0, printed.err
    values = dict(line.split(" = ") for line in printed.out.splitlines())
    assert list(values) == ["freq_mhz", "idd_ua", "vr_v", "header_ua", "header_fingers"]
    return values


def test_ngspice_on_a_small_ring(tmp_path, monkeypatch, capsys):
    """Only the header draws from VDD once the enable has settled, so its current must equal the total."""
    values = run_kit(tmp_path, monkeypatch, capsys, CASES / "oscillation_ring.spice")
    assert values["header_fingers"] == "2"
    assert float(values["header_ua"]) == pytest.approx(float(values["idd_ua"]), rel=0.005)
    assert float(values["freq_mhz"]) > 50


@pytest.mark.parametrize("pulse, freq_mhz", [
    ("pulse(0 1.2 0 0.1n 0.1n 4.9n 10n)", 100.0),
    ("pulse(0 1.2 10n 0.1n 0.1n 24.9n 50n)", 20.0),
    ("pulse(0 1.2 10n 0.1n 0.1n 49.9n 100n)", 10.0),
], ids=["400ns", "600ns", "1000ns"])
def test_ngspice_on_a_stand_in(tmp_path, monkeypatch, capsys, pulse, freq_mhz):
    """A pulse on OUT, VR held at 0.5 V and 20 kOhm across the supply, through the real bench."""
    netlist = tmp_path / "standin.spice"
    netlist.write_text(variant("oscillation_standin.spice", "pulse(0 1.2 0 0.1n 0.1n 4.9n 10n)", pulse))
    values = run_kit(tmp_path, monkeypatch, capsys, netlist)
    resistor_ua = 1.2 / 20e3 * 1e6
    assert values["header_fingers"] == "4"
    assert float(values["freq_mhz"]) == pytest.approx(freq_mhz, rel=0.01)
    assert float(values["vr_v"]) == pytest.approx(0.5, rel=0.01)

    # The fingers' current is the model's, so only the rest of the supply current has a hand figure.
    # A header of at least 20 uA makes a factor of 2 in either figure move that rest by a third or more.
    assert float(values["header_ua"]) > 20
    assert float(values["idd_ua"]) - float(values["header_ua"]) == pytest.approx(resistor_ua, rel=0.01)


@pytest.mark.parametrize("pulse, freq_mhz", [
    ("pulse(0 1.2 10n 0.1n 0.1n 24.9n 50n)", 20.0),
    ("pulse(0 1.2 10n 0.1n 0.1n 99.9n 200n)", 5.0),
    ("pulse(0 1.2 10n 0.1n 0.1n 129.9n 260n)", 1e3 / 260),
], ids=["700ns", "1300ns", "1600ns"])
def test_ngspice_on_a_pmos_stand_in(tmp_path, monkeypatch, capsys, pulse, freq_mhz):
    """The stand-in as ring_pmos, its four fingers sized to that table, through the bench that the command finds by itself.

    The fifth rise after 250 ns comes at 1210 ns with a 200 ns period, past the end of the ring_nmos bench, and at
    1310 ns with a 260 ns period, after the last pause."""
    text = variant("oscillation_standin.spice", "pulse(0 1.2 0 0.1n 0.1n 4.9n 10n)", pulse)
    text, count = re.subn(r"\bw=3\.5u\b", f"w={sizing.RING_PMOS.header.w / 4:g}u", text)
    assert count == 4
    netlist = tmp_path / "standin.spice"
    netlist.write_text(as_pmos(text))
    monkeypatch.chdir(TESTS.parent)
    values = run_kit(tmp_path, monkeypatch, capsys, netlist, options=["--cell", "ring_pmos"])
    assert "xdut vdd 0 en out ring_pmos" in (tmp_path / oscillation.DECK).read_text().splitlines()
    assert values["header_fingers"] == "4"
    assert float(values["freq_mhz"]) == pytest.approx(freq_mhz, rel=0.01)
    assert float(values["vr_v"]) == pytest.approx(0.5, rel=0.01)
    assert float(values["idd_ua"]) - float(values["header_ua"]) == pytest.approx(1.2 / 20e3 * 1e6, rel=0.01)


# THE MONITOR
def monitor_text():
    return (CASES / "oscillation_monitor.spice").read_text()


def test_monitor_finds_both_channels():
    fingers = checked(monitor_text(), "ring_monitor")
    assert fingers == MONITOR_FINGERS
    for letter, channel in (("n", sizing.RING_NMOS), ("p", sizing.RING_PMOS)):
        width = sum(finger.width for finger in fingers if finger.channel == letter)
        assert width == pytest.approx(channel.header.w)


@pytest.mark.parametrize("letter", ["n", "p"])
def test_monitor_without_a_channel_fails(letter):
    text, count = re.subn(rf"(?m)^X\d+ .* x{letter}_hg .*\n", "", monitor_text())
    assert count == 4
    with pytest.raises(BenchError, match=f"no sg13_lv_nmos in ring_monitor with its gate on x{letter}_hg between VDD and X{letter.upper()}_VR"):
        checked(text, "ring_monitor")


@pytest.mark.parametrize("finger, width, message", [
    ("X38", "3.505u", r"on xn_hg \(X38, X180, X264, X443\) add up to 14.005 um, the stage table of ring_nmos gives 14 um"),
    ("X443", "3.495u", r"on xn_hg \(X38, X180, X264, X443\) add up to 13.995 um, the stage table of ring_nmos gives 14 um"),
    ("X290", "2.505u", r"on xp_hg \(X36, X168, X290, X410\) add up to 10.005 um, the stage table of ring_pmos gives 10 um"),
    ("X36", "2.495u", r"on xp_hg \(X36, X168, X290, X410\) add up to 9.995 um, the stage table of ring_pmos gives 10 um"),
], ids=["nmos_wide", "nmos_narrow", "pmos_wide", "pmos_narrow"])
def test_monitor_channel_off_by_a_grid_step_fails(finger, width, message):
    with pytest.raises(BenchError, match=message):
        checked(with_width("oscillation_monitor.spice", finger, width), "ring_monitor")


def test_monitor_fingers_go_by_their_own_nets():
    moved = variant("oscillation_monitor.spice", "X36 xp_vr__w_108_3600t25 xp_hg", "X36 xn_vr__w_108_3600t25 xn_hg")
    assert [finger.name for finger in oscillation.header_fingers(moved, "ring_monitor", channel="p")] == ["X168", "X290", "X410"]
    with pytest.raises(BenchError, match=r"on xn_hg \(X36, X38, X180, X264, X443\) add up to 16.5 um"):
        checked(moved, "ring_monitor")


def test_monitor_channels_in_either_order_keep_their_tables(monkeypatch):
    monkeypatch.setattr(sizing, "MONITOR_CHANNELS", {"P": sizing.RING_PMOS, "N": sizing.RING_NMOS})
    fingers = checked(monitor_text(), "ring_monitor")
    assert fingers == MONITOR_FINGERS[4:] + MONITOR_FINGERS[:4]


def test_monitor_channels_swapped_fail(monkeypatch):
    monkeypatch.setattr(sizing, "MONITOR_CHANNELS", {"N": sizing.RING_PMOS, "P": sizing.RING_NMOS})
    with pytest.raises(BenchError, match="on xn_hg .* add up to 14 um, the stage table of ring_pmos gives 10 um"):
        checked(monitor_text(), "ring_monitor")


def test_channel_netlist_is_no_monitor():
    with pytest.raises(BenchError, match="no .subckt ring_monitor"):
        checked((CASES / "oscillation_extracted.spice").read_text(), "ring_monitor")
    with pytest.raises(BenchError, match="no .subckt ring_nmos"):
        checked(monitor_text(), "ring_nmos")


# MONITOR DECK
def test_monitor_deck_takes_each_channel_window():
    fingers = [Finger("X38", -1, 7.0, "n"), Finger("X36", 1, 5.0, "p"), Finger("X180", 1, 7.0, "n")]
    deck = oscillation.build_deck(MONITOR_BENCH.read_text(), Path("h"), Path("n"), "ring_monitor", fingers).splitlines()
    windows = {letter: next(line for line in deck if line.startswith(f"meas tran charge_{letter}")).split("i(vdd) ")[1]
               for letter in "np"}
    assert windows["n"] != windows["p"]
    assert "save @n.xdut.x36.nsg13_lv_nmos[ids] @n.xdut.x36.nsg13_lv_nmos[sdint]" in deck
    header = deck[deck.index("* HEADER FINGERS"):deck.index("* FIGURES")]
    assert [line for line in header if line.startswith("meas")] == [
        f"meas tran header_1 integ finger_1 {windows['n']}",
        f"meas tran header_2 integ finger_2 {windows['p']}",
        f"meas tran header_3 integ finger_3 {windows['n']}",
    ]


def test_monitor_bench_without_a_window_fails():
    bench = MONITOR_BENCH.read_text()
    assert bench.count("meas tran charge_p ") == 1
    with pytest.raises(BenchError, match=r"one charge measure for each header \(charge_n, charge_p\)"):
        oscillation.build_deck(bench.replace("meas tran charge_p ", "meas tran supply_p "), Path("h"), Path("n"), "ring_monitor", MONITOR_FINGERS)


def test_monitor_bench_with_a_window_twice_fails():
    bench = MONITOR_BENCH.read_text().replace("meas tran charge_p ", "meas tran charge_n ")
    with pytest.raises(BenchError, match="charge_n, charge_p"):
        oscillation.build_deck(bench, Path("h"), Path("n"), "ring_monitor", MONITOR_FINGERS)


def test_channel_bench_for_the_monitor_fails():
    with pytest.raises(BenchError, match="places 0 instances of ring_monitor"):
        oscillation.build_deck(BENCH.read_text(), Path("h"), Path("n"), "ring_monitor", MONITOR_FINGERS)


def test_monitor_bench_for_a_channel_fails():
    with pytest.raises(BenchError, match=r"places 0 instances of ring_nmos"):
        oscillation.build_deck(MONITOR_BENCH.read_text(), Path("h"), Path("n"), "ring_nmos", [Finger("X1", 1, 14.0)])


# MONITOR OUTPUT
def monitor_output(currents, fingers):
    """The monitor's figures, and each finger's charge over its own channel's window."""
    windows = {"n": (2.1705e-7, 2.7705e-7), "p": (2.1305e-7, 3.1305e-7)}
    lines = ["freq_n_mhz = 3.3333e+01", "freq_p_mhz = 2.0000e+01", "idd_ua = 1.6e+01", "vr_n_v = 8.16e-01", "vr_p_v = 7.95e-01"]
    for index, (finger, current) in enumerate(zip(fingers, currents), start=1):
        start, stop = windows[finger.channel]
        lines.append(f"header_{index}            =  {current * (stop - start):.6e} from=  {start:.5e} to=  {stop:.5e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]], ids=["nmos_first", "pmos_first"])
def test_monitor_headers_add_up_by_channel(order):
    fingers = [Finger("X1", 1, 7.0, "n"), Finger("X2", -1, 7.0, "n"), Finger("X3", 1, 5.0, "p"), Finger("X4", -1, 5.0, "p")]
    currents = [3e-6, -3.1e-6, 2e-6, -2.2e-6]
    fingers, currents = [fingers[index] for index in order], [currents[index] for index in order]
    result = oscillation.figures(0, monitor_output(currents, fingers), "", fingers, oscillation.MONITOR_FIGURES)
    assert result["header_n_ua"] == pytest.approx(6.1)
    assert result["header_p_ua"] == pytest.approx(4.2)
    assert (result["header_n_fingers"], result["header_p_fingers"]) == (2, 2)
    assert (result["vr_n_v"], result["vr_p_v"]) == (0.816, 0.795)
    assert "header_ua" not in result


def test_monitor_output_without_a_rail_fails():
    text = monitor_output([5e-6, 4e-6], MONITOR_FINGERS[3:5]).replace("vr_p_v =", "vr_p =")
    with pytest.raises(BenchError, match="no vr_p_v"):
        oscillation.figures(0, text, "", MONITOR_FINGERS[3:5], oscillation.MONITOR_FIGURES)


def test_monitor_header_not_positive_fails():
    with pytest.raises(BenchError, match=r"not positive \(header_p_ua\)"):
        oscillation.figures(0, monitor_output([-5e-6, 0.0], MONITOR_FINGERS[3:5]), "", MONITOR_FINGERS[3:5], oscillation.MONITOR_FIGURES)


# MONITOR COMMAND
def test_monitor_needs_its_bench(tmp_path, monkeypatch, capsys):
    code, printed = run_main(tmp_path, monkeypatch, capsys, options=["--cell", "ring_monitor"])
    assert code == 1
    assert "ring_monitor has no bench of its own; give --bench" in printed.err


def test_monitor_command_without_a_channel_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* header\n")
    netlist = tmp_path / "monitor.spice"
    netlist.write_text(re.sub(r"(?m)^X\d+ .* xp_hg .*\n", "", monitor_text()))
    options = ["--cell", "ring_monitor", "--bench", str(MONITOR_BENCH)]
    code, printed = run_main(tmp_path, monkeypatch, capsys, netlist=netlist, options=options)
    assert code == 1
    assert "with its gate on xp_hg" in printed.err
    assert not (tmp_path / oscillation.DECK).exists()


def monitor_stand_in(tmp_path, nmos_pulse, pmos_pulse):
    netlist = tmp_path / "monitor_standin.spice"
    text = variant("oscillation_monitor_standin.spice", "pulse(0 1.2 0 0.1n 0.1n 14.9n 30n)", nmos_pulse)
    netlist.write_text(text.replace("pulse(0 1.2 0 0.1n 0.1n 24.9n 50n)", pmos_pulse))
    return netlist


NMOS_FAST, PMOS_SLOW = "pulse(0 1.2 7n 0.1n 0.1n 14.9n 30n)", "pulse(0 1.2 13n 0.1n 0.1n 24.9n 50n)"
NMOS_SLOW, PMOS_FAST = "pulse(0 1.2 13n 0.1n 0.1n 24.9n 50n)", "pulse(0 1.2 7n 0.1n 0.1n 14.9n 30n)"


@pytest.mark.parametrize("pulses, freqs", [
    ((NMOS_FAST, PMOS_SLOW), (1e3 / 30, 20.0)),
    ((NMOS_SLOW, PMOS_FAST), (20.0, 1e3 / 30)),
], ids=["pmos_slower", "nmos_slower"])
def test_ngspice_on_a_monitor_stand_in(tmp_path, monkeypatch, capsys, pulses, freqs):
    """Pulses on both outputs, each rail held by its own resistor, and a ramp of 100 uA per us across the supply.

    Counting starts at 200 ns, so the 30 ns ring is timed from 217.05 to 277.05 ns and the 50 ns ring from 213.05 to
    313.05 ns. The ramp's mean over the slower ring's window is then 26.305 uA, and over the faster one's 24.705 uA."""
    use_kit(tmp_path, monkeypatch)
    options = ["--cell", "ring_monitor", "--bench", str(MONITOR_BENCH)]
    code, printed = run_main(tmp_path, monkeypatch, capsys, netlist=monitor_stand_in(tmp_path, *pulses), options=options)
    assert code == 0, printed.err
    values = {name: float(value) for name, value in (line.split(" = ") for line in printed.out.splitlines())}
    assert list(values) == [*oscillation.MONITOR_FIGURES, "header_n_ua", "header_p_ua", "header_n_fingers", "header_p_fingers"]
    assert (values["header_n_fingers"], values["header_p_fingers"]) == (4, 4)
    assert (values["freq_n_mhz"], values["freq_p_mhz"]) == pytest.approx(freqs, rel=1e-3)

    # Each header feeds only its rail's resistor, 20 kOhm on xn_vr and 50 kOhm on xp_vr.
    assert values["header_n_ua"] == pytest.approx(values["vr_n_v"] / 20e3 * 1e6, rel=1e-3)
    assert values["header_p_ua"] == pytest.approx(values["vr_p_v"] / 50e3 * 1e6, rel=1e-3)
    rest = values["idd_ua"] - values["header_n_ua"] - values["header_p_ua"] - 1.2 / 20e3 * 1e6
    assert rest == pytest.approx(26.305, abs=0.05)


def test_ngspice_on_a_monitor_stand_in_without_its_periods(tmp_path, monkeypatch, capsys):
    """The slower output rises at 500 ns and 1000.05 ns, so its third rise after 200 ns is past the end of the run."""
    use_kit(tmp_path, monkeypatch)
    netlist = monitor_stand_in(tmp_path, NMOS_FAST, "pulse(0 1.2 0 0.1n 0.1n 249.9n 500n)")
    options = ["--cell", "ring_monitor", "--bench", str(MONITOR_BENCH)]
    code, printed = run_main(tmp_path, monkeypatch, capsys, netlist=netlist, options=options)
    assert code == 1
    assert "last_p" in printed.err
