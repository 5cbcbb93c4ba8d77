import argparse
from dataclasses import dataclass, field
from pathlib import Path

try:
    import klayout.db as db
except ImportError:  # KLayout builds without the klayout module
    import pya as db

from . import primitives, sizing
from .primitives import Canvas, centre, guard_ring, layer, pin, poly_contact, tie, to_box, via
from .primitives.rules import (
    ACTIV_SPACE, CONT, GATE_EXTENSION, GATE_PAD_HEIGHT, METAL1_AREA, METAL1_SPACE, METAL_SPACE, METAL_WIDTH, NWELL_OVER_ACTIV,
    NWELL_OVER_TIE, NWELL_SPACE, NWELL_SPACE_OTHER, NWELL_TO_ACTIV, NWELL_TO_TIE, POLY_CONT_TO_ACTIV, POLY_PAD, POLY_SPACE,
    POLY_TO_ACTIV, PSD_OVER_ACTIV, PSD_OVER_GATE, PSD_OVER_TIE, PSD_SPACE, PSD_TO_GATE, PSD_TO_NACTIV, PSD_TO_NTIE, STRAP,
    STUB_MIN, STUB_PITCH, TIE_WIDTH, VIA, VIA_REACH, VIA_SPACE, snap, snap_down,
)
from .wiring import Channel

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
BAND_PITCH = POLY_PAD + POLY_SPACE  # gate contact rows in a ring stage
LANE_FIRST, LANE_SECOND, LANE_EXTRA = 0, 1, 2  # gate contact rows: the two lanes, then gates fed from outside
COLUMN_GAP = ACTIV_SPACE
GUARD_WIDTH = TIE_WIDTH
EXIT_MARGIN = 300  # Metal3 exits reach this far past the guard ring
RAIL_HEIGHT = 480
STRIP_GAP = 240  # Metal1 of the VDD rail to the substrate tie strip
LOGIC_CLUSTERS = (("tap",), ("shifter", "output"), ("bleeder", "delay"), ("enable",))  # left to right
HEADER_GAP = 1000  # guard ring or logic row to the header
WELL_RUN = 12000  # PMOS slots per well tie, Activ and stubs, well inside the 20 um of rule LU.a


def mos_cell(layout, model, size, count=1):
    """The primitive of count series or parallel fingers of one size."""
    return primitives.mos(layout, model, size.w * count, size.l, size.ng * count)


def columns_of(mos):
    return sorted((to_box(box) for box in mos.source + mos.drain), key=lambda box: box.left)


def gates_of(mos):
    return sorted((to_box(box) for box in mos.gates), key=lambda box: box.left)


def layer_box(layout, cell, name):
    return cell.bbox_per_layer(layer(layout, name))


# RING STAGES
@dataclass
class Stage:
    """One ring stage in its own frame: NMOS stack at the bottom with its output column on the right, PMOS above."""

    index: int
    out: str
    nets: list  # NMOS column nets from the VSS end to the output
    fingers: list  # NMOS finger gate nets, same order
    nmos: object  # primitive
    pmos: list = field(default_factory=list)  # (primitive, x offset, finger index)
    contacts: dict = field(default_factory=dict)  # gate net: x of its contact
    width: int = 0
    origin: int = 0  # x of the NMOS primitive, past any pull-up that overhangs the VSS end

    def columns(self):
        return [box.moved(self.origin, 0) for box in columns_of(self.nmos)]

    def gates(self):
        return [box.moved(self.origin, 0) for box in gates_of(self.nmos)]

    @property
    def out_x(self):
        return centre(self.columns()[-1])[0]

    @property
    def input(self):
        return self.fingers[-1]


