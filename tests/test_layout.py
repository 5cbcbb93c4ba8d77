import dataclasses
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db
import pytest

from ring_monitor import layout, primitives, ring_count, sizing
from ring_monitor.primitives import centre, row
from ring_monitor.sizing import Size

ROOT = Path(__file__).resolve().parents[1]
CHANNELS = list(sizing.CHANNELS.values())
BY_NAME = {"ids": lambda channel: channel.name}


@pytest.fixture(scope="module", params=CHANNELS, **BY_NAME)
def built(request):
    return (request.param, *layout.build(request.param))


# GUARD RINGS
def test_channel_has_one_guard_ring_around_the_ring_only(built):
    channel, target, top = built
    rings = ring_count.guard_rings(top)
    assert len(rings) == 1
    region = rings[0].to_itype(target.dbu)
    gates = db.Region(top.begin_shapes_rec(primitives.layer(target, "GatPoly"))) & db.Region(top.begin_shapes_rec(primitives.layer(target, "Activ")))
    inside = [polygon for polygon in gates.each() if polygon.bbox().inside(region)]
    devices = sizing.devices(channel)
    assert len(inside) == sum(device.group in ("ring", "dummy") for device in devices)
    assert gates.count() - len(inside) == sum(device.size.ng for device in devices if device.group not in ("ring", "dummy"))


# RING FOLDING
def ring_devices(channel=sizing.RING_NMOS, groups=("ring", "dummy")):
    return [device for device in sizing.devices(channel) if device.group in groups]


def ring_outputs(channel=sizing.RING_NMOS):
    return [sizing.ring_node(index) for index in range(channel.stages)]


@pytest.mark.parametrize("channel", CHANNELS, **BY_NAME)
def test_no_ring_wire_spans_more_than_two_pitches(channel):
    target = db.Layout()
    ring = row.InverterRow(target, ring_devices(channel), ring_outputs(channel))
    pitch = (ring.right + row.COLUMN_GAP) / len(ring.stages)
    spans = [abs(a - b) / pitch for _, a, b in ring.wires.values()]
    assert len(spans) == channel.stages
    assert max(spans) <= 2.0


@pytest.mark.parametrize("channel, series", [(sizing.RING_NMOS, row.NMOS), (sizing.RING_PMOS, row.PMOS)],
                         ids=["nmos", "pmos"])
def test_stacked_side_follows_the_table(channel, series):
    ring = row.InverterRow(db.Layout(), ring_devices(channel), ring_outputs(channel))
    assert ring.series == series
    assert {stage.series for stage in ring.stages} == {series}
    assert all(len(stage.fingers) == channel.stack + (stage.index == 0) for stage in ring.stages)


# PORTS AND SIZES
def test_ports_are_labelled_on_their_metals(built):
    _, _, top = built
    found = {}
    for metal in ("Metal1", "Metal2", "Metal3"):
        for shape in top.shapes(primitives.layer(top.layout(), f"{metal}.text")).each():
            found[shape.text.string] = metal
    assert found == {"VDD": "Metal2", "VSS": "Metal1", "EN": "Metal3", "OUT": "Metal3"}


def test_header_gate_width_is_the_table_width(built):
    channel, target, top = built
    header = channel.header
    gates = db.Region(top.begin_shapes_rec(primitives.layer(target, "GatPoly")))
    activ = db.Region(top.begin_shapes_rec(primitives.layer(target, "Activ")))
    long = [polygon for polygon in (gates & activ).each() if polygon.bbox().width() == round(header.l * 1000)]
    assert len(long) == header.ng
    assert sum(polygon.bbox().height() for polygon in long) == round(header.w * 1000)


def test_area_is_below_the_channel_budget(built):
    _, _, top = built
    assert top.dbbox().area() < 4000


