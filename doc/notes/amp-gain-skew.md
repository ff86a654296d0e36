# Open-loop gain short of 60 dB at fs, 85 C and 1.08 V

At fs, 85 C and 1.08 V with best-case rppd and MIM and the input at 0.85 V, the extracted leaves gave 59.95 dB at code 1000b, 57.2 dB at code 15 and 62.5 dB at code 0. The fast NMOS pair has a low VGS, so the upper half of the self-cascode (gate at inp) has its source high, while the slow PMOS raise VSG of M3, M4 and M6, so stage1 sits low at about 0.68 V. The upper device xm2c had 64 mV across it against a VDSAT of 134 mV, and stage 1 fell to 23 dB (30 to 33 dB at the other corners). ss and ff move both devices the same way, so the signed-off corners and the five crossings never showed it.

Resizing the upper half alone (8/0.5 to 32/1 um) moved the gain by 1 dB at most. A lower half of half the length gained 2 to 4 dB but cut the unity-gain frequency by a third or more. Fix: M3, M4 and M6 run at two thirds of their former current density, with 7.5 um fingers in place of 5 um (M3 and M4 60/1 um, M6 24 units of 30/1 um, the cascode bias M9 still one finger of M3). stage1 rises with the lower VSG, and the pair is untouched, so offset and noise stay where they were.

At the same case the extracted leaves now give 63.5 dB at code 15 and 65.9 dB at code 1000b, and the least phase margin over typ, slow, fast and skew is 60.4 deg (fast, code 15, 12 pF), from `signoff sim signoff/rhiba.toml loop --corner typ,slow,fast,skew --at code=0,8,15`. On the macro's extraction, `signoff run signoff/rhiba.toml` then gave 65.6 dB at skew and code 1000b, an offset sigma of 1.08 mV at typ over 30 samples, at most 32.6 nV/rtHz of noise (skew) and at most 165 ns of settling (slow, 10 pF). The corner skew holds every row in CI, and `make crossings` runs codes 0 and 15 there.
