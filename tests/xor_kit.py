# Shared by the KLayout scripts that compare own primitives with the SG13_dev PCells.
import tomllib

import pya

from ring_monitor import primitives

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
ORIENTATIONS = [(rotation, mirror) for mirror in (False, True) for rotation in range(4)]


class Refused(Exception):
    pass


def check_kit(technology):
    if technology != TECHNOLOGY:
        raise Refused(f"technology {technology} is not {TECHNOLOGY}")
    if LIBRARY not in pya.Library.library_names():
        raise Refused(f"library {LIBRARY} is not loaded, check KLAYOUT_PATH")
    if not pya.Technology.has_technology(technology):
        raise Refused(f"technology {technology} is not registered in KLayout")


def read_table(path, names):
    """The TOML file at path, refused when it can't be read or holds tables other than names."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Refused(f"cannot read {path}: {error}")
    unknown = set(table) - set(names)
    if unknown:
        raise Refused(f"unknown tables {sorted(unknown)} in {path}")
    return table


def kit_cell(layout, item):
    """The SG13_dev PCell of a DRAWN entry: group, model or kind, w, l, ng."""
    group, name, w, l, ng = item
    params = {"w": f"{w:g}u", "l": f"{l:g}u"}
    if group == "mos":
        params["ng"] = str(ng)
        name = primitives.MODELS[name]
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise Refused(f"{LIBRARY} has no PCell {name}")
    return cell


# COMPARISON
def contents(layout, cell, window=None):
    """Merged region and text list of a cell tree per GDS layer and datatype, within window if given."""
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


def label(text):
    string, trans, size = text[:3]
    return f"{string} {trans} size {size:g}"


def compare(layout, kit, own, window=None):
    """(layer, text) of every layer whose shapes or labels differ between the two cell trees."""
    kit_layers, own_layers = contents(layout, kit, window), contents(layout, own, window)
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
            missing = [label(text) for text in kit_texts if text not in own_texts]
            extra = [label(text) for text in own_texts if text not in kit_texts]
            differences.append((layer_name(key), f"labels differ, kit only {missing}, own only {extra}"))
    return differences
