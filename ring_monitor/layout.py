import argparse
from dataclasses import dataclass
from pathlib import Path

try:
    import klayout.db as db
except ImportError:  # KLayout builds without the klayout module
    import pya as db

from . import primitives, sizing
from .primitives import Canvas, centre, guard_ring, pin, poly_contact, tie, via
from .primitives.rules import (
    ACTIV_SPACE, CONT, GATE_PAD_HEIGHT, METAL1_AREA, METAL1_SPACE, METAL_WIDTH, NWELL_OVER_ACTIV, NWELL_OVER_TIE,
    NWELL_SPACE, NWELL_SPACE_OTHER, NWELL_TO_ACTIV, NWELL_TO_TIE, POLY_CONT_TO_ACTIV, POLY_PAD, PSD_OVER_ACTIV,
    PSD_OVER_GATE, PSD_OVER_TIE, PSD_SPACE, PSD_TO_GATE, STRAP, STUB_MIN, STUB_PITCH, TIE_WIDTH, VIA, VIA_REACH,
    VIA_SPACE, snap,
)
from .primitives.row import NMOS, PMOS, inverter_row, mos_cell
from .wiring import Channel

GUARD_WIDTH = TIE_WIDTH
EXIT_MARGIN = 300  # Metal3 exits reach this far past the guard ring
RAIL_HEIGHT = 480
STRIP_GAP = 240  # Metal1 of the VDD rail to the substrate tie strip
# Left to right. The tap cluster sits under the ring's tap exit, so nothing may come between it and the shifter.
LOGIC_CLUSTERS = (("tap",), ("shifter",), ("output",), ("flush",), ("latch",), ("bleeder", "delay"), ("enable",))
HEADER_GAP = 1000  # guard ring or logic row to the header
WELL_RUN = 12000  # PMOS slots per well tie, Activ and stubs, well inside the 20 um of rule LU.a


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
                    width = cell.box("Activ").width() + 2 * STUB_PITCH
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
        heights = [cell.box("Activ").height() for cell in mos]
        self.tie_height = max([TIE_WIDTH] + heights)
        tops = [box.top for cell in mos for box in cell.columns()]
        activ_tops = [cell.box("Activ").top for cell in mos]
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
            cols = cell.columns()
            activ = cell.box("Activ")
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
            cols = cell.columns()
            first = centre(cols[0])[0]
            origin = slot.x + STUB_PITCH - first
            canvas.place(cell.cell, origin, row)
            if device.model == PMOS:
                island["pmos"].append(cell.box("Activ").moved(origin, row))
                island["psd"].append(cell.box("pSD").moved(origin, row))

            # GATE
            gates = [gate.moved(origin, row) for gate in cell.gate_boxes()]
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
        self.columns = self.cell.columns()
        self.gates = self.cell.gate_boxes()
        self.activ = self.cell.box("Activ")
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
def build(channel, layout=None):
    """The channel's layout: (layout, top cell). Given a layout, the channel is drawn into it beside other cells."""
    if layout is None:
        layout = db.Layout()
        layout.dbu = primitives.DBU
    top = layout.create_cell(channel.name)
    canvas = Canvas(top)
    dry = Canvas(None, layout=layout)
    devices = sizing.devices(channel)
    ring = inverter_row(layout, channel.name, [device for device in devices if device.group in ("ring", "dummy")],
                        [sizing.ring_node(index) for index in range(channel.stages)], taps=(channel.tap,), rail="VR",
                        reach=GUARD_WIDTH + EXIT_MARGIN)
    headers = [device for device in devices if device.group == "header"]
    if len(headers) != 1:
        raise ValueError("a channel has one header")
    header = Header(layout, headers[0])
    logic = Logic(layout, [device for device in devices if device.group not in ("ring", "dummy", "header")])

    # FLOORPLAN
    exits = ring.exits
    guard = ring.enclosure.enlarged(GUARD_WIDTH, GUARD_WIDTH)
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
    ring_canvas.place(ring.cell)
    guard_ring(ring_canvas, ring.enclosure, GUARD_WIDTH, kind="p")
    for net, x, y, metal in exits:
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


def save(layout, folder, name):
    """Write layout to folder/name.gds, without KLayout's context records."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def write(channel, folder):
    return save(build(channel)[0], folder, channel.name)


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of the ring channels.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--channel", choices=sorted(sizing.CHANNELS), help="only this channel")
    args = parser.parse_args()
    names = [args.channel] if args.channel else list(sizing.CHANNELS)
    for name in names:
        print(write(sizing.CHANNELS[name], args.folder))


if __name__ == "__main__":
    main()
