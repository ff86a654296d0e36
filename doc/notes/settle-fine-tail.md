# Slow tail after the 0.1% crossing

The step response keeps about 30 uV (0.03% of the 100 mV step) after it crosses the 0.1% band, and the tail decays with a time constant near 100 ns. The settle bench prints the 0.01% settling time of each edge (settle_fine_ns), and the stretch row settle_fine holds it at 400 ns. On the extracted leaves at typ it is 411 to 418 ns, and on the schematic 221 to 231 ns (`signoff sim signoff/rhiba.toml settle --corner typ`, with and without `--schematic`).

Cause: the extraction of rhiba_trim. The Rz string runs from comp to out, so its nodes carry the step, and because the two strings are interleaved unit by unit, each Rz unit's heads sit beside the heads of an R unit. The extracted block has 49 fF of coupling from the Rz nodes to the inner nodes of the R string. The step kicks the R string, degen falls by about 300 uV, and the beta multiplier pulls nbias down with it and recovers over some 300 ns, which moves out by up to 24 uV. With those 193 coupling capacitors removed from the extracted netlist and nothing else changed, the same run gives 182 to 192 ns. Removing the coupling of out or comp alone, or the extracted amplifier or bias block, changes nothing.

Tried first, without effect: a capacitor on degen made it worse (1 pF: 402 to 407 ns, 5 pF: over 960 ns), as did 5 pF more on nbias (437 to 454 ns). The 0.1% settling time, which the specification limits, was 97 to 169 ns.

Fix: rhiba_trim is redrawn with the two strings in columns of their own and a column of dummy units on vss on either side of each Rz band, which leaves 1.04 fF between them (trim-string-shield.md). The tracking of Rz and R is unchanged, because the extraction is capacitance only (rz_tracking at most 1.15% at slow in `signoff run signoff/rhiba_trim.toml`). On the macro's extraction at slow, `signoff sim signoff/rhiba.toml settle --corner slow` gives:

| Sampling switch | settle_ns | settle_fine_ns |
|---|---|---|
| open (10 pF) | 153.0 to 165.5 | 273.0 to 285.5 |
| closed (12 pF) | 144.0 to 148.6 | 273.0 to 287.6 |

The 0.01% settling at slow falls from 479 ns to 288 ns at most, within the 400 ns of settle_fine. The other corners are left to the whole run of signoff/rhiba.toml.
