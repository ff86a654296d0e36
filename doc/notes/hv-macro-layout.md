# Drawing the rhiba_hv macro

layout/rhiba_hv.tcl places the three hv leaves as their scripts draw them: the amplifier in the lower left, the bias block to the right of the amplifier's pbias, pd and pd_b trunks, and the trim block above the amplifier, mirrored left to right so that its comp, degen and code inputs face the channel on the right.

The first run of `signoff run signoff/rhiba_hv_macro.toml --only drc,lvs,lef` matched in LVS and failed two DRC rules of the kit's deck:

| Rule | Where | Cause | Fix |
|---|---|---|---|
| M4.b, Metal4 space | left edge, at the inp diode | the diode's anode stack ended in a Metal4 pad 0.05 um from the inp riser that it was to join | the inp and sense diodes are centred on their own Metal4 risers |
| V2.b, Via2 space | out trunk of the amplifier | three via stacks 0.8 um apart onto the out trunk put their Via2 arrays 0.2 um apart | two stacks, 1.3 um apart |

The outline also reached 1 um past the left edge, where the out and sense wires on Metal4 ended at x = 0 with their half widths beyond it. Both now end half a width inside the edge.
