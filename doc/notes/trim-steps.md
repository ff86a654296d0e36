# Trim step over 5% when cold

With R(code) = Rbase + (15 - code) Ru and I proportional to 1/R^2, the largest step is the one to code 15, and a 5% step needs Rbase of at least 40.5 Ru. A 37-cell base widened the range but its top step reached 5.004% at typ and -20 C, where the switch share is smaller.

Fix: the base is back at 38 cells (about 41.9 Ru with the switches). Steps run from 3.6% to 4.9% at every corner, and the range is 0.74 to 1.36 of the code 1000b current. A 5% limit on the step allows at most 0.732 to 1.376, so the planned lower end of 0.70 cannot be reached with a linear string.
