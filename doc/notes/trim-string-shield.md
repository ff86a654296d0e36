# Coupling between the R and Rz strings

In rhiba_trim as first drawn, the R and Rz units were interleaved one by one in rows and the two strings' metal2 jumpers ran side by side along each row. The Rz string carries the output step, and its 49 fF to the R string's inner nodes moved degen at each step (settle-fine-tail.md). Both trim blocks are now drawn with the strings kept apart, and their coupling is counted here, rhiba_hv_trim first.

## rhiba_hv_trim

### Drawing

The units sit in columns 5.0 um apart, so neighbouring bodies (4.0 um wide, 12.75 um long in rhiba_hv_trim) face each other at 1.0 um over their whole length. Each string runs down one of its columns and up the next, and its units are joined by metal1 across the 1.0 um gap between rows or between neighbouring heads, so no link of one string passes the other. The Rz units stand in bands of one or two columns (base units, the switched segments, the four units of the last segment), and each band has a column of dummy units on vss on either side. The R string crosses the Rz bands on metal2 2.0 um above the array, and the Rz string crosses the R columns on metal2 1.5 um below it (comp from its pin, and the link from the base units to the switched segments). The taps to the switches come down on metal3 over their own string's columns. The R switches sit under the R columns and the Rz switches with their trunks to the left of them, so the two strings' switch wiring shares no stretch of the channel.

### Bodies, by hand

Magic couples shapes of the poly plane through their sidewalls at 11.7 aF/(s - 0.023 um) per um of run. At 1.0 um that is 12.0 aF/um, or 0.153 fF for two facing bodies of 12.75 um. No Rz body faces an R body without a poly shape between them: each long edge of an Rz body faces an Rz body or a dummy, and in the column direction an Rz unit faces only its own string's heads. The body term is therefore 0 fF. The six outer edges of the three Rz bands in four rows (24 edges) would give 3.7 fF without the dummies. Through a dummy (6.0 um from an Rz body to the next R body) the same edges give at most 0.60 fF if the grounded dummy screened nothing, and the extraction, which stops at the nearest shape, finds none.

### Heads, links, taps and trunks, from the extraction

`signoff extract signoff/rhiba_hv_trim.toml rhiba_hv_trim` gives build/extracted/rhiba_hv_trim.spice. Magic names most inner string nodes by position there, so each net is assigned to its string through the rppd terminals it touches, from degen and seg3 to seg0 for R and from comp, out, zbase9 and zseg3 to zseg0 for Rz. The rppd bodies come out as floating nodes (one per unit, named by the body's lower edge), and each one is counted with the string of the unit it belongs to. The Cw capacitors between the two sets:

| Between | Capacitance | Mostly |
|---|---|---|
| Rz nets and R nets | 0.572 fF | the R crossing above the head plates of zseg2 and zseg0 at the tops of columns 16 and 14 (0.125 and 0.099 fF), comp and the base-unit link below the bottom bridges of the R columns (0.065 fF each) |
| R nets and Rz bodies | 0.202 fF | the R crossings above the top Rz units |
| Rz nets and R bodies | 0.646 fF | comp and the base-unit link under the bottom R units (0.060 fF each), the zseg0 risers to the R units of columns 12 and 19 (0.028 fF each) |
| total | 1.42 fF | |

With the body term of 0 fF, rhiba_hv_trim has 1.42 fF from comp, out and the Rz string's inner nodes to degen and the R string's nodes, against the 5 fF allowed. The figures are those of the block with the switch wiring of hv-trim-wiring.md, whose wider Rz head plates and risers added 0.09 fF to the 1.33 fF of the block as first drawn.

## rhiba_trim

### Drawing

rhiba_trim uses the same procedures (layout/draw_strings.tcl) with units of 4.0 by 7.85 um in four rows and 28 columns, 5.0 um apart:

| Columns | Contents |
|---|---|
| 0, 27 | row-end dummies |
| 1 to 4 | R, base1 to base16, down from degen |
| 5, 10, 17, 21, 22 | dummies on vss |
| 6 to 9 | first Rz band: base units up column 6 from comp, the halves, the quarters, seg3 and the seg2 pair, and three spare places filled with dummies |
| 11 to 16 | R, base17 to base37 (column 16 holds base37 in row 1 and three dummies above it) |
| 18 to 20 | second Rz band: the seg1 units stacked in column 18 and the seg0 units in columns 19 and 20 |
| 23 to 26 | R, base38 and the switched segments, with the foot bridged to the dummy column 27 |

The two Rz bands meet only through the zseg1 trunk of the switches, so comp, which leaves column 6 on metal2 1.5 um below the array and rises beside column 0 to its port, is the only Rz line outside the bands. The R string crosses the bands on metal2 2.0 um above the array, from base16 to base17 and from base37 to base38. Every tap comes down on metal3 over its own string's columns. The four Rz switches (pmos) sit under the Rz bands between x = 27.0 and 113.8 um, the R switches (nmos) between 117.0 and 137.3 um, and the two strings' trunks share three tracks on separate stretches of x.

### Bodies, by hand

Two bodies 1.0 um apart couple by 11.98 aF/um, or 0.094 fF over 7.85 um (the extraction gives 0.0939 fF between neighbouring dummies). Every long edge of an Rz body faces its own band or a dummy, and in the column direction an Rz unit faces only heads of its own band, so the body term is 0 fF. Through one dummy column (6.0 um to the next R body) seven Rz edges face R (column 6 against column 4, column 9 in rows 3 and 4 against column 11, column 18 in row 1 against base37), and the right edge of the second band faces column 23 at 11.0 um. These would give at most 0.14 fF if the grounded dummies screened nothing, and the extraction finds none.

### Heads, links, taps and trunks, from the extraction

`signoff extract signoff/rhiba_trim.toml rhiba_trim` gives build/extracted/rhiba_trim.spice, counted as for rhiba_hv_trim. There the nets net_20_37_41 and net_80_8_28 are the R nodes base16 and base37, at the two crossings, and net_5_0 and net_15_0 are the bottom bridges of R columns 1 to 4.

| Between | Capacitance | Mostly |
|---|---|---|
| Rz nets and R nets | 0.436 fF | the crossings above the bands (base37 to zseg0 0.101 fF and to zseg1 0.025 fF, base16 to zbase4 0.074 fF and to zseg3 0.048 fF), comp under the bottom bridges of R columns 1 to 4 (0.065 fF each), the ends of the out and seg3 trunks on one track (0.039 fF), and comp's end below degen's lead (0.017 fF) |
| R nets and Rz bodies | 0.349 fF | base16 and base37 above the top units of the bands |
| Rz nets and R bodies | 0.251 fF | comp under the bottom units of R columns 1 to 4 (0.060 fF each) |
| total | 1.04 fF | |

With the body term of 0 fF, rhiba_trim has 1.04 fF from comp, out and the Rz string's inner nodes to degen and the R string's nodes, against 49 fF as first drawn and the 5 fF allowed.