@pytest.mark.parametrize("channel, changes", [
    (sizing.RING_NMOS, {"bleeder": Size(0.15, 4.0)}),
    (sizing.RING_NMOS, {"delay_stages": 6}),
    (sizing.RING_NMOS, {"stages": 51, "tap": 49}),
    (sizing.RING_NMOS, {"header": Size(21.0, 2.5, 3)}),
    (sizing.RING_PMOS, {"stack": 2}),
    (sizing.RING_PMOS, {"stack": 4}),
    (sizing.RING_PMOS, {"stages": 41, "tap": 38}),
    (sizing.RING_PMOS, {"stages": 51, "tap": 48}),
    (sizing.RING_PMOS, {"ring_n": Size(0.6, 0.13)}),
    (sizing.RING_PMOS, {"ring_n": Size(1.5, 0.13)}),
    (sizing.RING_PMOS, {"ring_n": Size(1.5, 0.13, 2)}),
    (sizing.RING_PMOS, {"stages": 45, "tap": 40, "stack": 4, "ring_n": Size(1.2, 0.13, 2)}),
], ids=["bleeder", "delay", "tap", "header", "pmos_stack2", "pmos_stack4", "pmos_stages41", "pmos_stages51", "pmos_w0.6", "pmos_w1.5",
        "pmos_w1.5_two_fingers", "pmos_stages45_stack4_two_fingers"])
def test_other_tables_build(channel, changes):
    _, top = layout.build(dataclasses.replace(channel, **changes))
    assert len(ring_count.guard_rings(top)) == 1


@pytest.mark.parametrize("channel", CHANNELS, **BY_NAME)
def test_stack_of_unequal_devices_is_refused(channel):
    devices = ring_devices(channel)
    devices[0] = dataclasses.replace(devices[0], size=Size(0.6, 0.13))
    with pytest.raises(ValueError, match="series stack of equal single-finger devices"):
        row.InverterRow(db.Layout(), devices, ring_outputs(channel))


# INVERTER ROW
def gate_boxes(cell):
    target = cell.layout()
    gates = db.Region(cell.begin_shapes_rec(primitives.layer(target, "GatPoly")))
    activ = db.Region(cell.begin_shapes_rec(primitives.layer(target, "Activ")))
    return [polygon.bbox() for polygon in (gates & activ).each()]


def test_row_cell_holds_the_ring_and_no_guard_ring(built):
    channel, target, top = built
    cell = target.cell(f"inverter_row_{channel.name}")
    assert cell is not None
    assert [instance.cell.name for instance in top.each_inst()].count(cell.name) == 1
    assert ring_count.guard_rings(cell) == []
    assert len(gate_boxes(cell)) == sum(device.size.ng for device in ring_devices(channel))


def test_row_primitive_does_not_import_the_monitor():
    code = ("import sys, ring_monitor.primitives.row; "
            "print(sorted(name for name in sys.modules if name.startswith('ring_monitor') and 'primitives' not in name))")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "['ring_monitor']"


@pytest.mark.parametrize("channel", CHANNELS, **BY_NAME)
def test_end_dummies_sit_outside_both_rows(channel):
    bare_layout, ended_layout = db.Layout(), db.Layout()
    bare = row.inverter_row(bare_layout, "bare", ring_devices(channel, groups=("ring",)), ring_outputs(channel))
    ended = row.inverter_row(ended_layout, "ended", ring_devices(channel), ring_outputs(channel))
    before, after = gate_boxes(bare.cell), gate_boxes(ended.cell)
    assert len(after) - len(before) == 4
    middle = bare.frame.bands[0]
    for lower in (True, False):
        old = [box for box in before if (box.top < middle) == lower]
        new = [box for box in after if (box.top < middle) == lower]
        left, right = min(box.left for box in old), max(box.right for box in old)
        assert len([box for box in new if box.right < left]) == 1
        assert len([box for box in new if box.left > right]) == 1
        assert len(new) - len(old) == 2
    assert ended.enclosure.left < bare.enclosure.left and ended.enclosure.right > bare.enclosure.right
    assert all(box.inside(ended.enclosure) for box in after)


