"""Stage tables of the ring monitor's channels.

The schematic generator, the layout generator and the scouting netlists all read
the device list made here, so a size changes in one place only.
"""
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Size:
    w: float  # um, total over all fingers
    l: float  # um
    ng: int = 1


@dataclass(frozen=True)
class Device:
    name: str
    model: str  # sg13_lv_nmos or sg13_lv_pmos
    drain: str
    gate: str
    source: str
    bulk: str
    size: Size
    group: str  # enable, delay, latch, flush, header, bleeder, ring, dummy, tap, shifter, output
    stage: int = -1  # ring stage, or position in its group

    @property
    def nets(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Channel:
    name: str
    stages: int
    stack: int  # series devices on the weighted side of each ring stage
    weighted: str  # "nmos": stacked pull-downs; "pmos": stacked pull-ups
    ring_n: Size  # each device of an NMOS pull-down
    ring_p: Size  # each device of a PMOS pull-up
    header: Size
    tap: int  # ring node whose hold level is low
    logic_n: Size = Size(0.3, 0.13)
    logic_p: Size = Size(0.6, 0.13)
    delay_n: Size = Size(0.15, 1.0)
    delay_p: Size = Size(0.15, 1.0)
    delay_stages: int = 4
    delay_load: Size | None = None  # NMOS capacitor on each delay node
    shifter_n: Size = Size(0.6, 0.13)
    shifter_p: Size = Size(0.15, 0.5)
    bleeder: Size | None = None
    clear_release: bool = False  # the release chain starts from a stop, not from EN, and a stop clears it
    idle_delay: Size | None = None  # weak PMOS that forces run closed once EN has been low for a while
    idle_load: Size | None = None  # PMOS capacitor on the idle timer's node, off in standby
    flush_load: Size | None = None  # NMOS capacitor that a replica ring pull-down discharges after a stop
    ports: tuple = ("VDD", "VSS", "EN", "OUT")


# RING TABLE
# RING_NMOS was chosen by `python3 -m ring_monitor.candidates` (make size), run folder build/sizing/size. RING_PMOS
# (candidate P11, 31 stages) was chosen by `python3 -m ring_monitor.candidates faster --jobs 3`, run folder
# build/sizing/faster, which adds the slower ring's speed after extraction to the targets. The release, idle and
# flush fields of both channels came from the studies of an enable that returns after a stop, and none of them
# changes the oscillation.
RING_NMOS = Channel(
    name="ring_nmos",
    stages=51,
    stack=3,
    weighted="nmos",
    ring_n=Size(0.3, 0.13),
    ring_p=Size(0.3, 0.13),
    header=Size(14.0, 4.5, 4),
    tap=49,
    delay_n=Size(0.15, 4.0),
    delay_p=Size(0.15, 4.0),
    delay_load=Size(2.0, 2.0),
    bleeder=Size(0.15, 1.0),
    clear_release=True,
    idle_delay=Size(0.15, 10.0),
    idle_load=Size(2.0, 4.0),
    flush_load=Size(2.0, 32.0),
)

RING_PMOS = Channel(
    name="ring_pmos",
    stages=31,
    stack=4,
    weighted="pmos",
    ring_n=Size(1.5, 0.13),
    ring_p=Size(0.3, 0.13),
    header=Size(10.0, 6.3, 4),
    tap=28,
    delay_n=Size(0.15, 4.0),
    delay_p=Size(0.15, 4.0),
    delay_load=Size(2.0, 2.0),
    bleeder=Size(0.15, 1.0),
    clear_release=True,
    idle_delay=Size(0.15, 10.0),
    idle_load=Size(2.0, 8.0),
    flush_load=Size(2.0, 12.0),
)

CHANNELS = {channel.name: channel for channel in (RING_NMOS, RING_PMOS)}

# THE MONITOR
# The top cell holds one of each channel. VDD and VSS are shared, and each channel's other ports take its letter.
MONITOR = "ring_monitor"
MONITOR_CHANNELS = {"N": RING_NMOS, "P": RING_PMOS}
SHARED_PORTS = ("VDD", "VSS")


def monitor_net(letter, port):
    """The monitor's net that a channel's port joins."""
    return port if port in SHARED_PORTS else f"{port}_{letter}"


def monitor_ports():
    """The monitor's ports in the order of the plan's port table: the supplies, then each channel port by letter."""
    own = [port for port in RING_NMOS.ports if port not in SHARED_PORTS]
    return list(SHARED_PORTS) + [monitor_net(letter, port) for port in own for letter in MONITOR_CHANNELS]


def _inverter(devices, name, vin, vout, hi, lo, n, p, group, stage=-1):
    devices.append(Device(f"{name}_n", "sg13_lv_nmos", vout, vin, lo, "VSS", n, group, stage))
    devices.append(Device(f"{name}_p", "sg13_lv_pmos", vout, vin, hi, hi, p, group, stage))


def _nand(devices, name, inputs, vout, hi, lo, n, p, group, stage=-1):
    """NMOS in series from vout down to lo, the first input on top; PMOS in parallel."""
    suffixes = "abcdefgh"
    chain = [vout] + [f"{name}_x{k}" for k in range(1, len(inputs))] + [lo]
    for k, net in enumerate(inputs):
        devices.append(Device(f"{name}_n{suffixes[k]}", "sg13_lv_nmos", chain[k], net, chain[k + 1], "VSS", n, group, stage))
    for k, net in enumerate(inputs):
        devices.append(Device(f"{name}_p{suffixes[k]}", "sg13_lv_pmos", vout, net, hi, hi, p, group, stage))


def _timer(devices, name, trigger, node, inverse, delay, load, logic, stage):
    """A weak PMOS charges node while trigger is low, into a PMOS capacitor that is off once node is high, an NMOS
    clears it at once while trigger is high, and an inverter gives its inverse."""
    devices.append(Device(f"{name}_p", "sg13_lv_pmos", node, trigger, "VDD", "VDD", delay, "latch", stage))
    devices.append(Device(f"{name}_n", "sg13_lv_nmos", node, trigger, "VSS", "VSS", logic[0], "latch", stage))
    if load:
        devices.append(Device(f"{name}_c", "sg13_lv_pmos", "VDD", node, "VDD", "VDD", load, "latch", stage))
    _inverter(devices, f"{name}b", node, inverse, "VDD", "VSS", *logic, "latch", stage + 1)


def ring_node(index):
    return f"n{index}"


def hold_low(channel, index):
    """Whether a ring node is low while the ring is held: stage 0 is then a NAND2 with a high output (NMOS-weighted)
    or a NOR2 with a low output (PMOS-weighted)."""
    return index % 2 == (1 if channel.weighted == "nmos" else 0)


def _ring(out, channel, rail):
    last = ring_node(channel.stages - 1)
    for stage in range(channel.stages):
        vin = last if stage == 0 else ring_node(stage - 1)
        vout = ring_node(stage)
        nodes = [f"s{stage}_{k}" for k in range(1, channel.stack)] + (["s0_rel"] if stage == 0 else [])
        if channel.weighted == "nmos":
            chain = [vout] + nodes + ["VSS"]
            for k in range(channel.stack):
                out.append(Device(f"r{stage}_n{k}", "sg13_lv_nmos", chain[k], vin, chain[k + 1], "VSS", channel.ring_n, "ring", stage))
            if stage == 0:
                out.append(Device("r0_nrel", "sg13_lv_nmos", "s0_rel", "run", "VSS", "VSS", channel.ring_n, "ring", 0))
                out.append(Device("r0_prel", "sg13_lv_pmos", vout, "run", rail, rail, channel.ring_p, "ring", 0))
            out.append(Device(f"r{stage}_p", "sg13_lv_pmos", vout, vin, rail, rail, channel.ring_p, "ring", stage))
        else:
            chain = [vout] + nodes + [rail]
            for k in range(channel.stack):
                out.append(Device(f"r{stage}_p{k}", "sg13_lv_pmos", chain[k], vin, chain[k + 1], rail, channel.ring_p, "ring", stage))
            if stage == 0:
                out.append(Device("r0_prel", "sg13_lv_pmos", "s0_rel", "runb", rail, rail, channel.ring_p, "ring", 0))
                out.append(Device("r0_nrel", "sg13_lv_nmos", vout, "runb", "VSS", "VSS", channel.ring_n, "ring", 0))
            out.append(Device(f"r{stage}_n", "sg13_lv_nmos", vout, vin, "VSS", "VSS", channel.ring_n, "ring", stage))


def devices(channel):
    """Every device of a channel, with its nets, in a fixed order."""
    if channel.weighted not in ("nmos", "pmos"):
        raise ValueError(f"{channel.name}: weighted must be nmos or pmos, not {channel.weighted}")
    if channel.stages % 2 == 0 or not hold_low(channel, channel.tap):
        raise ValueError(f"{channel.name}: an odd ring is needed, tapped at a node that is low while held")
    if channel.clear_release != bool(channel.idle_delay) or channel.clear_release != bool(channel.flush_load):
        raise ValueError(f"{channel.name}: the cleared release, the idle timer and the flush tracker come together")
    out = []
    rail = "VR"
    logic = (channel.logic_n, channel.logic_p)

    # ENABLE BUFFER
    _inverter(out, "en0", "EN", "enb", "VDD", "VSS", *logic, "enable", 0)
    _inverter(out, "en1", "enb", "req", "VDD", "VSS", *logic, "enable", 1)

    # STOP STATE
    # live is high while run is open, and while it is closed only once EN is high and fl has risen. A short EN low
    # time that the latch does not answer leaves it high.
    if channel.clear_release:
        _nand(out, "rdy", ["req", "fl"], "rdyb", "VDD", "VSS", *logic, "enable", 2)
        _nand(out, "liv", ["runb", "rdyb"], "live", "VDD", "VSS", *logic, "enable", 3)
        _inverter(out, "livi", "live", "idle", "VDD", "VSS", *logic, "enable", 4)

    # RELEASE DELAY
    # The long-gate chain ramps slowly, so two logic inverters square it up: the ring, the shifter reset and the
    # output gate then switch together, and no tap edge can arrive while the shifter is still held low.
    node = "live" if channel.clear_release else "req"
    for index in range(channel.delay_stages):
        following = f"dl{index}"
        _inverter(out, f"dly{index}", node, following, "VDD", "VSS", channel.delay_n, channel.delay_p, "delay", index)
        if channel.delay_load:
            out.append(Device(f"dly{index}_c", "sg13_lv_nmos", "VSS", following, "VSS", "VSS", channel.delay_load, "delay", index))
        if channel.clear_release:
            # Each node is pulled to its standby level while live is low, so d falls a few gate delays after the
            # close and an enable that follows waits for fl and then for a whole release.
            if index % 2 == 0:
                out.append(Device(f"dly{index}_clear", "sg13_lv_pmos", following, "live", "VDD", "VDD", channel.logic_p, "delay", index))
            else:
                out.append(Device(f"dly{index}_clear", "sg13_lv_nmos", following, "idle", "VSS", "VSS", channel.logic_n, "delay", index))
        node = following
    _inverter(out, "rel", node, "db", "VDD", "VSS", *logic, "delay", channel.delay_stages)
    _inverter(out, "relb", "db", "d", "VDD", "VSS", *logic, "delay", channel.delay_stages + 1)

    # IDLE TIMER
    # Once EN has been low for longer than the latch can wait for lsx, fe forces run closed, so standby has one
    # operating point although the release chain starts from live.
    if channel.idle_delay:
        _timer(out, "wait", "req", "fe", "feb", channel.idle_delay, channel.idle_load, logic, 7)

    # FLUSH TRACKER
    # fl is low while the ring runs and rises once the held ring has carried out every edge that a stop left: a
    # replica of one ring stack on its weighted side, behind flush_g, drives fq into flush_c once run has closed, so
    # fl follows the held ring's stage delay at every corner. Until fl rises the header stays on, the bleeder is off,
    # so the ring clears at the unloaded rail, and the release chain can't start. The snap then holds fq at its
    # flushed level, so the edge is clean and fq is defined in standby, where VR is at ground and the replica is off.
    if channel.flush_load and channel.weighted == "nmos":
        # fq is precharged high; a stack of ring NMOS with their gates on VR discharges it.
        chain = ["fq", "fq_g"] + [f"fq_r{k}" for k in range(1, channel.stack)] + ["VSS"]
        out.append(Device("flush_p", "sg13_lv_pmos", "fq", "runb", "VDD", "VDD", channel.logic_p, "latch", 9))
        out.append(Device("flush_g", "sg13_lv_nmos", chain[0], "runb", chain[1], "VSS", channel.logic_n, "latch", 9))
        for k in range(channel.stack):
            out.append(Device(f"flush_r{k}", "sg13_lv_nmos", chain[k + 1], rail, chain[k + 2], "VSS", channel.ring_n, "latch", 9))
        out.append(Device("flush_c", "sg13_lv_nmos", "VSS", "fq", "VSS", "VSS", channel.flush_load, "latch", 9))
        out.append(Device("flush_snap", "sg13_lv_nmos", "fq_g", "fl", "VSS", "VSS", channel.logic_n, "latch", 9))
        _inverter(out, "flushi", "fq", "fl", "VDD", "VSS", *logic, "latch", 10)
    elif channel.flush_load:
        # fq is held low; a stack of ring PMOS from VR charges it with their gates on fl, which is low until they have
        # done so. Once fl is high they are off, and the snap pulls fq to VDD through flush_g. Their well is on VDD,
        # as the snap then holds their far end there, which would forward-bias a drain in a well on VR.
        chain = ["fq", "fq_g"] + [f"fq_r{k}" for k in range(1, channel.stack)] + [rail]
        out.append(Device("flush_n", "sg13_lv_nmos", "fq", "run", "VSS", "VSS", channel.logic_n, "flush", 0))
        out.append(Device("flush_g", "sg13_lv_pmos", chain[0], "run", chain[1], "VDD", channel.logic_p, "flush", 0))
        for k in range(channel.stack):
            out.append(Device(f"flush_r{k}", "sg13_lv_pmos", chain[k + 1], "fl", chain[k + 2], "VDD", channel.ring_p, "flush", 0))
        out.append(Device("flush_c", "sg13_lv_pmos", "VDD", "fq", "VDD", "VDD", channel.flush_load, "flush", 0))
        out.append(Device("flush_snap", "sg13_lv_pmos", "fq_g", "flb", "VDD", "VDD", channel.logic_p, "flush", 0))
        _inverter(out, "flushi", "fq", "flb", "VDD", "VSS", *logic, "flush", 1)
        _inverter(out, "flushj", "flb", "fl", "VDD", "VSS", *logic, "flush", 2)

    # RUN LATCH
    # run closes only while lsx is high, which is inside the time that ls is low at the output gate, so the last OUT
    # pulse is whole or absent. It opens with d, while the shifter is still reset. Set and clear come from req and its
    # inverse, so they are never asserted together. A low d forces run closed until the release, and in standby d
    # is low, or fe is high where the chain starts from live, so standby has one operating point.
    _inverter(out, "reqi", "req", "reqb", "VDD", "VSS", *logic, "latch", 0)
    _nand(out, "set", ["req", "d"], "setb", "VDD", "VSS", *logic, "latch", 1)
    _nand(out, "lq", ["setb", "runb"], "run", "VDD", "VSS", *logic, "latch", 2)
    force = ["d"]
    if channel.idle_delay:
        force.append("feb")
    _nand(out, "lqb", ["clrb", "run"] + force, "runb", "VDD", "VSS", *logic, "latch", 3)

    # HEADER
    # The header stays on until run has closed, and with a flush tracker until fl has risen, so the ring never runs
    # down on a collapsing rail.
    if channel.flush_load:
        _nand(out, "hgd", ["reqb", "fl"], "hg", "VDD", "VSS", *logic, "enable", 5)
    else:
        _nand(out, "hgd", ["reqb", "runb"], "hg", "VDD", "VSS", *logic, "enable", 2)
    out.append(Device("header", "sg13_lv_nmos", "VDD", "hg", rail, "VSS", channel.header, "header"))
    if channel.bleeder:
        # fl is low while the ring runs, as runb is, and also while the held ring clears after a stop.
        gate = "fl" if channel.flush_load else "runb"
        out.append(Device("bleeder", "sg13_lv_nmos", rail, gate, "VSS", "VSS", channel.bleeder, "bleeder"))

    # RING
    _ring(out, channel, rail)

    # RING END DUMMIES
    # One finger each, as wide as one finger of the ring's devices.
    dummy_n, dummy_p = (Size(size.w / size.ng, size.l) for size in (channel.ring_n, channel.ring_p))
    for end in range(2):
        out.append(Device(f"dummy_n{end}", "sg13_lv_nmos", "VSS", "VSS", "VSS", "VSS", dummy_n, "dummy", end))
        out.append(Device(f"dummy_p{end}", "sg13_lv_pmos", rail, rail, rail, rail, dummy_p, "dummy", end))

    # TAP BUFFER
    _inverter(out, "tap0", ring_node(channel.tap), "tapb", rail, "VSS", *logic, "tap", 0)
    _inverter(out, "tap1", "tapb", "tapbb", rail, "VSS", *logic, "tap", 1)

    # LEVEL SHIFTER
    out.append(Device("ls_na", "sg13_lv_nmos", "lsx", "tapbb", "VSS", "VSS", channel.shifter_n, "shifter", 0))
    out.append(Device("ls_nb", "sg13_lv_nmos", "ls", "tapb", "VSS", "VSS", channel.shifter_n, "shifter", 1))
    out.append(Device("ls_pa", "sg13_lv_pmos", "lsx", "ls", "VDD", "VDD", channel.shifter_p, "shifter", 0))
    out.append(Device("ls_pb", "sg13_lv_pmos", "ls", "lsx", "VDD", "VDD", channel.shifter_p, "shifter", 1))
    out.append(Device("ls_rst", "sg13_lv_nmos", "ls", "runb", "VSS", "VSS", channel.logic_n, "shifter", 2))

    # LATCH CLOCK
    # lsx drives only this gate, drawn beside the shifter, so that its load and wire stay small.
    _nand(out, "clr", ["lsx", "reqb"], "clrb", "VDD", "VSS", *logic, "shifter", 3)

    # OUTPUT GATE
    _nand(out, "og", ["ls", "run"], "outb", "VDD", "VSS", *logic, "output", 0)
    _inverter(out, "ob", "outb", "OUT", "VDD", "VSS", *logic, "output", 1)
    return out


def spice(channel):
    """A plain subcircuit of the channel, for scouting decks."""
    lines = [f".subckt {channel.name} {' '.join(channel.ports)}"]
    for device in devices(channel):
        size = device.size
        lines.append(f"XM{device.name} {' '.join(device.nets)} {device.model} w={size.w:g}u l={size.l:g}u ng={size.ng}")
    lines.append(f".ends {channel.name}")
    return "\n".join(lines) + "\n"
