# Wake and cycle runs that did not start where they claimed

In the wake and cycle benches at slow with the switch open, the transient's initial operating point at reltol 1e-5 failed gmin and source stepping, ngspice fell back to a transient operating point and dropped the .ic, so the run meant to start with out at vdd began at 0.417 V. The runs from vdd were therefore never tested at slow.

The cause was the 2 pF sampling capacitor behind the open switch. With the switch open its node is held by nothing but the switch's leakage and the 1 TOhm shunt, and it sits behind the 55 mOhm series resistor of the kit's cap_cmim model. Removing that node, or holding it, made every failing operating point converge. A power-down operating point with out pinned by the .ic was the next most fragile point: it converged or not depending on a few mV of the pinned level.

Fix: while the switch is open the sampling capacitor is held at vss by an NMOS in the bench load, as the converter's own reset does. Both runs now start from a converged power-down operating point with out pinned at its rail, and print start_mv, the distance of out from that rail when power-down is released 100 ns later. Rows wake_start and cycle_start hold it under 10 mV.

## On the extracted netlists

With the extracted blocks in place the same operating points failed again at slow, now in the closed loop as well (the live operating point at 0.85 V, the settle run's start), and the crossing runs found more: out pinned at vss in power-down at ss with best-case passives and at ff cold with high supply, and the live operating points at code 0 at slow. In the supply bench at ff cold with high supply the fallback solved the circuit with pd at its transient start value, low, so the power-down figure read 118 uA.

Each failing case was run alone with one option changed at a time. No single change converged them all, and the KLU solver, which converged the first failures at slow, fell back on others that the default solver converged. The set that converged every run of the whole-buffer configuration and of `make crossings`:

- abstol of 1e-11 A instead of 1e-12 A. Without it the power-down operating point with out pinned at vss at ss with best-case passives failed at reltol 1e-4 and 1e-5 alike. An error of 10 pA on the 10 pF load moves out by 4 uV in 4 us, well inside the 100 uV band.
- itl1 of 300 instead of 100, which converged the live operating point at slow with code 0 and the switch closed.
- A .nodeset of out at the input level in each closed-loop bench, which converged the live operating points at code 0 at slow.
- rshunt of 1e11 Ohm instead of 1e12. A shunt of 1e10 Ohm adds about 37 nA to the power-down current at fast and was rejected; 1e11 Ohm adds about 3 nA (85 nA against 81.6 nA at 1e12 Ohm, pd bench at fast).
- Every transient starts in power-down with out pinned, including the settle run (pinned at its first input, 0.75 V) and the supply run, and the live operating point at 0.85 V is reached by a dc sweep from 0.75 V rather than solved fresh.

The noise deck also fails its figure when out is more than 10 mV from inp, since a noise density at a dead operating point is no figure.
