import json
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "ring_monitor.toml"
SCRATCH = ROOT / "build" / "faults17"
VENV = ROOT / "build" / "venv"
CELLS = ("ring_nmos", "ring_pmos", "ring_monitor")
TOOLS = ("git", "make", "patch", "xschem", "klayout", "magic", "netgen", "signoff")

# The schematics must be made again from the patched stage table. Without them xschem netlists the committed
# schematics, the layout no longer matches and the fault is lost to LVS (design review R13).
BUILD = "make schematics netlist layout"

# PLANTED FAULTS
SKEW = "skew_stage_table.patch"
SWAPPED = "outputs_swapped.patch"
CATCHES = {SKEW: "goals:skew_separation", SWAPPED: "goals:skew_sense"}
STAND_INS = {SKEW: "fail: skew_separation", SWAPPED: "fail: skew_sense"}  # the own check where signoff takes no goal


def run(command, cwd):
    # a hung tool fails the test instead of blocking CI
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)


def working_files():
    """Every file that the next commit would hold: the tracked ones as they are now, and the untracked ones that
    are not ignored (new benches, patches or modules)."""
    result = run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], ROOT)
    assert result.returncode == 0, result.stderr
    names = [name for name in result.stdout.split("\0") if name]
    assert names, "git lists no files"
    return [name for name in dict.fromkeys(names) if (ROOT / name).is_file()]


def patched_copy(fault, folder=None):
    """A copy of the working files under build/ with one fault patch applied."""
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    assert not missing, f"missing tools: {' '.join(missing)}"
    copy = SCRATCH / (folder or Path(fault).stem)
    if copy.exists():
        shutil.rmtree(copy)
    for name in working_files():
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)

    patched = run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULTS / fault)], copy)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    return copy


def build(copy, command=BUILD):
    # The copy has no venv of its own, so make is given the project's.
    built = run(command.split() + [f"VENV={VENV}"], copy)
    assert built.returncode == 0, built.stdout[-3000:] + built.stderr[-3000:]
    return copy


