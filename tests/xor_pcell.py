# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tests/xor_pcell.py
#   [-rd cases=FILE] [-rd tech=NAME] [-rd shift_dbu=N]
# shift_dbu moves every own primitive by N database units in x; only the tests set it.
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))
from ring_monitor import primitives  # noqa: E402
from xor_kit import LIBRARY, ORIENTATIONS, TECHNOLOGY, Refused, check_kit, compare, kit_cell, read_table  # noqa: E402

MOS_KEYS = {"model", "w", "l", "ng"}
TAP_KEYS = {"kind", "w", "l"}
PITCH = 40.0  # um between sets

def option(name, default):
    return str(globals().get(name, default))


# PARAMETER SETS
def field(entry, key, kind):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, kind):
        raise Refused(f"{key} = {value!r} is not a {kind.__name__}")
    return value


def load_sets(path):
    table = read_table(path, {"mos", "tap"})

    sets = []
    for entry in table.get("mos", []):
        if set(entry) != MOS_KEYS:
            raise Refused(f"mos entry {entry} needs exactly {sorted(MOS_KEYS)}")
        if entry["model"] not in primitives.MODELS:
            raise Refused(f"unknown model {entry['model']!r}")
        w, l = field(entry, "w", (int, float)), field(entry, "l", (int, float))
        ng = field(entry, "ng", int)
        sets.append(("mos", entry["model"], float(w), float(l), ng))
    for entry in table.get("tap", []):
        if set(entry) != TAP_KEYS:
            raise Refused(f"tap entry {entry} needs exactly {sorted(TAP_KEYS)}")
        if entry["kind"] not in primitives.TAP_KINDS:
            raise Refused(f"unknown tap kind {entry['kind']!r}")
        w, l = field(entry, "w", (int, float)), field(entry, "l", (int, float))
        sets.append(("tap", entry["kind"], float(w), float(l), None))
    if not sets:
        raise Refused(f"no parameter sets in {path}")
    return sets


def describe(item):
    group, name, w, l, ng = item
    text = f"{name} w={w:g} l={l:g}"
    return text + f" ng={ng}" if group == "mos" else text


# OWN CELLS
def own_cell(layout, item):
    group, name, w, l, ng = item
    if group == "mos":
        return primitives.mos(layout, name, w, l, ng).cell
    return primitives.tap(layout, name, w, l).cell


# COMPARISON
def orientation(view):
    """Rotation and mirror code (r90, m45) of the instance in a view cell, read back from the layout."""
    return next(view.each_inst()).dtrans.to_s().split()[0]


def main():
    cases = option("cases", os.path.join(ROOT, "tests", "cases", "primitives.toml"))
    technology = option("tech", TECHNOLOGY)
    try:
        shift = int(option("shift_dbu", "0"))
    except ValueError:
        raise Refused(f"shift_dbu must be an integer, not {option('shift_dbu', '')!r}")

    check_kit(technology)
    sets = load_sets(cases)

    layout = pya.Layout()
    layout.technology_name = technology
    layout.dbu = primitives.DBU

    failed = 0
    for index, item in enumerate(sets):
        rotation, mirror = ORIENTATIONS[index % len(ORIENTATIONS)]
        place = pya.DTrans(rotation, mirror, index * PITCH, 0.0)
        nudge = pya.DTrans(shift * layout.dbu, 0.0)
        kit = kit_cell(layout, item)
        kit_view = layout.create_cell(f"kit_{index}")
        kit_view.insert(pya.DCellInstArray(kit.cell_index(), place))
        name = f"{describe(item)} at {orientation(kit_view)}"
        try:
            own = own_cell(layout, item)
        except ValueError as error:
            failed += 1
            print(f"FAIL {name}: own primitive refused: {error}")
            continue

        own_view = layout.create_cell(f"own_{index}")
        own_view.insert(pya.DCellInstArray(own.cell_index(), nudge * place))
        differences = compare(layout, kit_view, own_view)
        if kit.bbox().empty():
            differences = [("all layers", f"{LIBRARY} PCell drew nothing")]
        if differences:
            failed += 1
            for layer, text in differences:
                print(f"FAIL {name}: {layer}: {text}")
        else:
            print(f"PASS {name}")

    print(f"{len(sets) - failed} of {len(sets)} parameter sets match {LIBRARY}")
    return 1 if failed else 0


try:
    status = main()
except Refused as error:
    print(f"ERROR {error}")
    status = 2
sys.exit(status)
