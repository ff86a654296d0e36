# Coupling between the R and Rz strings

In rhiba_trim as first drawn, the R and Rz units are interleaved one by one in rows and the two strings' metal2 jumpers run side by side along each row. The Rz string carries the output step, and its 49 fF to the R string's inner nodes moves degen at each step (settle-fine-tail.md). rhiba_hv_trim is drawn with the strings kept apart, and its coupling is counted here.

## Drawing

The units sit in columns 5.0 um apart, so neighbouring bodies (4.0 um wide, 12.75 um long in rhiba_hv_trim) face each other at 1.0 um over their whole length. Each string runs down one of its columns and up the next, and its units are joined by metal1 across the 1.0 um gap between rows or between neighbouring heads, so no link of one string passes the other. The Rz units stand in bands of one or two columns (base units, the switched segments, the four units of the last segment), and each band has a column of dummy units on vss on either side. The R string crosses the Rz bands on metal2 2.0 um above the array, and the Rz string crosses the R columns on metal2 1.5 um below it (comp from its pin, and the link from the base units to the switched segments). The taps to the switches come down on metal3 over their own string's columns. The R switches sit under the R columns and the Rz switches with their trunks to the left of them, so the two strings' switch wiring shares no stretch of the channel.

## Bodies, by hand

Magic couples shapes of the poly plane through their sidewalls at 11.7 aF/(s - 0.023 um) per um of run. At 1.0 um that is 12.0 aF/um, or 0.153 fF for two facing bodies of 12.75 um. No Rz body faces an R body without a poly shape between them: each long edge of an Rz body faces an Rz body or a dummy, and in the column direction an Rz unit faces only its own string's heads. The body term is therefore 0 fF. The six outer edges of the three Rz bands in four rows (24 edges) would give 3.7 fF without the dummies. Through a dummy (6.0 um from an Rz body to the next R body) the same edges give at most 0.60 fF if the grounded dummy screened nothing, and the extraction, which stops at the nearest shape, finds none.

## Heads, links, taps and trunks, from the extraction

`signoff extract signoff/rhiba_hv_trim.toml rhiba_hv_trim` gives build/extracted/rhiba_hv_trim.spice. Magic names most inner string nodes by position there, so each net is assigned to its string through the rppd terminals it touches, from degen and seg3 to seg0 for R and from comp, out, zbase9 and zseg3 to zseg0 for Rz. The rppd bodies come out as floating nodes (one per unit, named by the body's lower edge), and each one is counted with the string of the unit it belongs to. The Cw capacitors between the two sets:

| Between | Capacitance | Mostly |
|---|---|---|
| Rz nets and R nets | 0.572 fF | the R crossing above the head plates of zseg2 and zseg0 at the tops of columns 16 and 14 (0.125 and 0.099 fF), comp and the base-unit link below the bottom bridges of the R columns (0.065 fF each) |
| R nets and Rz bodies | 0.202 fF | the R crossings above the top Rz units |
| Rz nets and R bodies | 0.646 fF | comp and the base-unit link under the bottom R units (0.060 fF each), the zseg0 risers to the R units of columns 12 and 19 (0.028 fF each) |
| total | 1.42 fF | |

With the body term of 0 fF, rhiba_hv_trim has 1.42 fF from comp, out and the Rz string's inner nodes to degen and the R string's nodes, against the 5 fF allowed. The figures are those of the block with the switch wiring of hv-trim-wiring.md, whose wider Rz head plates and risers added 0.09 fF to the 1.33 fF of the block as first drawn.
