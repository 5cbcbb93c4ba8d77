# Device library

The layout of the monitor is drawn from our own primitives in klayout.db, in the package `ring_monitor.primitives`. The package imports nothing else of the monitor, so a pair, a mirror or a guard ring can be drawn on its own:

```python
import klayout.db as db
from ring_monitor import primitives

layout = db.Layout()
layout.dbu = primitives.DBU
pair = primitives.matched_pair(layout, "sg13_lv_nmos", 2.0, 0.13, 4, order="common_centroid")
top = layout.create_cell("top")
top.insert(db.CellInstArray(pair.cell.cell_index(), db.Trans()))
primitives.guard_ring(primitives.Canvas(top), pair.cell.bbox().enlarged(1000, 1000), kind="p")
layout.write("pair.gds")
```

Sizes are in um at the call and in nm (database units) inside. Every device is placed as an instance of its own device cell, never as a flat copy, so each one can be compared with the kit.

## Primitives

| Primitive | Call | Draws | Difference from the SG13_dev PCells |
|---|---|---|---|
| MOS device | `mos(layout, model, w, l, ng)` | sg13_lv_nmos or sg13_lv_pmos, one cell per parameter set, with the kit's pins and labels | none |
| tap | `tap(layout, kind, w, l)` | ptap1 or ntap1 | none |
| guard ring | `guard_ring(canvas, inner, width, kind, well)` | a closed tie ring around a box: p+ Activ in pSD, or n+ Activ in NWell (NWell over the ring only, or over the whole box for PMOS inside), one contact row per side and Metal1 over all of it | The kit has no ring cell. The ring is 0.3 um wide by default, below the 0.78 um of ptap1 and ntap1, with one row of contacts at Cnt.b. It draws no Substrate marker, no pins and no labels, and the n+ ring draws no nBuLay. |
| end dummies | `dummy_ends(canvas, model, w, l, left, right, y, gap, side)` | one single-finger device at each end of a row, gate, source and drain joined on Metal1 through a gate contact on one side | devices equal the kit's, the gate contact and the Metal1 joint are our own |
| matched pair | `matched_pair(layout, model, w, l, fingers, order, dummies)` | devices A and B in single-finger units, ABBA in one row (interdigitated) or ABBA over BAAB (common centroid), common source, end dummies, pins GA, GB, DA, DB and S on Metal2 | units equal the kit's, wiring is our own |
| current mirror | `current_mirror(layout, model, w, l, ratio, dummies)` | a diode-connected reference unit in the middle of `ratio` output units, end dummies, pins IN, OUT and S on Metal2 | units equal the kit's, wiring is our own |
| inverter row | `inverter_row(layout, name, devices, outputs, taps, rail, ground)` | the ring stages of a stage table folded into one row (0, N-1, 1, N-2 and so on) so that no wire spans more than two stages, Metal2 lanes between the stages, the PMOS in one NWell under a rail tie strip, gate-tied end dummies of both rows, in its own cell `inverter_row_<name>`. The side of each stage whose devices form a series chain is drawn as one multi-finger device, and the other side's devices sit on the fingers that share their gates, so a stage is either stacked NMOS under PMOS pull-ups or stacked PMOS over NMOS pull-downs. The parallel device on the output finger has its first drain on the output column, and its further fingers run on past the stack. | devices equal the kit's, wiring is our own; the caller draws the guard ring around the cell's `enclosure` |

The row refuses a ring that mixes both kinds of stage, a stack of unequal or multi-finger devices, and a stage without a parallel device on its output finger. It also refuses a stage whose parallel devices would come closer than Act.b to each other, or whose gate nets would come closer than Gat.b. The end dummies must be single-finger devices, so a table with multi-finger parallel devices must give its dummies the width of one finger.

The stages of a row sit at the Activ space (Act.b) from each other, so the row is abutted in the sense that no other shape fits between two stages. The NMOS sources of the row reach 10 nm into the guard ring's edge, and the guard ring ties them to ground, so a row drawn without its ring leaves them open.

The MOS device draws no gate contact, as the kit's PCell does not. A composite draws the gate contact where its wiring needs it (`poly_contact`), so the device cell stays equal to the kit's.

## Comparison with the kit

Two KLayout scripts run the comparison in `klayout -zz` with the kit's PCell library loaded (KLAYOUT_PATH set to `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`, technology sg13g2):

- `tests/xor_pcell.py` places each device parameter set of `tests/cases/primitives.toml` once as our cell and once as the SG13_dev PCell, at the same transformation, and compares every layer by XOR and every label. The sets include every device cell that the composites and the channels draw, so each of them is also compared alone, with no wiring over it.
- `tests/xor_composite.py` builds each composite of `tests/cases/composites.toml`. For every device instance it places the SG13_dev PCell of the same parameters at the instance's own transformation, adds the composite's own shapes outside the devices, and compares the result with the flattened composite. A gate outside every device instance, or a device count other than the parameters give, fails the case.

Each parameter set and case is placed in one of the eight orientations, and every orientation is used. The tests in `tests/test_primitives.py` and `tests/test_composites.py` run both scripts, and also require that a 1 nm shift of any one device fails its case. The guard ring has no devices, so its cases only show that it contains no gate.

RC extraction can't see a missing guard ring, so `ring_monitor.ring_count` checks the GDS (`make guard-rings`). It takes every instance of an `inverter_row` cell as a ring oscillator and requires a closed p+ ring around the box of its gates, with Metal1 over all of the ring and contacts on each side, that encloses no other oscillator.