@pytest.mark.parametrize("channel", CHANNELS, **BY_NAME)
def test_end_dummies_are_tied_to_ground_and_rail(channel):
    target = db.Layout()
    ended = row.inverter_row(target, "ended", ring_devices(channel), ring_outputs(channel))
    metal = db.Region(ended.cell.begin_shapes_rec(primitives.layer(target, "Metal1"))).merged()
    contacts = db.Region(ended.cell.begin_shapes_rec(primitives.layer(target, "Cont")))
    frame = ended.frame
    rail = db.Region(db.Box(ended.enclosure.left, frame.rail[0], ended.enclosure.right, frame.rail[1]))
    assert sorted(ended.ends) == [row.NMOS, row.PMOS]
    for model, dummies in ended.ends.items():
        assert len(dummies) == 2
        for dummy in dummies:
            strap = metal.interacting(db.Region(dummy.metal))
            assert strap.count() == 1
            own = contacts.interacting(db.Region(dummy.activ)) + contacts.inside(db.Region(dummy.metal))
            assert own.count() >= 3 and (own - strap).is_empty()
            if model == row.NMOS:
                assert strap.bbox().bottom < ended.enclosure.bottom and strap.interacting(rail).is_empty()
            else:
                assert not strap.interacting(rail).is_empty() and strap.bbox().bottom > ended.enclosure.bottom


def dummy(name, model, net, size=Size(0.3, 0.13)):
    return sizing.Device(name, model, net, net, net, net if model == row.PMOS else "VSS", size, "dummy")


@pytest.mark.parametrize("change, message", [
    ("one_nmos", "1 tied sg13_lv_nmos"),
    ("three_pmos", "3 tied sg13_lv_pmos"),
    ("nmos_on_rail", "must be tied to VSS"),
    ("pmos_on_ground", "must be tied to VR"),
    ("wider_first", "equal single-finger"),
    ("wider_second", "equal single-finger"),
    ("two_fingers", "equal single-finger"),
])
def test_wrong_end_dummies_are_refused(change, message):
    devices = ring_devices(groups=("ring",))
    ends = [dummy("dn0", row.NMOS, "VSS"), dummy("dn1", row.NMOS, "VSS"),
            dummy("dp0", row.PMOS, "VR"), dummy("dp1", row.PMOS, "VR")]
    wide = Size(0.6, 0.13)
    if change == "one_nmos":
        ends.pop(0)
    elif change == "three_pmos":
        ends.append(dummy("dp2", row.PMOS, "VR"))
    elif change == "nmos_on_rail":
        ends[1] = dummy("dn1", row.NMOS, "VR")
    elif change == "pmos_on_ground":
        ends[3] = dummy("dp1", row.PMOS, "VSS")
    elif change == "wider_first":
        ends[0] = dummy("dn0", row.NMOS, "VSS", wide)
    elif change == "wider_second":
        ends[1] = dummy("dn1", row.NMOS, "VSS", wide)
    else:
        two = Size(0.6, 0.13, 2)
        ends[2], ends[3] = dummy("dp0", row.PMOS, "VR", two), dummy("dp1", row.PMOS, "VR", two)
    with pytest.raises(ValueError, match=message):
        row.InverterRow(db.Layout(), devices + ends, ring_outputs())


def plain_ring(count, stack, record, ground="VSS", rail="VR", series=row.NMOS, parallel_size=Size(0.3, 0.13)):
    """A ring of count stages as plain records, with end dummies: each stage a stack of one model from the output to
    its supply and one device of the other model in parallel."""
    size = Size(0.3, 0.13)
    parallel = row.PMOS if series == row.NMOS else row.NMOS
    supply = {row.NMOS: ground, row.PMOS: rail}
    outputs = [f"o{index}" for index in range(count)]
    devices = []
    for stage, out in enumerate(outputs):
        vin = outputs[stage - 1]
        chain = [out] + [f"x{stage}_{k}" for k in range(1, stack)] + [supply[series]]
        for k in range(stack):
            devices.append(record(f"s{stage}_{k}", series, chain[k], vin, chain[k + 1], size, stage))
        devices.append(record(f"q{stage}", parallel, out, vin, supply[parallel], parallel_size, stage))
    devices += [record(f"d{model}{end}", model, net, net, net, size, end)
                for end in range(2) for model, net in ((row.NMOS, ground), (row.PMOS, rail))]
    return devices, outputs


def test_row_takes_plain_records():
    Record = namedtuple("Record", "name model drain gate source size stage")
    devices, outputs = plain_ring(3, 2, Record, ground="GND", rail="RAIL")
    target = db.Layout()
    target.dbu = primitives.DBU
    result = row.inverter_row(target, "three", devices, outputs, taps=(1,), rail="RAIL", ground="GND", reach=500)
    assert result.cell.name == "inverter_row_three"
    assert len(gate_boxes(result.cell)) == 3 * 3 + 4
    assert [net for net, *_ in result.exits] == ["o1", "RAIL", "RAIL"]
    assert result.exits[0][2] == result.enclosure.top + 500

    top = target.create_cell("top")
    top.insert(db.CellInstArray(result.cell.cell_index(), db.Trans()))
    primitives.guard_ring(primitives.Canvas(top), result.enclosure, kind="p")
    assert len(ring_count.guard_rings(top)) == 1


