import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

import xor_composite
from kit_runs import copy_with_fault, kit_path, run_script
from ring_monitor import primitives, ring_count

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
SCRIPT = TESTS / "xor_composite.py"
CASES = TESTS / "cases" / "composites.toml"
VERDICT = re.compile(r"(PASS|FAIL) case (\d+) (\w+) .*? at (\w+): (.*)")
ORIENTATIONS = {"r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135"}
ROW_CASE = ('[[row]]\nstages = 5\nstack = 1\nweighted = "nmos"\nnmos_w = 0.3\nnmos_l = 0.13\npmos_w = 0.3\n'
            "pmos_l = 0.13\nfingers = 1\ndummies = false\n")  # all but the taps
CASE_SPACING = 6000  # nm between cases in the DRC layout
RING_MARGIN = 600  # nm from a case to the tie ring around it


# RUNNING THE SCRIPT
def run_xor(tmp_path, klayout_path=None, script=SCRIPT, **options):
    return run_script(tmp_path, script, klayout_path, **options)


def verdicts(output):
    """Per case number: kind, orientation, PASS text or None, and the FAIL texts."""
    found = {}
    for line in output.splitlines():
        match = VERDICT.fullmatch(line)
        if not match:
            continue
        result, index, kind, orientation, text = match.groups()
        entry = found.setdefault(int(index), {"kind": kind, "orientation": orientation, "pass": None, "fail": []})
        if result == "PASS":
            entry["pass"] = text
        else:
            entry["fail"].append(text)
    return found


def cases():
    return xor_composite.load_cases(CASES)


def planted_copy(tmp_path, fault):
    return copy_with_fault(tmp_path, SCRIPT, fault)


# XOR OF EVERY CASE
@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    return run_xor(tmp_path_factory.mktemp("composite"))


def test_every_case_matches_the_pcells(full_run):
    status, output = full_run
    found = verdicts(output)
    count = len(cases())
    assert status == 0, output
    assert len(found) == count and all(entry["pass"] and not entry["fail"] for entry in found.values()), output
    assert f"{count} of {count} composite cases match SG13_dev" in output


def test_every_orientation_is_used(full_run):
    _, output = full_run
    assert {entry["orientation"] for entry in verdicts(output).values()} == ORIENTATIONS, output


def test_case_file_lists_every_kind():
    listed = cases()
    kinds = {kind for kind, _ in listed}
    assert kinds == set(xor_composite.KINDS)
    pairs = {(entry["model"], entry["order"], entry["dummies"]) for kind, entry in listed if kind == "pair"}
    assert len(pairs) == 8
    mirrors = {(entry["model"], entry["ratio"]) for kind, entry in listed if kind == "mirror"}
    for model in primitives.MODELS:
        assert {1, 2, 4} <= {ratio for name, ratio in mirrors if name == model}
    assert {entry["kind"] for kind, entry in listed if kind == "guard"} == {"p", "n"}
    rows = [entry for kind, entry in listed if kind == "row"]
    assert {3, 7} <= {entry["stages"] for entry in rows if entry["stack"] == 1}
    assert {1, 2, 3} <= {entry["stack"] for entry in rows if entry["weighted"] == "nmos"}
    assert {2, 3, 4} <= {entry["stack"] for entry in rows if entry["weighted"] == "pmos"}
    for weighted in ("nmos", "pmos"):
        chosen = [entry for entry in rows if entry["weighted"] == weighted]
        assert {entry["dummies"] for entry in chosen} == {True, False}
        assert any(entry["taps"] for entry in chosen)
        assert {1, 2} <= {entry["fingers"] for entry in chosen}
    assert {"ring_nmos", "ring_pmos"} <= {entry["name"] for kind, entry in listed if kind == "channel"}


def test_device_numbers_follow_the_parameters(full_run):
    _, output = full_run
    found = verdicts(output)
    for index, (kind, entry) in enumerate(cases()):
        if kind == "channel":
            continue
        if kind == "pair":
            rows = 2 if entry["order"] == "common_centroid" else 1
            expected = 2 * entry["fingers"] + (2 * rows if entry["dummies"] else 0)
        elif kind == "mirror":
            expected = entry["ratio"] + 1 + (2 if entry["dummies"] else 0)
        elif kind == "row":
            # a stage's NMOS stack is one device cell of stack fingers
            expected = 2 * entry["stages"] + (4 if entry["dummies"] else 0)
        else:
            expected = {"dummy": 2, "guard": 0}[kind]
        assert found[index]["pass"] == f"{expected} devices", output


