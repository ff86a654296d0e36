.subckt rhiba_hv_amp vdd vss inp sense out comp pd pd_b pbias

* input pair, halves of a common-centroid quad
* pmos in a well of its own tied to tail, because an nmos pair and its tail have no headroom at 0.75 v
xm1a mirror sense tail tail sg13_hv_pmos w=60u l=0.5u ng=12 $ 30 um2, 60 um2 a side for offset, short for gm
xm1b mirror sense tail tail sg13_hv_pmos w=60u l=0.5u ng=12 $ 30 um2, 60 um2 a side for offset, short for gm
xm2a stage1 inp tail tail sg13_hv_pmos w=60u l=0.5u ng=12 $ 30 um2, 60 um2 a side for offset, short for gm
xm2b stage1 inp tail tail sg13_hv_pmos w=60u l=0.5u ng=12 $ 30 um2, 60 um2 a side for offset, short for gm

* mirror load
* at the density of the nmos unit, so that stage1 rests at the vgs that m6 needs for 42 uA
xm3 mirror mirror vss vss sg13_hv_nmos w=7.5u l=2u ng=1 $ 1.5 nmos units, 3 uA
xm4 stage1 mirror vss vss sg13_hv_nmos w=7.5u l=2u ng=1 $ 1.5 nmos units, 3 uA

* tail
xm5_0 tail pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 3 for 6 uA
xm5_1 tail pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 3 for 6 uA
xm5_2 tail pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 3 for 6 uA

* output stage
* 21 units each, two fewer than in the first cut. the current of the two m7 units goes to the
* bias block's amplifier line, which keeps the active power at typ under 200 uw, and m6 keeps
* the density of m7
xm6_0 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_1 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_2 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_3 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_4 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_5 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_6 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_7 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_8 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_9 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_10 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_11 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_12 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_13 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_14 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_15 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_16 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_17 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_18 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_19 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm6_20 out stage1 vss vss sg13_hv_nmos w=5u l=2u ng=1 $ nmos unit, 21 for 42 uA
xm7_0 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_1 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_2 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_3 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_4 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_5 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_6 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_7 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_8 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_9 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_10 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_11 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_12 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_13 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_14 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_15 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_16 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_17 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_18 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_19 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA
xm7_20 out pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ pmos unit, 21 for 42 uA

* miller capacitor
xcc1 stage1 comp cap_cmim w=19.1u l=19.1u $ 0.55 pF, 2.2 pF in all
xcc2 stage1 comp cap_cmim w=19.1u l=19.1u $ 0.55 pF, 2.2 pF in all
xcc3 stage1 comp cap_cmim w=19.1u l=19.1u $ 0.55 pF, 2.2 pF in all
xcc4 stage1 comp cap_cmim w=19.1u l=19.1u $ 0.55 pF, 2.2 pF in all

* power-down preset
* stage1 is held at about the vgs of m6 rather than at vss. m6 then holds out low with m7 off,
* and conducts as soon as pd falls, so that m7 cannot carry out past inp at release
xm8 preset preset vss vss sg13_hv_nmos w=0.5u l=20u ng=1 $ replica of m6, near its density at 20 nA
xmc1 stage1 pd preset vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ preset switch, small for low load on stage1
xmc2 mirror pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ holds m3 and m4 off

* preset current, about 20 nA
* a long gated stack under one diode sets the current with a spread of about 3 over the corners,
* where a stack of diodes alone spread it by a factor of 100 or more
xm9 head head vdd vdd sg13_hv_pmos w=0.3u l=40u ng=1 $ diode, takes about 1 v off the stack
xm10_0 stack1 pd_b head vdd sg13_hv_pmos w=0.3u l=40u ng=1 $ 320 um of gate in all for 20 nA
xm10_1 stack2 pd_b stack1 vdd sg13_hv_pmos w=0.3u l=40u ng=1 $ 320 um of gate in all for 20 nA
xm10_2 stack3 pd_b stack2 vdd sg13_hv_pmos w=0.3u l=40u ng=1 $ 320 um of gate in all for 20 nA
xm10_3 stack4 pd_b stack3 vdd sg13_hv_pmos w=0.3u l=40u ng=1 $ 320 um of gate in all for 20 nA
xm10_4 stack5 pd_b stack4 vdd sg13_hv_pmos w=0.3u l=40u ng=1 $ 320 um of gate in all for 20 nA
xm10_5 stack6 pd_b stack5 vdd sg13_hv_pmos w=0.3u l=40u ng=1 $ 320 um of gate in all for 20 nA
xm10_6 stack7 pd_b stack6 vdd sg13_hv_pmos w=0.3u l=40u ng=1 $ 320 um of gate in all for 20 nA
xm10_7 preset pd_b stack7 vdd sg13_hv_pmos w=0.3u l=40u ng=1 $ 320 um of gate in all for 20 nA

* dummies, at the ends of the matched rows
xdummy_pair1 tail tail tail tail sg13_hv_pmos w=60u l=0.5u ng=12 $ beside xm1a
xdummy_pair2 tail tail tail tail sg13_hv_pmos w=60u l=0.5u ng=12 $ beside xm2b
xdummy_mirror1 vss vss vss vss sg13_hv_nmos w=7.5u l=2u ng=1 $ beside xm3
xdummy_mirror2 vss vss vss vss sg13_hv_nmos w=7.5u l=2u ng=1 $ beside xm4
xdummy_nunit1 vss vss vss vss sg13_hv_nmos w=5u l=2u ng=1 $ beside xm6
xdummy_nunit2 vss vss vss vss sg13_hv_nmos w=5u l=2u ng=1 $ beside xm6
xdummy_punit1 vdd vdd vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ beside xm5
xdummy_punit2 vdd vdd vdd vdd sg13_hv_pmos w=4u l=4u ng=1 $ beside xm7
.ends