def table_device(name, model, drain, gate, source, size, stage):
    return sizing.Device(name, model, drain, gate, source, "VSS", size, "ring", stage)


def gate_pads(target, result):
    """Contacts on each Metal1 island that holds a stage's gate contact; the end dummies' own ties are left out."""
    def region(name):
        return db.Region(result.cell.begin_shapes_rec(primitives.layer(target, name)))

    metal, contacts, activ = region("Metal1").merged(), region("Cont"), region("Activ")
    tied = db.Region([dummy.metal for dummies in result.ends.values() for dummy in dummies])
    gates = contacts.not_interacting(activ).not_inside(tied)
    return [contacts.interacting(db.Region(island)).count() for island in metal.each()
            if not gates.interacting(db.Region(island)).is_empty()]


def lane_overlaps(wires):
    """Pairs of wires on one lane closer than the Metal2 space."""
    spans = [(lane, min(a, b) - row.VIA_REACH, max(a, b) + row.VIA_REACH) for lane, a, b in wires.values()]
    return [(first, second) for k, first in enumerate(spans) for second in spans[k + 1:] if first[0] == second[0]
            and first[1] - row.METAL_SPACE < second[2] and second[1] - row.METAL_SPACE < first[2]]


def drawn_row(count, stack, record=table_device, series=row.NMOS, parallel_size=Size(0.3, 0.13)):
    devices, outputs = plain_ring(count, stack, record, series=series, parallel_size=parallel_size)
    target = db.Layout()
    target.dbu = primitives.DBU
    return target, row.inverter_row(target, f"s{count}_k{stack}", devices, outputs)


def supply_vias(target, result):
    """Via1 on the Metal1 of the rail strip or of the ground columns, which carry no other net in the row."""
    metal = db.Region(result.cell.begin_shapes_rec(primitives.layer(target, "Metal1"))).merged()
    vias = db.Region(result.cell.begin_shapes_rec(primitives.layer(target, "Via1")))
    enclosure = result.enclosure
    rail = db.Box(enclosure.left, result.frame.rail[0], enclosure.right, result.frame.rail[1])
    ground = db.Box(enclosure.left, enclosure.bottom - 10, enclosure.right, enclosure.bottom)
    islands = metal.interacting(db.Region(rail)) + metal.interacting(db.Region(ground))
    return vias.interacting(islands).count()


@pytest.mark.parametrize("count", range(3, 31, 2))
def test_row_of_single_device_inverters(count):
    Record = namedtuple("Record", "name model drain gate source size stage")
    target, result = drawn_row(count, 1, Record)
    assert len(result.stages) == count
    assert gate_pads(target, result) == [1] * count
    assert lane_overlaps(result.wires) == []


@pytest.mark.parametrize("stack", [2, 3])
@pytest.mark.parametrize("count", [*range(3, 31, 2), 51])
def test_stacked_rows_draw(count, stack):
    target, result = drawn_row(count, stack)
    assert len(gate_boxes(result.cell)) == count * (stack + 1) + 4
    assert gate_pads(target, result) == [1] * count
    assert lane_overlaps(result.wires) == []


@pytest.mark.parametrize("stack", [2, 3, 4])
@pytest.mark.parametrize("count", [*range(3, 31, 2), 51])
def test_pmos_weighted_rows_draw(count, stack):
    target, result = drawn_row(count, stack, series=row.PMOS, parallel_size=Size(0.9, 0.13))
    assert result.series == row.PMOS
    assert len(gate_boxes(result.cell)) == count * (stack + 1) + 4
    assert gate_pads(target, result) == [1] * count
    assert lane_overlaps(result.wires) == []
    assert supply_vias(target, result) == 0


