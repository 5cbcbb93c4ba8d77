# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tests/xor_pcell.py
#   [-rd cases=FILE] [-rd tech=NAME] [-rd shift_dbu=N]
# shift_dbu moves every own primitive by N database units in x; only the tests set it.
import os
import sys
import tomllib

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ring_monitor import primitives  # noqa: E402

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
MOS_KEYS = {"model", "w", "l", "ng"}
TAP_KEYS = {"kind", "w", "l"}
PITCH = 40.0  # um between sets
ORIENTATIONS = [(rotation, mirror) for mirror in (False, True) for rotation in range(4)]


class Refused(Exception):
    pass


def option(name, default):
    return str(globals().get(name, default))


# PARAMETER SETS
def field(entry, key, kind):
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, kind):
        raise Refused(f"{key} = {value!r} is not a {kind.__name__}")
    return value


def load_sets(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Refused(f"cannot read {path}: {error}")
    unknown = set(table) - {"mos", "tap"}
    if unknown:
        raise Refused(f"unknown tables {sorted(unknown)} in {path}")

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


# KIT AND OWN CELLS
def kit_cell(layout, item):
    group, name, w, l, ng = item
    params = {"w": f"{w:g}u", "l": f"{l:g}u"}
    if group == "mos":
        params["ng"] = str(ng)
        name = primitives.MODELS[name]
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise Refused(f"{LIBRARY} has no PCell {name}")
    return cell


def own_cell(layout, item):
    group, name, w, l, ng = item
    if group == "mos":
        return primitives.mos(layout, name, w, l, ng).cell
    return primitives.tap(layout, name, w, l).cell


# COMPARISON
def contents(layout, cell):
    """Merged region and text list of a cell tree, keyed by GDS layer and datatype."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region, texts = found.setdefault(key, (pya.Region(), []))
        shapes = cell.begin_shapes_rec(index)
        region.insert(shapes)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                texts.append((text.string, str(text.trans), text.size, text.font, int(text.halign), int(text.valign)))
            shapes.next()
    return {key: (region.merged(), sorted(texts)) for key, (region, texts) in found.items()
            if not region.is_empty() or texts}


def layer_name(key):
    for name, numbers in primitives.LAYERS.items():
        if numbers == key:
            return f"{name} {key[0]}/{key[1]}"
    return f"{key[0]}/{key[1]}"


def label(text):
    string, trans, size = text[:3]
    return f"{string} {trans} size {size:g}"


def orientation(view):
    """Rotation and mirror code (r90, m45) of the instance in a view cell, read back from the layout."""
    return next(view.each_inst()).dtrans.to_s().split()[0]


def compare(layout, kit, own):
    kit_layers, own_layers = contents(layout, kit), contents(layout, own)
    if not kit_layers:
        return [("all layers", f"{LIBRARY} PCell drew nothing")]
    empty = (pya.Region(), [])
    differences = []
    for key in sorted(set(kit_layers) | set(own_layers)):
        kit_region, kit_texts = kit_layers.get(key, empty)
        own_region, own_texts = own_layers.get(key, empty)
        xor = kit_region ^ own_region
        if not xor.is_empty():
            area = xor.area() * layout.dbu ** 2
            differences.append((layer_name(key), f"xor area {area:.6f} um2 in {xor.count()} polygons"))
        if kit_texts != own_texts:
            missing = [label(t) for t in kit_texts if t not in own_texts]
            extra = [label(t) for t in own_texts if t not in kit_texts]
            differences.append((layer_name(key), f"labels differ, kit only {missing}, own only {extra}"))
    return differences


def main():
    cases = option("cases", os.path.join(ROOT, "tests", "cases", "primitives.toml"))
    technology = option("tech", TECHNOLOGY)
    try:
        shift = int(option("shift_dbu", "0"))
    except ValueError:
        raise Refused(f"shift_dbu must be an integer, not {option('shift_dbu', '')!r}")

    if technology != TECHNOLOGY:
        raise Refused(f"technology {technology} is not {TECHNOLOGY}")
    if LIBRARY not in pya.Library.library_names():
        raise Refused(f"library {LIBRARY} is not loaded, check KLAYOUT_PATH")
    if not pya.Technology.has_technology(technology):
        raise Refused(f"technology {technology} is not registered in KLayout")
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
