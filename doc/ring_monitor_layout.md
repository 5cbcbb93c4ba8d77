# The monitor's top cell: floorplan, straps and area

`ring_monitor` holds one `ring_nmos` and one `ring_pmos`. It is the block that the group places on a tile.
Its schematic and its layout are generated from the channel table in `ring_monitor/sizing.py`: `xschem/gen_schematic.py ring_monitor` writes the schematic, and `python3 -m ring_monitor.monitor_layout build/gds` writes the GDS.
`make layout` and `make schematics` run both generators.
The symbol `xschem/ring_monitor.sym` is drawn by hand, like the channels' symbols.

![The layout of ring_monitor](ring_monitor_layout.png)

`make picture` draws the picture above from the generated GDS, with the kit's layer colours (`ring_monitor/picture.py`).
ring_nmos is the lower strip, and ring_pmos is the upper strip, mirrored.

## Ports

| Port | Where, on what |
|---|---|
| VDD | the Metal2 strap on the right edge, 2 um wide over the whole height |
| VSS | the Metal1 column on the left edge, 2.3 um wide from one substrate strip to the other |
| EN_N, OUT_N | ring_nmos's EN and OUT pins, on Metal3 at the left end of its routing channel |
| EN_P, OUT_P | ring_pmos's EN and OUT pins, on Metal3 at the left end of its routing channel |

Each port has a pin shape and a label in the top cell, on the metal that carries it.
The channels keep their own labels one level down.
The four signal pins lie at the left end, within x 0 to 29 um and y 4.6 to 28.4 um.
Each pin is where the channel's own track begins, so the monitor adds no signal route.
No layer above Metal3 is drawn.

## Floorplan

The two channels are stacked. ring_nmos sits as drawn, and ring_pmos is mirrored about the x axis above it.
The two guard rings therefore face each other across the pSD space of the kit's rules (pSD.b, 0.31 um).
Nothing else lies between them: no wire, no device and no other tie.
Each ring leaves its guard ring on the side that faces its own logic row, away from the other channel.
Both channels start at x = 0.

The other ways to place the channels were priced from the channels' outlines:
- Side by side, with ring_pmos's left end beside ring_nmos's header, the cell would be about 475.6 x 16.77 um, or about 7,975 um2. ring_pmos's ports would lie 238 um from ring_nmos's, and ring_nmos's header would face ring_pmos's VSS bar and pins.
- Stacked the other way round, with the VDD rails shared in the middle, the cell would be smaller, by one rail height and the pSD space. But both logic rows would then lie between the two rings.

The stacked floorplan with facing guard rings is 7,959.5 um2, about 16 um2 less than side by side. It also keeps the four signal pins together at the left end and the space between the rings empty, as the pulling bench (design review R9) needs.

## Supplies

- **VSS** joins inside the monitor. The Metal1 column covers each channel's bar from its substrate strip to its guard ring, so both strips and both guard rings are one Metal1 net at the left edge.
  - The column stops 0.24 um short of each VDD rail's Metal1, and Magic extracts one VSS net.
  - Two grounds that tap the same substrate would be joined through it anyway, so one VSS port is the only honest choice.
- **VDD** joins on the right edge, beside both headers. The headers draw most of each channel's current.
  - ring_nmos's rail meets the strap directly.
  - ring_pmos's rail, 3.5 um shorter, continues on a Metal2 feed, 2 um wide, along the top edge of the empty space to the right of ring_pmos.

### Drop in the straps, by hand

Sheet resistances come from the high-end corner of the kit's Magic extraction rules: Metal1 0.135 and Metal2 0.103 ohm per square. The typical values in the kit's interconnect table for extraction are 0.110 and 0.088.
Every piece is assumed to carry the two channels' whole current at ff_125 and 1.32 V. That is taken as 40 uA. The sign-off run reads 17.12 + 13.54 = 30.7 uA at ff_125 and 1.2 V (rows `channel_current_corners` and `pmos_current_corners`). That run, and every current in this note, is the clean-clone `.ci/run` of commit 5c3a4c9, which `.ci/run` in a clean clone of that commit remakes. The first such run, of commit eac249b, read the same supply currents at ff_125. Both runs predate the devices that the cleared release, the idle timer and the flush tracker add to both channels' logic rows, and in both runs ring_pmos still had its late timer.
The lengths and areas come from the GDS that `make layout` writes, and the device count and wiring in Checks from `make netlist layout` and `signoff run signoff/ring_monitor.toml --only drc,lvs,pex`.

