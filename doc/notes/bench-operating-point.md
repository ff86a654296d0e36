# Live operating point not found

The final value of the wake, cycle and settle benches is a separately solved operating point with pd low. With the default shunts, gmin and source stepping failed through the rppd strings (singular matrices at the r3_cmc internal nodes) and ngspice fell back to a transient operating point. With reltol at 1e-5 that fallback ended in the zero-current state, so the bench flagged a working part as dead (wake_us = 4 at typ with the switch open).

Fix: rshunt=1e12 in the simulator options, which adds 1 TOhm from every node to ground (about 1 pA a node), and the tight reltol set only after the operating point, for the transient. The supply-ramp bench starts its transient from every node at 0 V (uic) instead of solving an operating point at 0 V supply, and the bench's code and switch levels follow the supply node.
