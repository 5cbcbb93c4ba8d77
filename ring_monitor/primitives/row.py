from dataclasses import dataclass, field

from .canvas import Canvas, poly_contact, tie, via
from .devices import mos
from .dummy import contact_offset, dummy_ends
from .rules import (
    ACTIV_SPACE, BAND_PITCH, CONT, GATE_EXTENSION, GATE_PAD_HEIGHT, METAL1_AREA, METAL1_SPACE, METAL_SPACE, METAL_WIDTH,
    NWELL_OVER_ACTIV, NWELL_OVER_TIE, NWELL_TO_ACTIV, NWELL_TO_TIE, POLY_CONT_TO_ACTIV, POLY_PAD, POLY_SPACE,
    POLY_TO_ACTIV, PSD_OVER_ACTIV, PSD_OVER_GATE, PSD_OVER_TIE, PSD_TO_GATE, PSD_TO_NACTIV, PSD_TO_NTIE, STRAP,
    STUB_MIN, STUB_PITCH, TIE_WIDTH, VIA_REACH, centre, db, snap, snap_down, to_box,
)

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
NAMES = {NMOS: "NMOS", PMOS: "PMOS"}
LANE_FIRST, LANE_SECOND = 0, 1  # first choice of wires on the even and on the odd side of the fold
COLUMN_GAP = ACTIV_SPACE


def mos_cell(layout, model, size, count=1):
    """The primitive of count series or parallel fingers of one size."""
    return mos(layout, model, size.w * count, size.l, size.ng * count)


# RING STAGES
@dataclass
class Stage:
    """One ring stage in its own frame: the series stack as one primitive with its output column on the right, and the
    parallel devices on the stack's fingers in the other row. NMOS sit below the gate contact rows and PMOS above."""

    index: int
    out: str
    nets: list  # stack column nets from the supply end to the output
    fingers: list  # stack finger gate nets, same order
    stack: object  # primitive
    series: str = NMOS  # model of the stack
    pulls: list = field(default_factory=list)  # parallel devices: (primitive, x offset, finger index)
    contacts: dict = field(default_factory=dict)  # gate net: x of its contact
    width: int = 0
    origin: int = 0  # x of the stack primitive, past any parallel device that overhangs the supply end

    @property
    def parallel(self):
        return PMOS if self.series == NMOS else NMOS

    def columns(self):
        return [box.moved(self.origin, 0) for box in self.stack.columns()]

    def gates(self):
        return [box.moved(self.origin, 0) for box in self.stack.gate_boxes()]

    def cells(self, model):
        """(primitive, x offset) of the stage's devices of one model."""
        if model == self.series:
            return [(self.stack, self.origin)]
        return [(cell, offset) for cell, offset, _ in self.pulls]

    @property
    def out_x(self):
        return centre(self.columns()[-1])[0]

    @property
    def input(self):
        return self.fingers[-1]


def stack_sides(devices, out, rail="VR", ground="VSS"):
    """Models that can form the stage's stack: those with a device off the path from the output to its own supply,
    or, where there is none, those with exactly one single-finger device."""
    supply = {NMOS: ground, PMOS: rail}
    found = {device.model for device in devices
             if device.model in supply and (device.drain, device.source) != (out, supply[device.model])}
    if found:
        return found
    return {model for model in supply if [device.size.ng for device in devices if device.model == model] == [1]}


