# tsense datasheet

`tsense` is the sub-microwatt temperature-to-frequency converter at 1.0 V. A PTAT current charges and discharges
the timing capacitor CT between RefLow and RefHigh, two comparators set and reset a NAND SR latch, and the latch
output OUT runs at a frequency that rises with temperature. The cells are signed off one by one, and their
datasheets are `doc/tsense_ptat.md`, `doc/tsense_vtoi.md`, `doc/tsense_cmp.md`, `doc/tsense_latch.md` and
`doc/tsense_ref.md`. The converter is not yet laid out whole, so its own rows in `signoff/tsense.toml` wait on
`signoff/pending`.

## Cells and nets

| Cell | Function | Ports |
|---|---|---|
| tsense_ptat | PTAT generator with RB and start-up | VDD VSS VPTAT PBIAS IOUT |
| tsense_vtoi | V-to-I stage, charge source and discharge sink | VDD VSS VPTAT PBIAS CT Q QB |
| tsense_cap | timing capacitor CT with its met2 shield | TOP BOTTOM SHIELD |
| tsense_cmp_hi | RefHigh comparator | VDD VSS IN REF PBIAS OUTB |
| tsense_cmp_lo | RefLow comparator | VDD VSS IN REF PBIAS OUTB |
| tsense_latch | NAND SR latch and output buffer | VDD VSS SETB RESETB Q QB OUT |
| tsense_ref | RefHigh and RefLow | VDD VSS PBIAS REFH REFL |

The converter's ports are VDD, VSS and OUT. The thirteen nets that join the cells are those of the architecture's
net table, and `designs/tsense/floorplan.toml` names for each the side of every cell where it leaves and the layer
it runs on. tsense_ref has no IOUT port, since its strings take PBIAS (`doc/tsense_ref.md`), so IOUT leaves
tsense_ptat only for the table's completeness until the assembly drops it.

## Floorplan

`designs/tsense/floorplan.toml` places each cell with its origin, orientation and box, and gives the converter's
bounding box. `fiemo build tsense` reads it and fails on a cell that is missing, placed twice or unknown, a box
outside the converter's box, two boxes that overlap, and a converter box more than 1 µm larger than the union of the
boxes. `tests/test_floorplan.py` and `study/floorplan.py` also hold each box to its drawn cell, which it must hold
and stand within 1 µm of on every side. The build leaves that check out, because a planted fault that widens a
device must still build for its row to catch it. The cells sit in three rows.

![Floorplan of tsense drawn to scale from the cells' GDS](tsense_floorplan.png)

The figure and `doc/tsense_floorplan.txt` are made by `study/floorplan.py` (`make study`) from the table and the
cells' GDS. The drawn areas below are those of the cells of commit 7a737fb, which run 13 (`.ci/run` on a clean
clone of commit 6f7c1ec) also reports as each cell's area figure.

| Cell | Orientation | Drawn, µm² | Box, µm² | Box, µm |
|---|---|---|---|---|
| tsense_vtoi | R0 | 5,661.8 | 5,872.2 | [0, 0, 167.3, 35.1] |
| tsense_latch | R0 | 227.7 | 259.9 | [167.3, 0, 184.4, 15.2] |
| tsense_ptat | R0 | 5,394.4 | 5,561.2 | [0, 35.1, 116.1, 83] |
| tsense_cmp_lo | R0 | 1,822.5 | 1,921.5 | [116.1, 35.1, 179.1, 65.6] |
| tsense_ref | R0 | 2,234.1 | 2,356.0 | [0, 83, 86.3, 110.3] |
| tsense_cmp_hi | R0 | 1,939.3 | 2,036.7 | [86.3, 83, 142.1, 119.5] |
| tsense_cap | MY | 1,734.4 | 1,822.5 | [142.1, 83, 183.9, 126.6] |
| all cells | | 19,014.3 | 19,830.0 | |

The converter's box is [0, 0, 184.4, 126.6] µm, 23,345 µm², against the 20,000 µm² area row and the 18,000 µm²
that the floorplan aims at. The space right of tsense_ptat between tsense_cmp_lo and tsense_cap is left free for CT
and SETB.

## Routing layers

Each cell keeps its own wiring on met1 to met3, so that the converter's nets can run on met4 over the transistor
cells and on met5 over CT and where two nets cross. Every build writes `build/tsense/blockages.toml`, the free met4
and met5 tracks across each cell at the layers' minimum width and spacing (met4 0.3 and 0.3 µm, met5 1.6 and 1.6
µm), and checks that the nets that the table runs over a cell fit its free tracks. VDD and VSS run on met5 over
every cell. The other nets run on met4 between neighbouring cells, and PBIAS and REFL cross
tsense_ptat, which uses nothing above met3.

tsense_vtoi and tsense_ref still carry met4 jumpers between their columns, so they leave only part of their met4
tracks free, and the table routes no net over them.

## Not met

- The converter's box of 23,345 µm² misses the 20,000 µm² area row. tsense_ptat is redrawn from 6,235 to 5,394 µm²,
  and tsense_vtoi and tsense_ref are as drawn before. `doc/design_review.rst` gives the bounds as findings A1 and
  A2, and the row stays on `signoff/pending` with the table's figure.
- tsense_vtoi and tsense_ref keep met4 in their own wiring (finding F3).
- No wire of the assembly is drawn, so the table's routing is a plan that the assembly's DRC and LVS will judge.
- The supply_shift stretch row fails on the cells joined as the converter at tt, 27 °C, mainly because IB follows
  the supply.
