# Wake and cycle runs that did not start where they claimed

In the wake and cycle benches at slow with the switch open, the transient's initial operating point at reltol 1e-5 failed gmin and source stepping, ngspice fell back to a transient operating point and dropped the .ic, so the run meant to start with out at vdd began at 0.417 V. The runs from vdd were therefore never tested at slow.

The cause was the 2 pF sampling capacitor behind the open switch. With the switch open its node is held by nothing but the switch's leakage and the 1 TOhm shunt, and it sits behind the 55 mOhm series resistor of the kit's cap_cmim model. Removing that node, or holding it, made every failing operating point converge. A power-down operating point with out pinned by the .ic was the next most fragile point: it converged or not depending on a few mV of the pinned level.

Fix: while the switch is open the sampling capacitor is held at vss by an NMOS in the bench load, as the converter's own reset does. Both runs now start from a converged power-down operating point with out pinned at its rail, and print start_mv, the distance of out from that rail when power-down is released 100 ns later. Rows wake_start and cycle_start hold it under 10 mV.

## On the extracted netlists

With the extracted blocks in place the same operating points failed again at slow, now in the closed loop as well (the live operating point at 0.85 V, the settle run's start), and the crossing runs found more: out pinned at vss in power-down at ss with best-case passives and at ff cold with high supply, and the live operating points at code 0 at slow. In the supply bench at ff cold with high supply the fallback solved the circuit with pd at its transient start value, low, so the power-down figure read 118 uA. The changes that brought every run to a converged start:

- The KLU solver (option klu) in place of the default sparse solver, which gave up on the closed-loop operating points at slow. ngspice's .noise does not run with KLU, so the noise deck switches back to the sparse solver, and fails its figure when out is more than 10 mV from inp.
- abstol of 1e-11 A instead of 1e-12 A. With it the power-down operating points with out pinned converged in the wake runs that had failed, and without it the one pinned at vss at ss with best-case passives failed at reltol 1e-4 and 1e-5 alike. An error of 10 pA on the 10 pF load moves out by 4 uV in 4 us, well inside the 100 uV band.
- A .nodeset of out at the input level in each closed-loop bench, which converged the live operating points at code 0 at slow under both solvers.
- rshunt of 1e11 Ohm instead of 1e12. A shunt of 1e10 Ohm adds about 37 nA to the power-down current at fast and was rejected; 1e11 Ohm adds about 3 nA (85 nA against 81.6 nA at 1e12 Ohm, pd bench at fast).
- Every transient starts in power-down with out pinned, including the settle run (pinned at its first input, 0.75 V), and the live operating point at 0.85 V is reached by a dc sweep from 0.75 V rather than solved fresh.
