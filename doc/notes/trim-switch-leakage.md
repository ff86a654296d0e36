# R string switches leaking in power-down

R string switches sized to add 3% to their own segments (56, 28, 14 and 7 um) leaked 46 nA at fast with code 15, through gate tunnelling of about 0.37 nA per um at 1.32 V and 85 C. That alone was a quarter of the 200 nA power-down limit.

Fix: the switches are 16, 8, 4 and 2 um, scaled with their segment's weight so that the steps stay even, and each adds about 8% to its segment. The base went from 40 to 38 cells to keep every step under 5%. The block leaks 18.5 nA at fast with code 15.
