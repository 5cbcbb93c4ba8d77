# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tests/xor_composite.py
#   [-rd cases=FILE] [-rd tech=NAME] [-rd shift=K|each]
# shift moves device K (or each device in turn) of the own composite by 1 nm after the kit view is built.
import os
import sys
import tomllib
from dataclasses import dataclass

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from ring_monitor import primitives, sizing  # noqa: E402
from ring_monitor.primitives import pair  # noqa: E402

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
ORIENTATIONS = [(rotation, mirror) for mirror in (False, True) for rotation in range(4)]
WINDOW = 1000  # nm around a moved device that a shift run compares


class Refused(Exception):
    pass


def option(name, default):
    return str(globals().get(name, default))


# CASE KINDS
def um(value):
    return round(value * 1000)


def new_layout():
    layout = pya.Layout()
    layout.dbu = primitives.DBU
    return layout


def build_pair(entry):
    layout = new_layout()
    block = primitives.matched_pair(layout, entry["model"], entry["w"], entry["l"], entry["fingers"],
                                    entry["order"], entry["dummies"])
    rows = 2 if entry["order"] == "common_centroid" else 1
    return layout, block.cell, 2 * entry["fingers"] + (2 * rows if entry["dummies"] else 0)


def build_mirror(entry):
    layout = new_layout()
    block = primitives.current_mirror(layout, entry["model"], entry["w"], entry["l"], entry["ratio"], entry["dummies"])
    return layout, block.cell, 1 + entry["ratio"] + (2 if entry["dummies"] else 0)


def build_dummy(entry):
    layout = new_layout()
    cell = layout.create_cell("dummy_ends")
    primitives.dummy_ends(primitives.Canvas(cell), entry["model"], entry["w"], entry["l"], 0, um(entry["span"]), 0,
                          um(entry["gap"]), entry["side"])
    return layout, cell, 2


def build_guard(entry):
    layout = new_layout()
    cell = layout.create_cell("guard_ring")
    inner = pya.Box(0, 0, um(entry["inner_w"]), um(entry["inner_h"]))
    primitives.guard_ring(primitives.Canvas(cell), inner, um(entry["width"]), entry["kind"], entry["well"])
    return layout, cell, 0


def build_channel(entry):
    from ring_monitor import layout as channel_layout

    channel = sizing.CHANNELS[entry["name"]]
    layout, top = channel_layout.build(channel)
    return layout, top, sum(device.size.ng for device in sizing.devices(channel))


@dataclass
class Kind:
    fields: dict  # key: type, or the frozenset of allowed strings
    build: object  # entry -> layout, composite cell, transistor gates the parameters call for


NUMBER = (int, float)
MODEL = frozenset(primitives.MODELS)
KINDS = {
    "pair": Kind({"model": MODEL, "w": NUMBER, "l": NUMBER, "fingers": int, "order": frozenset(pair.ORDERS),
                  "dummies": bool},
                 build_pair),
    "mirror": Kind({"model": MODEL, "w": NUMBER, "l": NUMBER, "ratio": int, "dummies": bool}, build_mirror),
    "dummy": Kind({"model": MODEL, "w": NUMBER, "l": NUMBER, "span": NUMBER, "gap": NUMBER,
                   "side": frozenset(primitives.dummy.SIDES)}, build_dummy),
    "guard": Kind({"kind": frozenset(("p", "n")), "well": frozenset(("ring", "box")), "width": NUMBER,
                   "inner_w": NUMBER, "inner_h": NUMBER}, build_guard),
    "channel": Kind({"name": frozenset(sizing.CHANNELS)}, build_channel),
}


def checked(kind, entry, path):
    fields = KINDS[kind].fields
    if not isinstance(entry, dict) or set(entry) != set(fields):
        raise Refused(f"{kind} entry {entry} in {path} needs exactly {sorted(fields)}")
    for key, allowed in fields.items():
        value = entry[key]
        if isinstance(allowed, frozenset):
            if not isinstance(value, str) or value not in allowed:
                raise Refused(f"{kind} {key} = {value!r} is not one of {sorted(allowed)}")
        # TOML booleans are Python ints, so a flag and a count must not stand in for each other
        elif isinstance(value, bool) != (allowed is bool) or not isinstance(value, allowed):
            raise Refused(f"{kind} {key} = {value!r} has the wrong type")
    return entry