def plan_stage(layout, index, devices, out, rail="VR", ground="VSS", series=NMOS):
    parallel = PMOS if series == NMOS else NMOS
    end, supply = (ground, rail) if series == NMOS else (rail, ground)
    side, other = ("pull-down", "pull-up") if series == NMOS else ("pull-up", "pull-down")
    towards = "below" if series == NMOS else "above"
    unknown = [device for device in devices if device.model not in (NMOS, PMOS)]
    if unknown:
        raise ValueError(f"{unknown[0].name}: unknown model {unknown[0].model}")
    chain = [device for device in devices if device.model == series]
    pulls = [device for device in devices if device.model == parallel]
    nets, gates, node = [out], [], out
    while node != end:
        found = [device for device in chain if device.drain == node]
        if len(found) != 1 or len(gates) == len(chain):
            raise ValueError(f"stage {index}: no single {NAMES[series]} {towards} {node}")
        gates.append(found[0].gate)
        node = found[0].source
        nets.append(node)
    if len(gates) != len(chain) or len({device.size for device in chain}) != 1 or chain[0].size.ng != 1:
        raise ValueError(f"stage {index}: the {side} is not one series stack of equal single-finger devices")
    stage = Stage(index, out, nets[::-1], gates[::-1], mos_cell(layout, series, chain[0].size, len(chain)), series)

    fingers = stage.stack.gate_boxes()
    columns = stage.stack.columns()
    last = len(stage.fingers) - 1
    taken = set()
    for device in sorted(pulls, key=lambda item: item.gate != stage.input):
        if (device.drain, device.source) != (out, supply):
            direction = "up from" if parallel == PMOS else "down to"
            raise ValueError(f"{device.name}: a ring {NAMES[parallel]} must pull {out} {direction} {supply}")
        free = [k for k, net in enumerate(stage.fingers) if net == device.gate and k not in taken]
        if not free:
            raise ValueError(f"{device.name}: no {NAMES[series]} finger with gate {device.gate} to sit on")
        finger = free[-1]
        taken.add(finger)
        cell = mos_cell(layout, parallel, device.size)
        if finger == last:
            # the main device's first drain sits on the output column, further fingers reach past the stack
            offset = centre(columns[-1])[0] - centre(cell.columns()[1])[0]
        else:
            # further fingers reach towards the supply end
            offset = centre(fingers[finger])[0] - centre(cell.gate_boxes()[-1])[0]
        stage.pulls.append((cell, offset, finger))
    if last not in taken:
        raise ValueError(f"stage {index}: no {other} on the output column")
    activ = sorted((cell.box("Activ").moved(offset, 0) for cell, offset, _ in stage.pulls), key=lambda box: box.left)
    if any(second.left - first.right < ACTIV_SPACE for first, second in zip(activ, activ[1:])):
        raise ValueError(f"stage {index}: two {other}s are closer than the Activ space")

    # GATE CONTACTS
    # A contact whose Metal1 pad would reach the output strap moves towards the supply end, which only the first
    # finger can do without its poly crossing another gate.
    reach = poly_contact(Canvas(None, layout=layout), 0, 0).right
    limit = snap_down(centre(columns[-1])[0] - STRAP // 2 - METAL1_SPACE - reach)
    for net in dict.fromkeys(stage.fingers):
        first = stage.fingers.index(net)
        x = centre(fingers[first])[0]
        if x > limit:
            if first != 0:
                raise ValueError(f"stage {index}: no room for the gate contact of {net} beside the output strap")
            x = limit
        stage.contacts[net] = x

    # GATE SPACING
    # The poly of one gate net runs from its devices to its own contact row and along it, so it must keep Gat.b
    # from the gates of every other net over its whole width.
    spans = {}
    for k, net in enumerate(stage.fingers):
        spans.setdefault(net, []).append((fingers[k].left, fingers[k].right))
    for cell, offset, finger in stage.pulls:
        spans[stage.fingers[finger]] += [(gate.left + offset, gate.right + offset) for gate in cell.gate_boxes()]
    for net, own in spans.items():
        x = stage.contacts[net]
        low = min([left for left, _ in own] + [x - POLY_PAD // 2])
        high = max([right for _, right in own] + [x + POLY_PAD // 2])
        for name, theirs in spans.items():
            if name != net and any(left < high + POLY_SPACE and low < right + POLY_SPACE for left, right in theirs):
                raise ValueError(f"stage {index}: the poly of {net} comes closer than the poly space to a gate of "
                                 f"{name}")

    extent = [stage.stack.box("Activ")]
    extent += [cell.box("Activ").moved(offset, 0) for cell, offset, _ in stage.pulls]
    extent += [db.Box(x - reach, 0, x + reach, 0) for x in stage.contacts.values()]
    stage.origin = -min(0, min(box.left for box in extent))
    stage.pulls = [(cell, offset + stage.origin, finger) for cell, offset, finger in stage.pulls]
    stage.contacts = {net: x + stage.origin for net, x in stage.contacts.items()}
    stage.width = max(box.right for box in extent) + stage.origin
    return stage


def spare_drains(cell, finger, last):
    """Drain columns of a parallel device that the output strap does not cover."""
    drains = cell.columns()[1::2]
    return drains[1:] if finger == last else drains


@dataclass
class Frame:
    """Heights shared by every stage, in the ring's own frame (NMOS Activ starts at 0)."""

    bands: list
    pmos_y: int
    pmos_span: tuple  # bottom and top of the PMOS Activ
    psd: tuple  # bottom and top of the pSD strip
    rail: tuple  # bottom and top of the VR tie strip
    nwell: tuple
    guard: tuple  # inner bottom and inner top of the guard ring
    tail: int  # bottom of the Metal1 tails that bring small NMOS nodes up to the area rule
    cap: int = 0  # top of the Metal1 tails of small PMOS nodes
    nmos_span: tuple = (0, 0)  # bottom and top of the NMOS Activ


def plan_frame(layout, stages, band_count, dummies=None):
    """The heights; dummies maps NMOS and PMOS to the end dummy's primitive, whose gate contact sits below its Activ."""
    dummies = dummies or {}

    def cells(model):
        found = [cell for stage in stages for cell, _ in stage.cells(model)]
        return found + [cell for kind, cell in dummies.items() if kind == model]

    nmos = cells(NMOS)
    activ = [cell.box("Activ") for cell in nmos]
    top = max(box.top for box in activ)
    bottom = min(box.bottom for box in activ)
    metal_top = max(box.top for cell in nmos for box in cell.columns())
    first = snap(max(top + POLY_CONT_TO_ACTIV + CONT // 2, metal_top + METAL1_SPACE + GATE_PAD_HEIGHT // 2))
    bands = [first + k * BAND_PITCH for k in range(band_count)]
    last = bands[-1]

    # Metal1 tails reach away from the contact rows, by the area rule over a column for the inner stack nodes and
    # over a strap for the spare drains.
    tails, caps = [], []
    strap = snap(-(-METAL1_AREA // STRAP))
    for stage in stages:
        for box in stage.stack.columns()[1:-1]:
            length = snap(-(-METAL1_AREA // box.width()))
            if stage.series == NMOS:
                tails.append(min(box.bottom, box.top - length))
            else:
                caps.append(max(box.top, box.bottom + length))
        for cell, _, finger in stage.pulls:
            for box in spare_drains(cell, finger, len(stage.fingers) - 1):
                if stage.parallel == NMOS:
                    tails.append(min(box.bottom, box.top - strap))
                else:
                    caps.append(max(box.top, box.bottom + strap))

    pmos = cells(PMOS)
    p_activ = [cell.box("Activ") for cell in pmos]
    p_psd = [cell.box("pSD") for cell in pmos]
    p_metal = [box for cell in pmos for box in cell.columns()]
    low = min(box.bottom for box in p_activ)
    y = max(top + NWELL_TO_ACTIV + NWELL_OVER_ACTIV - low,
            last + GATE_PAD_HEIGHT // 2 + METAL1_SPACE - min(box.bottom for box in p_metal),
            last + POLY_PAD // 2 + POLY_TO_ACTIV - low,
            last + CONT // 2 + POLY_CONT_TO_ACTIV - low,
            top + PSD_TO_GATE - min(min(box.bottom for box in p_psd), low - PSD_OVER_GATE))
    if PMOS in dummies:
        pad = dummies[PMOS].box("Activ").bottom - contact_offset()
        y = max(y, top + POLY_TO_ACTIV + POLY_PAD // 2 - pad, top + POLY_CONT_TO_ACTIV + CONT // 2 - pad,
                metal_top + METAL1_SPACE + GATE_PAD_HEIGHT // 2 - pad)
    y = snap(y)
    high = max(box.top for box in p_activ)
    psd = (y + min(min(box.bottom for box in p_psd), low - PSD_OVER_GATE),
           y + max(max(box.top for box in p_psd), high + PSD_OVER_GATE))
    cap = y + max(caps + [box.top for box in p_metal])
    rail_bottom = snap(max(psd[1] + PSD_TO_NTIE, cap + METAL1_SPACE))
    rail = (rail_bottom, rail_bottom + TIE_WIDTH)
    nwell = (y + low - NWELL_OVER_ACTIV, rail[1] + NWELL_OVER_TIE)

    tail = min(tails, default=bottom)
    guard_bottom = min(bottom - PSD_OVER_TIE - PSD_TO_GATE, tail - METAL1_SPACE, bottom - GATE_EXTENSION - POLY_TO_ACTIV)
    if NMOS in dummies:
        pad = dummies[NMOS].box("Activ").bottom - contact_offset()
        guard_bottom = min(guard_bottom, pad - POLY_PAD // 2 - POLY_TO_ACTIV, pad - CONT // 2 - POLY_CONT_TO_ACTIV)
    guard = (snap_down(guard_bottom), nwell[1] + NWELL_TO_TIE)
    return Frame(bands, y, (y + low, y + high), psd, rail, nwell, guard, tail, cap, (bottom, top))


def draw_stage(canvas, stage, frame, bands, out_band):
    """Draw a stage in its own frame; bands maps each gate net to its contact row."""
    levels = {NMOS: 0, PMOS: frame.pmos_y}
    stack_y, pull_y = levels[stage.series], levels[stage.parallel]
    canvas.place(stage.stack.cell, stage.origin, stack_y)
    columns = [box.moved(0, stack_y) for box in stage.columns()]
    fingers = [box.moved(0, stack_y) for box in stage.gates()]

    # GATES
    nmos_gates, pmos_gates = {}, {}
    rows = {NMOS: nmos_gates, PMOS: pmos_gates}
    for k, net in enumerate(stage.fingers):
        rows[stage.series].setdefault(net, []).append(fingers[k])
    for cell, offset, finger in stage.pulls:
        canvas.place(cell.cell, offset, pull_y)
        for gate in cell.gate_boxes():
            rows[stage.parallel].setdefault(stage.fingers[finger], []).append(gate.moved(offset, pull_y))
    pads = {}
    for net in dict.fromkeys(stage.fingers):
        gates = nmos_gates.get(net, [])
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
    last = len(stage.fingers) - 1
    main = [entry for entry in stage.pulls if entry[2] == last][0]
    drain = main[0].columns()[1].moved(main[1], pull_y)
    x_out = stage.out_x
    canvas.box("Metal1", x_out - STRAP // 2, min(columns[-1].bottom, drain.bottom), x_out + STRAP // 2,
               max(columns[-1].top, drain.top))
    out = (x_out, frame.bands[out_band])

    # PARALLEL DEVICES
    strap = snap(-(-METAL1_AREA // STRAP))
    y_link = sum(frame.pmos_span if stage.parallel == PMOS else frame.nmos_span) // 2
    for cell, offset, finger in stage.pulls:
        for box in cell.columns()[0::2]:
            box = box.moved(offset, pull_y)
            if stage.parallel == PMOS:
                canvas.box("Metal1", box.left, box.bottom, box.right, frame.rail[1])
            else:
                canvas.box("Metal1", box.left, frame.guard[0] - 10, box.right, box.top)
        for box in spare_drains(cell, finger, last):
            box = box.moved(offset, pull_y)
            x_drain = centre(box)[0]
            if stage.parallel == PMOS:
                low, high = box.bottom, max(box.top, box.bottom + strap)
            else:
                low, high = min(box.bottom, box.top - strap), box.top
            canvas.box("Metal1", x_drain - STRAP // 2, low, x_drain + STRAP // 2, high)
            via(canvas, "Metal1", x_drain, y_link, "y", "x")
            via(canvas, "Metal1", x_out, y_link, "y", "x")
            canvas.box("Metal2", min(x_drain, x_out) - VIA_REACH, y_link - METAL_WIDTH // 2,
                       max(x_drain, x_out) + VIA_REACH, y_link + METAL_WIDTH // 2)

    # STACK COLUMNS
    supply = columns[0]
    if stage.series == NMOS:
        canvas.box("Metal1", supply.left, frame.guard[0] - 10, supply.right, supply.top)
        for box in columns[1:-1]:
            canvas.box("Metal1", box.left, min(box.bottom, frame.tail), box.right, box.top)
    else:
        canvas.box("Metal1", supply.left, supply.bottom, supply.right, frame.rail[1])
        for box in columns[1:-1]:
            canvas.box("Metal1", box.left, box.bottom, box.right, max(box.top, frame.cap))
    return pads, out


def plan_dummies(layout, tied, rail, ground):
    """The end dummies' primitive for each model, from the tied devices of the table."""
    dummies = {}
    for model, net in ((NMOS, ground), (PMOS, rail)):
        found = [device for device in tied if device.model == model]
        if not found:
            continue
        if len(found) != 2:
            raise ValueError(f"{len(found)} tied {model} in the table, the row takes one at each end")
        first, second = found
        if first.size != second.size or first.size.ng != 1:
            raise ValueError(f"{first.name}, {second.name}: end dummies must be equal single-finger devices")
        if first.drain != net or second.drain != net:
            raise ValueError(f"{first.name}, {second.name}: {model} end dummies must be tied to {net}")
        dummies[model] = mos_cell(layout, model, first.size)
    extra = [device for device in tied if device.model not in (NMOS, PMOS)]
    if extra:
        raise ValueError(f"{extra[0].name}: unknown model {extra[0].model}")
    return dummies


class InverterRow:
    """Ring stages folded into one row (0, N-1, 1, N-2, ...) in the row's own frame, with a guard ring left to the caller.

    devices are records with name, model, drain, gate, source, size (w, l, ng) and stage; outputs[k] is the output net
    of stage k, which drives stage k + 1 and the last one stage 0. Each stage is a series stack on one side and
    parallel devices on the other: stacked NMOS under PMOS pull-ups, or stacked PMOS over NMOS pull-downs, as the
    devices show. Devices with drain, gate and source on one net are the end dummies: none, or two single-finger NMOS
    on ground and two single-finger PMOS on the rail.
    """

    def __init__(self, layout, devices, outputs, taps=(), rail="VR", ground="VSS", reach=0):
        count = len(outputs)
        self.outputs = list(outputs)
        self.taps = list(taps)
        self.rail, self.ground = rail, ground
        self.reach = reach  # how far the Metal3 exits run past the top of the enclosure
        by_stage = {}
        tied = []
        for device in devices:
            if device.drain == device.gate == device.source:
                tied.append(device)
            else:
                by_stage.setdefault(device.stage, []).append(device)
        self.dummies = plan_dummies(layout, tied, rail, ground)
        if count < 3 or count % 2 == 0:
            raise ValueError(f"a ring needs an odd number of stages, at least 3, not {count}")
        if sorted(by_stage) != list(range(count)):
            raise ValueError("ring devices do not cover every stage")
        if any(tap not in range(count) for tap in self.taps):
            raise ValueError(f"taps {self.taps} are not all stages of the ring")
        sides = [stack_sides(by_stage[index], self.outputs[index], rail, ground) for index in range(count)]
        common = set.intersection(*sides)
        single = {model for found in sides if len(found) == 1 for model in found}
        if common:
            self.series = NMOS if NMOS in common else PMOS
        elif len(single) > 1:
            raise ValueError("the ring mixes stages of stacked NMOS with stages of stacked PMOS")
        else:
            self.series = single.pop() if single else NMOS
        self.stages = [plan_stage(layout, index, by_stage[index], self.outputs[index], rail, ground, self.series)
                       for index in range(count)]
        for index, stage in enumerate(self.stages):
            if self.outputs[index - 1] not in stage.contacts:
                raise ValueError(f"stage {index}: no gate on {self.outputs[index - 1]}, the output of the stage before")
        self.order = [k // 2 if k % 2 == 0 else count - 1 - k // 2 for k in range(count)]
        self.position = {stage: place for place, stage in enumerate(self.order)}

        # columns left to right, odd places mirrored so that every wire runs towards its load
        self.left = []
        x = 0
        for place, index in enumerate(self.order):
            self.left.append(x)
            x += self.stages[index].width + COLUMN_GAP
        self.right = x - COLUMN_GAP
        self.wires = self.plan_wires()
        self.extra = 1 + max(lane for lane, _, _ in self.wires.values())  # contact row of gates fed from outside
        outside = any(len(set(stage.fingers)) > 1 for stage in self.stages)
        self.frame = plan_frame(layout, self.stages, self.extra + 1 if outside else self.extra, self.dummies)
        self.bands = {index: {} for index in range(count)}
        self.out_band = {}
        for source, (band, _, _) in self.wires.items():
            load = (source + 1) % count
            self.out_band[source] = band
            self.bands[load][self.outputs[source]] = band
        for stage in self.stages:
            for net in stage.contacts:
                self.bands[stage.index].setdefault(net, self.extra)
        self.cell = None
        self.exits = []
        self.enclosure = None
        self.ends = {}  # model: the two end dummies as drawn

    def mirrored(self, index):
        return self.position[index] % 2 == 1

    def to_row(self, index, x):
        stage = self.stages[index]
        left = self.left[self.position[index]]
        return left + stage.width - x if self.mirrored(index) else left + x

    def plan_wires(self):
        """Each stage output net: (lane, x of the driver's via, x of the load's contact), lanes without overlaps.

        A wire takes the first lane of its choice that is free along its span, else a new lane above the others.
        """
        count = len(self.stages)
        ends = {}
        for source in range(count):
            load = (source + 1) % count
            net = self.outputs[source]
            ends[source] = (self.to_row(source, self.stages[source].out_x), self.to_row(load, self.stages[load].contacts[net]))
        lanes = []
        wires = {}
        fixed = [s for s in range(count) if self.position[s] % 2 == self.position[(s + 1) % count] % 2]
        turns = [s for s in range(count) if s not in fixed]
        for source in fixed + turns:
            a, b = ends[source]
            span = (min(a, b) - VIA_REACH, max(a, b) + VIA_REACH)
            if source in fixed:
                first = [LANE_FIRST if self.position[source] % 2 == 0 else LANE_SECOND]
            else:
                first = [LANE_FIRST, LANE_SECOND]
            for lane in first + [lane for lane in range(len(lanes) + 1) if lane not in first]:
                lanes += [[] for _ in range(lane + 1 - len(lanes))]
                if all(span[1] + METAL_SPACE <= low or high + METAL_SPACE <= span[0] for low, high in lanes[lane]):
                    lanes[lane].append(span)
                    wires[source] = (lane, a, b)
                    break
        return wires

    def draw(self, canvas):
        """Draw the row; returns the exits: (net, x, y, metal), the Metal3 ones reach past the enclosure's top."""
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

        # END DUMMIES
        n_left, n_right = self.span(canvas.layout, NMOS)
        p_left, p_right = self.span(canvas.layout, PMOS)
        low, high = 0, self.right
        if NMOS in self.dummies:
            cell = self.dummies[NMOS]
            self.ends[NMOS] = dummy_ends(canvas, NMOS, cell.w, cell.l, n_left, n_right, 0, COLUMN_GAP, "below")
            for dummy in self.ends[NMOS]:
                canvas.box("Metal1", dummy.metal.left, frame.guard[0] - 10, dummy.metal.right, dummy.metal.top)
                low, high = min(low, dummy.activ.left), max(high, dummy.activ.right)
        if PMOS in self.dummies:
            # The PMOS dummies' gate contacts hang down among the stages' gate contacts, so they go outside the NMOS
            # span too, not only outside the pull-ups that may stop short of it above a stack.
            cell = self.dummies[PMOS]
            self.ends[PMOS] = dummy_ends(canvas, PMOS, cell.w, cell.l, min(p_left, n_left), max(p_right, n_right),
                                         frame.pmos_y, COLUMN_GAP, "below")
            for dummy in self.ends[PMOS]:
                source = to_box(dummy.device.source[0]).moved(dummy.x, dummy.y)
                canvas.box("Metal1", source.left, source.bottom, source.right, frame.rail[1])
                p_left, p_right = min(p_left, dummy.activ.left), max(p_right, dummy.activ.right)

        # WELL, IMPLANT AND RAIL
        nwell = db.Box(p_left - NWELL_OVER_ACTIV, frame.nwell[0], p_right + NWELL_OVER_ACTIV, frame.nwell[1])
        canvas.box("NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)
        canvas.box("pSD", p_left - PSD_OVER_ACTIV, frame.psd[0], p_right + PSD_OVER_ACTIV, frame.psd[1])
        rail = tie(canvas, "n", nwell.left + NWELL_OVER_TIE, frame.rail[0], nwell.right - NWELL_OVER_TIE, frame.rail[1])

        # ENCLOSURE
        clear = max(ACTIV_SPACE, PSD_TO_NACTIV + PSD_OVER_TIE)
        self.enclosure = db.Box(min(low - clear, nwell.left - NWELL_TO_TIE), frame.guard[0],
                                max(high + clear, nwell.right + NWELL_TO_TIE), frame.guard[1])
        far = self.enclosure.top + self.reach

        # EXITS
        for tap in self.taps:
            lane, a, b = self.wires[tap]
            x = snap((a + b) // 2)
            y = frame.bands[lane]
            via(canvas, "Metal2", x, y, "x", "y")
            canvas.box("Metal3", x - half, y - VIA_REACH, x + half, far + VIA_REACH)
            exits.append((self.outputs[tap], x, far, "Metal3"))
        for (index, net), x in contacts.items():
            if self.bands[index][net] != self.extra:
                continue
            y = frame.bands[self.extra]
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
            exits.append((self.rail, x, rail_y, "Metal1"))
        return exits

    def span(self, layout, model):
        """Left and right Activ edge of the stages' devices of one model, in the row's frame."""
        edges = []
        for index, stage in enumerate(self.stages):
            boxes = [cell.box("Activ").moved(offset, 0) for cell, offset in stage.cells(model)]
            edges += [self.to_row(index, x) for box in boxes for x in (box.left, box.right)]
        return min(edges), max(edges)

    def rail_exits(self, rail, taken):
        """Two rail connections, near the ends of the rail and clear of the other exits."""
        found = []
        for start, step in ((rail.right - 1000, -STUB_PITCH), (rail.left + 1000, STUB_PITCH)):
            x = snap(start)
            while any(abs(x - other) < 2 * STUB_PITCH for other in taken + found):
                x += step
            found.append(x)
        return found


def inverter_row(layout, name, devices, outputs, taps=(), rail="VR", ground="VSS", reach=0):
    """The row in its own cell inverter_row_<name>; the result carries the cell, the exits and the enclosure.

    The enclosure is the inner edge of the guard ring that the caller draws around the placed cell. The ground columns
    reach 10 nm past its bottom edge, so a guard ring there ties them.
    """
    row = InverterRow(layout, devices, outputs, taps, rail, ground, reach)
    cell_name = f"inverter_row_{name}"
    if layout.cell(cell_name) is not None:
        raise ValueError(f"cell {cell_name} exists already")
    row.cell = layout.create_cell(cell_name)
    row.exits = row.draw(Canvas(row.cell))
    return row
