# Wiring of the trim switches in rhiba_hv_trim

The extraction is capacitance only, so the trim step on the extracted block is that of the schematic, 4.98% at slow at its largest. The metal and vias between each R string switch and the two string nodes that it shorts are summed here by hand from layout/rhiba_hv_trim.tcl.

## Values

Sheet and via resistances are those of the kit's Magic extraction rules ($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech). The typical set equals the metal sheet resistances of the kit's KLayout resistance extraction (libs.tech/klayout/tech/lvs/rule_decks/res_extraction.lvs), and the high-end set (variants hrhc and hrlc) is used at slow.

| Layer | Typical | High end |
|---|---|---|
| Metal1 | 0.110 Ohm/sq | 0.135 Ohm/sq |
| Metal2, Metal3 | 0.088 Ohm/sq | 0.103 Ohm/sq |
| Via1, Via2 | 9 Ohm a cut | 20 Ohm a cut |

## Paths

Each string node reaches its switch through a via stack on the unit's head (two Via1 and two Via2 cuts), a metal3 tap 2 um wide down the string's column, four Via2 cuts onto a metal2 trunk 0.3 um wide, and a single Via1 and a metal1 drop 0.26 um wide onto each drain or source strip. The source of sw0 reaches vss through four Via1 cuts onto the tie row, the tie row, the end column's metal1 and the bridge to the top head of the last unit.

| Switch | Segment at slow | Path, typical | Path, slow | Share of the segment | Step with it |
|---|---|---|---|---|---|
| sw0 | 798 Ohm (1 unit) | 30 Ohm | 58 Ohm | 7.3% | 5.34% |
| sw1 | 1596 Ohm (2 units) | 48 Ohm | 94 Ohm | 5.9% | 5.27% |
| sw2 | 3192 Ohm (4 units) | 54 Ohm | 106 Ohm | 3.3% | 5.15% |
| sw3 | 6384 Ohm (8 units) | 52 Ohm | 103 Ohm | 1.6% | 5.06% |

The step with wiring is the schematic's 4.98% raised in the ratio of the segment with its path to the segment alone, which holds for the smallest segment and is applied to each as a bound. The single-cut vias of the drops and the two-cut stacks on the heads make about two thirds of each path, and the long metal2 trunks most of the rest.

## Result

The step with wiring exceeds 5% for every segment, and by the most (5.34%) for the smallest. 3 Ohm at slow cannot be reached with one cut of 20 Ohm anywhere in the path. The switches must sit under their own string nodes with metal1 straps and via arrays of twenty cuts or more on each level, or the segments must be re-centred on the schematic.