# MOVED, FLAT AND EXTRA DEVICES
def test_each_moved_device_fails(tmp_path, full_run):
    counts = {index: int(entry["pass"].split()[0]) for index, entry in verdicts(full_run[1]).items()}
    status, output = run_xor(tmp_path, shift="each")
    found = verdicts(output)
    assert status == 1 and len(found) == len(cases()), output
    assert "no difference" not in output and "after the shifts" not in output, output
    for index, entry in found.items():
        moved = {int(text.split()[1]) for text in entry["fail"] if text.startswith("device ")}
        assert moved == set(range(counts[index])), output
        if counts[index] == 0:
            assert entry["pass"] == "0 devices", output


def test_one_moved_device_fails_alone(tmp_path, full_run):
    counts = {index: int(entry["pass"].split()[0]) for index, entry in verdicts(full_run[1]).items()}
    status, output = run_xor(tmp_path, shift=3)
    found = verdicts(output)
    assert status == 1 and len(found) == len(cases()), output
    for index, entry in found.items():
        assert entry["pass"] is None, output
        if counts[index] > 3:
            assert all(text.startswith("device 3 moved by 1 nm: ") for text in entry["fail"]), output
        else:
            assert entry["fail"] == [f"no device 3 to move, the case has {counts[index]}"], output


@pytest.mark.parametrize("value", ["-1", "two", "1.5"])
def test_garbled_shift_fails(tmp_path, value):
    status, output = run_xor(tmp_path, shift=value)
    assert status == 2, output
    assert "shift must be a device number or each" in output


def test_flat_device_fails(tmp_path):
    script = planted_copy(tmp_path, "xor_flat_device.patch")
    status, output = run_xor(tmp_path, script=script, cases=CASES)
    found = verdicts(output)
    assert status == 1 and len(found) == len(cases()), output
    for entry in found.values():
        if entry["kind"] in ("pair", "mirror"):
            assert any(text.startswith("gate outside every device instance") for text in entry["fail"]), output
            assert any(text.startswith("device count") for text in entry["fail"]), output
        elif entry["kind"] in ("dummy", "guard", "row"):
            assert entry["pass"], output


def test_extra_device_fails(tmp_path):
    script = planted_copy(tmp_path, "xor_extra_device.patch")
    status, output = run_xor(tmp_path, script=script, cases=CASES)
    found = verdicts(output)
    assert status == 1 and len(found) == len(cases()), output
    for entry in found.values():
        if entry["kind"] == "mirror":
            assert entry["fail"] and all(text.startswith("device count") for text in entry["fail"]), output
        elif entry["kind"] in ("pair", "dummy", "guard", "row"):
            assert entry["pass"], output


# REFUSED RUNS
def test_missing_case_file_fails(tmp_path):
    status, output = run_xor(tmp_path, cases=tmp_path / "absent.toml")
    assert status == 2, output
    assert "cannot read" in output


@pytest.mark.parametrize("text, message", [
    ('[[pair]\nmodel = "sg13_lv_nmos"\n', "cannot read"),
    ('[[pair]]\nmodel = "sg13_lv_nmos"\nw = 2.0\nl = 0.13\nfingers = 4\norder = "interdigitated"\n', "needs exactly"),
    ('[[mirror]]\nmodel = "sg13_lv_nmos"\nw = 0.6\nl = 0.5\nratio = 2.0\ndummies = true\n', "wrong type"),
    ('[[mirror]]\nmodel = "sg13_lv_nmos"\nw = 0.6\nl = 0.5\nratio = 2\ndummies = 1\n', "wrong type"),
    ('[[pair]]\nmodel = "sg13_lv_nmos"\nw = 2.0\nl = 0.13\nfingers = 4\norder = "diagonal"\ndummies = true\n',
     "is not one of"),
    ('[[channel]]\nname = "nokit"\n', "is not one of"),
    ('[[stack]]\nmodel = "sg13_lv_nmos"\n', "unknown tables"),
    ("# nothing\n", "no cases"),
    (ROW_CASE, "needs exactly"),
    (ROW_CASE + "taps = 3\n", "is not an array of integers"),
    (ROW_CASE + "taps = [1.0]\n", "is not an array of integers"),
    (ROW_CASE + "taps = [true]\n", "is not an array of integers"),
    (ROW_CASE.replace("stages = 5", "stages = 5.0") + "taps = []\n", "wrong type"),
    (ROW_CASE.replace('weighted = "nmos"', 'weighted = "both"') + "taps = []\n", "is not one of"),
    (ROW_CASE.replace('weighted = "nmos"', "weighted = true") + "taps = []\n", "is not one of"),
    (ROW_CASE.replace("fingers = 1", "fingers = 2.0") + "taps = []\n", "wrong type"),
    (ROW_CASE.replace("fingers = 1\n", "") + "taps = []\n", "needs exactly"),
], ids=["garbled", "incomplete", "float_ratio", "integer_flag", "unknown_order", "unknown_channel", "unknown_kind",
        "empty", "row_without_taps", "row_tap_number", "row_float_tap", "row_flag_tap", "row_float_stages",
        "row_unknown_weighting", "row_flag_weighting", "row_float_fingers", "row_without_fingers"])
