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

All figures below come from `signoff run signoff/rhiba.toml` on the schematics of this release (build/signoff/rhiba/spec/table.md of that run). They are transistor-level simulations of the three blocks with junction areas and estimated wire loads; no block is drawn or extracted yet. Each figure is the worst over the corners typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C, worst-case rppd and MIM) and fast (ff, 1.32 V, 85 C, best-case rppd and MIM), with the sampling switch open and closed, at code 1000b unless the row says otherwise.

| Row | Limit | Worst | Where |
|---|---|---|---|
| cycle_typ, error 400 ns after a step 3 us after release | at most 100 uV | 0.5 uV | typ |
| cycle, the same at every corner | at most 100 uV | 0.7 uV | fast |
| gain, open loop at vcm 0.75 and 0.85 V | at least 60 dB | 63.6 dB | slow, vcm 0.85 V |
| pm, unity gain, 10 and 12 pF | at least 55 deg | 71.0 deg | fast, 12 pF |
| settle, 100 mV step to 0.1% | at most 400 ns | 170 ns | slow, 10 pF |
| wake, within 1 mV after release | at most 3 us | 1.08 us | slow |
| startup, within 1 mV after the supply ramp | at most 3 us | 0.64 us | slow |
| trim, reference after trim at 27 C, 1.2 V | within 5% | -0.46% | fast |
| trim_mismatch, 10 samples | within 5% | +1.98% | typ |
| pd, power-down supply current | at most 200 nA | 51 nA | fast |
| power, active | at most 200 uW | 154 uW | typ |
| offset sigma, 30 samples (stretch) | at most 3 mV | 1.21 mV | typ |
| noise at 100 kHz, estimated from .noise (stretch) | at most 40 nV/rtHz | 34.5 nV/rtHz | fast |
| untrimmed reference at code 1000b (reported) | none | -12.1% to +15.4% | slow, fast |
| drift after trim over -20 to 85 C and 1.08 to 1.32 V (reported) | none | -20.7% to +29.8% | slow, cold; slow, hot |
| model, 0.1% settling of the model against transistors | within 20% | not measured | the model is not built |

The project's own rows hold the output within 10 mV of the input at the end of the wake, startup, cycle and supply runs (0.40 mV worst), the bench load within 1% of 10 pF or 12 pF at each corner (0.68% worst), the sampling switch under 1 kOhm (436 Ohm at slow), every trim step under 5% (4.83% worst, at the top code), Rz within 3% of R/8 at every code (1.15% worst, at slow) and the start-up injector under 20 nA once the bias runs (5.5 fA at fast).

The constant-gm reference rises with temperature as the mobility falls, which is what the drift row reports. Only SIGNOFF PASS from `signoff` is a sign-off; this release ends SIGNOFF OPEN, with the open items in signoff/pending.

## Use

    make typ        # whole buffer, schematic, typical corner: cycle, loop, settle, wake and supply
    make test       # Tcl tests, then signoff run on each configuration in signoff/, then the open items

`make corners` runs every bench at every corner with the mismatch samples, and `make trim CORNER=slow` runs the trim procedure at one corner at 27 C and 1.2 V and prints the chosen code and the residual error. `make layout`, `make pex`, `make model` and `make datasheet` stop with a message naming what is not built yet.

## Tools

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under PDK_ROOT | sg13_lv MOS, rppd and cap_cmim models |
| ngspice 45 with OSDI | every bench |
| signoff | the sign-off command: runs the benches at every corner and holds each figure to the specification; only SIGNOFF PASS is signed off |
| tclsh with tcltest | trim procedure, command benches and tests |
| GNU make | targets above |

## Folders

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit per block (rhiba_bias, rhiba_trim, rhiba_amp) and the top-level wiring rhiba |
| benches/ | ngspice decks, the bench fixture and the Tcl command benches trim and drift |
| trim/ | the trim procedure, product code used by the production tester and by the trim and drift benches |
| tests/ | tcltest cases of the trim procedure, with their inputs in tests/cases and planted faults in tests/faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and notes on design failures |

The block subcircuits had their repeated instance lines (mirror units, feet, resistor cells) typed out by short sizing scripts during the first cut; the files are edited by hand since, and the scripts are not part of the project.
