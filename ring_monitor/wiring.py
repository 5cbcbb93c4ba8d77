from dataclasses import dataclass, field

from .primitives.canvas import via
from .primitives.rules import METAL_SPACE, METAL_WIDTH, STUB_MIN, TRACK_PITCH, VIA_REACH


# CHANNEL ROUTING
@dataclass
class Pin:
    net: str
    x: int
    y: int
    metal: str  # the layer that reaches the pin: Metal1 takes a Via1 there, Metal3 a Via2, Metal2 none


@dataclass
class Channel:
    """Horizontal Metal3 tracks over a strip, fed by vertical Metal2 stubs from pins below and above it.

    Each net has one track from its leftmost to its rightmost pin or reach. Stubs of different nets closer than the
    Metal2 pitch must not overlap in height, which place() checks.
    """

    bottom: int  # centre of the lowest track
    pins: list = field(default_factory=list)
    reaches: dict = field(default_factory=dict)  # net: x values the track must reach without a stub
    tracks: dict = field(default_factory=dict)  # net: track index

    def add(self, net, x, y, metal="Metal1"):
        self.pins.append(Pin(net, x, y, metal))

    def reach(self, net, x):
        self.reaches.setdefault(net, []).append(x)

    def spans(self):
        spans = {}
        for net in {pin.net for pin in self.pins} | set(self.reaches):
            xs = [pin.x for pin in self.pins if pin.net == net] + self.reaches.get(net, [])
            left, right = min(xs) - VIA_REACH, max(xs) + VIA_REACH
            if right - left < STUB_MIN:
                right = left + STUB_MIN
            spans[net] = (left, right)
        return spans

    def assign(self, order=None):
        """Left-edge track assignment; nets in order (default: all) start from the lowest free track."""
        spans = self.spans()
        ends = []
        for net in sorted(spans, key=lambda name: (spans[name][0], name)):
            left, right = spans[net]
            for index, end in enumerate(ends):
                if left >= end + METAL_SPACE:
                    ends[index] = right
                    self.tracks[net] = index
                    break
            else:
                self.tracks[net] = len(ends)
                ends.append(right)
        return len(ends)

    def track_y(self, net):
        return self.bottom + self.tracks[net] * TRACK_PITCH

    @property
    def top(self):
        """Centre of the highest track."""
        return self.bottom + (max(self.tracks.values(), default=0)) * TRACK_PITCH

    def stubs(self):
        out = []
        for pin in self.pins:
            track = self.track_y(pin.net)
            low, high = min(pin.y, track) - VIA_REACH, max(pin.y, track) + VIA_REACH
            if high - low < STUB_MIN:
                if pin.y <= track:
                    low = high - STUB_MIN
                else:
                    high = low + STUB_MIN
            out.append((pin, low, high))
        return out

    def check(self):
        stubs = self.stubs()
        pitch = METAL_WIDTH + METAL_SPACE
        for index, (first, low, high) in enumerate(stubs):
            for second, low2, high2 in stubs[index + 1:]:
                if first.net == second.net or abs(first.x - second.x) >= pitch:
                    continue
                if low < high2 + METAL_SPACE and low2 < high + METAL_SPACE:
                    raise ValueError(f"stubs of {first.net} and {second.net} collide at x {first.x} and {second.x}")

    def draw(self, canvas):
        self.check()
        half = METAL_WIDTH // 2
        for pin, low, high in self.stubs():
            canvas.box("Metal2", pin.x - half, low, pin.x + half, high)
            if pin.metal != "Metal2":
                via(canvas, {"Metal1": "Metal1", "Metal3": "Metal2"}[pin.metal], pin.x, pin.y)
            via(canvas, "Metal2", pin.x, self.track_y(pin.net), "y", "x")
        for net, (left, right) in self.spans().items():
            y = self.track_y(net)
            canvas.box("Metal3", left, y - half, right, y + half)
