# Wiring of the trim switches in rhiba_hv_trim

The extraction that signoff simulates is capacitance only, so the trim step and the Rz tracking of the extracted block are those of the schematic. The metal and vias between each string switch and the two string nodes that it shorts are therefore drawn for low resistance, summed here from layout/rhiba_hv_trim.tcl, and put back into a copy of the schematic to find the step with wiring.

## Drawing

Each R switch sits under the column of its upper node (sw3 under column 20, sw2 under 22, sw1 under 23 and sw0 under 24). The node is tapped over the whole metal1 plate of its joint by via1 and via2 arrays of 24 to 54 cuts. For seg0 the plate is the bottom head of column 24 drawn out 1.6 um below the array, and for vss it spans the top heads of columns 24 and 25 at the end of the string. A metal3 riser 3.8 um wide comes down over the column, with metal2 of the same width beside it that meets the metal3 again at a via2 array of 24 to 32 cuts. Over the switch the riser takes the even strips through a via1 and a via2 array along each strip. The odd strips are strapped on metal2 through a via1 array along each strip to a foot as wide as the column, and a metal2 bar 1.3 to 1.8 um tall runs from the foot to the next node's column, where it joins that column's metal2 and lands on its metal3. Each bar lies below the bar that lands in its own column, so no two bars cross.

The Rz switches keep their places (x = 50.0 to 92.3 um). Their trunks are 0.85 um tall, and each drop is 0.32 um wide with two cuts on its trunk. Each Rz node has a riser 1.6 to 2.0 um wide, two to each of the columns 14, 16 and 17, with a via2 array of 6 to 8 cuts on its trunk and via1 and via2 arrays of 6 to 12 cuts on each head it takes. Heads without a joint are drawn out into the gap beside them, down to y = -0.9 um below the bottom row, up to 57.9 um above the top row, and to within 0.4 um of the neighbouring head in column 17.

The ports, the bounding box (-2.15, -26.2) to (130.5, 61.34) and the tie rows are where they were. Nothing is drawn on Metal4 or above.

## Values

Sheet and via resistances are those of the kit's Magic extraction rules ($PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech). The typical set equals the metal sheet resistances of the kit's KLayout resistance extraction (libs.tech/klayout/tech/lvs/rule_decks/res_extraction.lvs), and the high-end set (variants hrhc and hrlc) is used at slow.

| Layer | Typical | High end |
|---|---|---|
| Metal1 | 0.110 Ohm/sq | 0.135 Ohm/sq |
| Metal2, Metal3 | 0.088 Ohm/sq | 0.103 Ohm/sq |
| Via1, Via2 | 9 Ohm a cut | 20 Ohm a cut |

## Paths

Each path runs from the strips of the switch to the head where its segment ends, on each side of the switch. A line counts its length over its width in squares, and a strip or strap that takes its current along its length counts a third of that length. A via array counts the resistance of one cut divided by its number of cuts in the drawn GDS. Where metal2 and metal3 run side by side between two via arrays, the two branches are taken in parallel. An Rz path is taken to the nearest head of its node. The paths as first drawn are summed by the same rules, which give a few ohms more than the sums of the earlier version of this note because the strips and the bridge from the seg0 tap to the head of column 23 are now counted.

| Switch | Segment at slow | As first drawn, typical | As first drawn, slow | Now, typical | Now, slow (upper + lower side) |
|---|---|---|---|---|---|
| sw0 | 798 Ohm | 32 Ohm | 61 Ohm | 2.9 Ohm | 2.0 + 3.1 = 5.1 Ohm |
| sw1 | 1596 Ohm | 52 Ohm | 99 Ohm | 3.8 Ohm | 3.0 + 3.5 = 6.6 Ohm |
| sw2 | 3192 Ohm | 56 Ohm | 108 Ohm | 4.7 Ohm | 4.2 + 4.1 = 8.3 Ohm |
| sw3 | 6384 Ohm | 55 Ohm | 107 Ohm | 6.5 Ohm | 7.0 + 5.3 = 12.3 Ohm |
| zsw0 | 200 Ohm | 36 Ohm | 72 Ohm | 10.1 Ohm | 10.0 + 9.1 = 19.1 Ohm |
| zsw1 | 399 Ohm | 38 Ohm | 76 Ohm | 11.1 Ohm | 11.6 + 9.2 = 20.8 Ohm |
| zsw2 | 798 Ohm | 41 Ohm | 81 Ohm | 13.4 Ohm | 14.4 + 10.4 = 24.9 Ohm |
| zsw3 | 1596 Ohm | 52 Ohm | 99 Ohm | 19.3 Ohm | 18.1 + 16.2 = 34.2 Ohm |

In the R paths as first drawn, the single cuts of the drops and the two-cut stacks on the heads made about two thirds of each path. What remains now is mostly the cuts along the strips, of which sw3 (one finger of 3.55 um) has only 8 a level. The Rz paths remain the longer ones, because six risers share three columns and the widest Rz switch spans 20 um beside its nodes.

## Step with wiring

The step was found by a run by hand on a copy of spice/rhiba_hv_trim.spice outside the repository, with each switch's two side paths of the table put in series with its drain and its source as plain resistors (the high-end set at slow, the typical set at typ and fast). The copy replaced cells.spice in the decks that `signoff sim signoff/rhiba_hv_trim.toml strings --corner typ,slow,fast` writes (build/signoff/rhiba_hv_trim.sim.strings/spec/strings/CORNER/run.sp), and each deck was run with ngspice. The same copy without the resistors gives the schematic's figures.

| Wiring | typ | slow | fast |
|---|---|---|---|
| none (schematic) | 4.93% at 1110 to 1111 | 4.98% at 1110 to 1111 | 4.86% at 1110 to 1111 |
| as first drawn | 4.73% at 1110 to 1111 | 4.88% at 0111 to 1000 | 4.67% at 1011 to 1100 |
| now | 4.91% at 1110 to 1111 | 4.95% at 1110 to 1111 | 4.84% at 1110 to 1111 |

Wiring in series with a switch leaves part of its segment in the string. That lowers the step at which one switch turns on by itself and raises the step at a carry, where the wiring of the switches that turn off outweighs that of the one that turns on. On the schematic the largest step is 1110 to 1111, where the current is highest, and the wiring lowers it. The wiring as first drawn moved the largest step at slow to the carry 0111 to 1000 (4.88%), and the wiring drawn now leaves every step within about 0.03% of the schematic's. The earlier bound of 5.34%, which scaled the schematic's 4.98% by the ratio of segment and path to segment, raised the one step that the wiring lowers.

Every step stays within 5% at typ, slow and fast with either wiring, so the switch widths are not re-centred and spice/rhiba_hv_trim.spice is unchanged.

## Rz tracking with wiring

Each Rz segment is a quarter of its R segment, so the same wiring counts four times as much in Rz. In the same runs, Rz against a quarter of R is worst at 1111 at every corner.

| Wiring | typ | slow | fast |
|---|---|---|---|
| none (schematic) | -0.06% | 0.11% | -0.16% |
| as first drawn | 1.11% | 2.10% | 1.09% |
| R paths of now, Rz paths as first drawn | | 2.96% | |
| now | 0.47% | 1.00% | 0.41% |

With the R paths cut and the Rz paths left as first drawn, the error at slow came to 2.96% against the row's 3%, because the R wiring no longer offset the Rz wiring. The Rz wiring was redrawn for that reason.
