# Antenna diodes at the macro's gate-only pins

inp, sense, pd and trim3 to trim0 reach only gates, so each has one of the kit's antenna diodes (0.78 x 0.78 um) beside its pin, in spice/rhiba.spice and in layout/rhiba.tcl alike.

The first cut used dantenna, the n+ diode to the substrate. Its model carries a transit time of 0.7 us, and with it ngspice stopped with "timestep too small" when pd was released in the wake bench, while the trim bench ran for more than 14 minutes before it was stopped. Fix: dpantenna, the p+ diode in its own n-well, with its cathode (the well's tie ring) carried on metal1 to the vdd ring. Every pin it guards sits between vss and vdd, so the diode is reverse biased in operation as the n+ one would be.

The diodes move no row. The benches loop, settle, supply, noise and wake were run at typ and fast on the macro's extraction with and without the seven diodes (`signoff sim signoff/rhiba.toml loop settle supply noise wake --corner typ,fast`, the second run on a copy whose layout and schematic had the diodes taken out). The largest differences were 0.73 ns of settling time (0.65%), 0.02 nA in power-down at typ and 0.002 deg of phase margin, and the noise did not change at the printed resolution.
