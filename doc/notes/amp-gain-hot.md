# Open-loop gain short of 60 dB when hot at low supply

At 85 C and 1.08 V with vcm = 0.85 V the first cut gave 53.0 dB at ss (wcs passives), 53.9 dB at ff (bcs) and 49.6 dB at ss with code 15. The constant-gm current rises about 30% when hot while the pair's VGS falls, so the pair's source (0.49 V) came within 0.136 V of stage1 (vdd - VSG6 = 0.628 V), under its 0.160 V VDSAT. Stage 1 then gave 18.7 dB and the output stage 34.4 dB, because M6 had only 0.23 V across it. The halo-implanted pair does not help once saturated either: at L = 2 um its gm/gds stays near 25 up to VDS = 0.4 V.

Fix: each pair half is a self-cascode (the lower 8/2 um device under a 32/0.5 um upper one, 16 times its W/L), and M6 runs at half its former current density (24 units of 20/1 um, with M3/M4 doubled to 40/1 um to keep the densities equal). The lower VSG6 and VDSAT6 give both the pair and M6 their headroom back. At the same crossing the gain is 67.2 dB at ss and 66.9 dB at ff, and 65.3 dB at ss with code 15 (schematic, `signoff sim signoff/rhiba.toml loop`). The phase margin fell from 71.0 to 65.2 deg at its worst corner (fast, 12 pF) because the wider M6 loads stage1, settling stayed at 168.5 ns and the noise estimate fell from 34.5 to 32.3 nV/rtHz. Row gain_hot holds the case at every process corner in CI.
