import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

import xor_composite
from kit_runs import copy_with_fault, run_script
from ring_monitor import layout as channel_layout
from ring_monitor import primitives, sizing

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
SCRIPT = TESTS / "xor_pcell.py"
CASES = TESTS / "cases" / "primitives.toml"
PLANTED_CASES = TESTS / "cases" / "xor_planted.toml"
ORIENTATIONS = {"r0", "r90", "r180", "r270", "m0", "m45", "m90", "m135"}
VERDICT = re.compile(r"(PASS|FAIL) (\S+ w=\S+ l=\S+(?: ng=\d+)?) at (\S+?)(?:: (.*))?")


def run_xor(tmp_path, klayout_path=None, script=SCRIPT, **options):
    return run_script(tmp_path, script, klayout_path, **options)


def verdicts(output):
    """Per parameter set: orientation and the list of FAIL texts, empty for a PASS."""
    found = {}
    for line in output.splitlines():
        match = VERDICT.fullmatch(line)
        if not match:
            continue
        result, name, orientation, text = match.groups()
        entry = found.setdefault(name, (orientation, []))
        assert entry[0] == orientation, line
        if result == "FAIL":
            entry[1].append(text)
    return found


def planted_copy(tmp_path, fault):
    return copy_with_fault(tmp_path, SCRIPT, fault)


def case_count():
    with open(CASES, "rb") as handle:
        table = tomllib.load(handle)
    return len(table.get("mos", [])) + len(table.get("tap", []))


def case_keys():
    with open(CASES, "rb") as handle:
        table = tomllib.load(handle)
    mos = {(e["model"], round(e["w"], 3), round(e["l"], 3), e["ng"]) for e in table["mos"]}
    taps = {(e["kind"], round(e["w"], 3), round(e["l"], 3)) for e in table["tap"]}
    return mos, taps


# XOR AGAINST THE KIT
@pytest.fixture(scope="module")
def full_run(tmp_path_factory):
    return run_xor(tmp_path_factory.mktemp("xor"))


def test_every_set_matches_the_pcell(full_run):
    status, output = full_run
    count = case_count()
    assert status == 0, output
    assert output.count("PASS ") == count, output
    assert "FAIL" not in output
    assert f"{count} of {count} parameter sets match SG13_dev" in output


def test_every_orientation_is_used(full_run):
    status, output = full_run
    found = verdicts(output)
    assert len(found) == case_count(), output
    assert {orientation for orientation, _ in found.values()} == ORIENTATIONS, output


def test_one_dbu_shift_fails_every_set(tmp_path):
    status, output = run_xor(tmp_path, shift_dbu=1)
    count = case_count()
    assert status == 1, output
    assert "PASS " not in output
    assert f"0 of {count} parameter sets match" in output


# both comparison scripts refuse a run that can't compare with the kit
@pytest.mark.parametrize("script", [SCRIPT, TESTS / "xor_composite.py"], ids=["devices", "composites"])
def test_wrong_technology_fails(tmp_path, script):
    status, output = run_xor(tmp_path, script=script, tech="nokit")
    assert status == 2, output
    assert "technology nokit is not sg13g2" in output


@pytest.mark.parametrize("script", [SCRIPT, TESTS / "xor_composite.py"], ids=["devices", "composites"])
def test_missing_pcell_library_fails(tmp_path, script):
    empty = tmp_path / "empty"
    empty.mkdir()
    status, output = run_xor(tmp_path, klayout_path=empty, script=script)
    assert status == 2, output
    assert "library SG13_dev is not loaded" in output