def plan_stage(layout, index, devices):
    out = sizing.ring_node(index)
    nmos = [device for device in devices if device.model == NMOS]
    pmos = [device for device in devices if device.model == PMOS]
    nets, gates, node = [out], [], out
    while node != "VSS":
        found = [device for device in nmos if device.drain == node]
        if len(found) != 1:
            raise ValueError(f"stage {index}: no single NMOS below {node}")
        gates.append(found[0].gate)
        node = found[0].source
        nets.append(node)
    if len(gates) != len(nmos) or len({device.size for device in nmos}) != 1 or nmos[0].size.ng != 1:
        raise ValueError(f"stage {index}: the pull-down is not one series stack of equal single-finger devices")
    stage = Stage(index, out, nets[::-1], gates[::-1], mos_cell(layout, NMOS, nmos[0].size, len(nmos)))

    fingers = gates_of(stage.nmos)
    columns = columns_of(stage.nmos)
    taken = set()
    for device in sorted(pmos, key=lambda item: item.gate != stage.input):
        if (device.drain, device.source) != (out, "VR"):
            raise ValueError(f"{device.name}: a ring PMOS must pull {out} up from VR")
        free = [k for k, net in enumerate(stage.fingers) if net == device.gate and k not in taken]
        if not free:
            raise ValueError(f"{device.name}: no NMOS finger with gate {device.gate} to sit on")
        finger = free[-1]
        taken.add(finger)
        cell = mos_cell(layout, PMOS, device.size)
        if finger == len(stage.fingers) - 1:
            # the main pull-up's drain sits on the output column
            offset = centre(columns[-1])[0] - centre(columns_of(cell)[-1])[0]
        else:
            offset = centre(fingers[finger])[0] - centre(gates_of(cell)[0])[0]
        stage.pmos.append((cell, offset, finger))
    if len(stage.fingers) - 1 not in taken:
        raise ValueError(f"stage {index}: no pull-up on the output column")

    for net in dict.fromkeys(stage.fingers):
        first = stage.fingers.index(net)
        stage.contacts[net] = centre(fingers[first])[0]
    activ = [layer_box(layout, stage.nmos.cell, "Activ")]
    activ += [layer_box(layout, cell.cell, "Activ").moved(offset, 0) for cell, offset, _ in stage.pmos]
    stage.origin = -min(0, min(box.left for box in activ))
    stage.pmos = [(cell, offset + stage.origin, finger) for cell, offset, finger in stage.pmos]
    stage.contacts = {net: x + stage.origin for net, x in stage.contacts.items()}
    stage.width = max(box.right for box in activ) + stage.origin
    return stage


@dataclass
class Frame:
    """Heights shared by every stage, in the ring's own frame (NMOS Activ starts at 0)."""

    bands: list
    pmos_y: int
    pmos_span: tuple  # bottom and top of the pull-ups' Activ
    psd: tuple  # bottom and top of the pSD strip
    rail: tuple  # bottom and top of the VR tie strip
    nwell: tuple
    guard: tuple  # inner bottom and inner top of the guard ring
    tail: int  # bottom of the Metal1 tails that bring small stack nodes up to the area rule


