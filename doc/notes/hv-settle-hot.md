# Slow rising edge of rhiba_hv when hot at low supply

The amplifier of rhiba_hv mirrors its tail (3 units) and M7 from a PMOS gate line of the bias block. In the first cut that line was pbias itself, the diode node of the beta multiplier, so the 26 PMOS units of the amplifier hung on the loop. The bias block now makes a separate amplifier line, pamp, from two copies of the MA leg into two PMOS diode units, and the loop's pbias carries only its own units and the test copy.

## Failing case

The settle bench steps the input from 0.75 to 0.85 V at 3 us, 2.9 us after power-down is released, and back at 4 us. In the first cut the rising edge missed the 400 ns limit at the hot, low-supply crossings, while the falling edge settled in 160 to 250 ns.

| Where (sweeps/crossings_hv.toml) | Rising edge |
|---|---|
| ss_hot_low, code 1000b | 877 ns |
| ss_hot_low, code 0 | over 999 ns |
| ss_hot_low, code 15 | 664 ns |
| fs_hot_low | 489 ns |
| sf_hot_low | 414 ns |
| slow, code 0 | 541 ns |

At the signed-off slow corner the same edge took 363 ns with 10 pF, and the 0.01% settling (settle_fine) ended at the edge of the bench's window at typ, slow and fast.

## Cause

The rising edge is the first edge after wake-up, and the bias had not settled by then. At ss_hot_low, with the nodes probed in a copy of the bench's run, pbias was 2.67 V at 200 ns and reached its final 1.905 V only after about 5 us. At 3 us it was still 11.9 mV high and out was 0.69 mV above the input. From 3 us on, pbias, degen, gate_n, stage1 and out all decayed together by a factor of 10 per microsecond, a time constant of about 430 ns. The falling edge at 4 us met a tail already under 100 uV. A run with the input held at 0.75 V throughout showed the same tail, so it is the amplifier following its bias current and not the response to the step.

The amplifier's error during that tail comes from stage1 moving with the bias current. The pair must supply the charge for the Miller capacitor and the M6 gates as stage1 drifts (about 3 pF at 11 mV/us), which needs about 0.6 mV across the pair (gm1 of 59 uS), close to the 0.69 mV seen.