def load_cases(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Refused(f"cannot read {path}: {error}")
    unknown = set(table) - set(KINDS)
    if unknown:
        raise Refused(f"unknown tables {sorted(unknown)} in {path}")
    cases = []
    for kind in KINDS:
        entries = table.get(kind, [])
        if not isinstance(entries, list):
            raise Refused(f"{kind} in {path} must be an array of tables")
        cases += [(kind, checked(kind, entry, path)) for entry in entries]
    if not cases:
        raise Refused(f"no cases in {path}")
    return cases


def describe(kind, entry):
    return kind + " " + " ".join(f"{key}={value}" for key, value in entry.items())


# DEVICES
@dataclass
class Device:
    cell: object
    item: tuple  # DRAWN entry: group, model or kind, w, l, ng
    trans: object  # absolute, pya.ICplxTrans
    parent: object  # pya.ICplxTrans of the parent cell
    instance: object


def devices_of(layout, top):
    """Every instance of a device cell below top, at any depth, with its absolute transformation."""
    targets = {cell.cell_index() for cell in layout.each_cell() if cell.name in primitives.DRAWN}
    walker = pya.RecursiveInstanceIterator(layout, top)
    walker.targets = list(targets)
    found = []
    while not walker.at_end():
        cell = walker.inst_cell()
        if cell.cell_index() in targets:
            element = walker.current_inst_element()
            found.append(Device(cell, primitives.DRAWN[cell.name], walker.trans() * walker.inst_trans(), walker.trans(),
                                element.inst()))
        walker.next()
    return found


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


def kit_view(layout, top, devices, index):
    """The composite's own shapes outside device cells, flattened, with each device replaced by the kit PCell."""
    view = layout.create_cell(f"kit_view_{index}")
    device_cells = [device.cell.cell_index() for device in devices]
    for number in layout.layer_indexes():
        shapes = top.begin_shapes_rec(number)
        shapes.unselect_cells(device_cells)
        view.shapes(number).insert(shapes)
    for device in devices:
        kit = kit_cell(layout, device.item)
        if kit.bbox().empty():
            raise Refused(f"{LIBRARY} PCell of {device.item} drew nothing")
        view.insert(pya.CellInstArray(kit.cell_index(), device.trans))
    return view


def gate_region(layout, cell):
    gates = pya.Region(cell.begin_shapes_rec(primitives.layer(layout, "GatPoly")))
    return gates & pya.Region(cell.begin_shapes_rec(primitives.layer(layout, "Activ")))


def loose_gates(layout, top, devices):
    """Transistor gates (GatPoly over Activ) that no device instance accounts for."""
    inside = pya.Region()
    local = {}
    for device in devices:
        index = device.cell.cell_index()
        if index not in local:
            local[index] = gate_region(layout, device.cell)
        inside += local[index].transformed(device.trans)
    return gate_region(layout, top) - inside


def move(device, step):
    """Shift one device instance by step database units in x of the top cell's frame."""
    if device.instance.is_regular_array():
        raise Refused(f"device {device.cell.name} is an array instance")
    device.instance.transform(device.parent.inverted() * pya.ICplxTrans(step, 0) * device.parent)


# COMPARISON
def contents(layout, cell, window=None):
    found = {}
    for number in layout.layer_indexes():
        info = layout.get_info(number)
        shapes = cell.begin_shapes_rec(number)
        if window is not None:
            shapes.region = window
        region, texts = pya.Region(shapes), []
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                if window is None or window.contains(text.position()):
                    texts.append((text.string, str(text.trans), text.size, text.font, int(text.halign),
                                  int(text.valign)))
            shapes.next()
        if window is not None:
            region &= pya.Region(window)
        if not region.is_empty() or texts:
            found[(info.layer, info.datatype)] = (region.merged(), sorted(texts))
    return found


def layer_name(key):
    for name, numbers in primitives.LAYERS.items():
        if numbers == key:
            return f"{name} {key[0]}/{key[1]}"
    return f"{key[0]}/{key[1]}"


def compare(layout, kit, own, window=None):
    kit_layers, own_layers = contents(layout, kit, window), contents(layout, own, window)
    empty = (pya.Region(), [])
    differences = []
    for key in sorted(set(kit_layers) | set(own_layers)):
        kit_region, kit_texts = kit_layers.get(key, empty)
        own_region, own_texts = own_layers.get(key, empty)
        xor = kit_region ^ own_region
        if not xor.is_empty():
            area = xor.area() * layout.dbu ** 2
            differences.append(f"{layer_name(key)}: xor area {area:.6f} um2 in {xor.count()} polygons")
        if kit_texts != own_texts:
            missing = [text[0] for text in kit_texts if text not in own_texts]
            extra = [text[0] for text in own_texts if text not in kit_texts]
            differences.append(f"{layer_name(key)}: labels differ, kit only {missing}, own only {extra}")
    return differences


# ONE CASE
def check(index, kind, entry, shift):
    """FAIL texts of one case, after its verdict line name."""
    place = pya.Trans(*ORIENTATIONS[index % len(ORIENTATIONS)], 0, 0)
    name = f"case {index} {describe(kind, entry)} at {str(place).split()[0]}"
    try:
        layout, composite, gates = KINDS[kind].build(entry)
    except ValueError as error:
        return name, [f"generator refused: {error}"], 0
    layout.technology_name = TECHNOLOGY

    top = layout.create_cell(f"own_view_{index}")
    top.insert(pya.CellInstArray(composite.cell_index(), place))

    devices = devices_of(layout, top)
    kit = kit_view(layout, top, devices, index)
    failures = []
    found = sum(device.item[4] or 0 for device in devices if device.item[0] == "mos")
    if found != gates:
        failures.append(f"device count: {found} transistor gates in device cells, the parameters call for {gates}")
    loose = loose_gates(layout, top, devices)
    if not loose.is_empty():
        box = loose.bbox()
        failures.append(f"gate outside every device instance: {loose.count()} polygons in {box}")

    if shift is None:
        failures += compare(layout, kit, top)
        return name, failures, len(devices)

    chosen = range(len(devices)) if shift == "each" else [int(shift)]
    for number in chosen:
        if number >= len(devices):
            failures.append(f"no device {number} to move, the case has {len(devices)}")
            continue
        device = devices[number]
        window = device.cell.bbox().transformed(device.trans).enlarged(WINDOW, WINDOW)
        move(device, 1)
        differences = compare(layout, kit, top, window)
        move(device, -1)
        if not differences:
            failures.append(f"device {number} moved by 1 nm: no difference")
        else:
            failures += [f"device {number} moved by 1 nm: {text}" for text in differences]
    failures += [f"after the shifts: {text}" for text in compare(layout, kit, top)]
    return name, failures, len(devices)


def main():
    cases_path = option("cases", os.path.join(ROOT, "tests", "cases", "composites.toml"))
    technology = option("tech", TECHNOLOGY)
    shift = option("shift", "")
    if shift and shift != "each" and not shift.isdigit():
        raise Refused(f"shift must be a device number or each, not {shift!r}")

    if technology != TECHNOLOGY:
        raise Refused(f"technology {technology} is not {TECHNOLOGY}")
    if LIBRARY not in pya.Library.library_names():
        raise Refused(f"library {LIBRARY} is not loaded, check KLAYOUT_PATH")
    if not pya.Technology.has_technology(technology):
        raise Refused(f"technology {technology} is not registered in KLayout")
    cases = load_cases(cases_path)

    failed = 0
    for index, (kind, entry) in enumerate(cases):
        name, failures, count = check(index, kind, entry, shift or None)
        if failures:
            failed += 1
            for text in failures:
                print(f"FAIL {name}: {text}")
        else:
            print(f"PASS {name}: {count} devices")
    print(f"{len(cases) - failed} of {len(cases)} composite cases match {LIBRARY}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        status = main()
    except Refused as error:
        print(f"ERROR {error}")
        status = 2
    sys.exit(status)
