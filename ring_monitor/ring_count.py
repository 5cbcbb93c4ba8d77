import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

try:
    import klayout.db as db
except ImportError:  # KLayout builds without the klayout module
    import pya as db

from .primitives import layer

ROW_PREFIX = "inverter_row"
KINDS = ("p", "n")
MISSING = "no closed guard ring around"


class CheckError(Exception):
    """An input the check cannot judge."""


# GUARD RINGS
def hole_of(polygon):
    return db.Polygon(list(polygon.each_point_hole(0)))


def closed_rings(cell, kind="p"):
    """Closed guard rings of one kind in cell and below, as tie polygons with one hole in database units.

    A "p" ring is Activ in pSD outside NWell, an "n" ring Activ in NWell without pSD. Metal1 must cover all
    of it and every one of its four sides must hold a contact.
    """
    if kind not in KINDS:
        raise ValueError(f"unknown guard ring kind {kind!r}")
    layout = cell.layout()

    def region(name):
        return db.Region(cell.begin_shapes_rec(layer(layout, name)))

    activ, psd, nwell = region("Activ"), region("pSD"), region("NWell")
    ties = (activ & psd) - nwell if kind == "p" else (activ & nwell) - psd
    metal = region("Metal1")
    contacts = region("Cont")
    found = []
    for polygon in ties.merged().each():
        if polygon.holes() != 1:
            continue
        shape = db.Region(polygon)
        if not (shape - metal).is_empty():
            continue
        outer, inner = polygon.bbox(), hole_of(polygon).bbox()
        sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom), db.Box(outer.left, inner.top, outer.right, outer.top),
                 db.Box(outer.left, inner.bottom, inner.left, inner.top), db.Box(inner.right, inner.bottom, outer.right, inner.top)]
        if all(not (contacts & shape & db.Region(side)).is_empty() for side in sides):
            found.append(polygon)
    return found


def guard_rings(cell, kind="p"):
    """Outer boxes (um) of the closed guard rings of one kind in cell."""
    dbu = cell.layout().dbu
    return [polygon.bbox().to_dtype(dbu) for polygon in closed_rings(cell, kind)]


def own_rings(regions, rings):
    """Per region, how many of the rings hold it in their hole while no other region reaches into that hole."""
    holes = [db.Region(hole_of(ring)) for ring in rings]
    counts = []
    for index, region in enumerate(regions):
        others = [db.Region(other) for k, other in enumerate(regions) if k != index]
        counts.append(sum(1 for hole in holes
                          if (db.Region(region) - hole).is_empty() and all((other & hole).is_empty() for other in others)))
    return counts


# RING OSCILLATORS
@dataclass
class Oscillator:
    name: str
    gates: db.Box  # in the checked cell's frame
    rings: dict = field(default_factory=dict)  # kind: own closed rings

    def where(self, dbu):
        centre = self.gates.center()
        return f"{self.name} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


def gate_box(cell):
    layout = cell.layout()
    gates = db.Region(cell.begin_shapes_rec(layer(layout, "GatPoly"))) & db.Region(cell.begin_shapes_rec(layer(layout, "Activ")))
    if gates.is_empty():
        raise CheckError(f"{cell.name} has no transistor gates")
    return gates.bbox()


def oscillators(cell):
    """Every placement of an inverter_row cell below cell, at any depth, with the box of its gates."""
    found = []
    boxes = {}

    def walk(parent, trans):
        for instance in parent.each_inst():
            child = instance.cell
            for member in instance.cell_inst.each_cplx_trans():
                place = trans * member
                if child.name.startswith(ROW_PREFIX):
                    if child.cell_index() not in boxes:
                        boxes[child.cell_index()] = gate_box(child)
                    found.append(Oscillator(child.name, boxes[child.cell_index()].transformed(place)))
                else:
                    walk(child, place)

    walk(cell, db.ICplxTrans())
    return found


# CHECK
def load(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"cannot read {path}: {'not a file' if path.exists() else 'no such file'}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unreadable"
        raise CheckError(f"cannot read {path}: {reason}") from None
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"no cell {name} in {path}")
    return layout, cell


def count(cell):
    """The ring oscillators in cell with their own closed guard rings of each kind."""
    found = oscillators(cell)
    if not found:
        raise CheckError(f"no {ROW_PREFIX} cell is placed in {cell.name}")
    regions = [oscillator.gates for oscillator in found]
    for kind in KINDS:
        for oscillator, number in zip(found, own_rings(regions, closed_rings(cell, kind))):
            oscillator.rings[kind] = number
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the closed p+ guard rings around every ring oscillator of a cell.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        # the layout is held here because a cell does not keep its layout alive
        target, cell = load(args.gds, args.cell)
        found = count(cell)
    except CheckError as error:
        print(f"ring_count: {error}", file=sys.stderr)
        return 2

    dbu = target.dbu
    missing = []
    for oscillator in found:
        print(f"{oscillator.where(dbu)}: {oscillator.rings['p']} p+ guard ring(s), {oscillator.rings['n']} n+")
        if oscillator.rings["p"] < 1:
            missing.append(oscillator)
    for oscillator in missing:
        print(f"ring_count: {MISSING} {oscillator.where(dbu)}", file=sys.stderr)
    print(f"{len(found) - len(missing)} of {len(found)} ring oscillators in {cell.name} have their own closed p+ guard ring")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
