# Injector current read from a device that extraction renames

The injector bench read the start-up injector's current from @n.xdut.xbias.xsi, a device name of the rhiba_bias schematic. The extracted netlist renumbers its devices, so the row would have been lost once the block was drawn.

Fix: the bench holds its own copy of the injector (sg13_lv_nmos w=0.3u l=0.13u) at the block's gate_p, sense and gate_n voltages and reads the copy's drain current through a source of the bench. These nets keep their names in the extracted netlist. The figure now includes the drain junction leakage (1.0 pA at fast against 5.5 fA for the channel alone), which is the larger and safer reading.