@pytest.mark.parametrize("series", [row.NMOS, row.PMOS], ids=["nmos", "pmos"])
@pytest.mark.parametrize("size", [Size(0.6, 0.13, 2), Size(1.5, 0.13, 2), Size(1.5, 0.13, 3)], ids=str)
def test_parallel_devices_of_several_fingers_draw(series, size):
    target, result = drawn_row(7, 3, series=series, parallel_size=size)
    assert len(gate_boxes(result.cell)) == 7 * (3 + size.ng) + 4
    assert gate_pads(target, result) == [1] * 7
    assert supply_vias(target, result) == 0
    # the first drain sits on the output column and the fingers run on past the stack
    for stage in result.stages:
        (cell, offset, _), = stage.pulls
        assert centre(cell.columns()[1])[0] + offset == stage.out_x
        assert cell.box("Activ").right + offset > stage.stack.box("Activ").right + stage.origin


@pytest.mark.parametrize("supply", ["rail", "ground"])
def test_supply_via_check_sees_a_planted_via(supply):
    target, result = drawn_row(5, 2, series=row.PMOS)
    if supply == "rail":
        x, y = (result.enclosure.left + result.enclosure.right) // 2, sum(result.frame.rail) // 2
    else:
        column = result.stages[0].pulls[0][0].columns()[0]
        x, y = result.to_row(0, centre(column)[0] + result.stages[0].pulls[0][1]), centre(column)[1]
    result.cell.shapes(primitives.layer(target, "Via1")).insert(db.Box(x - 95, y - 95, x + 95, y + 95))
    assert supply_vias(target, result) == 1


@pytest.mark.parametrize("channel", CHANNELS, **BY_NAME)
def test_channel_row_gate_pads_stand_alone(channel):
    target = db.Layout()
    result = row.inverter_row(target, "channel", ring_devices(channel), ring_outputs(channel))
    assert gate_pads(target, result) == [1] * sum(len(stage.contacts) for stage in result.stages)
    assert supply_vias(target, result) == 0


# The gate pad check must see a pad joined to its output strap, and must not pass a row without contacts.
@pytest.mark.parametrize("change", ["bridge", "no_contacts"])
def test_gate_pad_check_fails_on_a_broken_row(change):
    target, result = drawn_row(5, 1)
    if change == "bridge":
        stage = result.stages[0]
        x = result.to_row(0, stage.contacts[result.outputs[-1]])
        y = result.frame.bands[result.bands[0][result.outputs[-1]]]
        bridge = db.Box(x, y - 50, result.to_row(0, stage.out_x), y + 50)
        result.cell.shapes(primitives.layer(target, "Metal1")).insert(bridge)
    else:
        result.cell.clear(primitives.layer(target, "Cont"))
    assert gate_pads(target, result) != [1] * 5


def test_lanes_open_where_wires_would_touch():
    _, result = drawn_row(7, 1)
    assert {lane for lane, _, _ in result.wires.values()} == {row.LANE_FIRST, row.LANE_SECOND}
    # wires that share a lane meet at exactly the Metal2 space, so 5 nm closer needs a new lane
    for stage in result.stages:
        stage.contacts = {net: x + 5 for net, x in stage.contacts.items()}
    crowded = result.plan_wires()
    assert max(lane for lane, _, _ in crowded.values()) >= 2
    assert lane_overlaps(crowded) == []
    for stage in result.stages:
        stage.contacts = {net: x - 5 for net, x in stage.contacts.items()}
    assert result.plan_wires() == result.wires


def enabled_ring(length, series=row.NMOS, second=None, main=None):
    """A ring of three stages. The first stacks a device on en at the output over one on o2, with a parallel device on
    en of gate length main (else length) and, for a gate length second, one on o2."""
    parallel = row.PMOS if series == row.NMOS else row.NMOS
    supply = {row.NMOS: "VSS", row.PMOS: "VR"}
    size, long = Size(0.3, 0.13), Size(0.3, length)
    outputs = ["o0", "o1", "o2"]
    devices = [table_device("s0_en", series, "o0", "en", "m0", long, 0),
               table_device("s0_in", series, "m0", "o2", supply[series], long, 0),
               table_device("q0_en", parallel, "o0", "en", supply[parallel], Size(0.3, main or length), 0)]
    if second:
        devices.append(table_device("q0_in", parallel, "o0", "o2", supply[parallel], Size(0.3, second), 0))
    for stage in (1, 2):
        out, vin = outputs[stage], outputs[stage - 1]
        devices.append(table_device(f"s{stage}", series, out, vin, supply[series], size, stage))
        devices.append(table_device(f"q{stage}", parallel, out, vin, supply[parallel], size, stage))
    return devices, outputs