def plan_frame(layout, stages, band_count):
    nmos = [stage.nmos for stage in stages]
    activ = [layer_box(layout, cell.cell, "Activ") for cell in nmos]
    top = max(box.top for box in activ)
    bottom = min(box.bottom for box in activ)
    metal_top = max(box.top for cell in nmos for box in columns_of(cell))
    first = snap(max(top + POLY_CONT_TO_ACTIV + CONT // 2, metal_top + METAL1_SPACE + GATE_PAD_HEIGHT // 2))
    bands = [first + k * BAND_PITCH for k in range(band_count)]
    last = bands[-1]

    pmos = [cell for stage in stages for cell, _, _ in stage.pmos]
    p_activ = [layer_box(layout, cell.cell, "Activ") for cell in pmos]
    p_psd = [layer_box(layout, cell.cell, "pSD") for cell in pmos]
    p_metal = [box for cell in pmos for box in columns_of(cell)]
    low = min(box.bottom for box in p_activ)
    y = max(top + NWELL_TO_ACTIV + NWELL_OVER_ACTIV - low,
            last + GATE_PAD_HEIGHT // 2 + METAL1_SPACE - min(box.bottom for box in p_metal),
            last + POLY_PAD // 2 + POLY_TO_ACTIV - low,
            last + CONT // 2 + POLY_CONT_TO_ACTIV - low,
            top + PSD_TO_GATE - min(min(box.bottom for box in p_psd), low - PSD_OVER_GATE))
    y = snap(y)
    high = max(box.top for box in p_activ)
    psd = (y + min(min(box.bottom for box in p_psd), low - PSD_OVER_GATE),
           y + max(max(box.top for box in p_psd), high + PSD_OVER_GATE))
    rail_bottom = snap(max(psd[1] + PSD_TO_NTIE, y + max(box.top for box in p_metal) + METAL1_SPACE))
    rail = (rail_bottom, rail_bottom + TIE_WIDTH)
    nwell = (y + low - NWELL_OVER_ACTIV, rail[1] + NWELL_OVER_TIE)

    tails = []
    for cell in nmos:
        for box in columns_of(cell)[1:-1]:
            length = -(-METAL1_AREA // box.width())
            tails.append(min(box.bottom, box.top - snap(length)))
    tail = min(tails, default=bottom)
    guard_bottom = min(bottom - PSD_OVER_TIE - PSD_TO_GATE, tail - METAL1_SPACE, bottom - GATE_EXTENSION - POLY_TO_ACTIV)
    guard = (snap_down(guard_bottom), nwell[1] + NWELL_TO_TIE)
    return Frame(bands, y, (y + low, y + high), psd, rail, nwell, guard, tail)


def draw_stage(canvas, stage, frame, bands, out_band):
    """Draw a stage in its own frame; bands maps each gate net to its contact row."""
    canvas.place(stage.nmos.cell, stage.origin)
    columns = stage.columns()
    fingers = stage.gates()

    # GATES
    groups = {}
    for k, net in enumerate(stage.fingers):
        groups.setdefault(net, []).append(fingers[k])
    pmos_gates = {}
    for cell, offset, finger in stage.pmos:
        canvas.place(cell.cell, offset, frame.pmos_y)
        for gate in gates_of(cell):
            pmos_gates.setdefault(stage.fingers[finger], []).append(gate.moved(offset, frame.pmos_y))
    pads = {}
    for net, gates in groups.items():
        y = frame.bands[bands[net]]
        x = stage.contacts[net]
        half = POLY_PAD // 2
        for gate in gates:
            canvas.box("GatPoly", gate.left, gate.top - 10, gate.right, y)
        for gate in pmos_gates.get(net, []):
            canvas.box("GatPoly", gate.left, y, gate.right, gate.bottom + 10)
        spread = gates + pmos_gates.get(net, [])
        canvas.box("GatPoly", min(min(g.left for g in spread), x - half), y - half,
                   max(max(g.right for g in spread), x + half), y + half)
        poly_contact(canvas, x, y)
        pads[net] = (x, y)

    # OUTPUT STRAP
    main = [entry for entry in stage.pmos if entry[2] == len(stage.fingers) - 1][0]
    drain = columns_of(main[0])[-1].moved(main[1], frame.pmos_y)
    x_out = stage.out_x
    canvas.box("Metal1", x_out - STRAP // 2, columns[-1].bottom, x_out + STRAP // 2, drain.top)
    out = (x_out, frame.bands[out_band])

    # EXTRA PULL-UPS
    y_link = sum(frame.pmos_span) // 2
    for cell, offset, finger in stage.pmos:
        cols = [box.moved(offset, frame.pmos_y) for box in columns_of(cell)]
        for k, box in enumerate(cols):
            if k % 2 == 0:
                canvas.box("Metal1", box.left, box.bottom, box.right, frame.rail[1])
        if cell is main[0] and offset == main[1]:
            continue
        x_drain = centre(cols[-1])[0]
        length = snap(-(-METAL1_AREA // STRAP))
        canvas.box("Metal1", x_drain - STRAP // 2, cols[-1].bottom, x_drain + STRAP // 2, max(cols[-1].top, cols[-1].bottom + length))
        via(canvas, "Metal1", x_drain, y_link, "y", "x")
        via(canvas, "Metal1", x_out, y_link, "y", "x")
        canvas.box("Metal2", min(x_drain, x_out) - VIA_REACH, y_link - METAL_WIDTH // 2,
                   max(x_drain, x_out) + VIA_REACH, y_link + METAL_WIDTH // 2)

    # STACK COLUMNS
    vss = columns[0]
    canvas.box("Metal1", vss.left, frame.guard[0] - 10, vss.right, vss.top)
    for box in columns[1:-1]:
        canvas.box("Metal1", box.left, min(box.bottom, frame.tail), box.right, box.top)
    return pads, out


class Ring:
    """The ring stages folded into one row (0, N-1, 1, N-2, ...) inside a p+ guard ring, in the ring's own frame."""

    def __init__(self, layout, channel, devices):
        self.channel = channel
        count = channel.stages
        by_stage = {}
        for device in devices:
            by_stage.setdefault(device.stage, []).append(device)
        if sorted(by_stage) != list(range(count)):
            raise ValueError("ring devices do not cover every stage")
        self.stages = [plan_stage(layout, index, by_stage[index]) for index in range(count)]
        self.order = [k // 2 if k % 2 == 0 else count - 1 - k // 2 for k in range(count)]
        self.position = {stage: place for place, stage in enumerate(self.order)}

        # columns left to right, odd places mirrored so that every wire runs towards its load
        self.left = []
        x = 0
        for place, index in enumerate(self.order):
            self.left.append(x)
            x += self.stages[index].width + COLUMN_GAP
        self.right = x - COLUMN_GAP
        extra = any(len(set(stage.fingers)) > 1 for stage in self.stages)
        self.frame = plan_frame(layout, self.stages, 3 if extra else 2)

        self.wires = self.plan_wires()
        self.bands = {index: {} for index in range(count)}
        self.out_band = {}
        for source, (band, _, _) in self.wires.items():
            load = (source + 1) % count
            self.out_band[source] = band
            self.bands[load][sizing.ring_node(source)] = band
        for stage in self.stages:
            for net in stage.contacts:
                self.bands[stage.index].setdefault(net, LANE_EXTRA)

    def mirrored(self, index):
        return self.position[index] % 2 == 1

    def to_row(self, index, x):
        stage = self.stages[index]
        left = self.left[self.position[index]]
        return left + stage.width - x if self.mirrored(index) else left + x

    def plan_wires(self):
        """Each stage output net: (lane, x of the driver's via, x of the load's contact), lanes without overlaps."""
        count = len(self.stages)
        ends = {}
        for source in range(count):
            load = (source + 1) % count
            net = sizing.ring_node(source)
            ends[source] = (self.to_row(source, self.stages[source].out_x), self.to_row(load, self.stages[load].contacts[net]))
        lanes = {LANE_FIRST: [], LANE_SECOND: []}
        wires = {}
        fixed = [s for s in range(count) if self.position[s] % 2 == self.position[(s + 1) % count] % 2]
        turns = [s for s in range(count) if s not in fixed]
        for source in fixed + turns:
            a, b = ends[source]
            span = (min(a, b) - VIA_REACH, max(a, b) + VIA_REACH)
            if source in fixed:
                options = [LANE_FIRST if self.position[source] % 2 == 0 else LANE_SECOND]
            else:
                options = [LANE_FIRST, LANE_SECOND]
            for lane in options:
                if all(span[1] + METAL_SPACE <= low or high + METAL_SPACE <= span[0] for low, high in lanes[lane]):
                    lanes[lane].append(span)
                    wires[source] = (lane, a, b)
                    break
            else:
                raise ValueError(f"no free lane for {sizing.ring_node(source)}")
        return wires

    def draw(self, canvas):
        """Draw the ring; returns the exits: (net, x, y, metal) at the far side of the guard ring."""
        frame = self.frame
        exits = []
        contacts = {}
        for index, stage in enumerate(self.stages):
            left = self.left[self.position[index]]
            if self.mirrored(index):
                trans = db.Trans(db.Trans.M90, left + stage.width, 0)
            else:
                trans = db.Trans(left, 0)
            pads, _ = draw_stage(canvas.moved(trans), stage, frame, self.bands[index], self.out_band[index])
            for net, (x, y) in pads.items():
                contacts[(index, net)] = (trans * db.Point(x, y)).x

        # LANES
        half = METAL_WIDTH // 2
        for source, (lane, a, b) in self.wires.items():
            y = frame.bands[lane]
            via(canvas, "Metal1", a, y, "y", "x")
            via(canvas, "Metal1", b, y, "x", "x")
            canvas.box("Metal2", min(a, b) - VIA_REACH, y - half, max(a, b) + VIA_REACH, y + half)

        # WELL, IMPLANT AND RAIL
        pmos_activ = []
        for index, stage in enumerate(self.stages):
            for cell, offset, _ in stage.pmos:
                box = layer_box(canvas.layout, cell.cell, "Activ").moved(offset, frame.pmos_y)
                a = self.to_row(index, box.left)
                b = self.to_row(index, box.right)
                pmos_activ.append((min(a, b), max(a, b)))
        p_left = min(a for a, _ in pmos_activ)
        p_right = max(b for _, b in pmos_activ)
        nwell = db.Box(p_left - NWELL_OVER_ACTIV, frame.nwell[0], p_right + NWELL_OVER_ACTIV, frame.nwell[1])
        canvas.box("NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)
        canvas.box("pSD", p_left - PSD_OVER_ACTIV, frame.psd[0], p_right + PSD_OVER_ACTIV, frame.psd[1])
        rail = tie(canvas, "n", nwell.left + NWELL_OVER_TIE, frame.rail[0], nwell.right - NWELL_OVER_TIE, frame.rail[1])

        # GUARD RING
        clear = max(ACTIV_SPACE, PSD_TO_NACTIV + PSD_OVER_TIE)
        inner = db.Box(min(-clear, nwell.left - NWELL_TO_TIE), frame.guard[0],
                       max(self.right + clear, nwell.right + NWELL_TO_TIE), frame.guard[1])
        self.guard = inner.enlarged(GUARD_WIDTH, GUARD_WIDTH)
        guard_ring(canvas, inner, GUARD_WIDTH)
        far = self.guard.top + EXIT_MARGIN

        # EXITS
        tap = sizing.ring_node(self.channel.tap)
        lane, a, b = self.wires[self.channel.tap]
        x = snap((a + b) // 2)
        y = frame.bands[lane]
        via(canvas, "Metal2", x, y, "x", "y")
        canvas.box("Metal3", x - half, y - VIA_REACH, x + half, far + VIA_REACH)
        exits.append((tap, x, far, "Metal3"))
        for (index, net), x in contacts.items():
            if self.bands[index][net] != LANE_EXTRA:
                continue
            y = frame.bands[LANE_EXTRA]
            via(canvas, "Metal1", x, y, "x", "x")
            length = STUB_MIN // 2 + 5
            canvas.box("Metal2", x - length, y - half, x + length, y + half)
            via(canvas, "Metal2", x, y, "x", "y")
            canvas.box("Metal3", x - half, y - VIA_REACH, x + half, far + VIA_REACH)
            exits.append((net, x, far, "Metal3"))
        xs = sorted(x for _, x, _, _ in exits)
        if any(b - a < 2 * STUB_PITCH for a, b in zip(xs, xs[1:])):
            raise ValueError("ring exits too close to each other")
        rail_y = (rail.bottom + rail.top) // 2
        for x in self.rail_exits(rail, xs):
            exits.append(("VR", x, rail_y, "Metal1"))
        return exits

    def rail_exits(self, rail, taken):
        """Two rail connections, near the ends of the rail and clear of the other exits."""
        found = []
        for start, step in ((rail.right - 1000, -STUB_PITCH), (rail.left + 1000, STUB_PITCH)):
            x = snap(start)
            while any(abs(x - other) < 2 * STUB_PITCH for other in taken + found):
                x += step
            found.append(x)
        return found


# LOGIC ROW
@dataclass
class Slot:
    kind: str  # "mos" or "tie"
    device: object = None
    net: str = ""
    cell: object = None
    x: int = 0


def logic_slots(layout, devices):
    """Slots left to right: each cluster of groups has its NMOS first, then one well run per PMOS bulk net."""
    groups = list(dict.fromkeys(device.group for device in devices))
    known = {group for cluster in LOGIC_CLUSTERS for group in cluster}
    clusters = [[group for group in cluster if group in groups] for cluster in LOGIC_CLUSTERS]
    clusters += [[group] for group in groups if group not in known]
    slots = []
    for cluster in clusters:
        members = [device for device in devices if device.group in cluster]
        for device in members:
            if device.model == NMOS:
                slots.append(Slot("mos", device, cell=mos_cell(layout, NMOS, device.size)))
        for well in dict.fromkeys(device.bulk for device in members if device.model == PMOS):
            slots.append(Slot("tie", net=well))
            run = 0
            for device in members:
                if device.model == PMOS and device.bulk == well:
                    cell = mos_cell(layout, PMOS, device.size)
                    width = layer_box(layout, cell.cell, "Activ").width() + 2 * STUB_PITCH
                    if run and run + width > WELL_RUN:
                        slots.append(Slot("tie", net=well))
                        run = 0
                    run += width
                    slots.append(Slot("mos", device, cell=cell))
    return slots


class Logic:
    """Support devices in one row above a substrate tie strip, each pin brought up to the routing channel."""

    def __init__(self, layout, devices):
        self.layout = layout
        self.slots = logic_slots(layout, devices)
        mos = [slot.cell for slot in self.slots if slot.kind == "mos"]
        heights = [layer_box(layout, cell.cell, "Activ").height() for cell in mos]
        self.tie_height = max([TIE_WIDTH] + heights)
        tops = [box.top for cell in mos for box in columns_of(cell)]
        activ_tops = [layer_box(layout, cell.cell, "Activ").top for cell in mos]
        self.runner = snap(max(max(tops) + METAL1_SPACE, max(activ_tops) + POLY_CONT_TO_ACTIV - (GATE_PAD_HEIGHT - CONT) // 2, self.tie_height + METAL1_SPACE))

    def place(self, start, reserved):
        """Set each slot's x (its left stub) from start, keeping stubs clear of the reserved x values."""
        last_stub = start - STUB_PITCH
        last_activ = None  # (right edge, kind: "n", "p" or "tie")
        well = None  # (net, right edge of the NWell drawn so far)
        for slot in self.slots:
            if slot.kind == "tie":
                right_offset = TIE_WIDTH // 2
                stubs = [0]
                low = -TIE_WIDTH // 2
                need = last_stub + STUB_PITCH
                if last_activ:
                    gap = NWELL_TO_ACTIV + NWELL_OVER_TIE if last_activ[1] == "n" else ACTIV_SPACE
                    need = max(need, last_activ[0] + gap - low)
                if well and well[0] != slot.net:
                    need = max(need, well[1] + NWELL_SPACE_OTHER + NWELL_OVER_TIE - low)
                elif well:
                    need = max(need, well[1] + NWELL_SPACE + NWELL_OVER_TIE - low)
                x = self.clear(need, stubs, reserved)
                slot.x = x
                last_activ = (x + right_offset, "tie")
                last_stub = x
                well = (slot.net, x + right_offset + NWELL_OVER_TIE)
                continue
            cell = slot.cell
            cols = columns_of(cell)
            activ = layer_box(self.layout, cell.cell, "Activ")
            first = centre(cols[0])[0]
            offsets = [-STUB_PITCH] + [centre(box)[0] - first for box in cols]
            low = activ.left - first  # Activ left relative to the first column
            kind = "p" if slot.device.model == PMOS else "n"
            need = last_stub + STUB_PITCH * 2  # first column sits one pitch right of the gate stub
            if last_activ:
                gap = ACTIV_SPACE
                if kind == "n" and last_activ[1] != "n":
                    gap = NWELL_OVER_ACTIV + NWELL_TO_ACTIV
                if kind == "p" and last_activ[1] == "tie":
                    gap = ACTIV_SPACE + PSD_OVER_ACTIV
                if kind == "p" and last_activ[1] == "n":
                    raise ValueError("a PMOS must follow its well tie")
                need = max(need, last_activ[0] + gap - low)
            if kind == "n" and well:
                need = max(need, well[1] + NWELL_TO_ACTIV - low)
            x = self.clear(need, offsets, reserved)
            slot.x = x - STUB_PITCH  # the gate stub
            last_activ = (x + activ.right - first, kind)
            last_stub = x + offsets[-1]
            if kind == "p":
                well = (well[0], x + activ.right - first + NWELL_OVER_ACTIV)
        self.right = (last_activ[0] if last_activ else start) + NWELL_OVER_ACTIV
        return self.right

    @staticmethod
    def clear(x, offsets, reserved):
        while True:
            bumps = [r + STUB_PITCH - (x + offset) for offset in offsets for r in reserved if abs(x + offset - r) < STUB_PITCH]
            if not bumps:
                return snap(x)
            x += max(bumps)

    def draw(self, canvas, row, strip_top, rail_top, channel):
        """Draw the row with Activ starting at row; pins go to channel, VSS down to the strip, VDD to the rail."""
        layout = self.layout
        runner = row + self.runner
        island = None
        islands = []
        for slot in self.slots:
            if slot.kind == "tie":
                left = slot.x - TIE_WIDTH // 2
                box = tie(canvas, "n", left, row, left + TIE_WIDTH, row + self.tie_height)
                island = {"net": slot.net, "tie": box, "pmos": [], "psd": []}
                islands.append(island)
                x, y = centre(box)
                self.connect(canvas, slot.net, x, y, strip_top, rail_top, channel, box)
                continue
            device, cell = slot.device, slot.cell
            cols = columns_of(cell)
            first = centre(cols[0])[0]
            origin = slot.x + STUB_PITCH - first
            canvas.place(cell.cell, origin, row)
            if device.model == PMOS:
                island["pmos"].append(layer_box(layout, cell.cell, "Activ").moved(origin, row))
                island["psd"].append(layer_box(layout, cell.cell, "pSD").moved(origin, row))

            # GATE
            gates = [gate.moved(origin, row) for gate in gates_of(cell)]
            x_gate = centre(gates[0])[0]
            y_gate = runner + GATE_PAD_HEIGHT // 2
            half = POLY_PAD // 2
            for gate in gates:
                canvas.box("GatPoly", gate.left, gate.top - 10, gate.right, y_gate)
            canvas.box("GatPoly", min(gates[0].left, x_gate - half), y_gate - half, max(gates[-1].right, x_gate + half), y_gate + half)
            pad = poly_contact(canvas, x_gate, y_gate)
            canvas.box("Metal1", slot.x - VIA_REACH, runner, pad.right, runner + GATE_PAD_HEIGHT)
            channel.add(device.gate, slot.x, y_gate)

            # SOURCE AND DRAIN
            for k, box in enumerate(cols):
                box = box.moved(origin, row)
                net = device.source if k % 2 == 0 else device.drain
                x, y = centre(box)
                self.connect(canvas, net, x, y, strip_top, rail_top, channel, box)

        # WELLS
        for island in islands:
            tie_box = island["tie"]
            if not island["pmos"]:
                raise ValueError(f"well tie {island['net']} with no PMOS")
            right = max(box.right for box in island["pmos"]) + NWELL_OVER_ACTIV
            top = max(max(box.top for box in island["pmos"]) + NWELL_OVER_ACTIV, tie_box.top + NWELL_OVER_TIE)
            bottom = min(min(box.bottom for box in island["pmos"]) - NWELL_OVER_ACTIV, tie_box.bottom - NWELL_OVER_TIE)
            canvas.box("NWell", tie_box.left - NWELL_OVER_TIE, bottom, right, top)
            canvas.box("pSD", min(box.left for box in island["psd"]), min(box.bottom for box in island["psd"]),
                       max(box.right for box in island["psd"]), max(box.top for box in island["psd"]))

    def connect(self, canvas, net, x, y, strip_top, rail_top, channel, box):
        if net == "VSS":
            canvas.box("Metal1", box.left, strip_top - 10, box.right, box.bottom + 10)
            return
        length = snap(-(-METAL1_AREA // STRAP))
        canvas.box("Metal1", x - STRAP // 2, min(box.bottom, box.top - length), x + STRAP // 2, box.top)
        if net == "VDD":
            via(canvas, "Metal1", x, y)
            canvas.box("Metal2", x - METAL_WIDTH // 2, rail_top - 10, x + METAL_WIDTH // 2, y + VIA_REACH)
        else:
            channel.add(net, x, y)


# HEADER
class Header:
    """The NMOS header as two matched rows of fingers around a shared gate bar, so its centroid is the array centre."""

    def __init__(self, layout, device):
        self.device = device
        drawn_width = device.size.w
        fingers = device.size.ng
        self.rows = 2 if fingers % 2 == 0 else 1
        self.cell = primitives.mos(layout, NMOS, drawn_width / self.rows, device.size.l, fingers // self.rows)
        self.columns = columns_of(self.cell)
        self.gates = gates_of(self.cell)
        self.activ = layer_box(layout, self.cell.cell, "Activ")
        metal_top = max(box.top for box in self.columns)
        self.bar = snap(max(self.activ.top + POLY_CONT_TO_ACTIV + CONT // 2, metal_top + METAL1_SPACE + GATE_PAD_HEIGHT // 2))
        self.pitch = snap(self.bar + GATE_PAD_HEIGHT // 2 + METAL1_SPACE - min(box.bottom for box in self.columns))
        self.spine = centre(self.columns[0])[0] - 2 * STUB_PITCH
        self.width = self.activ.right - self.spine + STUB_PITCH

    def draw(self, canvas, x0, row, rail_top, vr_y, hg_y, channel):
        """Row A sits with Activ at row, row B one pitch above; x0 is the hg spine."""
        origin = x0 - self.spine
        rows = [row + k * self.pitch for k in range(self.rows)]
        for y in rows:
            canvas.place(self.cell.cell, origin, y)
        gates = [gate.moved(origin, y) for y in rows for gate in self.gates]
        bar_y = row + self.bar
        half = POLY_PAD // 2

        # GATE BAR
        for gate in gates:
            canvas.box("GatPoly", gate.left, min(gate.bottom, bar_y), gate.right, max(gate.top, bar_y))
        left = min(gate.left for gate in gates)
        right = max(gate.right for gate in gates)
        canvas.box("GatPoly", left, bar_y - half, right, bar_y + half)
        pads = [poly_contact(canvas, x, bar_y) for x in sorted({centre(gate)[0] for gate in gates})]
        canvas.box("Metal1", x0 - VIA_REACH, bar_y - GATE_PAD_HEIGHT // 2, pads[-1].right, bar_y + GATE_PAD_HEIGHT // 2)
        via(canvas, "Metal1", x0, bar_y, "x", "y")
        low, high = min(bar_y, hg_y) - VIA_REACH, max(bar_y, hg_y) + VIA_REACH
        canvas.box("Metal2", x0 - METAL_WIDTH // 2, low, x0 + METAL_WIDTH // 2, high)
        via(canvas, "Metal2", x0, hg_y, "y", "x")
        channel.reach("hg", x0)

        # SOURCE AND DRAIN STRAPS
        for k, box in enumerate(self.columns):
            x = centre(box)[0] + origin
            bottom = row + box.bottom
            top = rows[-1] + box.top
            for y in rows:
                canvas.box("Metal1", x - STRAP // 2, y + box.bottom, x + STRAP // 2, y + box.top)
                first = y + box.bottom + VIA_REACH
                count = (box.height() - 2 * VIA_REACH) // (VIA + VIA_SPACE) + 1
                for j in range(count):
                    via(canvas, "Metal1", x, first + j * (VIA + VIA_SPACE))
            if k % 2 == 0:
                low, high = min(bottom, vr_y - VIA_REACH), max(top, vr_y + VIA_REACH)
                canvas.box("Metal2", x - METAL_WIDTH // 2, low, x + METAL_WIDTH // 2, high)
                via(canvas, "Metal2", x, vr_y, "y", "x")
                channel.reach("VR", x)
            else:
                canvas.box("Metal2", x - METAL_WIDTH // 2, rail_top - 10, x + METAL_WIDTH // 2, top)
        return origin + self.activ.right


# CHANNEL
def build(channel):
    """The channel's layout: (layout, top cell)."""
    layout = db.Layout()
    layout.dbu = primitives.DBU
    top = layout.create_cell(channel.name)
    canvas = Canvas(top)
    dry = Canvas(None, layout=layout)
    devices = sizing.devices(channel)
    ring = Ring(layout, channel, [device for device in devices if device.group == "ring"])
    headers = [device for device in devices if device.group == "header"]
    if len(headers) != 1:
        raise ValueError("a channel has one header")
    header = Header(layout, headers[0])
    logic = Logic(layout, [device for device in devices if device.group not in ("ring", "header")])

    # FLOORPLAN
    exits = ring.draw(dry)
    guard = ring.guard
    shift = -guard.left  # outer edge of the guard ring on x = 0
    rail = (0, RAIL_HEIGHT)
    strip = (RAIL_HEIGHT + STRIP_GAP, RAIL_HEIGHT + STRIP_GAP + TIE_WIDTH)
    row = snap(strip[1] + max(NWELL_TO_TIE + NWELL_OVER_ACTIV, PSD_OVER_TIE + PSD_SPACE + PSD_OVER_GATE, PSD_OVER_TIE + PSD_TO_GATE))
    start = GUARD_WIDTH + METAL1_SPACE + 2 * STUB_PITCH
    logic_right = logic.place(start, [x + shift for _, x, _, _ in exits])
    header_x = max(guard.right + shift, logic_right) + HEADER_GAP
    right = header_x + header.width

    # TRACKS
    routes = Channel(bottom=0)
    logic.draw(dry, row, strip[1], rail[1], routes)
    low = max(pin.y for pin in routes.pins)
    for net, x, _, metal in exits:
        routes.add(net, x + shift, low, metal)
    routes.reach("EN", VIA_REACH)
    header.draw(dry, header_x, row, rail[1], 0, 0, routes)
    routes.assign()
    routes.bottom = low + STUB_MIN
    ring_y = routes.top + STUB_MIN + guard.top + EXIT_MARGIN  # the ring is drawn upside down

    # DRAW
    final = Channel(bottom=routes.bottom, tracks=routes.tracks)
    logic.draw(canvas, row, strip[1], rail[1], final)
    ring_canvas = canvas.moved(db.Trans(db.Trans.M0, shift, ring_y))
    for net, x, y, metal in ring.draw(ring_canvas):
        point = ring_canvas.point(x, y)
        final.add(net, point.x, point.y, metal)
    final.reach("EN", VIA_REACH)
    header.draw(canvas, header_x, row, rail[1], final.track_y("VR"), final.track_y("hg"), final)
    final.draw(canvas)

    # SUPPLIES
    tie(canvas, "p", 0, strip[0], right, strip[1])
    canvas.box("Metal1", 0, strip[0], GUARD_WIDTH, ring_y - guard.top + GUARD_WIDTH)
    canvas.box("Metal1", 0, rail[0], right, rail[1])
    canvas.box("Metal2", 0, rail[0], right, rail[1])
    for x in range(500, right - 300, 1000):
        via(canvas, "Metal1", x, (rail[0] + rail[1]) // 2)

    # PORTS
    pin(canvas, "Metal2", "VDD", db.Box(0, rail[0], 1000, rail[1]))
    pin(canvas, "Metal1", "VSS", db.Box(0, strip[0], 1000, strip[1]))
    for net in ("EN", "OUT"):
        left, _ = final.spans()[net]
        y = final.track_y(net)
        pin(canvas, "Metal3", net, db.Box(left, y - METAL_WIDTH // 2, left + 2 * VIA_REACH, y + METAL_WIDTH // 2))
    return layout, top


def guard_rings(cell):
    """Boxes (um) of the closed p+ guard rings in cell: substrate tie rings under Metal1, with contacts on every side."""
    layout = cell.layout()

    def region(name):
        return db.Region(cell.begin_shapes_rec(layer(layout, name)))

    ties = (region("Activ") & region("pSD")) - region("NWell")
    metal = region("Metal1")
    contacts = region("Cont")
    found = []
    for polygon in ties.merged().each():
        if polygon.holes() != 1:
            continue
        outer, inner = polygon.bbox(), db.Polygon(list(polygon.each_point_hole(0))).bbox()
        sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom), db.Box(outer.left, inner.top, outer.right, outer.top),
                 db.Box(outer.left, inner.bottom, inner.left, inner.top), db.Box(inner.right, inner.bottom, outer.right, inner.top)]
        shape = db.Region(polygon)
        if not (shape - metal).is_empty():
            continue
        if all(not (contacts & shape & db.Region(side)).is_empty() for side in sides):
            found.append(outer.to_dtype(layout.dbu))
    return found


def write(channel, folder):
    layout, top = build(channel)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{channel.name}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of a ring channel.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--channel", default=sizing.RING_NMOS.name, choices=sorted(sizing.CHANNELS))
    args = parser.parse_args()
    path = write(sizing.CHANNELS[args.channel], args.folder)
    print(path)


if __name__ == "__main__":
    main()
