"""The top cell ring_monitor: its xschem netlist, the GDS that its generator writes, and its own guard-ring fault."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ring_monitor import monitor_layout, picture, ring_count, sizing
from ring_monitor.primitives import Canvas, layer, pin

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "monitor_guard_ring_pmos.patch"
PORTS = ["VDD", "VSS", "EN_N", "EN_P", "OUT_N", "OUT_P"]  # the port table of the plan, in its order
METALS = ("Metal1", "Metal2", "Metal3")
ABOVE_METAL3 = {"Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
RING_LINE = re.compile(r"(inverter_row_\w+) at \(-?[\d.]+, -?[\d.]+\) um: (\d+) p\+ guard ring\(s\)")


def run(command, cwd, **options):
    # a hung tool fails the test instead of blocking CI
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600, **options)


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return monitor_layout.write(tmp_path_factory.mktemp("monitor"))


@pytest.fixture(scope="module")
def top(gds):
    target = db.Layout()
    target.read(str(gds))
    cell = target.cell(sizing.MONITOR)
    assert cell is not None
    cell.layout_keeper = target  # a cell does not keep its layout alive
    return cell


# NETLIST
def subcircuit(text, name):
    """The port list and the instances (name, subcircuit) of one .subckt of a netlist."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    assert len(start) == 1, f"{len(start)} subcircuits {name}"
    ports = lines[start[0]].split()[2:]
    instances = []
    for line in lines[start[0] + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            return ports, instances
        if words and words[0][0].lower() == "x":
            instances.append((words[0], words[-1]))
    raise AssertionError(f"no .ends after .subckt {name}")


def test_committed_monitor_schematic_is_current():
    sys.path.insert(0, str(ROOT / "xschem"))
    import gen_schematic
    assert (ROOT / "xschem" / f"{sizing.MONITOR}.sch").read_text() == gen_schematic.monitor(), "run make schematics"


def test_monitor_netlist_holds_one_of_each_channel_and_the_six_ports(tmp_path):
    assert shutil.which("xschem"), "xschem is needed"
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    (Path(os.environ.get("HOME", tmp_path)) / ".xschem").mkdir(exist_ok=True)
    result = run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set top_is_subckt 1; set undo_type memory",
                  "-o", str(tmp_path), "-N", "monitor.spice", f"{sizing.MONITOR}.sch"],
                 ROOT / "xschem", env={**os.environ, "PDK": "ihp-sg13g2"})
    assert result.returncode == 0, result.stdout + result.stderr
    text = (tmp_path / "monitor.spice").read_text()
    ports, instances = subcircuit(text, sizing.MONITOR)
    assert ports == PORTS
    assert sorted(cell for _, cell in instances) == ["ring_nmos", "ring_pmos"]
    for channel in ("ring_nmos", "ring_pmos"):
        assert subcircuit(text, channel)[0] == ["VDD", "VSS", "EN", "OUT"]


def test_netlist_reader_refuses_a_subcircuit_without_end():
    with pytest.raises(AssertionError, match="no .ends"):
        subcircuit(".subckt ring_monitor VDD VSS\nxn VDD VSS ring_nmos\n", "ring_monitor")


def test_channel_ports_join_the_monitor_ports():
    assert sizing.monitor_ports() == PORTS
    nets = {(letter, port): sizing.monitor_net(letter, port) for letter in "NP" for port in ("VDD", "VSS", "EN", "OUT")}
    assert nets[("N", "EN")] == "EN_N" and nets[("P", "OUT")] == "OUT_P"
    assert nets[("N", "VDD")] == nets[("P", "VDD")] == "VDD"


# LAYOUT
def test_each_channel_is_placed_once(top):
    assert sorted(instance.cell.name for instance in top.each_inst()) == ["ring_nmos", "ring_pmos"]