| Path | Squares | Ohm | Drop at 40 uA |
|---|---|---|---|
| VDD strap, its full height 32.96 um on 2 um (the tile's connection at the far end) | 16.5 | 1.70 | 0.068 mV |
| ring_nmos's feed, 0.71 um on 0.48 um | 1.5 | 0.15 | 0.006 mV |
| ring_pmos's feed, 3.54 um on 2 um, and its neck at the rail, 0.71 um on 0.48 um | 1.8 + 1.5 | 0.33 | 0.013 mV |
| VSS column, 31.52 um on 2.3 um | 13.7 | 1.85 | 0.074 mV |

The worst path from the VDD port to a channel's rail runs from the strap's bottom end to ring_pmos: 2.03 ohm and 0.081 mV.
The worst path on VSS is 0.074 mV. Both are under the 1 mV that the straps are sized for, with the whole current in every piece.

Inside each channel the current still runs along the channel's own rail and guard ring. Those parts were drawn with the channels, whose own cells pass drc, lvs and pex in `signoff run`.
They are estimated here the same way, with every current put at the far end:
- ring_nmos's rail, Metal1 and Metal2 in parallel, 0.48 um wide and 237 um long, is 28.9 ohm. It carries only the logic's share leftward from the header, which sits next to the strap. That share is the channel's total less the header's current: 5.9 uA at ff_125 and 1.2 V, about 7.7 uA at 1.32 V when scaled by 40/30.7. That gives 0.22 mV.
- The ring's ground current enters the 0.3 um Metal1 of the guard ring along the ring row and runs to the left bar. Fed from one end, evenly spread along 108 um, that is 48.6 ohm times half of about 14.6 uA, or 0.36 mV. The header's current at ff_125 and 1.2 V in the same run, 11.22 uA (row `channel_header_current`), is scaled by 40/30.7 to give that current.

Resistance extraction keeps every one of these wires in the netlist that the benches simulate, so the sign-off figures include their drop.

## Area

| Part | um2 |
|---|---|
| ring_nmos's outline, 237.31 x 15.88 um | 3,768.5 |
| ring_pmos's outline, 233.77 x 16.77 um | 3,920.3 |
| VSS column, left of the channels | 65.9 |
| VDD strap and its space, right of ring_nmos | 71.9 |
| pSD space between the channels' outlines | 73.6 |
| empty corner right of ring_pmos, holding its VDD feed | 59.4 |
| **ring_monitor, 241.49 x 32.96 um** | **7,959.5** |

Of the monitor's area, 96.6 % is the two channels. 2.7 % is straps and the space between the channels, and 0.7 % is the corner that the shorter channel leaves.
The stretch row `area` allows 10,000 um2. The figure comes from the lvs check of `signoff run` (`ring_monitor.area_um2`), and the commands that remake it are `make netlist layout` and `signoff run signoff/ring_monitor.toml --only drc,lvs,pex`.
The channels' logic rows set their lengths, not their rings: ring_pmos's ring row is 82.5 um long (design study of the PMOS-weighted channel, After extraction), and the channel is 233.8 um. A smaller monitor would need both logic rows folded, because the corner that the shorter channel leaves is small.

## Checks

- `signoff run` runs drc, lvs and pex on `ring_monitor`: 562 devices and the six ports match, and Magic's RC extraction gives 1,509.9 fF of wiring. The two channels alone give 772.9 and 734.4 fF, so the straps add about 3 fF.
- `make guard-rings` counts one closed p+ guard ring around each of the monitor's two oscillators. The planted fault `monitor_guard_ring_pmos` takes ring_pmos's ring away alone, and the count on the monitor's GDS names that oscillator (design review R16).
- `tests/test_schematic.py` reads the netlist that xschem writes, which must hold one instance of each channel and the six ports of the port table, in its order, and checks that the committed schematic is the one the generator writes.
- `tests/test_monitor.py` reads the GDS that the generator writes, which must place each channel once and carry the six labels on metal pins in the top cell, with no metal above Metal3.
