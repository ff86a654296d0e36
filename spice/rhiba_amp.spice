.subckt rhiba_amp vdd vss inp sense out comp pd_b nbias

* input pair, halves of a common-centroid quad
* each half is a self-cascode, because the halo-implanted pair alone keeps gm/gds near 25 even
* in saturation and left stage 1 at 18 dB at 85 c and 1.08 v with the output at 0.85 v
xm1a mid1 sense tail vss sg13_lv_nmos w=8u l=2u ng=2 $ 32 um2 a side for offset
xm1b mid1 sense tail vss sg13_lv_nmos w=8u l=2u ng=2 $ 32 um2 a side for offset
xm2a mid2 inp tail vss sg13_lv_nmos w=8u l=2u ng=2 $ 32 um2 a side for offset
xm2b mid2 inp tail vss sg13_lv_nmos w=8u l=2u ng=2 $ 32 um2 a side for offset
xm1c mirror sense mid1 vss sg13_lv_nmos w=32u l=0.5u ng=4 $ upper half, 16 times the w/l of the lower
xm1d mirror sense mid1 vss sg13_lv_nmos w=32u l=0.5u ng=4 $ upper half, 16 times the w/l of the lower
xm2c stage1 inp mid2 vss sg13_lv_nmos w=32u l=0.5u ng=4 $ upper half, 16 times the w/l of the lower
xm2d stage1 inp mid2 vss sg13_lv_nmos w=32u l=0.5u ng=4 $ upper half, 16 times the w/l of the lower

* mirror load
xm3 mirror mirror vdd vdd sg13_lv_pmos w=60u l=1u ng=8 $ 60 um2, density copied by m6
xm4 stage1 mirror vdd vdd sg13_lv_pmos w=60u l=1u ng=8 $ 60 um2, density copied by m6

* tail
* the units of each group share one foot node, so that the layout draws them as one row
xm5_0 tail nbias foot5 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf5_0 foot5 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm5_1 tail nbias foot5 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf5_1 foot5 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm5_2 tail nbias foot5 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf5_2 foot5 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm5_3 tail nbias foot5 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf5_3 foot5 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot

* output stage
* m6 and the mirror run at a third of the first cut's density, so that their vsg and vdsat
* leave the pair and m6 saturated at 85 c and 1.08 v with the output at 0.85 v, fast nmos
* and slow pmos included
xm6_0 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_1 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_2 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_3 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_4 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_5 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_6 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_7 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_8 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_9 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_10 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_11 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_12 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_13 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_14 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_15 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_16 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_17 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_18 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_19 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_20 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_21 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_22 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
xm6_23 out stage1 vdd vdd sg13_lv_pmos w=30u l=1u ng=4 $ half of m4, 24 for 96 uA
* the sink is cascoded because the nmos output conductance alone leaves the gain under 60 dB at slow
xm8 out cascode sink vss sg13_lv_nmos w=40u l=0.5u ng=8 $ cascode, short for low gate load
xm7_0 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_0 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_1 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_1 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_2 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_2 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_3 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_3 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_4 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_4 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_5 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_5 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_6 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_6 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_7 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_7 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_8 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_8 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_9 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_9 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_10 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_10 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_11 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_11 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_12 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_12 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_13 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_13 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_14 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_14 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_15 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_15 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_16 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_16 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_17 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_17 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_18 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_18 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_19 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_19 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_20 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_20 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_21 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_21 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_22 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_22 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot
xm7_23 sink nbias foot7 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit
xf7_23 foot7 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot

* cascode bias
xm9 cascode mirror vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1 $ one finger of m3, 1 uA
xm10 cascode cascode replica vss sg13_lv_nmos w=0.7u l=0.5u ng=1 $ density of m8
xm11 replica replica foot11 vss sg13_lv_nmos w=2u l=1u ng=1 $ nbias unit, sets the m7 drain
xf11 foot11 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ unit foot

* miller capacitor, four units because the generator draws cap_cmim up to 30 um a side
xcc1 stage1 comp cap_cmim w=23.1u l=23.1u $ 0.8 pF, 3.2 pF in all for 8 MHz
xcc2 stage1 comp cap_cmim w=23.1u l=23.1u $ 0.8 pF, 3.2 pF in all for 8 MHz
xcc3 stage1 comp cap_cmim w=23.1u l=23.1u $ 0.8 pF, 3.2 pF in all for 8 MHz
xcc4 stage1 comp cap_cmim w=23.1u l=23.1u $ 0.8 pF, 3.2 pF in all for 8 MHz

* nbias decoupling: without it a step at out reached nbias through the tail and sink gates and
* left a tail of about 0.1 percent of the step that decayed over 100 ns
xcn1 nbias vss cap_cmim w=23.1u l=23.1u $ 0.8 pF, 2.4 pF in all
xcn2 nbias vss cap_cmim w=23.1u l=23.1u $ 0.8 pF, 2.4 pF in all
xcn3 nbias vss cap_cmim w=23.1u l=23.1u $ 0.8 pF, 2.4 pF in all

* power-down clamps
xmc1 stage1 pd_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds m6 off, small for low load
xmc2 mirror pd_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds m3, m4 and m9 off, small for low load

* dummies, at the ends of the matched rows, every terminal on a rail
xdummy_foot1 vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ beside xf5
xdummy_foot2 vss vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ beside xf11
xdummy_unit1 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1 $ beside xm5
xdummy_unit2 vss vss vss vss sg13_lv_nmos w=2u l=1u ng=1 $ beside xm11
xdummy_lower1 vss vss vss vss sg13_lv_nmos w=8u l=2u ng=2 $ beside xm1a
xdummy_lower2 vss vss vss vss sg13_lv_nmos w=8u l=2u ng=2 $ beside xm1b
xdummy_upper1 vss vss vss vss sg13_lv_nmos w=32u l=0.5u ng=4 $ beside xm1c
xdummy_upper2 vss vss vss vss sg13_lv_nmos w=32u l=0.5u ng=4 $ beside xm1d
xdummy_load1 vdd vdd vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1 $ beside xm3
xdummy_load2 vdd vdd vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1 $ beside xm3
xdummy_output1 vdd vdd vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1 $ beside xm6, first row
xdummy_output2 vdd vdd vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1 $ beside xm6, first row
xdummy_output3 vdd vdd vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1 $ beside xm6, second row
xdummy_output4 vdd vdd vdd vdd sg13_lv_pmos w=7.5u l=1u ng=1 $ beside xm6, second row
.ends
