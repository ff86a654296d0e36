# The hv bias bench stopped at the release of power-down

The first bench of rhiba_hv_bias loaded pd_b with a stand-in for the gates of the amplifier's preset stack, one sg13_hv_pmos of w 2.4 um, l 40 um and 8 fingers with drain, source and bulk at vdd. On the schematic at typ the transient stopped 4.6 ns after pd fell ("Timestep too small", trouble with node pd), and the row iref had no value. The extracted block ran through, and so did the schematic once the stand-in was removed, with the same reading (1.978 uA at typ).

Fix: the bench leaves pd_b unloaded. pd_b gates only the preset in the amplifier, which is off within nanoseconds of the release and carries no part of the bias current read at 4 us. pamp keeps its load of the amplifier's 24 pmos units (w 4 um, l 4 um, 3 of the tail and 21 of M7), drains at 0.8 V.