def test_bad_case_file_fails(tmp_path, text, message):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    status, output = run_xor(tmp_path, cases=path)
    assert status == 2, output
    assert message in output


def test_refused_generator_fails_the_case(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text('[[pair]]\nmodel = "sg13_lv_nmos"\nw = 0.9\nl = 0.13\nfingers = 3\n'
                    'order = "common_centroid"\ndummies = true\n')
    status, output = run_xor(tmp_path, cases=path)
    assert status == 1, output
    assert "generator refused: common_centroid pair of 3 fingers" in output
    assert "0 of 1 composite cases match" in output


@pytest.mark.parametrize("stages, taps, changes, message", [
    (4, "[]", {}, "odd number of stages"),
    (5, "[5]", {}, "are not all stages"),
    (5, "[]", {"stack = 1": "stack = 3", '"nmos"': '"pmos"', "pmos_l = 0.13": "pmos_l = 0.125"},
     "below the minimum finger"),
    (5, "[]", {'"nmos"': '"pmos"', "nmos_w = 0.3": "nmos_w = 0.305", "fingers = 1": "fingers = 2"},
     "not a multiple of 5 nm"),
], ids=["even", "tap", "pmos_short_stack", "pmos_finger_grid"])
def test_refused_row_fails_the_case(tmp_path, stages, taps, changes, message):
    text = ROW_CASE.replace("stages = 5", f"stages = {stages}") + f"taps = {taps}\n"
    for old, new in changes.items():
        text = text.replace(old, new)
    path = tmp_path / "cases.toml"
    path.write_text(text)
    status, output = run_xor(tmp_path, cases=path)
    assert status == 1, output
    assert "generator refused" in output and message in output
    assert "0 of 1 composite cases match" in output


# GENERATORS
def test_pair_pins_and_units():
    layout = db.Layout()
    block = primitives.matched_pair(layout, "sg13_lv_nmos", 2.0, 0.13, 4, "common_centroid")
    assert set(block.pins) == {"GA", "GB", "DA", "DB", "S"}
    texts = {shape.text.string for shape in block.cell.shapes(primitives.layer(layout, "Metal2.text")).each()}
    assert texts == set(block.pins)
    names = [layout.cell(inst.cell_index).name for inst in block.cell.each_inst()]
    assert names == ["nmos_w0p50_l0p13_ng1"] * 12


def test_mirror_reference_sits_in_the_middle():
    layout = db.Layout()
    block = primitives.current_mirror(layout, "sg13_lv_pmos", 0.6, 0.5, 4, dummies=False)
    assert set(block.pins) == {"IN", "OUT", "S"}
    xs = sorted(inst.trans.disp.x for inst in block.cell.each_inst())
    metal = db.Region(block.cell.begin_shapes_rec(primitives.layer(layout, "Metal1")))
    gate_band = block.pins["IN"].center().y
    # only the reference ties its drain down to the gate line
    ties = [polygon.bbox() for polygon in metal.merged().each()
            if polygon.bbox().bottom <= gate_band < 0 < polygon.bbox().top]
    assert len(xs) == 5 and len(ties) == 1
    assert xs[1] < ties[0].center().x < xs[3]


@pytest.mark.parametrize("call", [
    lambda layout: primitives.matched_pair(layout, "sg13_lv_nmos", 1.0, 0.13, 2, "spiral"),
    lambda layout: primitives.matched_pair(layout, "sg13_lv_nmos", 1.0, 0.13, 3, "common_centroid"),
    lambda layout: primitives.matched_pair(layout, "sg13_lv_nmos", 1.0, 0.13, 0),
    lambda layout: primitives.matched_pair(layout, "sg13_hv_nmos", 1.0, 0.13, 2),
    lambda layout: primitives.current_mirror(layout, "sg13_lv_nmos", 1.0, 0.13, 0),
    lambda layout: primitives.current_mirror(layout, "sg13_lv_nmos", 1.0, 0.13, 1.5),
    lambda layout: primitives.dummy_ends(primitives.Canvas(layout.create_cell("a")), "sg13_lv_nmos", 0.3, 0.13,
                                         0, 1000, 0, 205),
    lambda layout: primitives.dummy_ends(primitives.Canvas(layout.create_cell("a")), "sg13_lv_nmos", 0.3, 0.13,
                                         0, 1000, 0, 210, "left"),
    lambda layout: primitives.dummy_ends(primitives.Canvas(layout.create_cell("a")), "sg13_lv_nmos", 0.3, 0.13,
                                         1000, 1000, 0, 210),
], ids=["order", "odd_centroid", "no_fingers", "model", "ratio_zero", "ratio_fraction", "gap", "side", "empty_row"])
def test_bad_generator_parameters_are_refused(call):
    with pytest.raises(ValueError):
        call(db.Layout())


def test_dummies_sit_gap_outside_the_row():
    layout = db.Layout()
    cell = layout.create_cell("row")
    first, second = primitives.dummy_ends(primitives.Canvas(cell), "sg13_lv_pmos", 0.3, 0.13, 1000, 5000, 400, 210)
    assert (first.activ.right, second.activ.left) == (790, 5210)
    assert first.y == second.y == 400
    for dummy in (first, second):
        assert dummy.metal.top <= dummy.activ.bottom
        assert dummy.activ.left <= dummy.metal.left and dummy.metal.right <= dummy.activ.right


# DRC WITH THE KIT DECK
def drc(tmp_path, layout):
    """Items per rule of the kit's KLayout DRC deck on a layout with one top cell."""
    deck = kit_path() / "tech" / "drc" / "ihp-sg13g2.drc"
    assert deck.is_file(), f"missing DRC deck {deck}"
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not installed"
    gds, report, log = tmp_path / "drc.gds", tmp_path / "drc.lyrdb", tmp_path / "drc.log"
    layout.write(str(gds))
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"log={log}", "-rd", "threads=1"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "completed" in log.read_text(), result.stdout
    counts = {}
    for item in ElementTree.parse(report).getroot().iter("item"):
        rule = item.findtext("category").strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def drc_layout():
    """Every case but the channel side by side, each NMOS case in a p tie ring and each PMOS case in an n ring.

    The rings satisfy the deck's latch-up rule LU.b and tie the NWell, which the primitives leave to their caller.
    An inverter row gets the p+ guard ring on its enclosure, as in the channel.
    """
    layout = db.Layout()
    layout.dbu = primitives.DBU
    top = layout.create_cell("composites")
    canvas = primitives.Canvas(top)
    x = 0
    for kind, entry in cases():
        if kind == "channel":
            continue
        if kind == "row":
            case_layout, block = xor_composite.make_row(entry)
            cell = block.cell
        else:
            case_layout, cell, _ = xor_composite.KINDS[kind].build(entry)
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.bbox()
        place = db.Trans(x - box.left, -box.bottom)
        top.insert(db.CellInstArray(copy.cell_index(), place))
        box = box.transformed(place)
        if kind == "row":
            box = primitives.guard_ring(canvas, block.enclosure.transformed(place), kind="p")
        elif kind != "guard":
            pmos = entry["model"] == "sg13_lv_pmos"
            primitives.guard_ring(canvas, box.enlarged(RING_MARGIN, RING_MARGIN), kind="n" if pmos else "p",
                                  well="box")
        x = box.right + CASE_SPACING
    return layout


def test_drc_layout_holds_each_row_in_a_p_guard_ring():
    layout = drc_layout()
    top = layout.top_cell()
    rows = [instance.dbbox() for instance in top.each_inst() if instance.cell.name.startswith("inverter_row_")]
    rings = ring_count.guard_rings(top, "p")
    assert len(rows) == sum(kind == "row" for kind, _ in cases())
    for box in rows:
        assert sum(box.inside(ring) for ring in rings) == 1, box


def test_every_case_is_drc_clean(tmp_path):
    counts = drc(tmp_path, drc_layout())
    assert counts == {}, counts


def test_drc_run_reports_a_planted_space_error(tmp_path):
    layout = drc_layout()
    top = layout.top_cell()
    metal = primitives.layer(layout, "Metal1")
    corner = top.bbox().p1
    top.shapes(metal).insert(db.Box(corner.x - 2000, corner.y - 2000, corner.x - 1500, corner.y - 1500))
    top.shapes(metal).insert(db.Box(corner.x - 1400, corner.y - 2000, corner.x - 900, corner.y - 1500))
    counts = drc(tmp_path, layout)
    assert counts == {"M1.b": 1}, counts
