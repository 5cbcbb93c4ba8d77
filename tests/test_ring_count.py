import os
import re
import shutil
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path
from typing import NamedTuple

import klayout.db as db
import pytest

from ring_monitor import layout, primitives, ring_count, sizing
from ring_monitor.primitives.rules import NWELL_OVER_TIE, PSD_OVER_TIE

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
CASES = TESTS / "cases" / "ring_count.toml"
LINE = re.compile(r"(inverter_row_\w+) at \((-?[\d.]+), (-?[\d.]+)\) um: (\d+) p\+ guard ring\(s\), (\d+) n\+")
INNER = db.Box(0, 0, 10_000, 4_000)

with open(CASES, "rb") as handle:
    TABLE = tomllib.load(handle)
LAYOUTS = {case["name"]: case for case in TABLE["layout"]}
TURNS = {name: getattr(db.Trans, name.upper()) for name in ("r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135")}


class Line(NamedTuple):
    x: float  # um
    y: float
    name: str
    p: int
    n: int


def nm(value):
    return round(value * 1000)


def new_layout():
    target = db.Layout()
    target.dbu = primitives.DBU
    return target


def write(target, path):
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    target.write(str(path), options)
    return path


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(primitives.layer(cell.layout(), name)))


def cut(cell, name, box):
    index = primitives.layer(cell.layout(), name)
    kept = db.Region(cell.shapes(index)) - db.Region(box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)


