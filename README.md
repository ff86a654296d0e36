# rhiba

rhiba is a hard macro for IHP SG13G2: a duty-cycled unity-gain reference buffer that wakes from power-down and drives the 10 pF reference node of a wearable biopotential chip's SAR ADC. A two-stage Miller amplifier follows the 0.8 V input and settles a 100 mV step to 0.1% within 400 ns. Its bias is a constant-gm beta multiplier whose resistor is an rppd string trimmed by a 4-bit code. The nulling resistor Rz is a second string of the same rppd cells on the same code, so gm6 Rz is a ratio of resistors and devices at every code and the zero follows the second-stage pole (p2 = z1, Rz = (1/gm6)(1 + CL/Cc)).

```
            trim[3:0]                      pd
               |                           |
      +--------v---------+        +--------v---------+
      |   rhiba_trim     |        |   rhiba_bias     |
      | R string  (degen)|<------>| beta multiplier  |--> itest
      | Rz string        |        | start-up, pd_b   |
      +---+---------+----+        +---+---------+----+
          |comp     |out              |nbias    |pd_b
      +---v---------v-----------------v---------v----+
inp --+   rhiba_amp: M1/M2 pair, M3/M4 mirror, M5 tail |
sense-+   M6 PMOS common source, M7 sink, Cc stage1-comp+--> out --+-- 10 pF
      +------------------------------------------------+          +-- TG -- 2 pF
```

The output is sensed at the load through its own pin (sense), so the loop is closed outside the macro.

## Results

All figures below come from `signoff run signoff/rhiba.toml` on this release (build/signoff/rhiba/spec/table.md of that run). The three leaf blocks are drawn, and every row runs on their extracted netlists (capacitance only, from `signoff extract`), joined by the top-level wiring of spice/rhiba.spice. That wiring is not drawn, so its estimated wire loads between the blocks (15 to 30 fF a net) stay. Each figure is the worst over the corners typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, worst-case rppd and MIM) and fast (ff, 1.32 V, 85 C, best-case rppd and MIM), with the sampling switch open and closed, at code 1000b unless the row says otherwise.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| cycle_typ, error 400 ns after a step 3 us after release | at most 100 uV | 6 uV | typ | extracted |
| cycle, the same at every corner | at most 100 uV | 11.2 uV | slow | extracted |
| gain, open loop at vcm 0.75 and 0.85 V | at least 60 dB | 72.8 dB | slow, vcm 0.85 V | extracted |
| gain_hot, the same at 85 C and 1.08 V at every process corner | at least 60 dB | 67.0 dB | ff, vcm 0.85 V | extracted |
| pm, unity gain, 10 and 12 pF | at least 55 deg | 64.4 deg | fast, 12 pF | extracted |
| settle, 100 mV step to 0.1% | at most 400 ns | 194 ns | slow, 10 pF | extracted |
| wake, within 1 mV after release | at most 3 us | 1.30 us | slow | extracted |
| startup, within 1 mV after the supply ramp | at most 3 us | 0.64 us | slow | extracted |
| trim, reference after trim at 27 C, 1.2 V | within 5% | -0.45% | fast | extracted |
| trim_mismatch, 10 samples | within 5% | -2.22% | typ | extracted |
| pd, power-down supply current | at most 200 nA | 85 nA | fast | extracted |
| power, active | at most 200 uW | 148 uW | typ | extracted |
| offset sigma, 30 samples (stretch) | at most 3 mV | 1.02 mV | typ | extracted |
| noise at 100 kHz, estimated from .noise (stretch) | at most 40 nV/rtHz | 32.3 nV/rtHz | fast | extracted |
| untrimmed reference at code 1000b (reported) | none | -12.1% to +15.4% | slow, fast | extracted |
| drift after trim over -20 to 85 C and 1.08 to 1.32 V (reported) | none | -20.7% to +29.8% | slow, cold; slow, hot | extracted |
| model, 0.1% settling of the model against transistors | within 20% | not measured | the model is not built | |

The project's own rows hold the output within 10 mV of the input at the end of the wake, startup, cycle and supply runs (0.19 mV worst), the output within 10 mV of its intended rail when power-down is released in the wake and cycle runs (0.95 mV worst), the bench load within 1% of 10 pF or 12 pF at each corner (0.69% worst), the sampling switch under 1 kOhm (436 Ohm at slow), every trim step under 5% (4.83% worst, at the top code), Rz within 3% of R/8 at every code (1.15% worst, at slow) and the start-up injector under 20 nA once the bias runs (7.2 pA at fast, mostly the drain junction's leakage).

