# Thick-oxide well taps and a lone via stack in rhiba_hv_amp

The first run of layout/rhiba_hv_amp.tcl passed LVS and failed the kit's KLayout deck under `signoff run signoff/rhiba_hv_amp.toml --only drc` with two rules.

| Seen | Cause | Fix |
|---|---|---|
| NW.e1, 10 markers: n-well enclosure of an n-well tie inside ThickGateOx under 0.62 um | the tap strips kept rhiba's 0.5 um from the well edge, less the 0.07 um by which the active area grows past the contact, which is enough for a thin-oxide tie but not for one in the thick-oxide layer that the hv devices bring | every n-well tie is drawn 0.75 um inside its well, so its active area is 0.68 um from the edge |
| M2.d, 1 marker: metal2 area under 0.144 um2 | preset leaves the top of the stack through a via1 and a via2 on one spot, whose metal2 is only the via's own square | a 0.3 by 0.6 um metal2 pad under the via2 |

The taps of the hv block are drawn with the thick-oxide contact types (hvnsc and hvpsc), so that the thick-oxide layer that Magic grows around the hv devices takes each tap in whole rather than ending across its active area.
