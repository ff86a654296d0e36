# rhiba_hv against the hand estimates of its plan

The figures below come from `signoff run signoff/rhiba_hv.toml` on the schematics of the first cut, at typ, slow and fast. The plan's numbers were hand calculations.

| Figure | Plan | Circuit | Why they differ |
|---|---|---|---|
| R string at code 1000b | not set | 38.5 kOhm at typ | The unit NMOS (5/2 um, self-cascoded) needs 38.5 kOhm for 2 uA. The trim block's unit cell was lengthened to 12.75 um and its switches narrowed by the same factor, so that their share of each segment stays at about 6%. |
| gm6 | about 0.8 mS | about 0.56 mS | M6 runs at the unit's density, which sits nearer strong inversion than the estimate assumed. Rz = (1/gm6)(1 + CL/Cc) is then about 10 kOhm, and the string's R/4 gives 9.6 kOhm. |
| Offset sigma | about 2.3 mV, mirror dominated | 1.26 mV (30 samples, typ) | The mirror is 7.5/2 um, 15 um2 a device, because it runs at the unit's density and length, so review case H4 (40 um2) is not met by area. The measured sigma is below the estimate all the same; which of the estimate's mismatch coefficients is pessimistic was not examined. A block run of the amplifier with a 46 um2 mirror (L = 3.5 um) gave 1.28 mV against 1.54 mV, so the larger mirror buys little here. |
| Noise at 100 kHz | not estimated | 26.1 to 29.4 nV/rtHz | The figure includes the 1 kOhm source resistor (4.1 nV/rtHz). How much of the rest is the thick oxide's flicker noise at 100 kHz was not separated; the noise bench prints only the total at 100 kHz. |
| Trim range | 0.74 to 1.36 | 0.735 to 1.37 of the code-1000b current at typ | Range and steps follow rhiba's string. The largest step is 4.98% at slow, so the 5% row has little margin at the ends of the code. |
| Settling at slow | about 300 ns | 363 ns (10 pF), 298 ns (12 pF) | Slower than the estimate, and slower with 10 pF than with 12 pF, for a reason not yet examined. The duty-cycle error 400 ns after the step is 82 uV at slow against 100 uV. |
| Wake-up | not estimated | 2.25 us at slow | In a block run of the amplifier with an ideal 2 uA bias, about half of the 1 us wake-up at typ was pbias falling from vdd against about 1 pF of PMOS gates in the tail and M7. |
| Power at typ | about 185 uW (56 uA) | 178 uW (53.8 uA) | The tail and M7 are sized for 6 and 46 uA as planned; the difference from the estimate was not broken down further. |
| Power-down current | not estimated | 18.8 to 39.8 nA | In the block run of the amplifier the stage1 preset drew about 20 nA at typ and the 1e11 Ohm shunts of the simulator options about 5 nA. |
