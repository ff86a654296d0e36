# Reference current moving with the supply

With single devices in the beta multiplier, the K leg's current moved 8.7% between 1.08 and 1.32 V at typ, because MB's output conductance stays high even at 8 um length. A separate cascode leg cut the shift but slowed the wake-up to 0.9 to 1.24 us, since its gate collapsed in power-down and waited for the loop.

Fix: MA and MB are self-cascoded pairs (a wide 1 um upper device over the 4 um lower one). The shift is 2.7% over the supply range with no extra current, and the bias settles within 0.9 us of release at every corner.
