# rhiba_hv: live operating point at ss, -20 C and code 15

The first `make crossings_hv` on the extracted macro missed wake_codes and startup_codes at slow with code 15 and the switch open (4 us, the figure a bench prints for a part that never settles), and the settle bench at the same point stopped with "timestep too small". signoff noted for the loop, wake and startup benches there that the operating point had converged only by ngspice's transient fallback. The same point with the switch closed, and every other crossing, converged directly.

The transients themselves woke the part, and out ended at the input. The fault was in the live operating point that gives each bench its final value. Newton's method with gmin and source stepping failed, and the transient operating point that ngspice fell back to ended with gate_n and degen at 0 V and pbias and pamp at the supply: the bias off, because the start-up pull-up (about 0.5 uA) had not yet lifted sense when that transient stopped. The bench then read out 170 mV from the input as a dead part. With the switch closed the same operating point converged by gmin stepping, to pbias 1.86 V, gate_n 0.80 V and degen 72 mV.

Fix: every deck that simulates the whole rhiba_hv gives pbias and pamp a .nodeset 1.1 V below the supply, near their live level at every corner, in its rhiba_hv branch. The nodeset stands in the decks and not in the variant file, because ngspice stops with ".nodeset syntax error" on a nodeset whose value is an expression and whose node does not exist, as in the block benches. The operating point then converges at once to the live state, and the transients, which start from power-down, are not changed by it. A nodeset only starts Newton's method, so a part whose bias cannot start still fails the rows wake_live and cycle_live, which read the end of the transients.
