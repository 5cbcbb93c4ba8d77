# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r tests/xor_composite.py
#   [-rd cases=FILE] [-rd tech=NAME] [-rd shift=K|each]
# shift moves device K (or each device in turn) of the own composite by 1 nm after the kit view is built.
import os
import sys
from dataclasses import dataclass

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))
from ring_monitor import primitives, sizing  # noqa: E402
from ring_monitor.primitives import pair  # noqa: E402
from xor_kit import LIBRARY, ORIENTATIONS, TECHNOLOGY, Refused, check_kit, compare, kit_cell, read_table  # noqa: E402

WINDOW = 1000  # nm around a moved device that a shift run compares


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


def row_devices(entry):
    """Records of a ring: each stage a series stack of single-finger devices of the weighted model and one parallel
    device of the other model in its fingers; each end dummy is one finger of its row's devices."""
    sizes = {"sg13_lv_nmos": (entry["nmos_w"], entry["nmos_l"]), "sg13_lv_pmos": (entry["pmos_w"], entry["pmos_l"])}
    supply = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VR"}
    series = f"sg13_lv_{entry['weighted']}"
    parallel = "sg13_lv_pmos" if series == "sg13_lv_nmos" else "sg13_lv_nmos"
    stacked = sizing.Size(*sizes[series])
    width, length = sizes[parallel]
    pulled = sizing.Size(width, length, entry["fingers"])
    ends = {series: stacked, parallel: sizing.Size(width / entry["fingers"], length)}
    outputs = [f"o{index}" for index in range(entry["stages"])]
    devices = []
    for stage, out in enumerate(outputs):
        before = outputs[stage - 1]
        chain = [out] + [f"x{stage}_{k}" for k in range(1, entry["stack"])] + [supply[series]]
        for k in range(entry["stack"]):
            devices.append(sizing.Device(f"s{stage}_{k}", series, chain[k], before, chain[k + 1], supply[series],
                                         stacked, "ring", stage))
        devices.append(sizing.Device(f"q{stage}", parallel, out, before, supply[parallel], supply[parallel], pulled,
                                     "ring", stage))
    if entry["dummies"]:
        for end in range(2):
            for model, net in supply.items():
                devices.append(sizing.Device(f"d{model[-4]}{end}", model, net, net, net, net, ends[model], "dummy",
                                             end))
    return devices, outputs


def make_row(entry):
    """The row of a case and its layout; the DRC test draws the guard ring around the row's enclosure."""
    layout = new_layout()
    devices, outputs = row_devices(entry)
    name = f"s{entry['stages']}_k{entry['stack']}_{entry['weighted']}"
    return layout, primitives.inverter_row(layout, name, devices, outputs, taps=tuple(entry["taps"]))


def build_row(entry):
    layout, block = make_row(entry)
    gates = entry["stages"] * (entry["stack"] + entry["fingers"])
    return layout, block.cell, gates + (4 if entry["dummies"] else 0)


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
INTEGERS = list  # an array of integers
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
    "row": Kind({"stages": int, "stack": int, "weighted": frozenset(("nmos", "pmos")), "nmos_w": NUMBER,
                 "nmos_l": NUMBER, "pmos_w": NUMBER, "pmos_l": NUMBER, "fingers": int, "dummies": bool,
                 "taps": INTEGERS}, build_row),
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
        elif allowed is INTEGERS:
            if not isinstance(value, list) or not all(type(item) is int for item in value):
                raise Refused(f"{kind} {key} = {value!r} is not an array of integers")
        # TOML booleans are Python ints, so a flag and a count must not stand in for each other
        elif isinstance(value, bool) != (allowed is bool) or not isinstance(value, allowed):
            raise Refused(f"{kind} {key} = {value!r} has the wrong type")
    return entry


def load_cases(path):
    table = read_table(path, set(KINDS))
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
        failures += [f"{layer}: {text}" for layer, text in compare(layout, kit, top)]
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
            failures += [f"device {number} moved by 1 nm: {layer}: {text}" for layer, text in differences]
    failures += [f"after the shifts: {layer}: {text}" for layer, text in compare(layout, kit, top)]
    return name, failures, len(devices)


def main():
    cases_path = option("cases", os.path.join(ROOT, "tests", "cases", "composites.toml"))
    technology = option("tech", TECHNOLOGY)
    shift = option("shift", "")
    if shift and shift != "each" and not shift.isdigit():
        raise Refused(f"shift must be a device number or each, not {shift!r}")

    check_kit(technology)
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
