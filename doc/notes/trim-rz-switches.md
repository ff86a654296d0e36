# Rz switch share at slow

PMOS switches of 170 um in the Rz string added 5.4% to Rz at slow with every switch on and out at 0.75 V, against 5% allowed.

Fix: four equal switches of 200 um (40 fingers), 31 Ohm each at slow. The share is 4.8% at slow and 0.75 V, and 8 Rz/R stays within 0.991 to 1.019 over every code and corner.