Outside CI, `make crossings` ran each block's shortest bench at five crossings of the specification's ranges (ss and ff hot at 1.08 V, ss with best-case and ff with worst-case rppd at 27 C, ff cold at 1.32 V) and at codes 0 and 15, 132 runs on the extracted netlists. All 252 figures are met. The least margins there are 61.7 deg of phase margin (ff cold at 1.32 V, 12 pF), 65.3 dB of gain (ss hot at 1.08 V, code 15), 211 ns of settling (ss hot at 1.08 V, code 0), 1.89 us of wake-up (slow, code 0) and 97 nA in power-down (fast, code 15); doc/crossings.md lists every figure. `make tolerance` ran settle, cycle and wake again at reltol 1e-6 at typ and slow, and no figure moved by more than 0.6% (doc/tolerance.md).

The constant-gm reference rises with temperature as the mobility falls, which is what the drift row reports. Only SIGNOFF PASS from `signoff` is a sign-off; this release ends SIGNOFF OPEN, with the open items in signoff/pending.

## Layout

Each leaf block is drawn by a Magic Tcl script in layout/ that places the kit's device generators in rows and paints straight metal2 trunks and metal3 risers between them. The input pair is a common-centroid quad of self-cascode halves with dummies, M3/M4 are interdigitated, MA sits in common centroid with the four MB units, and the R and Rz strings are interleaved unit by unit with a dummy unit at each end. Every port is labelled on metal in the top cell.

| Block | Area | Wiring capacitance | Own row on the extracted block | Worst |
|---|---|---|---|---|
| rhiba_amp | 11332 um2 | 405 fF | open-loop gain with 10 pF and Rz on out, at least 60 dB | 71.0 dB, slow, vcm 0.85 V |
| rhiba_bias | 2573 um2 | 156 fF | test-pin current at code 1000b, 2.4 to 7.2 uA | 2.76 uA, slow |
| rhiba_trim | 12315 um2 | 1075 fF | R string at code 1000b, 21.0 to 27.3 kOhm | 21.9 kOhm, fast |

