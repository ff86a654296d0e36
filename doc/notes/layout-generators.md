# Layout scripts that drew something other than they asked for

Four slips of the first layout runs came from the kit's Magic generators rather than from the circuit, and each one showed up in LVS or DRC.

| Seen | Cause | Fix |
|---|---|---|
| LVS: multi-finger devices at nf times their schematic width | the generator's w is the width of one finger, where the schematic's w is the total | the scripts give w per finger (8u ng=2 is drawn as w 4 nf 2) |
| a device of the previous run, at its old size, in a fresh layout | Magic loads a .mag on disk with the generated cell's name in place of generating it | each script empties build/mag/CELL before it loads the cell |
| vias drawn at a size other than the box's | sg13g2::via1_draw and the other via procedures read the box in internal units | the scripts switch to internal units around each call |
| M2.b, M2.d and V1.b errors on the small devices | the generator's metal2 stubs over the terminal vias are too short and too close | devices are generated without vias, and the scripts place their own on the trunks |

The rppd cells come out of Magic without EXTBlock, so the kit's LVS deck saw no resistor. layout/extblock.py draws EXTBlock over the pSD of each resistor cell after the GDS is written, as part of `make layout`.