def test_garbled_parameter_file_fails(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[mos]\nmodel = "sg13_lv_nmos"\nw = 0.3u\n')
    status, output = run_xor(tmp_path, cases=garbled)
    assert status == 2, output
    assert "cannot read" in output


def test_incomplete_parameter_set_fails(tmp_path):
    incomplete = tmp_path / "incomplete.toml"
    incomplete.write_text('[[mos]]\nmodel = "sg13_lv_nmos"\nw = 0.3\nng = 1\n')
    status, output = run_xor(tmp_path, cases=incomplete)
    assert status == 2, output
    assert "needs exactly" in output


def test_missing_parameter_file_fails(tmp_path):
    status, output = run_xor(tmp_path, cases=tmp_path / "absent.toml")
    assert status == 2, output
    assert "cannot read" in output


# PLANTED FAULTS
def test_planted_cases_match_without_a_fault(tmp_path):
    status, output = run_xor(tmp_path, cases=PLANTED_CASES)
    found = verdicts(output)
    assert status == 0, output
    assert len(found) == 8 and all(not failures for _, failures in found.values()), output
    assert {orientation for orientation, _ in found.values()} == ORIENTATIONS, output


@pytest.mark.parametrize("fault, hit, message", [
    ("xor_extra_layer.patch", "sg13_lv_nmos", "Metal2 10/0: xor area"),
    ("xor_label.patch", "sg13_lv_", "TEXT 63/0: labels differ"),
], ids=["extra_layer", "label_difference"])
def test_planted_difference_fails_only_where_planted(tmp_path, fault, hit, message):
    script = planted_copy(tmp_path, fault)
    status, output = run_xor(tmp_path, script=script, cases=PLANTED_CASES)
    found = verdicts(output)
    assert status == 1 and len(found) == 8, output
    for name, (_, failures) in found.items():
        if name.startswith(hit):
            assert failures and all(text.startswith(message) for text in failures), output
        else:
            assert not failures, output


def test_turned_placement_fails(tmp_path):
    script = planted_copy(tmp_path, "xor_orientation.patch")
    status, output = run_xor(tmp_path, script=script, cases=PLANTED_CASES)
    found = verdicts(output)
    assert status == 1 and len(found) == 8, output
    assert "0 of 8 parameter sets match SG13_dev" in output

    # The taps and the single-finger nmos of this file look the same after a half turn,
    # so only their labels differ. The other sets must also show the moved pin or tie.
    for name, (_, failures) in found.items():
        assert any(text.startswith("TEXT 63/0: labels differ") for text in failures), output
        if name.startswith("sg13_lv_pmos"):
            assert any(text.startswith("Substrate 40/0: xor area") for text in failures), output
        elif name.startswith("sg13_lv_nmos") and not name.endswith("ng=1"):
            assert any(text.startswith("Metal1.pin 8/2: xor area") for text in failures), output


# PARAMETER COVERAGE
def test_required_sets_are_listed():
    mos, taps = case_keys()
    for model in primitives.MODELS:
        kind_sets = {key for key in mos if key[0] == model}
        assert len(kind_sets) >= 6
        for w, l, ng in [(0.15, 0.13, 1), (0.3, 0.13, 1), (0.6, 0.13, 1), (0.15, 1.0, 1), (20.0, 2.5, 4), (24.0, 3.0, 8)]:
            assert (model, w, l, ng) in mos
        assert {2, 4, 5} <= {key[3] for key in kind_sets}
        assert any(key[2] == 2.5 for key in kind_sets)
    assert ("ntap1", 1.0, 0.78) in taps
    assert any(key[0] == "ptap1" for key in taps)


def test_every_ring_size_is_listed():
    mos, _ = case_keys()
    for channel in sizing.CHANNELS.values():
        for device in sizing.devices(channel):
            size = device.size
            assert (device.model, round(size.w, 3), round(size.l, 3), size.ng) in mos, device


def test_every_drawn_device_is_listed():
    """Every device cell of the channels and of the composite cases is also compared alone with the kit."""
    layouts = [channel_layout.build(channel)[0] for channel in sizing.CHANNELS.values()]
    layouts += [xor_composite.KINDS[kind].build(entry)[0]
                for kind, entry in xor_composite.load_cases(TESTS / "cases" / "composites.toml")]
    drawn = {primitives.DRAWN[cell.name] for target in layouts for cell in target.each_cell() if cell.name in primitives.DRAWN}
    drawn = {(group, name, round(w, 3), round(l, 3), ng) for group, name, w, l, ng in drawn}
    mos, taps = case_keys()
    listed = {("mos",) + key for key in mos} | {("tap",) + key + (None,) for key in taps}
    assert drawn and drawn <= listed, sorted(drawn - listed, key=str)


# GENERATOR
def test_cell_is_made_once_per_parameter_set():
    layout = db.Layout()
    first = primitives.mos(layout, "sg13_lv_nmos", 0.6, 0.13, 2)
    second = primitives.mos(layout, "sg13_lv_nmos", 0.6, 0.13, 2)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert first.cell.name == "nmos_w0p60_l0p13_ng2"
    assert layout.cells() == 1


def test_columns_alternate_source_and_drain():
    layout = db.Layout()
    device = primitives.mos(layout, "sg13_lv_pmos", 2.0, 0.2, 5)
    assert (len(device.source), len(device.drain), len(device.gates)) == (3, 3, 5)
    columns = sorted(device.source + device.drain, key=lambda box: box.left)
    assert columns[0] == device.source[0] and columns[1] == device.drain[0]
    for gate, left, right in zip(device.gates, columns, columns[1:]):
        assert left.right < gate.left < gate.right < right.left


@pytest.mark.parametrize("w, l, accepted", [(0.15, 0.13, True), (0.145, 0.13, False), (0.15, 0.125, False)])
def test_minimum_finger(w, l, accepted):
    layout = db.Layout()
    if accepted:
        assert primitives.mos(layout, "sg13_lv_nmos", w, l).gates
    else:
        with pytest.raises(ValueError):
            primitives.mos(layout, "sg13_lv_nmos", w, l)


@pytest.mark.parametrize("w, l, ng", [(1.0, 0.13, 3), (0.3, 0.131, 1), (0.302, 0.13, 1)])
def test_off_grid_size_is_refused(w, l, ng):
    with pytest.raises(ValueError, match="multiple of 5 nm"):
        primitives.mos(db.Layout(), "sg13_lv_pmos", w, l, ng)


@pytest.mark.parametrize("w, l, accepted", [(0.78, 0.78, True), (0.775, 0.78, False), (0.78, 0.775, False)])
def test_minimum_tap(w, l, accepted):
    layout = db.Layout()
    if accepted:
        assert primitives.tap(layout, "ntap1", w, l).metal.width() > 0
    else:
        with pytest.raises(ValueError):
            primitives.tap(layout, "ntap1", w, l)


def test_unknown_model_and_tap_are_refused():
    layout = db.Layout()
    with pytest.raises(ValueError):
        primitives.mos(layout, "sg13_hv_nmos", 0.3, 0.45)
    with pytest.raises(ValueError):
        primitives.tap(layout, "ptap2", 1.0, 1.0)
