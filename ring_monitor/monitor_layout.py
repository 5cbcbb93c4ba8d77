"""Draws the top cell ring_monitor: the two channels one above the other, their supply straps and the six ports.

ring_nmos sits at the origin as drawn. ring_pmos is mirrored about the x axis above it, so the two guard rings face
each other across the pSD space and nothing else lies between them. Both channels start at x = 0, where their EN and
OUT pins and the Metal1 bars from the substrate strip to the guard ring lie. VSS joins on a Metal1 column over those
bars on the left; VDD joins on a Metal2 strap on the right, beside both headers, which draw most of each channel's current.
See doc/ring_monitor_layout.md for the strap drop.
"""
import argparse
from pathlib import Path

try:
    import klayout.db as db
except ImportError:  # KLayout builds without the klayout module
    import pya as db

from . import layout as channel_layout
from . import primitives, sizing
from .layout import GUARD_WIDTH, RAIL_HEIGHT, STRIP_GAP
from .primitives import Canvas, layer, pin
from .primitives.rules import METAL1_SPACE, METAL_SPACE, PSD_SPACE

CHANNEL_GAP = PSD_SPACE  # between the two channels' outlines, which are the pSD of the facing guard rings
STRAP_WIDTH = 2000  # the VSS column and the VDD strap
FEED_WIDTH = 2000  # the Metal2 feed from the VDD strap to the shorter channel's rail, where it clears that channel
FEED_NECK = 500  # the feed at the rail's height where it overlaps a channel's rail and clears its other Metal2
PIN_LAYERS = ("Metal1", "Metal2", "Metal3")


def channel_pins(cell):
    """The channel's port pins: {port: (metal, pin box)} from the text on each metal's text layer."""
    layout = cell.layout()
    pins = {}
    for metal in PIN_LAYERS:
        boxes = [shape.box for shape in cell.shapes(layer(layout, f"{metal}.pin")).each() if shape.is_box()]
        for shape in cell.shapes(layer(layout, f"{metal}.text")).each():
            text = shape.text
            point = db.Point(text.x, text.y)
            holding = [box for box in boxes if box.contains(point)]
            if len(holding) != 1:
                raise ValueError(f"label {text.string} of {cell.name} lies on {len(holding)} pin boxes of {metal}")
            pins[text.string] = (metal, holding[0])
    return pins


def build():
    """The monitor's layout: (layout, top cell)."""
    layout = db.Layout()
    layout.dbu = primitives.DBU
    top = layout.create_cell(sizing.MONITOR)
    canvas = Canvas(top)
    cells = {letter: channel_layout.build(channel, layout)[1] for letter, channel in sizing.MONITOR_CHANNELS.items()}
    lower, upper = cells["N"], cells["P"]
    lower_box, upper_box = lower.bbox(), upper.bbox()
    if lower_box.bottom != 0 or upper_box.bottom != 0:
        raise ValueError("a channel's outline must start at its VDD rail, y = 0")

    # FLOORPLAN
    height = lower_box.top + CHANNEL_GAP + upper_box.top
    places = {"N": db.Trans(0, 0), "P": db.Trans(db.Trans.M0, 0, height)}
    for letter, cell in cells.items():
        canvas.place(cell, trans=places[letter])

    # VSS
    # The column covers both channels' bars from the substrate strip to the guard ring (x 0 to GUARD_WIDTH) and
    # the gap between the guard rings, and stops at the strips' far edges, clear of the VDD rails' Metal1.
    if STRIP_GAP < METAL1_SPACE:
        raise ValueError("the VSS column would touch a VDD rail")
    strip = RAIL_HEIGHT + STRIP_GAP  # a strip's edge toward its own rail
    vss = canvas.box("Metal1", -STRAP_WIDTH, strip, GUARD_WIDTH, height - strip)

    # VDD
    # The longer channel's rail meets the strap. The shorter one's continues on a feed as wide as the strap, along
    # the outer edge of the empty corner that the shorter channel leaves.
    right = max(lower_box.right, upper_box.right) + METAL_SPACE
    vdd = canvas.box("Metal2", right, 0, right + STRAP_WIDTH, height)
    for box, rail, feed in ((lower_box, (0, RAIL_HEIGHT), (0, FEED_WIDTH)),
                            (upper_box, (height - RAIL_HEIGHT, height), (height - FEED_WIDTH, height))):
        neck = box.right + METAL_SPACE
        canvas.box("Metal2", box.right - FEED_NECK, rail[0], neck, rail[1])
        if neck < right:
            canvas.box("Metal2", neck, feed[0], right, feed[1])

    # PORTS
    pin(canvas, "Metal1", "VSS", vss)
    pin(canvas, "Metal2", "VDD", vdd)
    for letter, cell in cells.items():
        for port, (metal, box) in channel_pins(cell).items():
            if port not in sizing.SHARED_PORTS:
                pin(canvas, metal, sizing.monitor_net(letter, port), box.transformed(places[letter]))
    return layout, top


def write(folder):
    return channel_layout.save(build()[0], folder, sizing.MONITOR)


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of the ring monitor's top cell.")
    parser.add_argument("folder", type=Path)
    print(write(parser.parse_args().folder))


if __name__ == "__main__":
    main()
