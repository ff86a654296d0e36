# The amplifier line beside the pmos gate line in the hv bias layout

The amplifier mirrors pamp rather than pbias, so that a step at out, which reaches pamp through the gate-drain capacitance of M7, stays out of the beta multiplier. The first drawing of rhiba_hv_bias ran the pamp and pbias trunks on neighbouring tracks in three channels and their risers side by side, and `signoff extract` gave 15.4 fF between the two nets, against about 0.2 pF of gate on pbias.

Fix: the tracks were reordered so that pamp has vss, mid_c, pd, pd_b, pull or itest beside it, and its riser sits between those of itest and pd_b. The extraction now gives 1.3 fF from pamp to pbias and 2.4 fF from pamp to gate_n.