# LVS REPORT
def lvs_failures(report):
    """What keeps each cell's LVS items in a sign-off report from passing: one line for each failed or absent item."""
    try:
        check = json.loads(Path(report).read_text())["checks"]["lvs"]
        items = {item["name"]: (item["status"], item.get("text", "")) for item in check["items"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AssertionError(f"no LVS items in {report}: {error!r}") from error
    failures = []
    for cell in CELLS:
        for name in (cell, f"{cell}/port_order"):
            status, text = items.get(name, ("absent", ""))
            if status != "pass":
                failures.append(f"{name}: {status} {text}".rstrip())
    if check.get("status") != "pass" and not failures:
        failures.append(f"lvs: {check.get('status')}")
    return failures


def lvs(copy):
    result = run(["signoff", "run", "signoff/ring_monitor.toml", "--only", "lvs", "--out", "build/lvs"], copy)
    report = copy / "build" / "lvs" / "report.json"
    assert report.is_file(), result.stdout[-3000:] + result.stderr[-3000:]
    return report


def report_with(items, status="pass"):
    return {"checks": {"lvs": {"status": status, "items": items}}}


def clean_items():
    items = []
    for cell in CELLS:
        items.append({"name": cell, "status": "pass", "text": "devices and ports match"})
        items.append({"name": f"{cell}/port_order", "status": "pass", "text": "as the configuration's ports"})
    return items


def write(tmp_path, content):
    path = tmp_path / "report.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_clean_report_has_no_failures(tmp_path):
    assert lvs_failures(write(tmp_path, report_with(clean_items()))) == []


@pytest.mark.parametrize("cell", CELLS)
def test_one_failed_cell_is_named(tmp_path, cell):
    items = clean_items()
    for item in items:
        if item["name"] == cell:
            item.update(status="fail", text="devices wired differently")
    found = lvs_failures(write(tmp_path, report_with(items, "fail")))
    assert found == [f"{cell}: fail devices wired differently"]


def test_absent_port_order_is_a_failure(tmp_path):
    items = [item for item in clean_items() if item["name"] != "ring_pmos/port_order"]
    assert lvs_failures(write(tmp_path, report_with(items))) == ["ring_pmos/port_order: absent"]


def test_failed_check_without_a_failed_item_is_a_failure(tmp_path):
    assert lvs_failures(write(tmp_path, report_with(clean_items(), "error"))) == ["lvs: error"]


def test_report_without_lvs_fails(tmp_path):
    with pytest.raises(AssertionError, match="no LVS items"):
        lvs_failures(write(tmp_path, {"checks": {"drc": {"status": "pass", "items": []}}}))


def test_item_without_status_fails(tmp_path):
    items = clean_items()
    del items[2]["status"]
    with pytest.raises(AssertionError, match="no LVS items"):
        lvs_failures(write(tmp_path, report_with(items)))


def test_garbled_report_fails(tmp_path):
    with pytest.raises(AssertionError, match="no LVS items"):
        lvs_failures(write(tmp_path, '{"checks": {"lvs": {"items": [{"name": "ring_nmos", '))


def test_missing_report_fails(tmp_path):
    with pytest.raises(AssertionError, match="no LVS items"):
        lvs_failures(tmp_path / "absent.json")


# FAULT ENTRIES
@pytest.mark.parametrize("fault", sorted(CATCHES))
def test_patch_says_it_is_a_test_bug(fault):
    assert (FAULTS / fault).read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("fault", sorted(CATCHES))
def test_fault_entry_builds_the_schematics(fault):
    with CONFIG.open("rb") as handle:
        entries = tomllib.load(handle).get("fault", [])
    named = [entry for entry in entries if entry.get("patch") == f"tests/faults/{fault}"]
    assert named, f"no [[fault]] entry has the patch {fault}"
    for entry in named:
        assert entry.get("build") == BUILD, entry
    assert CATCHES[fault] in [entry.get("fails") for entry in named]
    stand_ins = [entry for entry in named if entry.get("command") == "python3 -m ring_monitor.skew"]
    assert [entry.get("says") for entry in stand_ins] == [STAND_INS[fault]]


# PATCHED COPIES
def netlist(copy, cell):
    return (copy / "build" / "xschem" / f"{cell}.spice").read_text()


def test_skew_copy_is_nmos_weighted_and_passes_lvs():
    copy = build(patched_copy(SKEW))
    text = netlist(copy, "ring_pmos")
    devices = set(re.findall(r"^XM(r\d+_[np]\d*) ", text, re.M))
    assert {"r0_n0", "r0_n2", "r50_n2", "r50_p"} <= devices
    assert not any(re.fullmatch(r"r\d+_p\d+", name) for name in devices)
    assert text.replace("ring_pmos", "ring_nmos") == netlist(copy, "ring_nmos")

    rings = run(["make", "guard-rings", f"VENV={VENV}"], copy)
    assert rings.returncode == 0, rings.stdout[-3000:] + rings.stderr[-3000:]
    assert "2 of 2 ring oscillators in ring_monitor" in rings.stdout
    assert lvs_failures(lvs(copy)) == []


def test_skew_copy_without_new_schematics_fails_lvs():
    copy = build(patched_copy(SKEW, "skew_stage_table_netlist_only"), "make netlist layout")
    failures = lvs_failures(lvs(copy))
    assert [line.split(":")[0] for line in failures] == ["ring_pmos", "ring_monitor"], failures


def test_swapped_copy_joins_each_output_to_the_other_port_and_passes_lvs():
    copy = patched_copy(SWAPPED)
    committed = (copy / "xschem" / "ring_monitor.sch").read_text()
    build(copy)
    assert (copy / "xschem" / "ring_monitor.sch").read_text() == committed

    text = netlist(copy, "ring_monitor")
    assert ".subckt ring_monitor VDD VSS EN_N EN_P OUT_N OUT_P" in text
    assert re.search(r"^xn VDD VSS EN_N OUT_P ring_nmos$", text, re.M)
    assert re.search(r"^xp VDD VSS EN_P OUT_N ring_pmos$", text, re.M)
    assert lvs_failures(lvs(copy)) == []
