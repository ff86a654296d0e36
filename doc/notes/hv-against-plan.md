# rhiba_hv against the hand estimates of its plan

The figures below come from `signoff run signoff/rhiba_hv.toml` on the schematics, at typ, slow and fast, after the fix of doc/notes/hv-settle-hot.md. The plan's numbers were hand calculations.

| Figure | Plan | Circuit | Why they differ |
|---|---|---|---|
| R string at code 1000b | not set | 38.5 kOhm at typ | The unit NMOS (5/2 um, self-cascoded) needs 38.5 kOhm for 2 uA. The trim block's unit cell was lengthened to 12.75 um and its switches narrowed by the same factor, so that their share of each segment stays at about 6%. |
| gm6 | about 0.8 mS | about 0.56 mS in the amplifier's block run | M6 runs at the unit's density. Rz = (1/gm6)(1 + CL/Cc) is then about 10 kOhm, and the string's R/4 gives 9.6 kOhm. |
| Output stage | M7 46 uA, I7/I5 = 7.7 | M7 42 uA (21 units), I7/I5 = 7.0 against 1 + CL/Cc = 6.45 | Two units of M6 and M7 pay for the amplifier's own bias line of 4 uA, which keeps the active power under 200 uW. |
| Offset sigma | about 2.3 mV, mirror dominated | 1.76 mV (30 samples, typ) | The mirror is 7.5/2 um, 15 um2 a device, because it runs at the unit's density and length, so review case H4 (40 um2) is not met by area. Which of the estimate's mismatch coefficients is pessimistic was not examined. A block run of the amplifier with a 46 um2 mirror (L = 3.5 um) gave 1.28 mV against 1.54 mV, so the larger mirror buys little. The 30-sample figure moved from 1.26 to 1.76 mV with the fix because the added devices reorder the mismatch draws; over 300 samples at typ it was 1.63 mV before and 1.67 mV after. |
| Noise at 100 kHz | not estimated | 26.0 to 29.2 nV/rtHz | The figure includes the 1 kOhm source resistor (4.1 nV/rtHz). How much of the rest is the thick oxide's flicker noise at 100 kHz was not separated, because the noise bench prints only the total at 100 kHz. |
| Trim range | 0.74 to 1.36 | 0.735 to 1.37 of the code-1000b current at typ | Range and steps follow rhiba's string. The largest step is 4.98% at slow, so the 5% row has little margin at the ends of the code. |
| Settling at slow | about 300 ns | 258 ns | Met with margin once the bias starts quickly. The slowest edge of the run is 284 ns at typ with 12 pF, because M7 now sources 42 uA. |
| Power at typ | about 185 uW (56 uA) | 191 uW | The amplifier's bias line adds 4 uA and the start-up pull-up 0.5 uA. The margin to 200 uW is 4.5%, and the run at sf, 85 C and 2.97 V reaches 227 uW, where no limit applies. |
| Power-down current | not estimated | 18.9 to 39.9 nA | In the amplifier's block run the stage1 preset drew about 20 nA at typ and the 1e11 Ohm shunts of the simulator options about 5 nA. |