# An inner finger's contact cannot move off the output strap. With a gate length of 0.62 um its pad clears the strap
# by exactly M1.b.
@pytest.mark.parametrize("series", [row.NMOS, row.PMOS], ids=["nmos", "pmos"])
@pytest.mark.parametrize("length, accepted", [(0.62, True), (0.61, False)])
def test_inner_gate_contact_next_to_the_output_is_refused(length, accepted, series):
    devices, outputs = enabled_ring(length, series)
    if accepted:
        target = db.Layout()
        target.dbu = primitives.DBU
        result = row.inverter_row(target, "enabled", devices, outputs)
        stage = result.stages[0]
        reach = primitives.poly_contact(primitives.Canvas(None, layout=target), 0, 0).right
        assert stage.out_x - row.STRAP // 2 - (stage.contacts["en"] + reach) == row.METAL1_SPACE
        assert gate_pads(target, result) == [1] * 4
    else:
        with pytest.raises(ValueError, match="no room for the gate contact of en"):
            row.InverterRow(db.Layout(), devices, outputs)


# A parallel device on each finger of a two-device stack: with the stack at 0.62 um and the output's own device at
# 0.13 um, a second device of 0.58 um leaves exactly Act.b between the two Activs.
@pytest.mark.parametrize("series", [row.NMOS, row.PMOS], ids=["nmos", "pmos"])
@pytest.mark.parametrize("second, accepted", [(0.58, True), (0.585, False), (0.62, False)])
def test_parallel_devices_closer_than_the_activ_space_are_refused(second, accepted, series):
    devices, outputs = enabled_ring(0.62, series, second=second, main=0.13)
    target = db.Layout()
    if accepted:
        stage = row.InverterRow(target, devices, outputs).stages[0]
        boxes = [cell.box("Activ").moved(offset, 0) for cell, offset, _ in stage.pulls]
        first, other = sorted(boxes, key=lambda box: box.left)
        assert other.left - first.right == row.ACTIV_SPACE
    else:
        with pytest.raises(ValueError, match="closer than the Activ space"):
            row.InverterRow(target, devices, outputs)


# The release device on the supply end finger of stage 0: at 0.36 um its gate keeps exactly Gat.b from the contact
# pad of the ring input on the next finger.
@pytest.mark.parametrize("channel, name", [(sizing.RING_NMOS, "r0_prel"), (sizing.RING_PMOS, "r0_nrel")],
                         ids=["nmos", "pmos"])
@pytest.mark.parametrize("length, accepted", [(0.36, True), (0.365, False)])
def test_long_parallel_gate_beside_another_net_is_refused(channel, name, length, accepted):
    devices = [dataclasses.replace(device, size=Size(device.size.w, length)) if device.name == name else device
               for device in ring_devices(channel)]
    target = db.Layout()
    if accepted:
        stage = row.InverterRow(target, devices, ring_outputs(channel)).stages[0]
        net = sizing.ring_node(channel.stages - 1)
        (cell, offset, _), = [entry for entry in stage.pulls if entry[2] == 0]
        gap = stage.contacts[net] - row.POLY_PAD // 2 - (cell.gate_boxes()[0].right + offset)
        assert gap == row.POLY_SPACE
    else:
        with pytest.raises(ValueError, match="closer than the poly space"):
            row.InverterRow(target, devices, ring_outputs(channel))