def test_labels_name_the_six_ports_on_metal(top):
    layout = top.layout()
    found = []
    for metal in METALS:
        drawn = db.Region(top.begin_shapes_rec(layer(layout, metal)))
        pins = db.Region(top.shapes(layer(layout, f"{metal}.pin")))
        for shape in top.shapes(layer(layout, f"{metal}.text")).each():
            point = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
            assert not (drawn & db.Region(point)).is_empty(), f"{shape.text.string} is not on {metal}"
            assert not (pins & db.Region(point)).is_empty(), f"{shape.text.string} is not on a {metal} pin"
            found.append(shape.text.string)
    assert sorted(found) == sorted(PORTS)


def test_no_metal_above_metal3(top):
    layout = top.layout()
    for name, (number, datatype) in ABOVE_METAL3.items():
        index = layout.find_layer(number, datatype)
        assert index is None or db.Region(top.begin_shapes_rec(index)).is_empty(), name


def test_guard_ring_count_finds_one_ring_around_each_oscillator(gds):
    result = run([sys.executable, "-m", "ring_monitor.ring_count", str(gds), sizing.MONITOR], ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    rings = dict((name, int(count)) for name, count in RING_LINE.findall(result.stdout))
    assert rings == {"inverter_row_ring_nmos": 1, "inverter_row_ring_pmos": 1}
    assert f"2 of 2 ring oscillators in {sizing.MONITOR}" in result.stdout


def test_channel_label_off_its_pin_is_refused():
    target = db.Layout()
    cell = target.create_cell("channel")
    canvas = Canvas(cell)
    pin(canvas, "Metal3", "EN", db.Box(0, 0, 200, 200))
    canvas.text("Metal3.text", "OUT", 1_000, 100)
    with pytest.raises(ValueError, match="label OUT of channel lies on 0 pin boxes"):
        monitor_layout.channel_pins(cell)


# PLANTED FAULT (design review R16)
def test_fault_without_ring_pmos_guard_ring_names_it_and_keeps_ring_nmos(tmp_path):
    shutil.copytree(ROOT / "ring_monitor", tmp_path / "ring_monitor", ignore=shutil.ignore_patterns("__pycache__"))
    assert FAULT.read_text().startswith("Deliberate test bug")
    applied = run(["git", "apply", str(FAULT)], tmp_path)
    assert applied.returncode == 0, applied.stderr
    environment = {**os.environ, "PYTHONPATH": str(tmp_path)}
    built = run([sys.executable, "-m", "ring_monitor.monitor_layout", "gds"], tmp_path, env=environment)
    assert built.returncode == 0, built.stderr
    result = run([sys.executable, "-m", "ring_monitor.ring_count", f"gds/{sizing.MONITOR}.gds", sizing.MONITOR], tmp_path,
                 env=environment)
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"{ring_count.MISSING} inverter_row_ring_pmos at" in result.stderr
    assert "inverter_row_ring_nmos" not in result.stderr
    rings = dict((name, int(count)) for name, count in RING_LINE.findall(result.stdout))
    assert rings == {"inverter_row_ring_nmos": 1, "inverter_row_ring_pmos": 0}


# PICTURE
def test_picture_has_the_cell_aspect(gds, tmp_path):
    result = run([sys.executable, "-m", "ring_monitor.picture", str(gds), str(tmp_path / "monitor.png"), "--width", "600"], ROOT)
    assert result.returncode == 0, result.stderr
    width, height = map(int, re.search(r"(\d+) x (\d+) pixels", result.stdout).groups())
    box = db.Layout()
    box.read(str(gds))
    outline = box.cell(sizing.MONITOR).dbbox()
    margin = 2 * picture.MARGIN * outline.width()
    assert width == 600 and abs(height - 600 * (outline.height() + margin) / (outline.width() + margin)) <= 1
    assert (tmp_path / "monitor.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_of_a_missing_gds_fails(tmp_path):
    result = run([sys.executable, "-m", "ring_monitor.picture", str(tmp_path / "absent.gds"), str(tmp_path / "out.png")], ROOT)
    assert result.returncode != 0 and "no GDS at" in result.stderr
    assert not (tmp_path / "out.png").exists()