The loop was slow because of the load on its diode node. At ss, 85 C and 2.97 V a PMOS unit at 2 uA has 8.9 uS of gm and 50 fF of gate. The 29 units on pbias (about 1.45 pF, of which 1.3 pF is the amplifier's) give 163 ns on their own. The positive feedback of the beta multiplier stretches this to the observed 430 ns, which puts its loop gain near 0.6. In a diagnostic run with the amplifier's pbias pin on an ideal source at the final value, the bias block alone settled within 1 us and the edges took 154 ns (rising) and 244 ns (falling) at ss_hot_low. No other node was needed to explain the slow edge, so the pair's n-well, the stage1 preset devices and the slew of stage1 were not examined further.

A second, smaller path was the step itself. Out reaches the line through the gate-drain capacitance of the M7 units (with the M7 gates on an ideal copy of the line the kick vanished, while the same copy on the tail's M5 made little difference). At slow the falling step pulled pbias down by 0.9 mV, and the loop took the same 430 ns to recover.

The first cut's active power (177.7 uW at typ) was read over 2 to 3 us after release, while the bias current was still rising. A transient of 12 us gives 187.7 uW for the same netlist.

## Attempts

1. A single amplifier line, one copy of MA and MAU into one PMOS diode unit (2 uA), with the amplifier unchanged. The loop's diode node lost its 1.3 pF, and the line settles as one pole of about 150 ns. Every settle row of the crossings was met (worst 342 ns, ss_hot_low, code 0, 12 pF) and the wake-up at slow fell from 2.25 to 1.22 us. The active power at typ rose to 198.0 uW, 2 uA for the line and 1.7% more amplifier current, because the copy's drain sits at pamp and not at gate_n. Taking one unit from M7 and one from M6 (22 each, so that M6 keeps the density of M3 and M4) brought it to 191.2 uW. The phase margin fell by about 0.7 deg. settle_fine stayed missed at 445 to 498 ns at typ and slow. At ss_hot_low it was 545 and 550 ns against 264 and 313 ns with the amplifier's line on an ideal source, so the M7 kick, now recovering through one diode, set it.
2. A cap_cmim decoupling from pamp to vdd on top of attempt 1, 1.1 pF and 2.2 pF. The falling edge at ss_hot_low, code 0, 12 pF improved from 334 ns to 311 ns and 214 ns, but the line, charged by 2 uA into a larger capacitance after release, brought back the wake-up tail. With 2.2 pF the rising edge took 837 ns at slow and over 999 ns at ss_hot_low, code 0. Not kept.
3. Two diodes and two copies on the line (4 uA), with M6 and M7 at 21 units each to hold the power. The two diodes have twice the gm of one, so the line recovers from the kick about twice as fast. This is the fix.

## Fix

rhiba_hv_bias has a new port pamp, the amplifier line, made by xmcu1, xmcu2, xmc1 and xmc2 (copies of the MA self-cascode) into the diodes xpc1 and xpc2, with its own power-down clamp xcpa (it lifts the line within 29 ns at slow). pbias stays a port and a net of the top level, because the injector bench reads the injector's drain there. rhiba_hv_amp has 21 M6 and 21 M7 units instead of 23, for 42 uA in the output stage. No unit device changed size.

## Results

From `signoff run signoff/rhiba_hv.toml` (SIGNOFF OPEN, with only the model row pending, as before) on the schematics. Each figure is the worst over both switch states and, for settle, over both edges.

| Row | Corner | First cut | Fix |
|---|---|---|---|
| settle | typ | 233 ns | 284 ns |
| settle | slow | 363 ns | 258 ns |
| settle | fast | 238 ns | 254 ns |
| settle_fine | typ, slow, fast | 999, 1000, 995 ns | 305, 354, 305 ns |
| wake | typ, slow, fast | 2.06, 2.25, 1.98 us | 0.73, 0.96, 0.62 us |
| pm | typ, slow, fast | 67.9, 71.5, 63.3 deg | 66.1, 69.5, 61.6 deg |
| pd | typ, slow, fast | 28.4, 18.8, 39.8 nA | 28.6, 18.9, 39.9 nA |
| power | typ | 177.7 uW (187.7 uW settled) | 191.1 uW |
| cycle | typ, slow, fast | 54.5, 82.0, 41.1 uV | 6.5, 4.4, 1.3 uV |

The rising edge at typ with 12 pF is slower than before (284 against 220 ns) because M7 sources 42 uA instead of 46 uA on the slew. settle_fine now meets its 400 ns stretch limit at the three corners.

From `signoff run sweeps/crossings_hv.toml --only spec`, written to the crossing report by sweeps/report.tcl, all 264 figures are met (12 were missed before).

| Row | First cut | Fix |
|---|---|---|
| settle, worst (ss_hot_low) | 877 ns | 277 ns |
| settle, fs_hot_low and sf_hot_low | 489 and 414 ns | 262 and 259 ns |
| settle_codes, worst (ss_hot_low, code 0) | over 999 ns | 338 ns |
| settle_codes, slow, code 0 | 541 ns | 318 ns |
| pm and pm_codes, least | 61.9 and 61.3 deg | 60.3 and 59.6 deg |
| wake and wake_codes, greatest | 2.77 and 2.91 us | 0.85 and 1.14 us |
| pd and pd_codes, greatest | 45.8 and 39.8 nA | 46.0 and 39.9 nA |

At code 0 with 12 pF both edges still take 311 to 338 ns at ss_hot_low and slow. The falling edge undershoots there by about 0.2% and needs some 100 ns to come back inside the 0.1% band. It did so with the line on an ideal source too (304 ns at ss_hot_low in the sizes of attempt 1), so that margin belongs to the compensation at code 0 and not to the bias.

The offset row's sigma of 30 samples moved from 1.26 to 1.76 mV. The added devices change the order of the mismatch draws (the first cut with four unconnected extra devices gave 1.61 mV). Over 300 samples at typ the sigma is 1.63 mV for the first cut and 1.67 mV for the fix.

The loop's pbias now rises within about 7 ns when power-down is asserted, against 33 ns in the first cut. A diagnostic transient at slow that asserts pd again at 4.4 to 4.55 us stopped with a timestep too small at node inp under the settle bench's reltol of 1e-5, while it ran at 4.6 and 4.7 us, at reltol 1e-4, at typ and fast, and with 0.5 pF added on pbias. The first cut ran at 4.4, 4.5, 4.6 and 4.7 us. No bench of the configuration asserts pd after release, so no row sees it.

The crossing report was written by the two commands of `make crossings_hv`, run by hand without its layout step, which draws only the blocks of rhiba. Not run: the tolerance run, mismatch on the settle bench, and the configurations of rhiba, whose files did not change.