def run_check(*args):
    # a hung check fails the test instead of blocking CI
    result = subprocess.run([sys.executable, "-m", "ring_monitor.ring_count", *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout, result.stderr


def printed(output):
    """One Line per oscillator line, left to right and then bottom to top."""
    found = []
    for line in output.splitlines():
        match = LINE.fullmatch(line)
        if match:
            found.append(Line(float(match[2]), float(match[3]), match[1], int(match[4]), int(match[5])))
    return sorted(found)


# STAND-IN LAYOUTS
def row_cell(target, name):
    row = TABLE["row"]
    cell = target.create_cell(name)
    canvas = primitives.Canvas(cell)
    for k in range(row["devices"]):
        device = primitives.mos(target, row["model"], row["w"], row["l"])
        canvas.place(device.cell, nm(k * row["pitch"]))
    return cell


def placement(entry):
    return db.Trans(TURNS[entry.get("orient", "r0")], *[nm(value) for value in entry.get("at", [0.0, 0.0])])


def build_case(case, folder):
    """The GDS of one layout of the case table, top cell "top", and (name, gate box in top) per oscillator."""
    target = new_layout()
    top = target.create_cell("top")
    places = case["places"]
    depth = case.get("depth", [1] * len(places))
    turns = case.get("orient", ["r0"] * len(places))
    columns = case.get("columns", [1] * len(places))
    pitch = nm(case.get("column_pitch", 0.0))
    wrapper_place = placement(case.get("wrapper", {}))
    inner_place = placement(case.get("inner", {}))

    oscillators, parents, frames = [], [], []
    for index, (x, level, turn, count) in enumerate(zip(places, depth, turns, columns, strict=True)):
        name = "inverter_row_shared" if case.get("shared") else f"inverter_row_{index}"
        cell = target.cell(name) or row_cell(target, name)
        parent, steps = top, []
        if level >= 2:
            parent = target.create_cell(f"wrapper_{index}")
            top.insert(db.CellInstArray(parent.cell_index(), wrapper_place))
            steps = [wrapper_place]
        if level == 3:
            nested = target.create_cell(f"inner_wrapper_{index}")
            parent.insert(db.CellInstArray(nested.cell_index(), inner_place))
            parent, steps = nested, [inner_place, wrapper_place]
        frame = db.Trans()
        for step in steps:
            frame = step * frame
        parents += [parent] * count
        frames += [frame] * count
        place = db.Trans(TURNS[turn], nm(x), 0)
        if count == 1:
            parent.insert(db.CellInstArray(cell.cell_index(), place))
        else:
            parent.insert(db.CellInstArray(cell.cell_index(), place, db.Vector(pitch, 0), db.Vector(0, 0), count, 1))

        # expected gates, one placement step at a time from the row outwards
        gates = (region(cell, "GatPoly") & region(cell, "Activ")).bbox()
        for column in range(count):
            box = gates.transformed(place).moved(column * pitch, 0)
            for step in steps:
                box = box.transformed(step)
            oscillators.append((name, box))

    ring = TABLE["ring"]
    for entry in case["rings"]:
        canvas = primitives.Canvas(top)
        if entry.get("in_wrapper"):
            canvas = primitives.Canvas(parents[entry["around"][0]], frames[entry["around"][0]].inverted())
        inner = db.Box()
        for index in entry["around"]:
            inner += oscillators[index][1]
        margin = nm(entry.get("margin", ring["margin"]))
        width = nm(ring["width"])
        outer = primitives.guard_ring(canvas, inner.enlarged(margin, margin), width, entry.get("kind", "p"))
        if "gap" in entry:
            middle, half = outer.center().x, nm(ring["gap"]) // 2
            slit = db.Box(middle - half, outer.bottom - 100, middle + half, outer.bottom + width + 100)
            cut(canvas.cell, entry["gap"], slit.transformed(canvas.trans))
        if "cover" in entry:
            canvas.box(entry["cover"], outer.left, outer.bottom, outer.right, outer.top)
    return write(target, folder / f"{case['name']}.gds"), oscillators


# COUNT CHECK
@pytest.mark.parametrize("name", list(LAYOUTS))
def test_count_of_each_layout(tmp_path, name):
    case = LAYOUTS[name]
    path, oscillators = build_case(case, tmp_path)
    counts = case["counts"]
    n_counts = case.get("n_counts", [0] * len(counts))
    expected = []
    for (row, gates), p, n in zip(oscillators, counts, n_counts, strict=True):
        x, y = (gates.left + gates.right) / 2 * primitives.DBU, (gates.bottom + gates.top) / 2 * primitives.DBU
        expected.append(Line(round(x, 3), round(y, 3), row, p, n))
    expected.sort()

    status, output, errors = run_check(path, "top")
    assert printed(output) == expected, output + errors
    missing = [line for line in expected if line.p == 0]
    total = len(expected)
    assert f"{total - len(missing)} of {total} ring oscillators in top" in output
    if not missing:
        assert status == 0, output + errors
        assert ring_count.MISSING not in output + errors
        return
    assert status == 1, output + errors
    assert errors.count(ring_count.MISSING) == len(missing), errors
    for line in missing:
        assert f"{ring_count.MISSING} {line.name} at ({line.x:.3f}, {line.y:.3f}) um" in errors, errors


def test_missing_gds_fails(tmp_path):
    status, output, errors = run_check(tmp_path / "absent.gds", "top")
    assert status == 2, output + errors
    assert "cannot read" in errors and "no such file" in errors


@pytest.mark.parametrize("content", ["text", "truncated"])
def test_garbled_gds_fails(tmp_path, content):
    path = build_case(LAYOUTS["own_rings"], tmp_path)[0]
    data = path.read_bytes()
    path.write_bytes(b"not a layout\n" if content == "text" else data[: len(data) // 2])
    status, output, errors = run_check(path, "top")
    assert status == 2, output + errors
    assert "cannot read" in errors
    assert not printed(output)


def test_cell_not_in_file_fails(tmp_path):
    path = build_case(LAYOUTS["own_rings"], tmp_path)[0]
    status, output, errors = run_check(path, "nocell")
    assert status == 2, output + errors
    assert "no cell nocell in" in errors


def test_cell_without_oscillator_fails(tmp_path):
    target = new_layout()
    top = target.create_cell("top")
    row_cell(target, "row_0")
    top.insert(db.CellInstArray(target.cell("row_0").cell_index(), db.Trans()))
    primitives.guard_ring(primitives.Canvas(top), db.Box(-1_000, -1_000, 5_000, 2_000))
    status, output, errors = run_check(write(target, tmp_path / "plain.gds"), "top")
    assert status == 2, output + errors
    assert "no inverter_row cell is placed in top" in errors


def test_oscillator_without_gates_fails(tmp_path):
    target = new_layout()
    top = target.create_cell("top")
    empty = target.create_cell("inverter_row_empty")
    primitives.Canvas(empty).box("Metal1", 0, 0, 1_000, 1_000)
    top.insert(db.CellInstArray(empty.cell_index(), db.Trans()))
    primitives.guard_ring(primitives.Canvas(top), db.Box(-1_000, -1_000, 2_000, 2_000))
    status, output, errors = run_check(write(target, tmp_path / "empty_row.gds"), "top")
    assert status == 2, output + errors
    assert "inverter_row_empty has no transistor gates" in errors


def test_channel_has_its_own_guard_ring(tmp_path):
    path = layout.write(sizing.RING_NMOS, tmp_path)
    status, output, errors = run_check(path, sizing.RING_NMOS.name)
    assert status == 0, output + errors
    assert [line.p for line in printed(output)] == [1], output


# RING OWNERSHIP
HOLE = db.Box(0, 0, 1_000, 1_000)
RING = primitives.ring_shape(HOLE.enlarged(300, 300), HOLE)


@pytest.mark.parametrize("box, inside", [
    (db.Box(0, 0, 1_000, 1_000), True),
    (db.Box(-1, 0, 1_000, 1_000), False),
    (db.Box(0, 0, 1_000, 1_001), False),
])
def test_region_must_lie_inside_the_hole(box, inside):
    assert ring_count.own_rings([box], [RING]) == [int(inside)]


@pytest.mark.parametrize("other, owned", [
    (db.Box(1_000, 0, 2_000, 1_000), True),
    (db.Box(999, 0, 2_000, 1_000), False),
])
@pytest.mark.parametrize("first", [True, False], ids=["row_first", "row_second"])
def test_other_region_in_the_hole_takes_the_ring_from_everyone(other, owned, first):
    row = db.Box(100, 100, 500, 500)
    regions = [row, other] if first else [other, row]
    counts = ring_count.own_rings(regions, [RING])
    assert counts[regions.index(row)] == int(owned)
    assert counts[regions.index(other)] == 0


# GUARD RING FINDER
def ring_cell(kind="p", cut_layer=None, drop=None, slit=100, add_layer=None):
    """A bare guard ring around INNER; cut_layer opens a slit in a layer, add_layer draws a layer over that
    slit, drop clears a layer on one side."""
    target = new_layout()
    cell = target.create_cell("ring")
    primitives.guard_ring(primitives.Canvas(cell), INNER, kind=kind)
    across = db.Box(5_000 - slit // 2, -1_000, 5_000 + slit - slit // 2, 100)
    if cut_layer:
        cut(cell, cut_layer, across)
    if add_layer:
        cell.shapes(primitives.layer(target, add_layer)).insert(across)
    if drop:
        cut(cell, drop, db.Box(4_000, -1_000, 6_000, 100))
    return target, cell


@pytest.mark.parametrize("kind", ["p", "n"])
def test_bare_guard_ring_is_found(kind):
    target, cell = ring_cell(kind)
    other = "n" if kind == "p" else "p"
    assert ring_count.guard_rings(cell, kind) == [INNER.enlarged(300, 300).to_dtype(target.dbu)]
    assert ring_count.guard_rings(cell, other) == []


@pytest.mark.parametrize("slit", [100, 5])
@pytest.mark.parametrize("kind, name", [("p", "Activ"), ("p", "pSD"), ("p", "Metal1"), ("n", "Activ"), ("n", "NWell"), ("n", "Metal1")])
def test_slit_ring_is_not_counted(kind, name, slit):
    _, cell = ring_cell(kind, cut_layer=name, slit=slit)
    assert ring_count.guard_rings(cell, kind) == []


@pytest.mark.parametrize("slit", [100, 5])
@pytest.mark.parametrize("kind, name", [("p", "NWell"), ("n", "pSD")])
def test_ring_crossed_by_the_wrong_well_or_implant_is_not_counted(kind, name, slit):
    _, cell = ring_cell(kind, add_layer=name, slit=slit)
    assert ring_count.guard_rings(cell, kind) == []


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_guard_ring_without_contacts_on_one_side_is_not_counted(side):
    target, cell = ring_cell()
    index = primitives.layer(target, "Cont")
    on_side = {
        "bottom": lambda box: box.top <= INNER.bottom,
        "top": lambda box: box.bottom >= INNER.top,
        "left": lambda box: box.right <= INNER.left and INNER.bottom <= box.bottom and box.top <= INNER.top,
        "right": lambda box: box.left >= INNER.right and INNER.bottom <= box.bottom and box.top <= INNER.top,
    }[side]
    kept = [shape.box for shape in cell.shapes(index).each() if not on_side(shape.box)]
    cell.shapes(index).clear()
    for box in kept:
        cell.shapes(index).insert(box)
    assert ring_count.guard_rings(cell) == []


def test_guard_ring_with_metal1_cleared_on_one_side_is_not_counted():
    _, cell = ring_cell(drop="Metal1")
    assert ring_count.guard_rings(cell) == []


def test_empty_cell_has_no_guard_ring():
    target = new_layout()
    assert ring_count.guard_rings(target.create_cell("empty")) == []
    assert ring_count.guard_rings(target.create_cell("other"), "n") == []


def test_unknown_ring_kind_is_refused():
    with pytest.raises(ValueError):
        ring_count.closed_rings(new_layout().create_cell("empty"), "nokind")


# GUARD RING GENERATOR
def drawn(kind="p", well="ring", inner=INNER):
    target = new_layout()
    cell = target.create_cell("ring")
    outer = primitives.guard_ring(primitives.Canvas(cell), inner, kind=kind, well=well)
    return target, cell, outer


def test_p_ring_has_psd_and_no_nwell():
    _, cell, outer = drawn("p")
    annulus = db.Region(outer) - db.Region(INNER)
    assert (region(cell, "Activ") ^ annulus).is_empty()
    assert (region(cell, "Metal1") ^ annulus).is_empty()
    psd = db.Region(outer.enlarged(PSD_OVER_TIE, PSD_OVER_TIE)) - db.Region(INNER.enlarged(-PSD_OVER_TIE, -PSD_OVER_TIE))
    assert (region(cell, "pSD") ^ psd).is_empty()
    assert region(cell, "NWell").is_empty()


@pytest.mark.parametrize("well", ["ring", "box"])
def test_n_ring_well(well):
    target, cell, outer = drawn("n", well)
    p_target, p_cell, _ = drawn("p")
    assert region(cell, "pSD").is_empty()
    assert (region(cell, "Cont") ^ region(p_cell, "Cont")).is_empty()
    assert (region(cell, "Activ") ^ region(p_cell, "Activ")).is_empty()
    expected = db.Region(outer.enlarged(NWELL_OVER_TIE, NWELL_OVER_TIE))
    if well == "ring":
        expected -= db.Region(INNER.enlarged(-NWELL_OVER_TIE, -NWELL_OVER_TIE))
    assert (region(cell, "NWell") ^ expected).is_empty()


@pytest.mark.parametrize("width, height, accepted", [
    (1_100, 1_100, True), (1_095, 1_100, False), (1_100, 1_095, False),
])
def test_nwell_ring_hole_is_at_least_nw_b(width, height, accepted):
    inner = db.Box(0, 0, width, height)
    if accepted:
        drawn("n", "ring", inner)
    else:
        with pytest.raises(ValueError, match="too small"):
            drawn("n", "ring", inner)
    drawn("n", "box", inner)


@pytest.mark.parametrize("kind, well", [("q", "ring"), ("n", "none")])
def test_unknown_kind_or_well_is_refused(kind, well):
    with pytest.raises(ValueError):
        drawn(kind, well)


# GUARD RING DRC
def run_drc(tmp_path, target, name):
    """Rule names of every item the kit's main DRC deck reports on the top cell name."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "ihp-sg13g2.drc"
    assert deck.is_file(), f"no DRC deck at {deck}"
    gds = write(target, tmp_path / f"{name}.gds")
    report = tmp_path / f"{name}.lyrdb"
    home = tmp_path / "klayout_home"
    home.mkdir(exist_ok=True)
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"topcell={name}",
               "-rd", f"report={report}", "-rd", f"log={tmp_path / name}.log", "-rd", "threads=1"]
    result = subprocess.run(command, env=dict(os.environ, KLAYOUT_HOME=str(home)), capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    root = ElementTree.parse(report).getroot()
    assert len(root.findall("./categories/category")) > 100, "the report lists too few rules"
    return [item.findtext("category").strip("'") for item in root.findall("./items/item")]


@pytest.mark.parametrize("size", [(10_000, 4_000), (1_100, 1_100)], ids=["wide", "smallest"])
@pytest.mark.parametrize("kind, well", [("p", "ring"), ("n", "ring"), ("n", "box")], ids=["p", "n_ring", "n_box"])
def test_guard_ring_is_drc_clean(tmp_path, kind, well, size):
    target, _, _ = drawn(kind, well, db.Box(0, 0, *size))
    assert run_drc(tmp_path, target, "ring") == []


def test_nwell_hole_just_under_nw_b_fails_drc(tmp_path):
    inner = db.Box(0, 0, 1_100, 1_100)
    target, cell, outer = drawn("n", "ring", inner)
    index = primitives.layer(target, "NWell")
    cell.shapes(index).clear()
    cell.shapes(index).insert(primitives.ring_shape(outer.enlarged(NWELL_OVER_TIE, NWELL_OVER_TIE), inner.enlarged(-NWELL_OVER_TIE - 5, -NWELL_OVER_TIE - 5)))
    found = run_drc(tmp_path, target, "ring")
    assert found and set(found) == {"NW.b"}, found
