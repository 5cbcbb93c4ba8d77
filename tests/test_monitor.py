"""The top cell ring_monitor: the GDS that its generator writes, and its own guard-ring fault (its netlist is in
test_schematic.py)."""
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest
from kit_runs import patched_copy

from ring_monitor import monitor_layout, picture, ring_count, sizing
from ring_monitor.primitives import DBU, Canvas, layer, pin
from ring_monitor.primitives.rules import LAYERS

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
def written(gds):
    target = db.Layout()
    target.read(str(gds))
    return target


@pytest.fixture
def top(written):
    cell = written.cell(sizing.MONITOR)
    assert cell is not None
    return cell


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


def test_channel_label_on_two_pins_is_refused():
    target = db.Layout()
    cell = target.create_cell("channel")
    canvas = Canvas(cell)
    pin(canvas, "Metal3", "EN", db.Box(0, 0, 200, 200))
    canvas.box("Metal3.pin", 50, 50, 400, 400)
    with pytest.raises(ValueError, match="label EN of channel lies on 2 pin boxes of Metal3"):
        monitor_layout.channel_pins(cell)


# PLANTED FAULT (design review R16)
def test_fault_without_ring_pmos_guard_ring_names_it_and_keeps_ring_nmos(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    copy = patched_copy(tmp_path, FAULT.name)
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    built = run([sys.executable, "-m", "ring_monitor.monitor_layout", "gds"], copy, env=environment)
    assert built.returncode == 0, built.stderr
    result = run([sys.executable, "-m", "ring_monitor.ring_count", f"gds/{sizing.MONITOR}.gds", sizing.MONITOR], copy,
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


def frame_colour(name):
    """The frame colour of a layer in the kit's layer properties, as an opaque pixel."""
    number, datatype = LAYERS[name]
    for entry in ElementTree.parse(picture.LAYER_PROPERTIES).getroot().iter("properties"):
        if entry.findtext("source") == f"{number}/{datatype}":
            return 0xFF000000 | int(entry.findtext("frame-color").lstrip("#"), 16)
    raise AssertionError(f"{name} is not in {picture.LAYER_PROPERTIES}")


def test_picture_draws_each_layer_in_its_kit_colour_and_place(tmp_path):
    target = db.Layout()
    target.dbu = DBU
    cell = target.create_cell("known")
    canvas = Canvas(cell)
    canvas.box("Metal1", 0, 0, 40_000, 40_000)
    canvas.box("Metal2", 60_000, 0, 100_000, 40_000)
    gds, png = tmp_path / "known.gds", tmp_path / "known.png"
    target.write(str(gds))
    result = run([sys.executable, "-m", "ring_monitor.picture", str(gds), str(png), "--width", "520"], ROOT)
    assert result.returncode == 0, result.stderr
    image = lay.PixelBuffer.read_png(str(png))

    # Both fills are hatched, so each box is found by its outline, a line of frame colour within a pixel of its edge.
    margin = picture.MARGIN * 100
    scale = image.width() / (100 + 2 * margin)  # pixels per um
    rows = range(round((margin + 10) * scale), round((margin + 30) * scale))

    def column(x):
        return round((x + margin) * scale)

    def outline(x, colour):
        return any(all(image.pixel(near, row) == colour for row in rows) for near in range(column(x) - 1, column(x) + 2))

    metal1, metal2 = frame_colour("Metal1"), frame_colour("Metal2")
    assert (image.width(), image.height()) == (520, round(520 * (40 + 2 * margin) / (100 + 2 * margin)))
    assert outline(0, metal1) and outline(40, metal1)
    assert outline(60, metal2) and outline(100, metal2)
    assert not outline(0, metal2) and not outline(100, metal1)
    beside = {image.pixel(x, y) for x in range(column(0) - 1) for y in range(image.height())}  # the left margin
    assert metal1 not in beside and metal2 not in beside


def test_picture_of_a_missing_gds_fails(tmp_path):
    result = run([sys.executable, "-m", "ring_monitor.picture", str(tmp_path / "absent.gds"), str(tmp_path / "out.png")], ROOT)
    assert result.returncode != 0 and "no GDS at" in result.stderr
    assert not (tmp_path / "out.png").exists()
