import dataclasses

import klayout.db as db
import pytest

from ring_monitor import layout, primitives, sizing
from ring_monitor.sizing import Size


@pytest.fixture(scope="module")
def built():
    return layout.build(sizing.RING_NMOS)


def ring_cell(cut=None, drop=None):
    """A bare guard ring around a 10 x 4 um box; cut opens a gap in a layer, drop clears a layer on one side."""
    target = db.Layout()
    target.dbu = 0.001
    cell = target.create_cell("ring")
    primitives.guard_ring(primitives.Canvas(cell), db.Box(0, 0, 10_000, 4_000))
    side = db.Region(db.Box(4_000, -1_000, 6_000, 100))
    for name in filter(None, (cut, drop)):
        index = primitives.layer(target, name)
        kept = db.Region(cell.shapes(index)) - side
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    return target, cell


# GUARD RINGS
def test_channel_has_one_guard_ring_around_the_ring_only(built):
    target, top = built
    rings = layout.guard_rings(top)
    assert len(rings) == 1
    region = rings[0].to_itype(target.dbu)
    gates = db.Region(top.begin_shapes_rec(primitives.layer(target, "GatPoly"))) & db.Region(top.begin_shapes_rec(primitives.layer(target, "Activ")))
    inside = [polygon for polygon in gates.each() if polygon.bbox().inside(region)]
    devices = sizing.devices(sizing.RING_NMOS)
    assert len(inside) == sum(device.group == "ring" for device in devices)
    assert gates.count() - len(inside) == sum(device.size.ng for device in devices if device.group != "ring")


def test_bare_guard_ring_is_found():
    _, cell = ring_cell()
    assert len(layout.guard_rings(cell)) == 1


@pytest.mark.parametrize("name", ["Activ", "pSD"])
def test_open_guard_ring_is_not_counted(name):
    _, cell = ring_cell(cut=name)
    assert layout.guard_rings(cell) == []


def test_guard_ring_without_contacts_on_one_side_is_not_counted():
    target, cell = ring_cell()
    index = primitives.layer(target, "Cont")
    kept = [shape.box for shape in cell.shapes(index).each() if shape.box.bottom > 0]
    cell.shapes(index).clear()
    for box in kept:
        cell.shapes(index).insert(box)
    assert layout.guard_rings(cell) == []


def test_guard_ring_with_metal_gap_is_not_counted():
    _, cell = ring_cell(drop="Metal1")
    assert layout.guard_rings(cell) == []


def test_empty_cell_has_no_guard_ring():
    target = db.Layout()
    assert layout.guard_rings(target.create_cell("empty")) == []


# RING FOLDING
def test_no_ring_wire_spans_more_than_two_pitches():
    target = db.Layout()
    devices = [device for device in sizing.devices(sizing.RING_NMOS) if device.group == "ring"]
    ring = layout.Ring(target, sizing.RING_NMOS, devices)
    pitch = (ring.right + layout.COLUMN_GAP) / len(ring.stages)
    spans = [abs(a - b) / pitch for _, a, b in ring.wires.values()]
    assert len(spans) == sizing.RING_NMOS.stages
    assert max(spans) <= 2.0


# PORTS AND SIZES
def test_ports_are_labelled_on_their_metals(built):
    _, top = built
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        for shape in top.shapes(primitives.layer(top.layout(), f"{metal}.text")).each():
            found[shape.text.string] = metal
    assert found == {"VDD": "Metal2", "VSS": "Metal1", "EN": "Metal3", "OUT": "Metal3"}


def test_header_gate_width_is_the_table_width(built):
    target, top = built
    header = sizing.RING_NMOS.header
    gates = db.Region(top.begin_shapes_rec(primitives.layer(target, "GatPoly")))
    activ = db.Region(top.begin_shapes_rec(primitives.layer(target, "Activ")))
    long = [polygon for polygon in (gates & activ).each() if polygon.bbox().width() == round(header.l * 1000)]
    assert len(long) == header.ng
    assert sum(polygon.bbox().height() for polygon in long) == round(header.w * 1000)


def test_area_is_below_the_channel_budget(built):
    _, top = built
    assert top.dbbox().area() < 4000


@pytest.mark.parametrize("changes", [
    {"bleeder": Size(0.15, 4.0)},
    {"delay_stages": 6},
    {"stages": 51, "tap": 49},
    {"header": Size(21.0, 2.5, 3)},
])
def test_other_tables_build(changes):
    _, top = layout.build(dataclasses.replace(sizing.RING_NMOS, **changes))
    assert len(layout.guard_rings(top)) == 1


def test_stack_of_unequal_devices_is_refused():
    devices = [device for device in sizing.devices(sizing.RING_NMOS) if device.group == "ring"]
    devices[0] = dataclasses.replace(devices[0], size=Size(0.6, 0.13))
    with pytest.raises(ValueError):
        layout.Ring(db.Layout(), sizing.RING_NMOS, devices)