Areas and rows come from `signoff run signoff/CELL.toml` on each block (DRC with the kit's deck, LVS against spice/CELL.spice, then the row), and the wiring capacitance from `make pex`. Each of the three ends SIGNOFF PASS. rules/rhiba.drc measures two rules that the kit's deck leaves out: LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacing rules. `make rules` runs it on each block, with no marker on any of the three.

## Model

model/rhiba.sv is a real-number SystemVerilog model of the trimmed buffer for a chip's top-level simulation. Its ports are those of the macro, with inp, sense, out and itest as reals and the rest as logic. The sense pin must be tied to out at the load, because the model closes the loop through it. Every 0.1 ns the output moves toward inp plus the offset by the step of a single pole of time constant tau, limited to the rising or falling slew rate, and it starts to move only a wake-up delay after pd falls. While pd is high, or unknown, the output holds its last value. The trim pins are read only to warn of an unknown code at wake-up, because the model stands for the trimmed part, and itest gives 4 uA while active.

The parameters come from the transistors at each corner, in the bench model (benches/model.tcl, procedures in model/fit.tcl), on the extracted blocks. One transient wakes the buffer from out at vss and then steps the input by 10 mV each way, by the settle bench's 100 mV each way and by 200 mV each way. A second run wakes it from out at vdd. The fit takes:

| Parameter | From |
|---|---|
| tau | the slower of the two 10 mV steps' 0.1% settling times, over ln(1000), so that a single pole settles the small step in the same time |
| slew_rise, slew_fall | the steepest 1 ns slope of the 100 mV and 200 mV steps in each direction |
| offset | out less inp at the live operating point at 0.8 V |
| delay | the larger, over the two starts, of the transistors' wake-up time less the model's own travel time with no delay |

The bench writes the parameters to parameters.txt in its run folder, runs the model in Icarus over the same input (model/bench.sv), and prints both 0.1% settling times of each edge of the 100 mV step and their difference, settle_error_pct, which the row model holds within 20%. The 0.1% settling of the transistors takes the final value from a live operating point, as the settle bench does. The pole comes from the small step and not from the loop gain's crossover, which misplaces the closed-loop pole.

The planted fault comp_on_out wires the amplifier's comp port to out in the top-level wiring, so that Rz is bypassed. signoff's fault run catches it by the row pm (50.0 deg at fast with 12 pF). In a patched copy the model bench fitted tau at 26.9 to 34.7 ns against 13.0 to 23.7 ns on the clean design, 35% to 141% longer at the six corners and switch states (`signoff sim signoff/rhiba.toml model --corner typ,slow,fast`, extracted).

## Use

    make typ        # whole buffer, typical corner: cycle, loop, settle, wake and supply
    make test       # Tcl tests, layouts and their rules, then signoff run on each configuration in signoff/, then the open items

| Target | Does |
|---|---|
| `make layout` | runs the layout scripts in Magic, in batch, into build/gds/CELL.gds |
| `make pex` | extracts the three blocks with `signoff extract` and prints each one's wiring capacitance |
| `make rules` | measures LU.b and the wide-metal spacing rules on each block |
| `make corners` | every row at every corner, with the mismatch samples |
| `make trim CORNER=slow` | the trim procedure at one corner at 27 C and 1.2 V, with the chosen code and the residual error |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges and at codes 0 and 15, written to doc/crossings.md |
| `make tolerance` | settle, cycle and wake at reltol 1e-6 at typ and slow, written to doc/tolerance.md |
| `make model CORNER=slow` | the model's fit and its run at one corner, both switch states, with the fitted parameters and both settling times |
| `make datasheet` | doc/datasheet.md and its plots in doc/plots, from the CI run, the block runs and the curves of sweeps/datasheet.toml |

The crossing and tolerance runs take longer than CI allows, so their configurations live in sweeps/, outside signoff/.

`make datasheet` runs `signoff run` on signoff/rhiba.toml and on each block's configuration where its report is missing, then the curve benches of sweeps/datasheet.toml at typ, slow and fast through `signoff sim` (36 runs, three at a time), and writes doc/datasheet.md with its plots. The plots are drawn by gnuplot, which the target installs from Debian (gnuplot-nox) where it is missing, and the layout pictures by KLayout's Python module.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under PDK_ROOT | sg13_lv MOS, rppd and cap_cmim models, Magic device generators, DRC and LVS decks |
| ngspice 45 with OSDI | every bench |
| signoff | the sign-off command: runs the benches at every corner and holds each figure to the specification; only SIGNOFF PASS is signed off |
| tclsh with tcltest | trim procedure, command benches, model fit, sweep reports and tests |
| Icarus Verilog 13 | the real-number model, in the model bench and its tests |
| Magic 8.3 | layout scripts |
| KLayout, with its Python module | the rule script, the EXTBlock step of the trim layout, the rule tests' layouts |
| gnuplot | the datasheet's plots |
| GNU make | targets above |

## Folders

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit per block (rhiba_bias, rhiba_trim, rhiba_amp) and the top-level wiring rhiba |
| layout/ | one Magic Tcl script per drawn block, the drawing procedures that the amplifier and bias share, and the EXTBlock step of the trim layout |
| rules/ | the KLayout script of LU.b and the wide-metal spacing rules |
| sweeps/ | configurations of the crossing, tolerance and datasheet runs and the Tcl script that writes the crossing and tolerance reports |
| datasheet/ | the datasheet generator, its data reader and the layout renderer |
| benches/ | ngspice decks, the bench fixture and the Tcl command benches trim, drift and model |
| model/ | the real-number model, its Icarus testbench and the fit procedures |
| trim/ | the trim procedure, product code used by the production tester and by the trim and drift benches |
| tests/ | tcltest cases of the trim procedure, the model and its fit, the rule script, the sweep report and the datasheet's data reader, the model's Icarus test of unknown outputs, with their inputs in tests/cases (the rule tests' layouts are written there at test time by a script) and planted faults in tests/faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table, notes on design failures, the generated crossing and tolerance reports, and the generated datasheet with its plots |

The block subcircuits had their repeated instance lines (mirror units, feet, resistor cells) typed out by short sizing scripts during the first cut; the files are edited by hand since, and the scripts are not part of the project.