def pmos_stage_change(change):
    """The channel ring_pmos's ring with stage 4 (or, for interleaved, stage 0) broken in one way."""
    devices = ring_devices(sizing.RING_PMOS)
    index = {device.name: k for k, device in enumerate(devices)}

    def edit(name, **fields):
        devices[index[name]] = dataclasses.replace(devices[index[name]], **fields)

    if change == "unequal_stack":
        edit("r4_p1", size=Size(0.6, 0.13))
    elif change == "two_finger_stack":
        for k in range(sizing.RING_PMOS.stack):
            edit(f"r4_p{k}", size=Size(0.6, 0.13, 2))
    elif change == "no_pull_down":
        devices.pop(index["r4_n"])
    elif change == "pull_down_to_rail":
        edit("r4_n", source="VR")
    elif change == "pull_down_on_another_gate":
        edit("r4_n", gate="run")
    elif change == "broken_stack":
        edit("r4_p1", drain="s4_9")
    elif change == "stack_loop":
        edit("r4_p2", drain="s4_2", source="s4_2")
    elif change == "stacked_nmos_stage":
        edit("r4_n", drain="s4_x")
        devices.append(sizing.Device("r4_nb", row.NMOS, "s4_x", "n3", "VSS", "VSS", Size(0.9, 0.13), "ring", 4))
        for k in range(sizing.RING_PMOS.stack):
            devices.pop([device.name for device in devices].index(f"r4_p{k}"))
        devices.append(sizing.Device("r4_p", row.PMOS, "n4", "n3", "VR", "VR", Size(0.3, 0.13), "ring", 4))
    elif change == "interleaved":
        edit("r0_p2", gate="runb")
        edit("r0_prel", gate=f"n{sizing.RING_PMOS.stages - 1}")
    elif change == "unknown_model":
        edit("r4_n", model="sg13_hv_nmos")
    return devices


@pytest.mark.parametrize("change, message", [
    ("unequal_stack", "stage 4: the pull-up is not one series stack of equal single-finger devices"),
    ("two_finger_stack", "stage 4: the pull-up is not one series stack of equal single-finger devices"),
    ("no_pull_down", "stage 4: no pull-down on the output column"),
    ("pull_down_to_rail", "r4_n: a ring NMOS must pull n4 down to VSS"),
    ("pull_down_on_another_gate", "r4_n: no PMOS finger with gate run"),
    ("broken_stack", "stage 4: no single PMOS above s4_1"),
    ("stack_loop", "stage 4: no single PMOS above s4_2"),
    ("stacked_nmos_stage", "mixes stages of stacked NMOS with stages of stacked PMOS"),
    ("interleaved", f"stage 0: the poly of n{sizing.RING_PMOS.stages - 1} comes closer than the poly space to a gate of runb"),
    ("unknown_model", "r4_n: unknown model sg13_hv_nmos"),
])
def test_malformed_pmos_weighted_stage_is_refused(change, message):
    with pytest.raises(ValueError, match=message):
        row.InverterRow(db.Layout(), pmos_stage_change(change), ring_outputs(sizing.RING_PMOS))


@pytest.mark.parametrize("count, accepted", [(2, False), (3, True), (4, False)])
def test_stage_count_must_be_odd(count, accepted):
    devices, outputs = plain_ring(count, 2, table_device)
    if accepted:
        assert len(row.InverterRow(db.Layout(), devices, outputs).stages) == count
    else:
        with pytest.raises(ValueError, match="odd number"):
            row.InverterRow(db.Layout(), devices, outputs)


@pytest.mark.parametrize("channel", CHANNELS, **BY_NAME)
@pytest.mark.parametrize("where, accepted", [("before the first", False), ("first", True), ("last", True),
                                              ("past the last", False)])
def test_tap_must_be_a_stage(where, accepted, channel):
    tap = {"before the first": -1, "first": 0, "last": channel.stages - 1, "past the last": channel.stages}[where]
    if accepted:
        assert row.InverterRow(db.Layout(), ring_devices(channel), ring_outputs(channel), taps=(tap,)).taps == [tap]
    else:
        with pytest.raises(ValueError, match="taps"):
            row.InverterRow(db.Layout(), ring_devices(channel), ring_outputs(channel), taps=(tap,))


@pytest.mark.parametrize("channel", CHANNELS, **BY_NAME)
def test_stage_without_the_previous_output_is_refused(channel):
    devices = [dataclasses.replace(device, gate="n7") if device.stage == 9 and device.group == "ring" else device
               for device in ring_devices(channel)]
    with pytest.raises(ValueError, match="stage 9"):
        row.InverterRow(db.Layout(), devices, ring_outputs(channel))


def test_row_cell_name_is_not_reused():
    target = db.Layout()
    row.inverter_row(target, "twice", ring_devices(), ring_outputs())
    with pytest.raises(ValueError, match="exists"):
        row.inverter_row(target, "twice", ring_devices(), ring_outputs())
