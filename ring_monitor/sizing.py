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
    group: str  # enable, delay, header, bleeder, ring, dummy, tap, shifter, output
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
    ports: tuple = ("VDD", "VSS", "EN", "OUT")


# RING TABLE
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
)

CHANNELS = {RING_NMOS.name: RING_NMOS}


def _inverter(devices, name, vin, vout, hi, lo, n, p, group, stage=-1):
    devices.append(Device(f"{name}_n", "sg13_lv_nmos", vout, vin, lo, "VSS", n, group, stage))
    devices.append(Device(f"{name}_p", "sg13_lv_pmos", vout, vin, hi, hi, p, group, stage))


def _nand(devices, name, a, b, vout, hi, lo, n, p, group, stage=-1):
    mid = f"{name}_x"
    devices.append(Device(f"{name}_na", "sg13_lv_nmos", vout, a, mid, "VSS", n, group, stage))
    devices.append(Device(f"{name}_nb", "sg13_lv_nmos", mid, b, lo, "VSS", n, group, stage))
    devices.append(Device(f"{name}_pa", "sg13_lv_pmos", vout, a, hi, hi, p, group, stage))
    devices.append(Device(f"{name}_pb", "sg13_lv_pmos", vout, b, hi, hi, p, group, stage))


def ring_node(index):
    return f"n{index}"


def devices(channel):
    """Every device of a channel, with its nets, in a fixed order."""
    assert channel.weighted == "nmos", "only the NMOS-weighted channel is drawn so far"
    assert channel.stages % 2 == 1 and channel.tap % 2 == 1
    out = []
    rail = "VR"

    # ENABLE BUFFER
    _inverter(out, "en0", "EN", "enb", "VDD", "VSS", channel.logic_n, channel.logic_p, "enable", 0)
    _inverter(out, "en1", "enb", "hg", "VDD", "VSS", channel.logic_n, channel.logic_p, "enable", 1)

    # RELEASE DELAY
    # The long-gate chain ramps slowly, so two logic inverters square it up: the ring, the shifter reset and the
    # output gate then switch together, and no tap edge can arrive while the shifter is still held low.
    node = "hg"
    for index in range(channel.delay_stages):
        following = f"dl{index}"
        _inverter(out, f"dly{index}", node, following, "VDD", "VSS", channel.delay_n, channel.delay_p, "delay", index)
        if channel.delay_load:
            out.append(Device(f"dly{index}_c", "sg13_lv_nmos", "VSS", following, "VSS", "VSS", channel.delay_load, "delay", index))
        node = following
    _inverter(out, "rel", node, "db", "VDD", "VSS", channel.logic_n, channel.logic_p, "delay", channel.delay_stages)
    _inverter(out, "relb", "db", "d", "VDD", "VSS", channel.logic_n, channel.logic_p, "delay", channel.delay_stages + 1)

    # HEADER
    out.append(Device("header", "sg13_lv_nmos", "VDD", "hg", rail, "VSS", channel.header, "header"))
    if channel.bleeder:
        out.append(Device("bleeder", "sg13_lv_nmos", rail, "db", "VSS", "VSS", channel.bleeder, "bleeder"))

    # RING
    last = ring_node(channel.stages - 1)
    for stage in range(channel.stages):
        vin = last if stage == 0 else ring_node(stage - 1)
        vout = ring_node(stage)
        chain = [vout] + [f"s{stage}_{k}" for k in range(1, channel.stack)]
        if stage == 0:
            chain.append("s0_rel")
        chain.append("VSS")
        for k in range(channel.stack):
            out.append(Device(f"r{stage}_n{k}", "sg13_lv_nmos", chain[k], vin, chain[k + 1], "VSS", channel.ring_n, "ring", stage))
        if stage == 0:
            out.append(Device("r0_nrel", "sg13_lv_nmos", "s0_rel", "d", "VSS", "VSS", channel.ring_n, "ring", 0))
            out.append(Device("r0_prel", "sg13_lv_pmos", vout, "d", rail, rail, channel.ring_p, "ring", 0))
        out.append(Device(f"r{stage}_p", "sg13_lv_pmos", vout, vin, rail, rail, channel.ring_p, "ring", stage))

    # RING END DUMMIES
    for end in range(2):
        out.append(Device(f"dummy_n{end}", "sg13_lv_nmos", "VSS", "VSS", "VSS", "VSS", channel.ring_n, "dummy", end))
        out.append(Device(f"dummy_p{end}", "sg13_lv_pmos", rail, rail, rail, rail, channel.ring_p, "dummy", end))

    # TAP BUFFER
    _inverter(out, "tap0", ring_node(channel.tap), "tapb", rail, "VSS", channel.logic_n, channel.logic_p, "tap", 0)
    _inverter(out, "tap1", "tapb", "tapbb", rail, "VSS", channel.logic_n, channel.logic_p, "tap", 1)

    # LEVEL SHIFTER
    out.append(Device("ls_na", "sg13_lv_nmos", "lsx", "tapbb", "VSS", "VSS", channel.shifter_n, "shifter", 0))
    out.append(Device("ls_nb", "sg13_lv_nmos", "ls", "tapb", "VSS", "VSS", channel.shifter_n, "shifter", 1))
    out.append(Device("ls_pa", "sg13_lv_pmos", "lsx", "ls", "VDD", "VDD", channel.shifter_p, "shifter", 0))
    out.append(Device("ls_pb", "sg13_lv_pmos", "ls", "lsx", "VDD", "VDD", channel.shifter_p, "shifter", 1))
    out.append(Device("ls_rst", "sg13_lv_nmos", "ls", "db", "VSS", "VSS", channel.logic_n, "shifter", 2))

    # OUTPUT GATE
    _nand(out, "og", "ls", "d", "outb", "VDD", "VSS", channel.logic_n, channel.logic_p, "output", 0)
    _inverter(out, "ob", "outb", "OUT", "VDD", "VSS", channel.logic_n, channel.logic_p, "output", 1)
    return out


def spice(channel):
    """A plain subcircuit of the channel, for scouting decks."""
    lines = [f".subckt {channel.name} {' '.join(channel.ports)}"]
    for device in devices(channel):
        size = device.size
        lines.append(f"XM{device.name} {' '.join(device.nets)} {device.model} w={size.w:g}u l={size.l:g}u ng={size.ng}")
    lines.append(f".ends {channel.name}")
    return "\n".join(lines) + "\n"
