# Bench load following the MIM corner

The bench's 10 pF and 2 pF loads are cap_cmim, so at fast they shrank by 10% along with Cc and the ratio CL/Cc never reached its 12 pF value. A loop run at fast with fixed load areas measured the load 9.3% low and read the phase margin at 73.3 degrees with the switch closed, where the true 12 pF load gives 71.0 degrees.

Fix: the fixture takes the load areas from the corner's cap_carea, so they measure 10 pF and 2 pF at every corner while Cc follows the corner. The loop bench prints load_error_pct from a copy of the load, held within 1% by the project's row load.
